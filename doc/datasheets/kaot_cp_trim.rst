kaot_cp_trim
============

kaot_cp_trim is the 5-bit trim of the charge pump's UP current. Five binary-weighted groups of pfet units (1, 2, 4, 8 and 16 units) sit on the UP mirror's gate VBP with their sources on VDD, so that each unit copies a fixed fraction of the UP reference current. Each bit's devices drive the bit's own drain node, and a pfet series switch between that node and OUT passes the bit's current on when the bit is set. OUT joins the TRIM port of kaot_cp_source, the drain of its output mirror device XB and the source of its output cascode, a low-impedance node whose voltage does not follow VCTRL. The trim current at code N is N times the unit current, nominally. Sixteen more units, the offset units, are drawn in the same array with their drains on VBP, in parallel with the source's reference diode. They take 16 unit currents from the reference, so the UP current at code 16 equals ICP nominally.

A pfet switch conducts when its gate is low, while a TRIM input adds its bit when high. Each switch gate is therefore driven by a CMOS inverter from its TRIM input. The inverter's nfet needs ground, which is why the cell has a VSS port. The pfets (units, switches and inverter pfets) share one closed nwell ring on VDD, and the five inverter nfets sit beside it in a closed psub ring of their own on VSS.

Ports
-----

============  =========  ======================================================================
port          direction  description
============  =========  ======================================================================
VDD           supply     3.3 V nominal, the unit sources, every pfet body and the nwell ring
VSS           supply     ground, the inverter nfets' sources and the psub ring, which ties the substrate
VBP           input      gate of every unit, the UP mirror's gate (the IREF node of kaot_cp_source)
TRIM4..TRIM0  input      static 3.3 V logic trim code, TRIM4 is the MSB, high adds the bit
OUT           output     trim current, sourced from the pin into the TRIM port of kaot_cp_source
============  =========  ======================================================================

Devices
-------

The sizes are read from the "trim" entry of kaot/chargepump/sizes.json, which ``make sizing`` wrote on commit feaf1be. The sizing of commit 53045a1 left them as they were, and the table below agrees with the file at commit 0374400.

=============  ==============  ============  ======  ====================  =================
device         type            W per finger  L       fingers               nets (D G S B)
=============  ==============  ============  ======  ====================  =================
bit k units    pfet_g5v0d10v5  0.6 um        20 um   2 a unit, 2^k units   BITk VBP VDD VDD
offset units   pfet_g5v0d10v5  0.6 um        20 um   2 a unit, 16 units    VBP VBP VDD VDD
switch k       pfet_g5v0d10v5  1 um          1 um    2                     OUT TRIMBk BITk VDD
inverter pfet  pfet_g5v0d10v5  1 um          1 um    1                     TRIMBk TRIMk VDD VDD
inverter nfet  nfet_g5v0d10v5  1 um          0.5 um  1                     TRIMBk TRIMk VSS VSS
=============  ==============  ============  ======  ====================  =================

The unit is the sizing's choice among units of 0.42 um, 0.6 um and 1 um by 10 um and 20 um, two fingers each, as part of the candidate set of least estimated area that holds every condition of the sizing (Charge-pump sizing, Method). It has 24 um2 of gate, against 16.8 um2 for the earlier unit of 0.42 um by 20 um, and on the TRIM port it raises IUP by 45.91 nA, 0.2295% of ICP, at tt 27 C. The unit is sized by its current sigma at -40 C, from the simulated gm/Id and the measured threshold mismatch constants, against both step conditions of design review R2 (design review R16), not by the 50 um2 a unit that KAOT architecture (Charge pump) first gave. Charge-pump sizing (Area) records why the narrower unit was not kept. The sizing keeps the switch and inverter sizes fixed. The switch is 1 um long, the short pfet length that KAOT architecture (Charge pump) allows, and 2 um wide in all, so that the MSB's current of 0.68 uA to 0.81 uA drops less than 10 mV across it at every run below. The inverters carry no static current and are drawn small, with the pfet at 1 um like the switch.

The trim entry also gives offset_units = 16. The offset units are drawn as device OFF of the array, 32 fingers with the gate and the drain on VBP and the source on VDD, so they sit on the source's reference side (Charge-pump sizing, Current path). With the trim on the TRIM port and the sink's third output pulling the UP reference current, code 16 leaves IUP 0.094% of ICP below IDN at tt 27 C (DC characterisation).

