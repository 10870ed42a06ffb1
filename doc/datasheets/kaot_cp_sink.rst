kaot_cp_sink
============

kaot_cp_sink is the cascoded NMOS current sink of the charge pump. IBIAS enters the reference XA at IREF, a wide-swing cascoded diode, and two outputs copy it: XB sinks the DN current at OUT, and XC sinks the UP reference current at IREFP, which draws it out of the IREF pin of kaot_cp_source. The reference therefore shares its gate with both outputs and cancels in IUP - IDN, and XB against XC is the pair that remains on the sink's side (Charge-pump sizing, Current path). The three mirror devices form one common-centroid row (ccm\_) with one dummy unit at each end, each device has its cascode (mos\_) in a row above the mirror, and a closed psub ring surrounds the cell.

In the charge pump the cell is biased by kaot_cp_bias, which drives VCASN and takes its own copies of IBIAS from devices on the IREF net, so the reference's gate also drives devices outside the cell. The characterisation of kaot_cp_bias (``make refs-dc``) is given in the kaot_cp_bias datasheet. The runs in this datasheet do not include that cell and still hold VCASN at the sizing's window target of each run with an ideal source.

Ports
-----

=====  =========  ================================================================
port   direction  description
=====  =========  ================================================================
IREF   input      reference current (IBIAS) into the pin, 20 uA nominal, on the gates of XA, XB and XC and of the copies in kaot_cp_bias
VCASN  input      gate of all three cascodes, from kaot_cp_bias in the charge pump and from an ideal source at the run's window target in the runs below
OUT    output     DN current, copied by XB and sunk from the pin
IREFP  output     UP reference current, copied by XC and sunk from the pin, which joins the IREF pin of kaot_cp_source
VSS    supply     ground, substrate and the psub ring
=====  =========  ================================================================

Devices
-------

The device sizes are read from the "sink" entry of kaot/chargepump/sizes.json, which ``make sizing`` wrote on commit feaf1be. The sizing of commit 53045a1 moved the cascode-gate windows in the same file and left the device sizes as they were, and the table below agrees with the file at commit 9d22f38. All devices are sky130_fd_pr__nfet_g5v0d10v5.

==========================  ============  =====  ============  ==============================================
device                      W per finger  L      fingers       placement
==========================  ============  =====  ============  ==============================================
mirror, reference (XA)      5 um          8 um   2 units of 2  ccm\_ row, pattern dummy A B C C B A dummy
mirror, DN output (XB)      5 um          8 um   2 units of 2  same row
mirror, third output (XC)   5 um          8 um   2 units of 2  same row
dummies                     5 um          8 um   2 units of 2  row ends, every terminal on VSS
cascode, reference          5 um          1 um   4             mos\_ row above the mirror, on the left
cascode, third output       5 um          1 um   4             mos\_ row above the mirror, in the middle
cascode, DN output          5 um          1 um   4             mos\_ row above the mirror, on the right
==========================  ============  =====  ============  ==============================================

In build/netlist/kaot_cp_sink.spice the mirror subcircuit ccm_n_w5_l8_u2_r2x2x2__24ab0659 holds XM0 (XA), XM1 (XB), XM2 (XC) and XDUMMY with mult=4 m=4 each, and the cascodes XCASA, XCASB and XCASC are each mos_n_w5_l1_f4 with mult=4 m=4. The netlist writers give the finger count as both mult and m on every device line, as the kit's own symbols do, because ngspice and LVS multiply by m while the kit's models scale their mismatch with mult. The netlists of commit 1776d1c gave the fingers as m alone, and ``make sink-dc`` on commit 39dfeb4, whose netlists give them as mult and m, printed the same figures to the five digits that the make target shows.

The sizing chose the mirror as part of the candidate set of least estimated area that holds every condition of the sizing, with the threshold mismatch constants measured under the kit's tt_mm models, and the cascode as the candidate of least area that leaves the mirror its headroom at OUT = 0.8 V at every run. Every cascode candidate of the sizing is 1 um long, because shorter cascodes make the output current depend more on OUT. With 0.5 um cascodes on the same mirror, sources and VCASN, IOUT changes by -0.108% from OUT = 1.65 V to 0.8 V at tt 27 C and by -0.152% at ss 85 C, against -0.025% and -0.044% with the 1 um cascodes (``make sink-dc-short-cascode`` and ``make sink-dc`` on commit 9d22f38):

