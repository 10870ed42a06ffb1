kaot_cp_source
==============

kaot_cp_source is the cascoded PMOS current source of the charge pump, the mirror image of kaot_cp_sink. A wide-swing cascode mirror copies the reference current, which an external sink draws out of IREF, to OUT, where it is sourced. The mirror pair is one common-centroid row (ccm\_) with one dummy unit at each end, each branch has its cascode (mos\_) in a row above the mirror, and a closed nwell guard ring surrounds the cell. The ring's nwell covers the ring and everything inside it.

Ports
-----

=====  =========  ================================================================
port   direction  description
=====  =========  ================================================================
IREF   input      reference current out of the pin into an external sink, 20 uA nominal (the mirror gates are tied to it)
VCASP  input      cascode gate bias, VDD - 1.42 V from an ideal source in the runs below
OUT    output     copied current, sourced from the pin
VDD    supply     supply, the mirror sources, every pfet body and the nwell ring
=====  =========  ================================================================

Devices
-------

The sizes are provisional and are read from the "source" entry of kaot/chargepump/sizes.json, which the charge-pump sizing code will replace. All devices are sky130_fd_pr__pfet_g5v0d10v5.

==========================  ============  =====  ============  ==============================================
device                      W per finger  L      fingers       placement
==========================  ============  =====  ============  ==============================================
mirror, reference (XA)      14 um         4 um   4 units of 2  ccm\_ row, pattern dummy A B A B B A B A dummy
mirror, output (XB)         14 um         4 um   4 units of 2  same row
dummies                     14 um         4 um   2 units of 2  row ends, every terminal on VDD
cascode, reference          14 um         1 um   6             mos\_ row above the mirror, on the left
cascode, output             14 um         1 um   6             mos\_ row above the mirror, on the right
==========================  ============  =====  ============  ==============================================

In build/netlist/kaot_cp_source.spice the mirror subcircuit ccm_p_w14_l4_u2_r4x4_d1_XA_XB holds XM0 (XA) and XM1 (XB) with mult=8 m=8 each and XDUMMY with mult=4 m=4, and each cascode is mos_p_w14_l1_f6 with mult=6 m=6. Every body, the cascodes' included, is on VDD, so the cascodes see a source-to-body voltage equal to the source-drain voltage of their mirror device. Both lengths lie outside the band from about 1.5 um to 3 um in which the kit's pfet model shows impact-ionisation current (KAOT architecture, Charge pump). The sizes file also gives vcasp_below_vdd = 1.42, the cascode gate bias referred to VDD that the bench applies.

DC characterisation
-------------------

The schematic netlist from the build (build/netlist/kaot_cp_source.spice) was simulated by ``make source-dc`` on commit 7be4618 from a clean tree (benches/source_dc.sp, ngspice 45, one thread a run) at the five corners of the specification and at tt -40 C and 85 C. Each run takes VDD from its corner: 3.3 V at tt (also at -40 C and 85 C), 3.0 V at ss, sf and fs, and 3.6 V at ff. make writes it as the parameter vdd into the run's conditions.spice, together with the kit's corner section and the temperature. IREF draws 20 uA out of the pin into an ideal current source, VCASP is an ideal source at VDD - 1.42 V, and OUT is held by a voltage source. The cell holds no resistor or capacitor, so the corners' resistance and capacitance settings do not enter. Note that in this kit's model files the fs section lowers the threshold of pfet_g5v0d10v5 by 81 mV in magnitude (XB at 27 C: 0.928 V against 1.010 V at tt) and the sf section raises it by 81 mV (1.091 V), so fs is slow N and fast P for these devices, the opposite of its header comment.

The bench sets reltol to 1e-6. With the default of 1e-3 a DC sweep point may stop as far as 0.1% of IOUT from the exact solution, close to the linear step from the point before, and that is as large as the changes measured here: the change from 1.65 V to 2.5 V at tt 27 C came out -0.084% with the default against -0.108% with 1e-6. With 1e-6 the sweep's currents agree at every run, to the six digits compared, with separate operating points at 0.8, 1.65 and 2.5 V.

The margin of a device is its \|VDS\| less its \|VDSAT\|, both as the model reports them (the model gives both with the sign of an nfet, positive for a conducting pfet). XB is the output mirror device, and XA the reference device, whose margin does not depend on OUT. The source's worst end is the high end of OUT, so XB's margin is given at OUT = 2.5 V and 1.65 V, and the output cascode's at OUT = 2.5 V, where it is least. The output resistance is the small-signal value at OUT = 1.65 V from a transfer-function analysis, and the estimate below it is (gm + gmbs) · ro · ro of the output cascode over XB at the same operating point. The compliance is the highest OUT at which IOUT lies within 0.5% of its value at 1.65 V, from a sweep of OUT from 0 V to VDD in 1 mV steps.