The array is a bin\_ of 7 rows by 7 slots, with one dummy unit at each end of every row, a dummy row above and below, and 2 spare slots filled with dummies. Bit 0 takes the centre slot. In build/netlist/kaot_cp_trim.spice the bin\_ subcircuit bin_p_w0p6_l20_u2_b5_OFF16_r7_d1 holds XM0 to XM4 with mult=2, 4, 8, 16 and 32, the offset units XM5 (drain OFF on VBP) with mult=32, XDUMMY (every terminal on VDD) with mult=32 and XDUMMYROW (gate on VBP, drain and source on VDD) with mult=36. The sizing takes the row count of least array outline, with the offset units, among 1 to 11 rows whose long side is at most ten times the short one. For the drawn cell without the offset units, 7 rows keep the cell within 1.2% of the least area of the legal shapes while being far less elongated than the least one, as the outlines of the ring taps show (computed from the placement code of commit bb6c6af with only the rows changed):

====  =================  ==========
rows  outline (um)       area (um2)
====  =================  ==========
1     1394.26 x 22.54    31427
3     566.26 x 28.98     16410
5     400.66 x 40.02     16034
7     317.86 x 51.06     16230
9     317.86 x 62.10     19739
11    235.06 x 73.14     17192
13    235.06 x 84.18     19787
====  =================  ==========

The cell refuses a pfet length between 1 um and 4 um, exclusive, for the units, the switches and the inverter pfets, because the kit's pfet model shows impact-ionisation current between about 1.5 um and 3 um (KAOT architecture, Charge pump). The nfet length is not limited in this way.

DC characterisation
-------------------

The schematic netlists from the build were simulated by ``make trim-dc`` on commit fdad4b1 (benches/trim_dc.sp, ngspice 45, one thread a run) at the five corners of the specification and at tt -40 C and 85 C, each run with the supply of its corner. The trim is wired as in kaot_cp: kaot_cp_bias, kaot_cp_sink, kaot_cp_source and kaot_cp_trim, with an ideal 20 uA IBIAS from VDD into the IREF net of the sink and the bias, the bias's VCASN and VCASP on the sink and the source, the sink's IREFP on the source's IREF, which is also the trim's VBP, and the trim's OUT on the source's TRIM port through a 0 V source that reads the trim's own current. The source's OUT (UP) and the sink's OUT (DN) are each held at 1.65 V by an ideal source, because the steering switches are not built yet, and IOPAMP is held at VDD - 1 V until the op-amp exists. make still writes the run's cascode-gate window targets into conditions.spice and stops when the sizes file holds none for the run, but the deck does not use them.

The codes are set by ``alter`` on the five TRIM sources, at 0 V or VDD, and IUP, the current out of the source's OUT into its 1.65 V source, is read from an operating point at each of the 32 codes together with the trim's OUT current (IOUT). A step is the change of IUP from one code to the next (design review R22), and its percentage is taken of ICP = 20 uA. The run prints every figure as a ``name = value`` line, and make fails on a missing or non-numeric figure and on any error line from ngspice. At tt 27 C VBP is 2.1584 V, VCASP 1.7950 V and the TRIM node 2.9456 V with every bit off, and every current and step is (``make trim-dc`` on commit fdad4b1):

