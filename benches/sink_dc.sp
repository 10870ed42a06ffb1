kaot_cp_sink DC transfer at tt, 27 C
.include models.spice
.include ../netlist/kaot_cp_sink.spice
.option wnflag=1
.temp 27

xsink iref vcasn out 0 kaot_cp_sink
iref 0 iref 20u
vcasn vcasn 0 1.2
vout out 0 1.65

.control
set num_threads=1
op
let vdsat_mirror = @m.xsink.xmirror.xm0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let vds_mirror = v(xsink.xa)
let vdsat_cascode = @m.xsink.xcasa.xm0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
echo "mirror vdsat and vds (V):" $&vdsat_mirror $&vds_mirror
echo "cascode vdsat (V):" $&vdsat_cascode
dc vout 0.3 3.3 0.005
let iout = -i(vout)
meas dc iout_0p8 find iout at=0.8
meas dc iout_1p65 find iout at=1.65
meas dc iout_2p5 find iout at=2.5
let droop = abs(iout / iout_1p65 - 1) - 0.005
meas dc compliance when droop=0 fall=1
echo "iout at 0.8, 1.65 and 2.5 V (uA):" $&iout_0p8 $&iout_1p65 $&iout_2p5
print iout_0p8/20u iout_1p65/20u iout_2p5/20u
.endc
.end
