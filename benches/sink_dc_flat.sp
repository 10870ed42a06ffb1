kaot_cp_sink DC operating points and output sweep, flat netlist written by hand
* corner, temperature and cascode-gate targets, written by make into the run folder
.include conditions.spice
.option wnflag=1

* mirror row, one line a finger: dummy A B C C B A dummy, two fingers a unit
xdummy1 0 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=1 m=1
xdummy2 0 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=1 m=1
xa1 xa iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=1 m=1
xa2 xa iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=1 m=1
xb1 xb iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=1 m=1
xb2 xb iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=1 m=1
xc1 xc iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=1 m=1
xc2 xc iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=1 m=1
xc3 xc iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=1 m=1
xc4 xc iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=1 m=1
xb3 xb iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=1 m=1
xb4 xb iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=1 m=1
xa3 xa iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=1 m=1
xa4 xa iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=1 m=1
xdummy3 0 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=1 m=1
xdummy4 0 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=1 m=1

* cascodes, one line a finger
xcasa1 iref vcasn xa 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 mult=1 m=1
xcasa2 iref vcasn xa 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 mult=1 m=1
xcasa3 iref vcasn xa 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 mult=1 m=1
xcasa4 iref vcasn xa 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 mult=1 m=1
xcasb1 out vcasn xb 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 mult=1 m=1
xcasb2 out vcasn xb 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 mult=1 m=1
xcasb3 out vcasn xb 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 mult=1 m=1
xcasb4 out vcasn xb 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 mult=1 m=1
xcasc1 irefp vcasn xc 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 mult=1 m=1
xcasc2 irefp vcasn xc 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 mult=1 m=1
xcasc3 irefp vcasn xc 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 mult=1 m=1
xcasc4 irefp vcasn xc 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 mult=1 m=1

iref 0 iref 20u
vcasn vcasn 0 {vcasn}
vout out 0 1.65
* the third output stays at the middle of the range while out is swept
virefp irefp 0 1.65

.control
set num_threads=1

* operating point at out = 1.65 V
op
let mirror_margin_1p65_v = @m.xb1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xb1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let reference_margin_v = @m.xa1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xa1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]

* hand estimate of rout, (gm + gmbs) ro ro of the output cascode over XB, four fingers each
let cascode_gm = 4 * (@m.xcasb1.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xcasb1.msky130_fd_pr__nfet_g5v0d10v5[gmbs])
let cascode_ro = 1 / (4 * @m.xcasb1.msky130_fd_pr__nfet_g5v0d10v5[gds])
let mirror_ro = 1 / (4 * @m.xb1.msky130_fd_pr__nfet_g5v0d10v5[gds])
let rout_estimate_mohm = cascode_gm * cascode_ro * mirror_ro / 1e6
print mirror_margin_1p65_v reference_margin_v rout_estimate_mohm

* small-signal output resistance
tf i(vout) vout
let rout_mohm = vout#input_impedance / 1e6
print rout_mohm

* operating point at out = 0.8 V
alter vout dc = 0.8
op
let mirror_margin_0p8_v = @m.xb1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xb1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let cascode_margin_0p8_v = @m.xcasb1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xcasb1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
print mirror_margin_0p8_v cascode_margin_0p8_v

* currents at 0.8, 1.65 and 2.5 V
dc vout 0.8 2.5 0.85
let iout_ua = -i(vout) * 1e6
let iout_0p8_ua = iout_ua[0]
let iout_1p65_ua = iout_ua[1]
let iout_2p5_ua = iout_ua[2]
let change_0p8_pct = 100 * (iout_0p8_ua / iout_1p65_ua - 1)
let change_2p5_pct = 100 * (iout_2p5_ua / iout_1p65_ua - 1)
print iout_0p8_ua iout_1p65_ua iout_2p5_ua change_0p8_pct change_2p5_pct
set iout_middle = $&iout_1p65_ua

* compliance, the lowest out within 0.5 % of the 1.65 V current
dc vout 0 3.3 0.001
let error = abs(-i(vout) * 1e6 / $iout_middle - 1) - 0.005
meas dc compliance_v when error=0 fall=1
.endc
.end