====  =====  =========  =========  =========  ========
code  bits   IUP (nA)   IOUT (nA)  step (nA)  step (%)
====  =====  =========  =========  =========  ========
0     00000  19249.63   0.004
1     00001  19295.54   46.031     45.907     0.2295
2     00010  19341.44   92.054     45.903     0.2295
3     00011  19387.35   138.080    45.906     0.2295
4     00100  19433.24   184.092    45.892     0.2295
5     00101  19479.14   230.117    45.905     0.2295
6     00110  19525.05   276.138    45.902     0.2295
7     00111  19570.95   322.161    45.904     0.2295
8     01000  19616.80   368.131    45.851     0.2293
9     01001  19662.70   414.153    45.904     0.2295
10    01010  19708.60   460.172    45.900     0.2295
11    01011  19754.51   506.193    45.903     0.2295
12    01100  19800.40   552.200    45.889     0.2294
13    01101  19846.30   598.220    45.902     0.2295
14    01110  19892.20   644.236    45.898     0.2295
15    01111  19938.10   690.255    45.901     0.2295
16    10000  19983.79   736.059    45.688     0.2284
17    10001  20029.69   782.077    45.900     0.2295
18    10010  20075.58   828.090    45.897     0.2295
19    10011  20121.48   874.106    45.899     0.2295
20    10100  20167.37   920.108    45.885     0.2294
21    10101  20213.26   966.123    45.898     0.2295
22    10110  20259.16   1012.134   45.895     0.2295
23    10111  20305.06   1058.148   45.898     0.2295
24    11000  20350.90   1104.107   45.844     0.2292
25    11001  20396.80   1150.120   45.897     0.2295
26    11010  20442.69   1196.129   45.893     0.2295
27    11011  20488.59   1242.140   45.896     0.2295
28    11100  20534.47   1288.137   45.882     0.2294
29    11101  20580.36   1334.147   45.895     0.2295
30    11110  20626.25   1380.154   45.891     0.2295
31    11111  20672.15   1426.163   45.894     0.2295
====  =====  =========  =========  =========  ========

IOUT rises by 46.03 nA a unit while IUP rises by 45.91 nA. The trim lifts the TRIM node by 3.1 mV from code 0 to code 31, and XB gives back 0.27% of the trim current through its output conductance. The bench that held the trim's OUT at the XB node with an ideal source (commit 0374400) read 47.33 nA, because XB then carried the whole 20 uA and the trim current did not move the node.

Over all seven runs every step is positive and below 0.26% of ICP. The least step is always the one from code 15 to 16, 0.43% to 0.60% below the one-unit step, and the greatest is the step into code 1. The margin is \|VSD\| - \|VSDAT\| of each bit's devices with all bits on, as the model reports them, and the drop is the voltage across each bit's switch at the same point. The output cascode's margin is that of XCASB of kaot_cp_source at code 16 with the source's OUT at 2.5 V, the top of the VCTRL range. Every figure below is from ``make trim-dc`` on commit fdad4b1.

==========================================  ========  ========  ========  ========  ========  ========  ========
figure                                      tt 27 C   ss 85 C   ff -40 C  sf 85 C   fs -40 C  tt -40 C  tt 85 C
==========================================  ========  ========  ========  ========  ========  ========  ========
VDD (V)                                     3.30      3.00      3.60      3.00      3.00      3.30      3.30
VCASP from the bias (V)                     1.7950    1.5006    2.0857    1.4594    1.5269    1.7403    1.8467
VCASN from the bias (V)                     1.5396    1.6167    1.4611    1.5071    1.5607    1.4983    1.5730
VBP (V)                                     2.1584    1.8984    2.4043    1.8576    1.8453    2.0623    2.2408
TRIM node, code 0 (V)                       2.9456    2.6047    3.2973    2.6054    2.6989    2.9992    2.9030
TRIM node, code 31 (V)                      2.9487    2.6080    3.3001    2.6090    2.7014    3.0020    2.9063
IUP at code 0 (nA)                          19249.6   19305.2   19175.6   19236.6   19248.0   19165.8   19303.5
IUP at code 16 (nA)                         19983.8   19985.6   19979.0   19984.3   19975.1   19972.2   19990.7
IUP at code 31 (nA)                         20672.2   20623.5   20732.4   20685.3   20656.7   20728.4   20635.2
IDN (nA)                                    20002.5   20002.1   20003.0   20002.7   20002.5   20002.5   20002.5
IUP - IDN at code 16 (% of ICP)             -0.094    -0.083    -0.120    -0.092    -0.137    -0.151    -0.059
trim OUT at code 31 (nA)                    1426.2    1321.9    1560.8    1452.7    1412.4    1566.7    1335.3
step 0 to 1, one unit (%)                   0.2295    0.2127    0.2512    0.2338    0.2273    0.2522    0.2149
step 15 to 16 (%)                           0.2284    0.2115    0.2501    0.2324    0.2261    0.2507    0.2140
bit 0 margin, all bits on (V)               0.155     0.169     0.135     0.165     0.137     0.127     0.178
bit 4 margin, all bits on (V)               0.149     0.161     0.131     0.156     0.132     0.122     0.171
bit 4 switch drop, all bits on (mV)         6.31      8.59      4.51      9.21      5.20      5.40      6.99
XB current, bit 0 on (nA)                   19249     19305     19175     19236     19248     19166     19303
unit hand estimate (nA)                     51.17     46.47     60.16     48.27     57.24     64.03     44.39
step 0 to 1 over the hand estimate          0.897     0.915     0.835     0.969     0.794     0.788     0.968
output cascode margin at 2.5 V (V)          0.364     0.009     0.733     0.010     0.134     0.434     0.307
==========================================  ========  ========  ========  ========  ========  ========  ========