=========================================  ========  ========  ========  ========  ========  ========  ========
figure, 0.5 um cascodes                    tt 27 C   ss 85 C   ff -40 C  sf 85 C   fs -40 C  tt -40 C  tt 85 C
=========================================  ========  ========  ========  ========  ========  ========  ========
IOUT at OUT = 0.8 V (uA)                   19.987    19.981    19.991    19.984    19.988    19.991    19.982
IOUT at OUT = 1.65 V (uA)                  20.009    20.011    20.006    20.011    20.006    20.006    20.011
IOUT at OUT = 2.5 V (uA)                   20.020    20.026    20.014    20.023    20.016    20.015    20.025
IOUT change, 1.65 V to 0.8 V (%)           -0.1083   -0.1521   -0.0761   -0.1341   -0.0887   -0.0780   -0.1473
IOUT change, 1.65 V to 2.5 V (%)           0.0556    0.0755    0.0397    0.0597    0.0493    0.0419    0.0700
=========================================  ========  ========  ========  ========  ========  ========  ========

benches/sink_dc_short_cascode.sp is a flat deck of the three-output row (dummy A B C C B A dummy) with IREFP held at 1.65 V. ``make sink-dc-short-cascode`` on commit 6f9e896 with that row printed the same figures as the earlier two-output deck, to the digits shown, because XC draws no current from IREF at DC and leaves XB's operating point as it is.

At these bias points the 0.5 um version exceeds the sink's 0.15% share of the VCTRL budget (design review R19) at ss 85 C and uses 98% of it at tt 85 C, while the 1 um cascodes use at most 30% of it. The difference was larger with the earlier 14 um by 4 um mirror at a fixed VCASN of 1.2 V, where the 0.5 um cascodes gave -1.661% against -0.417% at fs -40 C (commit 1776d1c).

DC characterisation
-------------------

The schematic netlist from the build (build/netlist/kaot_cp_sink.spice) was simulated by ``make sink-dc`` on commit 9d22f38 (benches/sink_dc.sp, ngspice 45, one thread a run) at the five corners of the specification and at tt -40 C and 85 C. IREF is 20 uA from an ideal source, and IREFP is held at 1.65 V by an ideal source while OUT is swept. VCASN is an ideal source at the target of the run's VCASN window in kaot/chargepump/sizes.json. ``make sizing`` on commit 53045a1 found that window on its own netlist of the sized current path as the range of gate voltages at which every sink mirror device stays at least 0.1 V above saturation, every sink cascode stays in saturation and the DN current changes by at most 0.15% of ICP from VCTRL = 1.65 V to 0.8 V, and the target is its middle (Charge-pump sizing, Method). make writes the target into the run's conditions.spice as the parameter vcasn, from ``kaot.chargepump.sizing.bias_targets``, and stops with a message when the sizes file holds no window for the run. The ideal source stands in for kaot_cp_bias. The sink has no supply pin and holds no resistor or capacitor, so neither VDD nor the corners' resistance and capacitance settings enter. Note that in this kit's model files the fs section raises the threshold of nfet_g5v0d10v5 by 45 mV and lowers that of pfet_g5v0d10v5 by 80 mV in magnitude, so fs is slow N and fast P for these devices, the opposite of its header comment.

The margin of a device is its VDS less its VDSAT, both as the model reports them. XB is the output mirror device, and XA the reference device, whose margin does not depend on OUT. The cascode margin is that of the output cascode at OUT = 0.8 V, the low end of the VCTRL range, where it is least. The output resistance is the small-signal value at OUT = 1.65 V from a transfer-function analysis, and the estimate below it is (gm + gmbs) · ro · ro of the output cascode over XB at the same operating point. The compliance is the lowest OUT at which IOUT lies within 0.5% of its value at 1.65 V. ``make sink-dc`` on commit 0374400, before XC was added, printed the same figures to every digit shown in the table below.

