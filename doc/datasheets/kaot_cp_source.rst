kaot_cp_source
==============

kaot_cp_source is the cascoded PMOS current source of the charge pump. A wide-swing cascode mirror copies the reference current, which XC of kaot_cp_sink draws out of IREF through its IREFP pin, to OUT, where it is sourced. The drain of the output mirror device XB, which is the source of the output cascode, is brought out as TRIM, where kaot_cp_trim adds the trim current below the cascode. The trim's 16 offset units drain into the IREF node (the trim's VBP), beside the reference diode, so that in the charge pump XA carries the IREFP current less 16 unit currents (Charge-pump sizing, Current path). The mirror pair is one common-centroid row (ccm\_) with one dummy unit at each end, each branch has its cascode (mos\_) in a row above the mirror, and a closed nwell guard ring surrounds the cell. The ring's nwell covers the ring and everything inside it.

In the charge pump the cell is biased by kaot_cp_bias, which drives VCASP. The characterisation of kaot_cp_bias (``make refs-dc``) is given in the kaot_cp_bias datasheet. The runs in this datasheet do not include that cell, the sink or the trim, and still hold VCASP at the sizing's window target of each run with an ideal source.

Ports
-----

=====  =========  ================================================================
port   direction  description
=====  =========  ================================================================
IREF   input      reference current out of the pin into IREFP of kaot_cp_sink, 20 uA nominal, on the mirror gates and the trim's VBP
VCASP  input      gate of both cascodes, from kaot_cp_bias in the charge pump and from an ideal source at the run's window target in the runs below
OUT    output     UP current, sourced from the pin
TRIM   input      drain of XB and source of the output cascode, where the trim's OUT adds its current, left open in the runs below
VDD    supply     supply, the mirror sources, every pfet body and the nwell ring
=====  =========  ================================================================

Devices
-------

The device sizes are read from the "source" entry of kaot/chargepump/sizes.json, which ``make sizing`` wrote on commit feaf1be. The sizing of commit 53045a1 moved the cascode-gate windows in the same file and left the device sizes as they were, and the table below agrees with the file at commit 9d22f38. All devices are sky130_fd_pr__pfet_g5v0d10v5.

==========================  ============  =====  ============  ================================================================
device                      W per finger  L      fingers       placement
==========================  ============  =====  ============  ================================================================
mirror, reference (XA)      14 um         4 um   8 units of 2  ccm\_ row, pattern dummy A B A B A B A B B A B A B A B A dummy
mirror, output (XB)         14 um         4 um   8 units of 2  same row
dummies                     14 um         4 um   2 units of 2  row ends, every terminal on VDD
cascode, reference          14 um         1 um   12            mos\_ row above the mirror, on the left
cascode, output             14 um         1 um   12            mos\_ row above the mirror, on the right
==========================  ============  =====  ============  ================================================================

In build/netlist/kaot_cp_source.spice the mirror subcircuit ccm_p_w14_l4_u2_r8x8_d1_XA_XB holds XM0 (XA) and XM1 (XB) with mult=16 m=16 each and XDUMMY with mult=4 m=4, and the cascodes XCASA and XCASB are each mos_p_w14_l1_f12 with mult=12 m=12. XB's drain is the port TRIM, the source of XCASB. Every body, the cascodes' included, is on VDD, so the cascodes see a source-to-body voltage equal to the source-drain voltage of their mirror device. Both lengths lie outside the band from about 1.5 um to 3 um in which the kit's pfet model shows impact-ionisation current (KAOT architecture, Charge pump), and the cell refuses a mirror or cascode length between 1 um and 4 um, exclusive. The mirror has twice the units of the earlier sizes, and the cascode is the sizing's candidate of least saturation voltage, because the source's headroom at OUT = 2.5 V is shared by its mirror and the trim units.

The sizes file also holds, for every run, the VCASP window that ``make sizing`` found on commit 53045a1 on its own netlist of the sized current path (Charge-pump sizing, Method). It is the range of gate voltages, referred to ground, at which both source mirror devices, the offset units and, at code 31, every trim unit stay at least 0.1 V above saturation, every source cascode stays in saturation, and the UP current changes by at most 0.15% of ICP from VCTRL = 1.65 V to 2.5 V, at codes 0 and 31. The target is its middle.

DC characterisation
-------------------

