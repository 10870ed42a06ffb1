kaot_cp_bias operating points from a forced start, with the sink, source and trim as wired in kaot_cp
* models, temperature, supply, cell netlists and the start's .nodeset and .ic lines, written by
* kaot.chargepump.startup into the run folder
.include conditions.spice
.option wnflag=1
.option reltol=1e-4 method=gear

xbias vdd 0 iref vcasn vcasp iopamp kaot_cp_bias
xsink iref vcasn dn irefp 0 kaot_cp_sink
xsource irefp vcasp up trim vdd kaot_cp_source
xtrim vdd 0 irefp vdd 0 0 0 0 trim kaot_cp_trim
vsupply vdd 0 {vdd}
ibias vdd iref 20u
bopamp iopamp 0 v = v(vdd) - 1
vup up 0 1.65
vdn dn 0 1.65

.control
set num_threads=1

* operating point from the .nodeset start
op
let op_vcasn_v = v(vcasn)
let op_vcasp_v = v(vcasp)
let op_iref_v = v(iref)
let op_iup_ua = i(vup) * 1e6
let op_idn_ua = -i(vdn) * 1e6
let op_iopamp_ua = -i(bopamp) * 1e6
print op_vcasn_v op_vcasp_v op_iref_v op_iup_ua op_idn_ua op_iopamp_ua

* the same start held by .ic at time 0 with the supply and IBIAS already on
tran 10n 100u 0 100n uic
let n = length(time)
let end_vcasn_v = v(vcasn)[n - 1]
let end_vcasp_v = v(vcasp)[n - 1]
let end_iref_v = v(iref)[n - 1]
let end_iup_ua = i(vup)[n - 1] * 1e6
let end_idn_ua = -i(vdn)[n - 1] * 1e6
let end_iopamp_ua = -i(bopamp)[n - 1] * 1e6
let peak_iref_v = vecmax(v(iref))
print end_vcasn_v end_vcasp_v end_iref_v end_iup_ua end_idn_ua end_iopamp_ua peak_iref_v
.endc
.end
