kaot_cp_bias power-up transient with the sink, source and trim as wired in kaot_cp
* models, temperature, supply, ramp, IBIAS arrival, stop time and cell netlists, written by
* kaot.chargepump.startup into the run folder
.include conditions.spice
.option wnflag=1
* Trapezoidal integration rings point to point on the sources' currents (1.5 % at tt 27 C) long
* after the nodes settle, so gear is used.
.option reltol=1e-4 method=gear

xbias vdd 0 iref vcasn vcasp iopamp kaot_cp_bias
xsink iref vcasn dn irefp 0 kaot_cp_sink
xsource irefp vcasp up trim vdd kaot_cp_source
* code 16, TRIM4 on the supply as it ramps
xtrim vdd 0 irefp vdd 0 0 0 0 trim kaot_cp_trim

* The DC values are the final ones, which op uses; the transient starts from the values at 0.
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
* IBIAS comes from a pfet mirror in use, so it is given about 0.1 V of headroom below VDD: an ideal
* source would drive IREF to hundreds of volts while the supply is low and nothing conducts.
varrive arrive 0 dc 1 pwl(0 {before} {arrival} {before} {arrival + 10n} 1)
vibias vdd vddibias 0
bibias vddibias iref i = 20u * v(arrive) * max(tanh((v(vdd) - v(iref)) / 0.05), 0)

* The op-amp's current is drawn at VDD - 1 V, floored at ground while VDD is below 1 V.
bopamp iopamp 0 v = max(v(vdd) - 1, 0)
* VCTRL rises with the supply, so the outputs never forward-bias a drain junction
vup up 0 dc 1.65 pwl(0 0 {ramp} 1.65)
vdn dn 0 dc 1.65 pwl(0 0 {ramp} 1.65)

.control
set num_threads=1

* operating point at the final supply with IBIAS on
op
let op_vcasn_v = v(vcasn)
let op_vcasp_v = v(vcasp)
let op_iref_v = v(iref)
let op_iup_ua = i(vup) * 1e6
let op_idn_ua = -i(vdn) * 1e6
let op_iopamp_ua = -i(bopamp) * 1e6
print op_vcasn_v op_vcasp_v op_iref_v op_iup_ua op_idn_ua op_iopamp_ua

* power-up
tran 10n $&tstop 0 $&tmax
let vdd_v = v(vdd)
let vcasn_v = v(vcasn)
let vcasp_v = v(vcasp)
let iref_v = v(iref)
let iup_ua = i(vup) * 1e6
let idn_ua = -i(vdn) * 1e6
let iopamp_ua = -i(bopamp) * 1e6
set wr_singlescale
set wr_vecnames
wrdata wave.txt vdd_v vcasn_v vcasp_v iref_v iup_ua idn_ua iopamp_ua

* IREF before the devices conduct, and the supply it sees then
let peak_iref_v = vecmax(iref_v)
let start_iref_v = iref_v[0]
print peak_iref_v start_iref_v
.endc
.end
