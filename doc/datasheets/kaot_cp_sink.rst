kaot_cp_sink
============

kaot_cp_sink is the cascoded NMOS current sink of the charge pump. A wide-swing cascode mirror copies the reference current at IREF to OUT. The mirror pair is one common-centroid row (ccm\_) with one dummy unit at each end, each branch has its cascode (mos\_) in a row above the mirror, and a closed psub ring surrounds the cell.

Ports
-----

=====  =========  ================================================================
port   direction  description
=====  =========  ================================================================
IREF   input      reference current into the pin, 20 uA nominal (the mirror gates are tied to it)
VCASN  input      cascode gate bias, 1.2 V from an ideal source in the runs below
OUT    output     copied current, sunk from the pin
VSS    supply     ground, substrate and the psub ring
=====  =========  ================================================================

Devices
-------

The sizes are provisional and are read from kaot/chargepump/sizes.json, which the charge-pump sizing code will replace. All devices are sky130_fd_pr__nfet_g5v0d10v5.

==========================  ============  =====  ============  ======================================
device                      W per finger  L      fingers       placement
==========================  ============  =====  ============  ======================================
mirror, reference (XA)      14 um         4 um   2 units of 2  ccm\_ row, pattern dummy A B B A dummy
mirror, output (XB)         14 um         4 um   2 units of 2  same row
dummies                     14 um         4 um   2 units of 2  row ends, every terminal on VSS
cascode, reference          7 um          1 um   6             mos\_ row above the mirror
cascode, output             7 um          1 um   6             mos\_ row above the mirror
==========================  ============  =====  ============  ======================================

The mirror length of 4 um was chosen for matching, with the kit's single-device mismatch constants. The netlist writers give the finger count as both mult and m on every device line, as the kit's own symbols do, because ngspice and LVS multiply by m while the kit's models scale their mismatch with mult.

The cascodes are 1 um long because shorter cascodes make the output current depend more on OUT. With 0.5 um cascodes and the same mirror, sources and bias, IOUT changes by -0.334% from OUT = 1.65 V to 0.8 V at tt 27 C and by -1.661% at fs -40 C, against -0.109% and -0.417% with the 1 um cascodes (``make sink-dc-short-cascode`` and ``make sink-dc`` on commit 1776d1c). Between 0.8 V and 2.5 V the 0.5 um version moves by 0.53% of its 1.65 V current at tt 27 C, more than the 0.3% that the charge pump's budget gives to the whole VCTRL dependence (KAOT architecture, Sizing).

DC characterisation
-------------------

The schematic netlist from the build (build/netlist/kaot_cp_sink.spice) was simulated by ``make sink-dc`` on commit 1776d1c (benches/sink_dc.sp, ngspice 45, one thread a run) at the five corners of the specification and at tt -40 C and 85 C. IREF is 20 uA and VCASN is 1.2 V, both from ideal sources. The sink has no supply pin and holds no resistor or capacitor, so neither VDD nor the corners' resistance and capacitance settings enter. Note that in this kit's model files the fs section raises the threshold of nfet_g5v0d10v5 by 45 mV and lowers that of pfet_g5v0d10v5 by 80 mV in magnitude, so fs is slow N and fast P for these devices, the opposite of its header comment.

The netlists of commit 1776d1c gave the fingers as m alone. ``make sink-dc`` on commit 39dfeb4, whose netlists give them as mult and m, printed the same figures to the five digits that the make target shows, as expected of a parameter that only scales mismatch.

The margin of a device is its VDS less its VDSAT, both as the model reports them. XB is the output mirror device, and XA the reference device, whose margin does not depend on OUT. The cascode margin is that of the output cascode at OUT = 0.8 V, the low end of the VCTRL range, where it is least. The output resistance is the small-signal value at OUT = 1.65 V from a transfer-function analysis, and the estimate below it is (gm + gmbs) · ro · ro of the output cascode over XB at the same operating point. The compliance is the lowest OUT at which IOUT lies within 0.5% of its value at 1.65 V.

=========================================  ========  ========  ========  ========  ========  ========  ========
figure                                     tt 27 C   ss 85 C   ff -40 C  sf 85 C   fs -40 C  tt -40 C  tt 85 C
=========================================  ========  ========  ========  ========  ========  ========  ========
IOUT at OUT = 0.8 V (uA)                   19.994    19.995    19.994    19.999    19.967    19.990    19.997
IOUT at OUT = 1.65 V (uA)                  20.016    20.018    20.014    20.009    20.050    20.020    20.015
IOUT at OUT = 2.5 V (uA)                   20.029    20.031    20.027    20.015    20.102    20.038    20.024
IOUT change, 1.65 V to 0.8 V (%)           -0.109    -0.117    -0.104    -0.051    -0.417    -0.149    -0.088
IOUT change, 1.65 V to 2.5 V (%)           0.062     0.064     0.063     0.027     0.256     0.090     0.048
XB margin at OUT = 0.8 V (V)               0.098     0.095     0.097     0.181     0.010     0.070     0.123
XB margin at OUT = 1.65 V (V)              0.101     0.098     0.099     0.185     0.012     0.073     0.126
XA margin (V)                              0.098     0.096     0.098     0.181     0.011     0.071     0.123
output cascode margin at OUT = 0.8 V (V)   0.466     0.428     0.513     0.344     0.595     0.539     0.402
output resistance at 1.65 V (MOhm)         57.4      54.9      58.2      132.0     14.1      40.2      73.7
(gm + gmbs) · ro · ro estimate (MOhm)      56.3      53.8      57.2      130.7     13.1      39.3      72.6
compliance (V)                             0.349     0.385     0.306     0.392     0.698     0.330     0.381
=========================================  ========  ========  ========  ========  ========  ========  ========