The bias sets VCASP 0.065 V (fs -40 C) to 0.436 V (ff -40 C) above the window targets of the sizing at every run but ss 85 C and sf 85 C, where it lies 0.037 V and 0.034 V below them. The TRIM node therefore lies only 0.301 V (tt -40 C and fs -40 C) to 0.397 V (tt 85 C) below VDD, and with all bits on every unit stays 0.122 V (bit 4, tt -40 C) to 0.178 V above its saturation voltage. At ss 85 C and sf 85 C VCASP lies 9 mV and 6 mV below the low edge of the sizing's window, and the source's output cascode keeps only 9 mV and 10 mV above saturation at VCTRL = 2.5 V. The balance at code 16 holds IUP 0.059% to 0.151% of ICP below IDN, against the systematic error of -0.072% (tt 27 C) and -0.112% (tt -40 C) that the sizing predicts at the window targets. The sizing Monte Carlo document gives the spread around this balance.

The one-unit step changes with the corner from 0.2127% of ICP (ss 85 C) to 0.2522% (tt -40 C). The unit and XB differ in length and so in threshold, and KAOT architecture (Charge pump) expects this movement and counts it as systematic step error. The trim range is 15 LSB on the weaker side of code 16, which the sizing holds against the untrimmed mismatch (design review R14).

Second calculations
~~~~~~~~~~~~~~~~~~~

Both calculations below use the tt 27 C run of ``make trim-dc`` on commit fdad4b1.

The step from code 0 to 1 is one unit, two fingers of 0.6 um by 20 um. By the square law against the source's output mirror device XB, sixteen fingers of 14 um by 4 um on the same gate, the unit carries ID,XB · (1.2 / 20) / (224 / 4) · ((VSG - \|Vth,unit\|) / (VSG - \|Vth,XB\|))^2. XB no longer carries ICP, because the offset units take 16 unit currents from the reference, so the estimate takes XB's own drain current from the operating point with only bit 0 on. There VSG is 3.3 V - 2.1584 V = 1.1416 V, ID,XB is 19249 nA, and \|Vth\| is 0.9339 V for the unit and 1.0097 V for XB. The estimate is 20.62 nA · (0.2077 / 0.1319)^2 = 51.17 nA against the simulated IUP step of 45.91 nA, a ratio of 0.897. The unit's threshold lies 76 mV below that of XB, because the long device has the lower threshold in this model, and that alone raises the estimate 2.48 times above the plain width ratio of 20.62 nA. The bench prints the estimate at every run from that run's operating point.

The ratio lies between 0.788 (tt -40 C) and 0.969 (sf 85 C). It falls with XB's overdrive VSG - \|Vth,XB\|, about 0.13 V at tt 27 C and about 0.10 V at the three -40 C runs (0.788 to 0.835). Near threshold a device carries more current than the square law gives, so scaling XB's current by the square of the overdrive ratio overstates the unit, and the more so the lower XB's overdrive. The IUP step also lies 0.27% below the unit's own current, as shown above.