=========================================  ========  ========  ========  ========  ========  ========  ========
figure                                     tt 27 C   ss 85 C   ff -40 C  sf 85 C   fs -40 C  tt -40 C  tt 85 C
=========================================  ========  ========  ========  ========  ========  ========  ========
VCASN, window target (V)                   1.645     1.650     1.647     1.535     1.760     1.683     1.612
IOUT at OUT = 0.8 V (uA)                   19.996    19.993    19.998    19.993    19.998    19.998    19.993
IOUT at OUT = 1.65 V (uA)                  20.001    20.002    20.001    20.002    20.000    20.001    20.002
IOUT at OUT = 2.5 V (uA)                   20.003    20.004    20.002    20.005    20.002    20.002    20.005
IOUT change, 1.65 V to 0.8 V (%)           -0.0252   -0.0439   -0.0132   -0.0445   -0.0125   -0.0125   -0.0452
IOUT change, 1.65 V to 2.5 V (%)           0.0095    0.0127    0.0077    0.0138    0.0071    0.0071    0.0140
XB margin at OUT = 0.8 V (V)               0.217     0.177     0.264     0.181     0.261     0.262     0.179
XB margin at OUT = 1.65 V (V)              0.221     0.182     0.267     0.186     0.264     0.265     0.184
XA margin (V)                              0.220     0.181     0.266     0.185     0.264     0.264     0.183
output cascode margin at OUT = 0.8 V (V)   0.124     0.084     0.169     0.086     0.169     0.168     0.086
output resistance at 1.65 V (MOhm)         447       336       639       311       691       694       305
(gm + gmbs) · ro · ro estimate (MOhm)      445       333       637       309       690       693       303
compliance (V)                             0.550     0.603     0.493     0.600     0.494     0.494     0.600
=========================================  ========  ========  ========  ========  ========  ========  ========

At the window targets every mirror device stays at least 0.177 V above saturation (XB at OUT = 0.8 V, ss 85 C), and the output cascode at least 0.084 V at OUT = 0.8 V (ss 85 C, with 0.086 V at sf 85 C and tt 85 C). The output resistance is 305 MOhm or more, and IOUT changes by at most -0.045% from OUT = 1.65 V to 0.8 V (tt 85 C), 30% of the sink's share. With the earlier sizes and the fixed VCASN of 1.2 V (commit 1776d1c) XB had 0.010 V at fs -40 C, where the output resistance was 14.1 MOhm and the change -0.417%. The output resistance and the change are better at every run, and XB's margin at OUT = 0.8 V is higher at six runs and the same 0.181 V, to the three digits shown, at sf 85 C.

Two figures are worse than with the earlier sizes. The output cascode keeps 0.084 V to 0.169 V above its saturation voltage at OUT = 0.8 V, against 0.344 V or more before, because at the sized targets more of the headroom at OUT = 0.8 V goes to the mirror. The compliance rose at six of the seven runs, to between 0.493 V and 0.603 V (0.349 V before at tt 27 C), and fell only at fs -40 C (0.494 V against 0.698 V).

The bench prints no figure of XC. A scratch copy of it that reads the IREFP current (build/dc-hand/sink_op.sp, the same seven runs, on the tree of commit 9d22f38, not committed) gives:

- With OUT and IREFP both at 1.65 V, the IREFP current equals IOUT in all seven printed digits at every run, and XC's margin equals XB's, 0.182 V or more.
- With IREFP at 0.8 V, the IREFP current equals IOUT at OUT = 0.8 V in the table, XC's cascode keeps the margin of XB's cascode at OUT = 0.8 V, and IOUT at OUT = 1.65 V does not move.

In the charge pump IREFP sits at the source's IREF node, 2.156 V at tt 27 C and 1.895 V at ss 85 C in scratch runs of benches/source_dc.sp (on the tree of commit 9d22f38, not committed). XC's VDS is set by VCASN as XB's is, so only its cascode gains the headroom above 1.65 V.

The earlier cascode-gate windows, in the sizes file of commit bb6c6af, were found for the same device sizes without the condition that the cascodes stay saturated, and their targets lay 0.087 V to 0.138 V higher. Scratch runs of benches/sink_dc.sp at those targets (the same seven runs, on the tree of commit 0374400, not committed) left the output cascode only 0.016 V above its saturation voltage at OUT = 0.8 V at ss 85 C, sf 85 C and tt 85 C. At the present targets the output cascode gains 0.068 V to 0.108 V of margin and XB loses 0.064 V to 0.106 V. The output resistance is 38% to 45% lower (305 MOhm against 496 MOhm at tt 85 C), while the change towards 0.8 V and the compliance are slightly better at every run.