The mirror is less than 0.1 V above saturation at five of the seven runs, and least at fs -40 C, where XB sits 0.010 V above its saturation voltage at OUT = 0.8 V. There the output resistance falls to 14.1 MOhm, IOUT is 0.42% low at 0.8 V and the compliance rises to 0.698 V. The cause is the fixed VCASN of the bench. The mirror's VDS is VCASN less the cascode's VGS, so a threshold raised by the slow N skew and by the cold comes straight off the mirror's margin, while the cascode keeps 0.34 V or more at every run. The charge pump's own cascode bias tracks the threshold (KAOT architecture, Charge pump) and must hold every mirror device at least 0.1 V above saturation at every corner. Until it does, signoff/pending lists kaot:miss:cascode_bias_headroom.

Second calculations
-------------------

benches/sink_dc_flat.sp is a flat netlist written by hand from kaot/chargepump/sizes.json, apart from the netlist writers. Each finger is its own instance with mult=1 m=1: twelve mirror fingers of 14 um by 4 um in the order of the row (dummy A B B A dummy, two fingers a unit) and six fingers of 7 um by 1 um for each cascode. Its sources and control section are those of benches/sink_dc.sp. ``make sink-dc-flat`` on commit 1776d1c gave the figures below at tt 27 C, and at the other six runs it agreed with ``make sink-dc`` to at least six significant digits. Because every finger is a separate instance in the flat deck, the agreement also shows that the m of the writers' instances acts at DC exactly as separate fingers do.

=========================================  ================  =====================
figure at tt 27 C                          ``make sink-dc``  ``make sink-dc-flat``
=========================================  ================  =====================
IOUT at OUT = 0.8 V (uA)                   19.99442          19.99442
IOUT at OUT = 1.65 V (uA)                  20.01626          20.01626
IOUT at OUT = 2.5 V (uA)                   20.02866          20.02866
IOUT change, 1.65 V to 0.8 V (%)           -0.109128         -0.109128
IOUT change, 1.65 V to 2.5 V (%)           0.06192606        0.06192606
XB margin at OUT = 0.8 V (V)               0.09774107        0.09774107
XB margin at OUT = 1.65 V (V)              0.1006715         0.1006715
XA margin (V)                              0.09847723        0.09847723
output cascode margin at OUT = 0.8 V (V)   0.4655314         0.4655314
output resistance at 1.65 V (MOhm)         57.39996          57.39996
(gm + gmbs) · ro · ro estimate (MOhm)      56.32586          56.32586
compliance (V)                             0.3487389         0.3487389
=========================================  ================  =====================

Both decks share their measurement code, so the figures were also checked by hand against the table of the ``make sink-dc`` run:

- The output resistance agrees with the (gm + gmbs) · ro · ro estimate within 7% at every run (1.9% at tt 27 C, 6.9% at fs -40 C), the estimate being the lower.
- An ideal 1:1 mirror gives 20 uA, and every IOUT lies between -0.17% and +0.51% of it.
- A constant output resistance would change IOUT from 1.65 V to 0.8 V by -0.85 V / (Rout · IOUT), which is -0.074% at tt 27 C and -0.30% at fs -40 C. The simulated -0.109% and -0.417% have the same sign and are 1.4 to 1.5 times larger, because the cascode's ro falls as its VDS shrinks.
- The output cascode reaches its saturation voltage near OUT = 0.8 V less its margin at 0.8 V, which is 0.33 V at tt 27 C against the 0.349 V compliance. At fs -40 C the compliance is set by the low output resistance instead, since IOUT is already 0.42% low at 0.8 V.
- KAOT architecture, Charge pump quotes 0.10 V and 0.011 V of mirror margin and 57 MOhm and 14 MOhm of output resistance at tt 27 C and fs -40 C, from a separate simulation of the extracted sink. The XA margins and output resistances above agree with them.

Layout
------

The mirror units lie in one row in the order dummy A B B A dummy, and the two cascodes lie side by side in a row above it. Every row carries a p-tap strip below its diffusion, tied to its own body bar and through it to VSS, so that no n-diffusion lies farther than the 15 um of LU.2 from a tap contact whatever the ring. A closed psub ring surrounds the devices and carries VSS.

Each row brings its nets out on met2 bars, one bar a net. The mirror drains and gate reach the cascodes through met3 wires in columns beside the devices, XA and the gate (IREF) on the left and XB on the right, so that the two drains see wiring of the same kind and the cell links at any legal size. The cascode gates are joined by one met2 wire between the two cascodes, and the sources and body bars run on met2 to vias on the ring's met1. IREF, VCASN and OUT are labelled on their met2 bars and VSS on the ring's met1.

With the sizes above, the ring's outer edge measures 62.1 um by 28.52 um. The sign-off's area figure, 1793.8 um2 in ``signoff run signoff/chargepump.toml`` on commit 39dfeb4, is the bounding box of every layer, which the ring's implant and thick-oxide marker widen by 0.125 um on each side.

Not covered yet
---------------

The runs above use the schematic netlist with a fixed, ideal VCASN. The extracted netlist, the charge pump's own cascode bias and the sink together with the charge pump's switches are not simulated here, and neither is mismatch. The Pelgrom measurement of the sizing step brings the first Monte Carlo runs.