The margin of the source's output cascode XCASB (twelve fingers of 14 um by 1 um) was worked by hand at code 16 with the source's OUT at 2.5 V. The bench prints the node voltages of that operating point: the TRIM node (XCASB's source) at 2.951876 V, OUT (its drain) at 2.500000 V and VCASP (its gate) at 1.794973 V. \|VDS\| is therefore 2.951876 V - 2.500000 V = 0.451876 V, and the model gives \|VDSAT\| = 0.088034 V, so the margin is 0.451876 V - 0.088034 V = 0.363842 V. The bench's figure, taken from the model's own VDS of 0.451826 V, is 0.363792 V. The two differ by 0.050 mV, which is the model's VDS being that much smaller than the difference of the node voltages. The cascode's VSG is 1.1569 V, and its VDSAT of 88 mV is that of a wide device near threshold.

Layout
------

The cell is built by kaot/chargepump/trim.py. It holds two subcells, each one ring with the devices that it guards. The nwell subcell holds the nwell ring (ring\_), the bin\_ array, the five switches and the five inverter pfets. The psub subcell holds the psub ring and the five inverter nfets. Both are named after the cell and a hash of the sizes.

Inside the nwell ring the array lies at the bottom left with its B, S and G columns on the left and its drain columns D0 to D4 on the right. The switches stand in a column to the right of the drain columns, one bit a slice from bit 0 at the bottom, each with its inverter pfet to its right. Each switch's source bar runs left on met2 to its bit's drain column and joins it through a via2 and a met3 jog. The slices are placed so that no switch's source bar lies on a track that a higher bit's drain joins use. The switch drains are joined by a met3 column (OUT) to the right of the switches, and each switch gate meets its inverter's output through a met1 link between the two. The array's source and body bars of every row run to the ring's left side, and the switch and inverter bodies and the inverter sources to its right side. The psub ring's tap stands four tracks to the right of the nwell ring's tap, with two tracks between their outlines, and each inverter's input and output run straight across both rings on met2, with the nfet placed so that its drain and gate bars share tracks with those of its pfet. VDD and VSS are labelled on the rings' met1, VBP on the array's met3 gate column, OUT on switch 0's drain bar and TRIM0 to TRIM4 on the nfet gate bars.

With the committed sizes and the 16 offset units in the array, the cell's outline measures 402.04 um by 56.12 um (22562 um2, read from the GDS of commit f82d1d5). Before the offset units were drawn it measured 318.32 um by 51.98 um (16546 um2), with the array 299.92 um by 49.22 um. The offset units' drain column joins the gate bar of the top row through a via2, so that OFF is on VBP inside the cell. It encloses every layer, and one thick-oxide marker fills it (Geometry check, Outlines).

Sign-off status
---------------

With the offset units the cell passed DRC, LVS and extraction in ``signoff run signoff/chargepump.toml`` on commit f82d1d5, with an area figure of 22562 um2. Without them, at the committed sizes, it passed in the sign-off of the clean-clone CI run of commit e72fc00 (``signoff run signoff/chargepump.toml``, layouts of commit c7069cd), together with the other four cells, with an area figure of 16546 um2. On commit feaf1be, before the outline enclosed the nwell, the area figure was 16463 um2. ``make check-geometry`` on commit bb6c6af passes the GDS that ``make layouts`` writes from those sizes, with its three checked subcells (the bin\_ array and both rings). With the earlier unit of 0.42 um by 20 um, on commit 582aca5, the cell passed DRC, LVS and extraction in a scratch configuration that lists only kaot_cp_trim (``signoff run build/trim.toml --only drc,lvs,pex``, SIGNOFF PARTIAL with 3 passed), and in ``signoff run signoff/chargepump.toml --only drc,lvs,pex`` together with kaot_cp_sink and kaot_cp_source. Its area figure there was 15145 um2, the bounding box of every layer, nwell included.

All 22 size sets of tests/cases/trim_size_grid.json, built on the same commit, passed DRC, LVS and extraction in scratch runs of the same kind, one configuration a set. They span unit widths from 0.42 um to 14.56 um, lengths from 0.5 um to 20.2 um with both edges of the refused band and lengths of an odd number of 5 nm grid steps, 1 to 13 rows, 2 to 6 fingers a unit, 1 to 3 dummies, and switches and inverters from one to twenty fingers.

Not covered yet
---------------

The runs above use the schematic netlists, with both outputs held by ideal sources in place of the steering switches and VCTRL, and IOPAMP held by an ideal source in place of the op-amp. The extracted netlist, the trim inside the whole charge pump and the trim bench of KAOT architecture (Benches) are not simulated. The mismatch of IUP - IDN at code 16 through the same four cells is simulated in the sizing Monte Carlo document. The bench's figure code is tested on stand-in netlists for every current, step, switch drop and the balance at code 16, for the hand estimate and the output cascode's margin recomputed from the printed figures, for a missing bias or trim netlist and a garbled trim netlist, and for the cascode-gate parameters that make writes into conditions.spice, including a failing run for a sizes file without the run's window (tests/test_trim_bench.py). The units' margins are only checked for presence there.
