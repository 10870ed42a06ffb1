kaot_cp_source DC operating points and output sweep
* corner, temperature, supply and cascode-gate targets, written by make into the run folder
.include conditions.spice
.include ../../netlist/kaot_cp_source.spice
.option wnflag=1
* With the default reltol of 1e-3 a DC sweep point may stop within 0.1 % of IOUT, close to
* the linear step from the point before, and that is as large as the changes measured here.
* With 1e-6 the sweep gives the operating points' currents.
.option reltol=1e-6

* TRIM, the drain of XB under its cascode, is left open
xsource iref vcasp out trim vdd kaot_cp_source
vsupply vdd 0 {vdd}
* 20 uA drawn out of the IREF pin into an ideal sink
iref iref 0 20u
* cascode gate at the middle of the run's window from the sizing, referred to ground
vcasp vcasp 0 {vcasp}
vout out 0 1.65

.control
set num_threads=1

* operating point at out = 1.65 V
* xmirror.xm0 is the reference device XA, xm1 the output device XB.
* The model reports vds and vdsat of a pfet with the sign of an nfet (positive when the
* device conducts from source to drain), and abs() keeps the margins |VDS| - |VDSAT| either way.
op
let vdd_v = v(vdd)
let vcasp_v = v(vcasp)
print vdd_v vcasp_v
set supply = $&vdd_v
let mirror_margin_1p65_v = abs(@m.xsource.xmirror.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xsource.xmirror.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let reference_margin_v = abs(@m.xsource.xmirror.xm0.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xsource.xmirror.xm0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])

* hand estimate of rout, (gm + gmbs) ro ro of the output cascode over XB
let cascode_gm = @m.xsource.xcasb.xm0.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xsource.xcasb.xm0.msky130_fd_pr__pfet_g5v0d10v5[gmbs]
let cascode_ro = 1 / @m.xsource.xcasb.xm0.msky130_fd_pr__pfet_g5v0d10v5[gds]
let mirror_ro = 1 / @m.xsource.xmirror.xm1.msky130_fd_pr__pfet_g5v0d10v5[gds]
let rout_estimate_mohm = cascode_gm * cascode_ro * mirror_ro / 1e6
print mirror_margin_1p65_v reference_margin_v rout_estimate_mohm

* small-signal output resistance
tf i(vout) vout
let rout_mohm = vout#input_impedance / 1e6
print rout_mohm

* operating point at out = 2.5 V, the source's worst end
alter vout dc = 2.5
op
let mirror_margin_2p5_v = abs(@m.xsource.xmirror.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xsource.xmirror.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let cascode_margin_2p5_v = abs(@m.xsource.xcasb.xm0.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xsource.xcasb.xm0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
print mirror_margin_2p5_v cascode_margin_2p5_v

* currents at 0.8, 1.65 and 2.5 V; the source pushes its current into the + node of vout
dc vout 0.8 2.5 0.85
let iout_ua = i(vout) * 1e6
let iout_0p8_ua = iout_ua[0]
let iout_1p65_ua = iout_ua[1]
let iout_2p5_ua = iout_ua[2]
let change_0p8_pct = 100 * (iout_0p8_ua / iout_1p65_ua - 1)
let change_2p5_pct = 100 * (iout_2p5_ua / iout_1p65_ua - 1)
print iout_0p8_ua iout_1p65_ua iout_2p5_ua change_0p8_pct change_2p5_pct
set iout_middle = $&iout_1p65_ua

* compliance, the highest out within 0.5 % of the 1.65 V current, from 0 V up to VDD
dc vout 0 $supply 0.001
let error = abs(i(vout) * 1e6 / $iout_middle - 1) - 0.005
meas dc compliance_v when error=0 rise=last
.endc
.end
