kaot_cp_bias loop through the sink's reference cascode, broken at VCASN
* models, temperature, supply and cell netlists, written by kaot.chargepump.startup into the run folder
.include conditions.spice
.option wnflag=1
.option reltol=1e-5

* The sinks' cascode gates are forced by vforce, and each bias's VCASN only drives its own op-amp
* cascode, so it reads the VCASN that the bias returns for the forced one.
* ideal IBIAS, as the architecture gives it
xbias vdd 0 iref vcasn vcasp iopamp kaot_cp_bias
xsink iref vforce dn irefp 0 kaot_cp_sink
xsource irefp vcasp up trim vdd kaot_cp_source
xtrim vdd 0 irefp vdd 0 0 0 0 trim kaot_cp_trim
ibias vdd iref 20u

* IBIAS from a source that needs about 0.1 V of headroom below VDD, like a pfet mirror output
xbiasl vdd 0 irefl vcasnl vcaspl iopamp kaot_cp_bias
xsinkl irefl vforce dn ireflp 0 kaot_cp_sink
xsourcel ireflp vcaspl up triml vdd kaot_cp_source
xtriml vdd 0 ireflp vdd 0 0 0 0 triml kaot_cp_trim
vlimited vdd vddl 0
blimited vddl irefl i = 20u * max(tanh((v(vdd) - v(irefl)) / 0.05), 0)

vsupply vdd 0 {vdd}
vforce vforce 0 0
bopamp iopamp 0 v = v(vdd) - 1
vup up 0 1.65
vdn dn 0 1.65

.control
set num_threads=1
dc vforce 0 $&supply 0.01
let forced_v = v(vforce)
let returned_v = v(vcasn)
let returned_limited_v = v(vcasnl)
let iref_v = v(iref)
let iref_limited_v = v(irefl)
let ibias_limited_ua = i(vlimited) * 1e6
set wr_singlescale
set wr_vecnames
wrdata loop.txt forced_v returned_v returned_limited_v iref_v iref_limited_v ibias_limited_ua
let low_returned_v = returned_v[0]
let low_returned_limited_v = returned_limited_v[0]
let low_iref_v = iref_v[0]
print low_returned_v low_returned_limited_v low_iref_v
.endc
.end