The schematic netlist from the build (build/netlist/kaot_cp_source.spice) was simulated by ``make source-dc`` on commit 9d22f38 (benches/source_dc.sp, ngspice 45, one thread a run) at the five corners of the specification and at tt -40 C and 85 C. Each run takes VDD from its corner: 3.3 V at tt (also at -40 C and 85 C), 3.0 V at ss, sf and fs, and 3.6 V at ff. make writes it as the parameter vdd into the run's conditions.spice, together with the kit's corner section, the temperature and the parameter vcasp, the run's window target from ``kaot.chargepump.sizing.bias_targets``, and stops with a message when the sizes file holds no window for the run. IREF draws 20 uA out of the pin into an ideal current source, VCASP is an ideal source at the target, OUT is held by a voltage source and TRIM is left open. The ideal VCASP stands in for kaot_cp_bias, and the ideal IREF for XC of kaot_cp_sink. No offset units are on IREF, so XA carries the whole 20 uA. The cell holds no resistor or capacitor, so the corners' resistance and capacitance settings do not enter. Note that in this kit's model files the fs section lowers the threshold of pfet_g5v0d10v5 by 81 mV in magnitude (XB at 27 C: 0.928 V against 1.010 V at tt) and the sf section raises it by 81 mV (1.091 V), so fs is slow N and fast P for these devices, the opposite of its header comment.

