thick-oxide device at one size, to find the edges of the kit's model bins
* device, W and L, written by make into the run folder
.include conditions.spice

xdut d g 0 0 dut_model
vd d 0 1
vg g 0 1

.control
set num_threads=1
op
let id_ua = -i(vd) * 1e6
print id_ua
.endc
.end
