kaot_cp_sink output current with 0.5 um cascodes, flat netlist
* corner, temperature and cascode-gate targets, written by make into the run folder
.include conditions.spice
.option wnflag=1

* mirror row as in sizes.json: dummy A B C C B A dummy, two fingers a unit
xdummy1 0 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=2 m=2
xa1 xa iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=2 m=2
xb1 xb iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=2 m=2
xc1 xc iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=2 m=2
xc2 xc iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=2 m=2
xb2 xb iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=2 m=2
xa2 xa iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=2 m=2
xdummy2 0 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=2 m=2

* cascodes at half the length of sizes.json
xcasa iref vcasn xa 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 mult=4 m=4
xcasb out vcasn xb 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 mult=4 m=4
xcasc irefp vcasn xc 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 mult=4 m=4

iref 0 iref 20u
vcasn vcasn 0 {vcasn}
vout out 0 1.65
virefp irefp 0 1.65

.control
set num_threads=1
dc vout 0.8 2.5 0.85
let iout_ua = -i(vout) * 1e6
let iout_0p8_ua = iout_ua[0]
let iout_1p65_ua = iout_ua[1]
let iout_2p5_ua = iout_ua[2]
let change_0p8_pct = 100 * (iout_0p8_ua / iout_1p65_ua - 1)
let change_2p5_pct = 100 * (iout_2p5_ua / iout_1p65_ua - 1)
print iout_0p8_ua iout_1p65_ua iout_2p5_ua change_0p8_pct change_2p5_pct
.endc
.end