=========================================  ========  ========  ========  ========  ========  ========  ========
figure                                     tt 27 C   ss 85 C   ff -40 C  sf 85 C   fs -40 C  tt -40 C  tt 85 C
=========================================  ========  ========  ========  ========  ========  ========  ========
VDD (V)                                    3.30      3.00      3.60      3.00      3.00      3.30      3.30
VCASP = VDD - 1.42 V (V)                   1.88      1.58      2.18      1.58      1.58      1.88      1.88
IOUT at OUT = 0.8 V (uA)                   20.022    20.014    20.042    20.025    20.014    20.078    20.013
IOUT at OUT = 1.65 V (uA)                  20.009    20.003    20.022    20.004    20.003    20.027    20.006
IOUT at OUT = 2.5 V (uA)                   19.987    19.974    19.994    19.955    19.977    19.945    19.994
IOUT change, 1.65 V to 0.8 V (%)           0.063     0.055     0.099     0.102     0.059     0.252     0.034
IOUT change, 1.65 V to 2.5 V (%)           -0.108    -0.146    -0.142    -0.245    -0.126    -0.411    -0.060
XB margin at OUT = 2.5 V (V)               0.066     0.078     0.045     0.045     0.075     0.005     0.121
XB margin at OUT = 1.65 V (V)              0.071     0.086     0.049     0.052     0.080     0.009     0.126
XA margin (V)                              0.069     0.085     0.046     0.052     0.080     0.008     0.123
output cascode margin at OUT = 2.5 V (V)   0.439     0.079     0.814     0.113     0.182     0.550     0.343
output resistance at 1.65 V (MOhm)         56.2      58.4      37.4      32.2      57.4      14.2      103.9
(gm + gmbs) · ro · ro estimate (MOhm)      55.4      57.6      36.6      31.5      56.7      13.5      102.8
compliance (V)                             2.970     2.637     3.265     2.627     2.719     2.614     2.932
=========================================  ========  ========  ========  ========  ========  ========  ========

At tt 27 C IOUT is 20.009 uA at OUT = 1.65 V against the 20 uA drawn from IREF. The ss run, at 85 C and VDD = 3.0 V, gives 19.974 uA at OUT = 2.5 V, 0.13% below the reference.

Targets not met
~~~~~~~~~~~~~~~

KAOT architecture (Charge pump) asks that every mirror device stay at least 0.1 V above its saturation voltage, that the cascode stay saturated at VDD = 3.0 V and OUT = 2.5 V, and that the source's current change from OUT = 1.65 V to 2.5 V by no more than its share of the 0.3% VCTRL budget, taken here as half of it, 0.15%. With the fixed VCASP = VDD - 1.42 V of the sizes file, on commit 7be4618:

- The mirror is less than 0.1 V above saturation at six of the seven runs, and only tt 85 C holds it (0.121 V). The worst is tt -40 C, where XB sits 0.005 V above its saturation voltage at OUT = 2.5 V and XA 0.008 V. At the corners with VDD = 3.0 V, XB has 0.078 V at ss 85 C, 0.045 V at sf 85 C and 0.075 V at fs -40 C at OUT = 2.5 V, and 0.045 V at ff -40 C.
- The change of IOUT from 1.65 V to 2.5 V exceeds 0.15% at sf 85 C (-0.245%) and at tt -40 C (-0.411%, the worst). ss 85 C (-0.146%) and ff -40 C (-0.142%) are just inside.
- The output cascode stays saturated at OUT = 2.5 V at every run, least at ss 85 C with 0.079 V and sf 85 C with 0.113 V.

The cause is the fixed offset of VCASP from VDD. XB's source-drain voltage is VDD - VCASP less the cascode's source-gate voltage, 1.42 V - VSG, whatever VDD is, so a threshold raised by the cold or by the slow P skew comes straight off the mirror's margin: the cascode's VSG is 1.258 V at tt -40 C against 1.092 V at tt 85 C. At the hot, low-supply corners the cascode's own margin is what shrinks instead, because at VDD = 3.0 V and OUT = 2.5 V only 0.5 V is left across XB and its cascode together. The charge pump's own cascode bias tracks the threshold (KAOT architecture, Charge pump) and must hold both edges. Until it does, signoff/pending lists kaot:miss:source_cascode_headroom beside the sink's kaot:miss:cascode_bias_headroom.