The mirror's VDS is VCASN less the cascode's VGS, so a lower VCASN gives the mirror less headroom at OUT = 0.8 V and the cascode more. In the sweep tables that ``make sizing`` writes under build/sizing/windows, whose edges agree with the sizes file of commit 53045a1, the low edge of the window is set at every run by the sink mirror's margin at VCTRL = 0.8 V and the high edge by the saturation of the output cascode at VCTRL = 0.8 V. Scratch runs of benches/sink_dc.sp with VCASN at the edges of each run's window in place of the target (the same seven runs, on the tree of commit 0374400, not committed) give both ends:

- At the low edge the mirror has 0.100 V to 0.104 V and the output cascode 0.158 V to 0.330 V at OUT = 0.8 V, and IOUT changes by -0.041% to -0.062%.
- At the high edge the output cascode keeps 0.006 V to 0.010 V above its saturation voltage at OUT = 0.8 V and the mirror 0.246 V to 0.420 V, and IOUT changes by -0.018% to -0.050%.

XA, XB and the output cascode therefore stay in saturation across the whole window at all seven runs, and the change stays within -0.062%, 41% of the share. The window is 0.190 V wide at ss 85 C and 0.195 V to 0.415 V at the other runs. kaot_cp_bias must hold VCASN inside it at every corner, and the open item stands in signoff/pending as kaot:miss:cascode_bias_headroom.

Second calculations
-------------------

benches/sink_dc_flat.sp is a flat netlist written by hand from build/netlist/kaot_cp_sink.spice, apart from the netlist writers. Each finger is its own instance with mult=1 m=1: sixteen mirror fingers of 5 um by 8 um in the order of the row (dummy A B C C B A dummy, two fingers a unit) and four fingers of 5 um by 1 um for each of the three cascodes. Its sources and control section are those of benches/sink_dc.sp, with VCASN from the same parameter and IREFP held at 1.65 V. ``make sink-dc-flat`` on commit 9d22f38 gave the figures below at tt 27 C. At every run it agreed with ``make sink-dc`` in all seven significant digits that ngspice prints, except the change from 1.65 V to 2.5 V at ff -40 C and tt -40 C, which differs by one unit in the seventh digit. Because every finger is a separate instance in the flat deck, the agreement also shows that the m of the writers' instances acts at DC exactly as separate fingers do.

=========================================  ================  =====================
figure at tt 27 C                          ``make sink-dc``  ``make sink-dc-flat``
=========================================  ================  =====================
IOUT at OUT = 0.8 V (uA)                   19.99624          19.99624
IOUT at OUT = 1.65 V (uA)                  20.00129          20.00129
IOUT at OUT = 2.5 V (uA)                   20.00319          20.00319
IOUT change, 1.65 V to 0.8 V (%)           -0.0252134        -0.0252134
IOUT change, 1.65 V to 2.5 V (%)           0.009533411       0.009533411
XB margin at OUT = 0.8 V (V)               0.2167720         0.2167720
XB margin at OUT = 1.65 V (V)              0.2206334         0.2206334
XA margin (V)                              0.2196343         0.2196343
output cascode margin at OUT = 0.8 V (V)   0.1242395         0.1242395
output resistance at 1.65 V (MOhm)         446.6327          446.6327
(gm + gmbs) · ro · ro estimate (MOhm)      444.7796          444.7796
compliance (V)                             0.5498606         0.5498606
=========================================  ================  =====================

Both decks share their measurement code, so the figures were also checked by hand against the table of the ``make sink-dc`` run. The operating-point voltages quoted below come from a scratch copy of benches/sink_dc.sp that prints them (build/dc-hand/sink_op.sp), run at tt 27 C on the tree of commit 9d22f38 with the run's VCASN target and not committed.