The bench sets reltol to 1e-6. With the default of 1e-3 a DC sweep point may stop as far as 0.1% of IOUT from the exact solution, close to the linear step from the point before, and that is as large as the changes measured here. In a scratch run of the bench at tt 27 C with the default (on the tree of commit 0374400 at the run's VCASP target, not committed) the change from 1.65 V to 2.5 V came out -0.017% against -0.024% with 1e-6. With 1e-6, scratch runs at all seven runs put the sweep's currents within one unit of the seventh digit of separate operating points at 0.8, 1.65 and 2.5 V.

The margin of a device is its \|VDS\| less its \|VDSAT\|, both as the model reports them (the model gives both with the sign of an nfet, positive for a conducting pfet). XB is the output mirror device, and XA the reference device, whose margin does not depend on OUT. The source's worst end is the high end of OUT, so XB's margin is given at OUT = 2.5 V and 1.65 V, and the output cascode's at OUT = 2.5 V, where it is least. The output resistance is the small-signal value at OUT = 1.65 V from a transfer-function analysis, and the estimate below it is (gm + gmbs) · ro · ro of the output cascode over XB at the same operating point. The compliance is the highest OUT at which IOUT lies within 0.5% of its value at 1.65 V, from a sweep of OUT from 0 V to VDD in 1 mV steps. ``make source-dc`` on commit 0374400, before the TRIM port was added, printed the same figures to every digit shown in the table below.

=========================================  ========  ========  ========  ========  ========  ========  ========
figure                                     tt 27 C   ss 85 C   ff -40 C  sf 85 C   fs -40 C  tt -40 C  tt 85 C
=========================================  ========  ========  ========  ========  ========  ========  ========
VDD (V)                                    3.30      3.00      3.60      3.00      3.00      3.30      3.30
VCASP, window target (V)                   1.600     1.538     1.650     1.493     1.462     1.482     1.705
IOUT at OUT = 0.8 V (uA)                   20.005    20.006    20.005    20.006    20.005    20.004    20.006
IOUT at OUT = 1.65 V (uA)                  20.002    20.002    20.003    20.001    20.001    20.002    20.003
IOUT at OUT = 2.5 V (uA)                   19.998    19.990    19.999    19.990    19.993    19.997    19.998
IOUT change, 1.65 V to 0.8 V (%)           0.0129    0.0207    0.0115    0.0224    0.0179    0.0124    0.0143
IOUT change, 1.65 V to 2.5 V (%)           -0.0236   -0.0561   -0.0174   -0.0579   -0.0399   -0.0220   -0.0268
XB margin at OUT = 2.5 V (V)               0.364     0.201     0.527     0.203     0.232     0.383     0.347
XB margin at OUT = 1.65 V (V)              0.370     0.210     0.531     0.212     0.239     0.388     0.353
XA margin (V)                              0.367     0.209     0.527     0.210     0.238     0.386     0.350
output cascode margin at OUT = 2.5 V (V)   0.210     0.038     0.389     0.036     0.083     0.231     0.195
output resistance at 1.65 V (MOhm)         274       161       324       151       193       289       244
(gm + gmbs) · ro · ro estimate (MOhm)      273       160       323       150       193       288       243
compliance (V)                             2.884     2.666     3.068     2.665     2.701     2.889     2.874
=========================================  ========  ========  ========  ========  ========  ========  ========

At tt 27 C IOUT is 20.002 uA at OUT = 1.65 V against the 20 uA drawn from IREF. The sf run, at 85 C and VDD = 3.0 V, gives the lowest current, 19.990 uA at OUT = 2.5 V, 0.05% below the reference.

Headroom and VCTRL dependence
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

KAOT architecture (Charge pump) asks that every mirror device stay at least 0.1 V above its saturation voltage, that the cascode stay saturated at VDD = 3.0 V and OUT = 2.5 V, and that the source's current change from OUT = 1.65 V to 2.5 V by no more than its share of the 0.3% VCTRL budget, 0.15% in the sizing (design review R19). At the window targets, on commit 9d22f38:

- Both mirror devices stay at least 0.201 V above saturation at every run, least at ss 85 C (XB at OUT = 2.5 V) and sf 85 C (0.203 V). With the earlier sizes and the fixed VCASP = VDD - 1.42 V (commit 7be4618) only tt 85 C held 0.1 V, and XB had 0.005 V at tt -40 C.
- IOUT changes by at most -0.058% from 1.65 V to 2.5 V (sf 85 C), 39% of the share, against -0.411% at tt -40 C before. The output resistance is 151 MOhm or more, against 14.2 MOhm at tt -40 C before.
- The output cascode stays saturated at OUT = 2.5 V at every run. Its least margins are 0.036 V at sf 85 C and 0.038 V at ss 85 C, the two hot corners with VDD = 3.0 V, and it keeps 0.083 V or more at the other runs. Its margin is lower than with the earlier sizes at every run (0.079 V at ss 85 C and 0.113 V at sf 85 C before).
- The compliance lies at 2.665 V or above at every run, but it is lower than before at four runs: 2.884 V against 2.970 V at tt 27 C, 3.068 V against 3.265 V at ff -40 C, 2.701 V against 2.719 V at fs -40 C and 2.874 V against 2.932 V at tt 85 C. It is higher at ss 85 C, sf 85 C and tt -40 C.

The earlier cascode-gate windows, in the sizes file of commit bb6c6af, were found for the same device sizes without the condition that the cascodes stay saturated, and their targets lay 0.037 V to 0.065 V lower. Scratch runs of benches/source_dc.sp at those targets (the same seven runs, on the tree of commit 0374400, not committed) left the output cascode only 0.002 V above its saturation voltage at OUT = 2.5 V at ss 85 C and 0.003 V at sf 85 C. At the present targets the output cascode gains 0.029 V to 0.052 V of margin and XB loses 0.028 V to 0.051 V. The output resistance is 1% to 10% lower (151 MOhm against 167 MOhm at sf 85 C), and the compliance is higher at every run. The change towards 2.5 V is smaller at the two hot corners (-0.058% against -0.065% at sf 85 C) and nearly the same at the other runs.

At VDD = 3.0 V and OUT = 2.5 V only 0.5 V is left across XB and its cascode together, and a lower VCASP gives XB more source-drain voltage and the cascode less. In the sweep tables that ``make sizing`` writes under build/sizing/windows, whose edges agree with the sizes file of commit 53045a1, the high edge of the source's window is set at every run by the bit 4 trim units at code 31 and VCTRL = 2.5 V, which come within 0.1 V of saturation before XB does. At the seven runs here the low edge is set by the saturation of the output cascode at VCTRL = 2.5 V. The window is 55 mV wide at ss 85 C and sf 85 C, and 0.195 V to 0.94 V at the other five runs. Scratch runs of benches/source_dc.sp with VCASP at the edges of each run's window in place of the target (the same seven runs, on the tree of commit 0374400, not committed) give both ends:

- At the low edge the output cascode keeps 0.008 V to 0.016 V above its saturation voltage at OUT = 2.5 V and XB 0.222 V to 0.898 V, and IOUT changes by -0.030% to -0.061%.
- At the high edge the mirror has 0.157 V to 0.183 V at OUT = 2.5 V and the output cascode 0.057 V to 0.760 V (0.059 V at ss 85 C, 0.057 V at sf 85 C), and IOUT changes by -0.031% to -0.059%.

XA, XB and the output cascode therefore stay in saturation across the whole window at all seven runs. Note that the bench carries no trim current, while the sizing's netlist sets the high edge with the trim at code 31. kaot_cp_bias must hold VCASP inside the window at every corner, which at ss 85 C and sf 85 C means within about 27 mV of the target, and the open item stands in signoff/pending as kaot:miss:source_cascode_headroom.

Checks by hand
~~~~~~~~~~~~~~

At tt 27 C, from the table and from a scratch copy of benches/source_dc.sp that prints the operating-point voltages (build/dc-hand/source_op.sp, at the run's VCASP target on the tree of commit 9d22f38, not committed):

- The output resistance, 274.0 MOhm, agrees with the (gm + gmbs) · ro · ro estimate of 273.1 MOhm within 0.4%, the estimate being the lower. At the other runs the two agree within 0.7%, the estimate always the lower.
- An ideal 1:1 mirror gives 20 uA. IOUT lies within -0.012% and +0.024% of it at tt 27 C, and within -0.051% and +0.030% of it over every run and point.
- A constant output resistance would change IOUT from 1.65 V to 2.5 V by -0.85 V / (Rout · IOUT) = -0.85 V / (274.0 MOhm · 20.002 uA) = -0.0155%. The simulated -0.0236% has the same sign and is 1.52 times larger, because the cascode's ro falls as its source-drain voltage shrinks. The factor is 2.12 at ss 85 C and 2.05 at sf 85 C, where the cascode keeps less than 0.04 V of margin at 2.5 V, and 1.32 to 1.82 at the other runs.
- XB's source-drain voltage at OUT = 2.5 V is VDD - VCASP less the cascode's VSG, 3.3 V - 1.600 V - 1.201 V = 0.499 V, and the model reports 0.4993 V. Less XB's VDSAT of 0.135 V, that is the 0.364 V margin of the table. At ss 85 C the same sum gives 3.0 V - 1.538 V - 1.106 V = 0.356 V for XB, which leaves the cascode 0.144 V against its VDSAT of 0.106 V, the 0.038 V margin of the table.
- The output cascode reaches its saturation voltage near OUT = 2.5 V plus its margin at 2.5 V, 2.710 V at tt 27 C, yet the compliance is 2.884 V. Above that point the cascode runs in its linear region while XB stays saturated (0.263 V of margin at OUT = 2.884 V in the same scratch copy), so the current falls gradually and leaves the 0.5% band only at 2.884 V. With the earlier sizes the compliance (2.970 V) lay near the cascode's edge instead.

Layout
------

The cell is built by kaot/chargepump/cascode.py, the code that the sink shares, with an nwell ring from kaot/primitives/ring.py. The mirror units lie in one row at the bottom in the order dummy A B A B A B A B B A B A B A B A dummy, and the two cascodes lie side by side in a row above it, the reference cascode on the left and the output cascode on the right, two tracks apart and centred over the mirror to the nearest track. Every pfet row carries an n-tap strip below its diffusion, tied to its own body bar and through it to VDD, so that no p diffusion lies farther than the 15 um of LU.3 from a tap contact whatever the ring.

A closed ring of n-tap, one track (0.46 um) wide with its nsdm, li1 and met1, surrounds the devices and carries VDD. The ring draws one nwell rectangle over its whole outline, one track (0.46 um) beyond the tap's outer edge against 0.33 um for difftap.19, and an hvi rectangle of the same size. The rows' own nwells lie inside it, so the cell has one nwell: in build/gds/kaot_cp_source.gds (``make layouts`` on commit 9d22f38, read back with klayout.db) the nwell layer merges into one polygon without holes, and the tap layer into the ring with one hole and the three row strips.

Each row brings its nets out on met2 bars, one bar a net. The mirror drains and gate reach the cascodes through met3 wires in columns beside the devices, XA and the gate (IREF) on the left with the gate outermost and XB on the right, so that the two drains see wiring of the same kind. The cascode gates are joined by one met2 wire between the two cascodes, and the mirror's source and body bars and the cascodes' body bars run on met2 to vias on the ring's met1. IREF, VCASP and OUT are labelled on their met2 bars, TRIM on the mirror's XB bar and VDD on the ring's met1.

In the same GDS the ring's tap measures 172.5 um by 35.88 um (the mirror row alone is 166.98 um wide), and the outline, the nwell and the hvi 173.42 um by 36.8 um, 6381.9 um2, which is also the bounding box of every layer. ``make check-geometry`` on the same GDS passed the cell's mirror row and ring. The cell with the TRIM port has not been through sign-off in these runs. Before the port was added, the cell of the same outline passed DRC, LVS and extraction in the sign-off of the clean-clone CI run of commit e72fc00 (``signoff run signoff/chargepump.toml``, layouts of commit c7069cd), with an area figure of 6381.9 um2. On commit feaf1be, when the nwell reached 0.33 um past the tap and no outline enclosed it, the area figure was 6327.3 um2. The layout at the earlier sizes (4 units of 2 fingers a device, 6 cascode fingers) passed the same checks in ``signoff run signoff/chargepump.toml`` on commit 8979d61, with an area figure of 3637.9 um2.

Not covered yet
---------------

The runs above use the schematic netlist with an ideal VCASP at the sized window target of each run, an ideal reference current and TRIM left open. The extracted netlist, kaot_cp_bias, the source fed from IREFP of kaot_cp_sink, the trim's offset units on IREF and its array on TRIM (the array is simulated with the source in the kaot_cp_trim datasheet), the charge pump's switches and mismatch are not simulated here. There is no second calculation of the source's figures on a flat netlist written by hand, as benches/sink_dc_flat.sp gives for the sink, and the bench's figure code has no pytest case on a stand-in netlist.