A scratch sweep of the offset of VCASP below VDD from 1.30 V to 1.90 V in 10 mV steps, at the same seven runs with the same bench settings and not committed, shows that no fixed offset meets all three conditions. Both mirror devices stay 0.1 V above saturation at every run only from about 1.54 V (set by tt -40 C), the output cascode stays saturated at OUT = 2.5 V at every run only up to 1.52 V (set by ss 85 C), and the change from 1.65 V to 2.5 V stays within 0.15% at every run from 1.48 V to 1.60 V (set by tt -40 C and ss 85 C). Offsets of 1.55 V to 1.60 V meet the margin and the change at every run while leaving the output cascode below its VDSAT at ss 85 C (by 0.039 V at 1.57 V, where that run's change is -0.119%) and, from 1.57 V, at sf 85 C. As advice only, an offset near 1.57 V centres the window of margin and change, which is about 60 mV wide, of the same order as the roughly 45 mV that the architecture gives for the bias that lifts VCASP above its replica. A fixed offset cannot hold the cascode's saturation as well, which is why the charge pump's bias is to track the threshold.

Checks by hand
~~~~~~~~~~~~~~

At tt 27 C, from the table and the operating points of the same bench:

- The output resistance, 56.2 MOhm, agrees with the (gm + gmbs) · ro · ro estimate of 55.4 MOhm within 1.5%, the estimate being the lower. At the other runs the two agree within 2.2%, apart from tt -40 C (4.6%), where XB is at the edge of saturation.
- An ideal 1:1 mirror gives 20 uA. IOUT lies within -0.06% and +0.11% of it at tt 27 C, and within -0.27% and +0.39% of it over every run and point.
- A constant output resistance would change IOUT from 1.65 V to 2.5 V by -0.85 V / (Rout · IOUT) = -0.85 V / (56.2 MOhm · 20.009 uA) = -0.076%. The simulated -0.108% has the same sign and is 1.43 times larger, because the cascode's ro falls as its source-drain voltage shrinks (the sink gave 1.4 to 1.5 for its low end). At tt -40 C the estimate is -0.300% against the simulated -0.411%.
- XB's source-drain voltage at OUT = 2.5 V is 1.42 V less the cascode's VSG of 1.169 V, 0.251 V, and the model reports 0.2505 V. Less XB's VDSAT of 0.184 V, that is the 0.066 V margin of the table.
- The output cascode reaches its saturation voltage near OUT = 2.5 V plus its margin at 2.5 V, 2.94 V, against the 2.970 V compliance. At tt -40 C and ff -40 C the compliance (2.614 V and 3.265 V) lies below that point instead, because with XB near saturation the output resistance is low (14.2 MOhm and 37.4 MOhm) and the current leaves the 0.5% band first.

Layout
------

The cell is built by kaot/chargepump/cascode.py, the code that the sink shares, with an nwell ring from kaot/primitives/ring.py. The mirror units lie in one row at the bottom in the order dummy A B A B B A B A dummy, and the two cascodes lie side by side in a row above it, the reference cascode on the left and the output cascode on the right, two tracks apart and centred over the mirror to the nearest track. Every pfet row carries an n-tap strip below its diffusion, tied to its own body bar and through it to VDD, so that no p diffusion lies farther than the 15 um of LU.3 from a tap contact whatever the ring.

A closed ring of n-tap, one track (0.46 um) wide with its nsdm, li1 and met1, surrounds the devices and carries VDD. The ring draws one nwell rectangle over the ring and everything inside it, 0.33 um beyond the tap's outer edge (difftap.19), and an hvi rectangle of the same size. The rows' own nwells lie inside it, so the cell has one nwell: in build/gds/kaot_cp_source.gds (``python -m kaot.build layouts build`` on commit 7be4618, read back with klayout.db) the nwell layer merges into one polygon without holes, and the tap layer into the ring with one hole and the three row strips.

Each row brings its nets out on met2 bars, one bar a net. The mirror drains and gate reach the cascodes through met3 wires in columns beside the devices, XA and the gate (IREF) on the left with the gate outermost and XB on the right, so that the two drains see wiring of the same kind. The cascode gates are joined by one met2 wire between the two cascodes, and the mirror's source and body bars and the cascodes' body bars run on met2 to vias on the ring's met1. IREF, VCASP and OUT are labelled on their met2 bars and VDD on the ring's met1.

With the sizes above, the ring's outer edge measures 98.9 um by 35.88 um (the mirror row alone is 93.38 um wide), and the nwell 99.56 um by 36.54 um. The layout passed DRC, LVS and extraction in ``signoff run signoff/chargepump.toml`` on commit 8979d61, whose area figure, 3637.9 um2, is the bounding box of every layer and so includes the nwell.

Not covered yet
---------------

The runs above use the schematic netlist with a fixed, ideal VCASP referred to VDD. The extracted netlist, the charge pump's own tracking cascode bias, the trim array that joins the UP branch at the output cascode's source, and the source together with the charge pump's switches are not simulated here, and neither is mismatch. There is no second calculation of the source's figures on a flat netlist written by hand, as benches/sink_dc_flat.sp gives for the sink, and the bench's figure code has no pytest case on a stand-in netlist.