- The output resistance agrees with the (gm + gmbs) · ro · ro estimate within 0.7% at every run (0.4% at tt 27 C), the estimate being the lower at every run.
- An ideal 1:1 mirror gives 20 uA, and every IOUT lies between -0.035% and +0.025% of it.
- A constant output resistance would change IOUT from 1.65 V to 2.5 V by 0.85 V / (Rout · IOUT) = 0.85 V / (446.6 MOhm · 20.001 uA) = +0.0095% at tt 27 C. The simulated +0.0095% agrees with it within 0.2%, and within 0.6% at the three 85 C runs, while at the three -40 C runs the simulated change is 16% larger than the estimate. Towards 0.8 V the same estimate gives -0.0095% at tt 27 C, while the simulated change is -0.025%, 2.65 times larger, and 2.0 to 3.5 times larger at the other runs, because the output cascode's VDS has fallen to 0.249 V at OUT = 0.8 V and its ro falls with it.
- XB's VDS is VCASN less the output cascode's VGS. At tt 27 C and OUT = 0.8 V the cascode's VGS is 1.094 V, so XB's VDS is 1.645 V - 1.094 V = 0.551 V (the model reports 0.5504 V), and less XB's VDSAT of 0.334 V that gives the 0.217 V margin of the table. The cascode's VDS is the remaining 0.249 V of OUT, against its VDSAT of 0.125 V, which is the 0.124 V cascode margin.
- The output cascode reaches its saturation voltage near OUT = 0.8 V less its margin, 0.676 V at tt 27 C, yet the compliance is 0.550 V. Below that point the cascode runs in its linear region while XB stays saturated (0.161 V of margin at OUT = 0.55 V), so IOUT falls gradually and leaves the 0.5% band only at 0.550 V. The compliance therefore no longer marks the cascode's edge, as it did with the earlier sizes.

KAOT architecture (Charge pump) quotes mirror margins and output resistances of a separate simulation of the extracted sink at the earlier sizes and the fixed VCASN. They are not compared with the figures above.

Layout
------

The mirror units lie in one row in the order dummy A B C C B A dummy, and the three cascodes lie side by side in a row above it, two tracks apart and centred over the mirror: the reference cascode on the left, XC's in the middle and XB's on the right. Every row carries a p-tap strip below its diffusion, tied to its own body bar and through it to VSS, so that no n-diffusion lies farther than the 15 um of LU.2 from a tap contact whatever the ring. A closed psub ring surrounds the devices and carries VSS.

Each row brings its nets out on met2 bars, one bar a net. The mirror drains and gate reach the cascodes through met3 wires, so that the cell links at any legal size. XA and the gate (IREF) take columns on the left of the devices and XB one on the right, so that those two drains see wiring of the same kind. XC's drain rises on a met3 wire in the two-track gap between the reference cascode and its own. The cascode gates are joined by one met2 wire along their track. The mirror's source and body bars and the outer cascodes' body bars run on met2 to vias on the ring's met1, and the middle cascode's body bar joins that of the reference cascode. IREF, VCASN, OUT and IREFP are labelled on their met2 bars and VSS on the ring's met1.

In build/gds/kaot_cp_sink.gds (``make layouts`` on commit 9d22f38, read back with klayout.db) the mirror row measures 141.22 um by 8.28 um and the ring's tap 146.74 um by 17.94 um. The cell's outline lies one track outside the tap (Geometry check, Outlines) and measures 147.66 um by 18.86 um, 2784.9 um2. It encloses every layer, and the ring's thick-oxide marker fills it. ``make check-geometry`` on the same GDS passed the cell's mirror row and ring. The three-output cell has not been through sign-off in these runs. The two-output cell of the same device sizes, 112.7 um by 18.4 um, passed DRC, LVS and extraction in the sign-off of the clean-clone CI run of commit e72fc00 (``signoff run signoff/chargepump.toml``, layouts of commit c7069cd), with an area figure of 2073.7 um2.

Not covered yet
---------------

The runs above use the schematic netlist with an ideal VCASN at the sized window target of each run and IREFP held at 1.65 V. The make targets print no figure of XC. The extracted netlist, kaot_cp_bias with its copies on IREF and the sink together with kaot_cp_source are simulated by the refs bench and ``make refs-dc`` (kaot_cp_bias datasheet), and the charge pump's switches by none yet.
