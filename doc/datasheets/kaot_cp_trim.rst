kaot_cp_trim
============

kaot_cp_trim is the 5-bit trim of the charge pump's UP current. Five binary-weighted groups of pfet units (1, 2, 4, 8 and 16 units) sit on the UP mirror's gate VBP with their sources on VDD, so that each unit copies a fixed fraction of the UP reference current. Each bit's devices drive the bit's own drain node, and a pfet series switch between that node and OUT passes the bit's current on when the bit is set. OUT joins the UP source's cascode source node (XB of kaot_cp_source), a low-impedance node whose voltage does not follow VCTRL. The trim current at code N is N times the unit current, nominally.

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
OUT           output     trim current, sourced from the pin into the UP cascode's source node
============  =========  ======================================================================

Devices
-------

The sizes are provisional and are read from the "trim" entry of kaot/chargepump/sizes.json, which the charge-pump sizing code will replace.

=============  ==============  ============  ======  ====================  =================
device         type            W per finger  L       fingers               nets (D G S B)
=============  ==============  ============  ======  ====================  =================
bit k units    pfet_g5v0d10v5  0.42 um       20 um   2 a unit, 2^k units   BITk VBP VDD VDD
switch k       pfet_g5v0d10v5  1 um          1 um    2                     OUT TRIMBk BITk VDD
inverter pfet  pfet_g5v0d10v5  1 um          1 um    1                     TRIMBk TRIMk VDD VDD
inverter nfet  nfet_g5v0d10v5  1 um          0.5 um  1                     TRIMBk TRIMk VSS VSS
=============  ==============  ============  ======  ====================  =================

The unit is the narrowest finger with a model bin (0.42 um) at 20 um, the longest round length below the 20.2 um edge of the model bins, because at VBP that shape gives close to the 0.3% LSB that the architecture asks for (57.0 nA, 0.285% of ICP at tt 27 C) with the largest gate area that the model bins allow at this current, 16.8 um2 a unit. The switch is 1 um long, the short pfet length that KAOT architecture (Charge pump) allows, and 2 um wide in all, so that the MSB's 0.9 uA drops less than 11 mV across it at every run below. The inverters carry no static current and are drawn small, with the pfet at 1 um like the switch.

The array is a bin\_ of 7 rows by 5 slots, with one dummy unit at each end of every row, a dummy row above and below, and 4 spare slots filled with dummies. Bit 0 takes the centre slot. In build/netlist/kaot_cp_trim.spice the bin\_ subcircuit bin_p_w0p42_l20_u2_b5_r7_d1 holds XM0 to XM4 with mult=2, 4, 8, 16 and 32, XDUMMY (every terminal on VDD) with mult=36 and XDUMMYROW (gate on VBP, drain and source on VDD) with mult=28. Rows = 7 was chosen because it keeps the cell within 1.2% of the least area of the legal shapes while being far less elongated than the least one, as the outlines of the ring taps show for the committed switch and inverter sizes (computed from the placement code of commit 582aca5 with only the rows changed):

====  =================  ==========
rows  outline (um)       area (um2)
====  =================  ==========
1     1394.26 x 22.08    30785
3     566.26 x 26.68     15108
5     400.66 x 36.80     14744
7     317.86 x 46.92     14914
9     317.86 x 57.04     18131
11    235.06 x 67.16     15787
13    235.06 x 77.28     18165
====  =================  ==========

The cell refuses a pfet length between 1 um and 4 um, exclusive, for the units, the switches and the inverter pfets, because the kit's pfet model shows impact-ionisation current between about 1.5 um and 3 um (KAOT architecture, Charge pump). The nfet length is not limited in this way.

DC characterisation
-------------------

The schematic netlists from the build were simulated by ``make trim-dc`` on commit 582aca5 (benches/trim_dc.sp, ngspice 45, one thread a run) at the five corners of the specification and at tt -40 C and 85 C, each run with the supply of its corner. kaot_cp_source makes the bias from its own reference: 20 uA is drawn out of its IREF pin by an ideal source, VCASP is VDD - 1.42 V and its OUT is held at 1.65 V, as in benches/source_dc.sp. The trim's VBP is the source's IREF node. A first operating point reads the voltage of the source's cascode source node (XB), and the trim's OUT is then held at that voltage by a source set with ``alter``. The codes are set by ``alter`` on the five TRIM sources, at 0 V or VDD, and the OUT current is read from an operating point at each of the 32 codes. A step is the change of the OUT current from one code to the next, and its percentage is taken of ICP = 20 uA. The run prints every current and step as ``name = value`` lines, and make fails on a missing or non-numeric figure and on any error line from ngspice.

At tt 27 C VBP is 2.0911 V and the XB node 3.0449 V, and every current and step is:

====  =====  ==========  =========  ========
code  bits   IOUT (nA)   step (nA)  step (%)
====  =====  ==========  =========  ========
0     00000  0.003
1     00001  57.000      56.997     0.2850
2     00010  113.961     56.961     0.2848
3     00011  170.959     56.997     0.2850
4     00100  227.775     56.817     0.2841
5     00101  284.773     56.997     0.2850
6     00110  341.734     56.961     0.2848
7     00111  398.731     56.997     0.2850
8     01000  454.956     56.225     0.2811
9     01001  511.953     56.997     0.2850
10    01010  568.915     56.961     0.2848
11    01011  625.912     56.997     0.2850
12    01100  682.729     56.817     0.2841
13    01101  739.726     56.997     0.2850
14    01110  796.687     56.961     0.2848
15    01111  853.685     56.997     0.2850
16    10000  907.424     53.740     0.2687
17    10001  964.422     56.997     0.2850
18    10010  1021.383    56.961     0.2848
19    10011  1078.380    56.997     0.2850
20    10100  1135.197    56.817     0.2841
21    10101  1192.194    56.997     0.2850
22    10110  1249.156    56.961     0.2848
23    10111  1306.153    56.997     0.2850
24    11000  1362.378    56.225     0.2811
25    11001  1419.375    56.997     0.2850
26    11010  1476.336    56.961     0.2848
27    11011  1533.334    56.997     0.2850
28    11100  1590.150    56.817     0.2841
29    11101  1647.148    56.997     0.2850
30    11110  1704.109    56.961     0.2848
31    11111  1761.106    56.997     0.2850
====  =====  ==========  =========  ========

Over all seven runs every step is positive and below 0.5% of ICP. The least step is always the one from code 15 to 16, and the greatest is the step into an odd code, one unit. The margin is \|VSD\| - \|VSDAT\| of each bit's devices with all bits on, as the model reports them, and the drop is the voltage across each bit's switch at the same point.

========================================  ========  ========  ========  ========  ========  ========  ========
figure                                    tt 27 C   ss 85 C   ff -40 C  sf 85 C   fs -40 C  tt -40 C  tt 85 C
========================================  ========  ========  ========  ========  ========  ========  ========
VDD (V)                                   3.30      3.00      3.60      3.00      3.00      3.30      3.30
VBP (V)                                   2.0911    1.8241    2.3451    1.7820    1.7874    2.0002    2.1675
XB node, trim OUT (V)                     3.0449    2.7046    3.3979    2.7373    2.7677    3.1347    2.9669
IOUT at code 0 (nA)                       0.003     0.003     0.002     0.003     0.002     0.002     0.004
IOUT at code 31 (nA)                      1761.1    1620.3    1922.8    1786.9    1733.7    1783.0    1695.2
step 0 to 1 (%)                           0.2850    0.2622    0.3113    0.2902    0.2802    0.2903    0.2738
step 15 to 16 (%)                         0.2687    0.2466    0.2905    0.2556    0.2701    0.2430    0.2679
greatest step (%)                         0.2850    0.2622    0.3113    0.2902    0.2802    0.2903    0.2738
bit 0 margin, all bits on (V)             0.001     0.006     -0.011    -0.033    0.025     -0.059    0.054
bit 4 margin, all bits on (V)             -0.006    -0.003    -0.016    -0.042    0.019     -0.064    0.046
bit 4 switch drop, all bits on (mV)       7.38      9.85      5.31      10.33     6.11      5.70      8.57
unit hand estimate (nA)                   59.15     56.08     64.58     58.20     61.75     68.83     53.22
step 0 to 1 over the hand estimate        0.964     0.935     0.964     0.997     0.908     0.844     1.029
========================================  ========  ========  ========  ========  ========  ========  ========

Check by hand
~~~~~~~~~~~~~

The step from code 0 to 1 is one unit, two fingers of 0.42 um by 20 um. By the square law against the source's output mirror device XB, eight fingers of 14 um by 4 um at 20 uA on the same gate, the unit carries 20 uA · (0.84 / 20) / (112 / 4) · ((VSG - \|Vth,unit\|) / (VSG - \|Vth,XB\|))^2. At tt 27 C VSG is 3.3 V - 2.0911 V = 1.2089 V, and the operating point gives \|Vth\| = 0.9292 V for the unit and 1.0097 V for XB, so the estimate is 30 nA · (0.2797 / 0.1992)^2 = 59.15 nA against the simulated 57.00 nA, a ratio of 0.964. The unit's threshold lies 80 mV below that of XB, because the long device has the lower threshold in this model, and that alone nearly doubles the unit current against the plain width ratio of 30 nA. The bench prints the estimate at every run from that run's operating point, and the ratio lies between 0.844 (tt -40 C) and 1.029 (tt 85 C).

Targets not met
~~~~~~~~~~~~~~~

- Unit gate area. KAOT architecture (Charge pump) sizes the units toward about 50 um2 each, for a current sigma near 4% at 60 nA. On VBP a unit of that current needs W/L near 0.042, so 50 um2 would take a length of about 34.5 um (W/L = 0.042 with W·L = 50 um2), beyond the 20.2 um edge of the model bins. The committed unit has 16.8 um2. Meeting the area needs the second mirror stage that the architecture names as the other way, or another arrangement, which is for the sizing code to choose. Mismatch was not simulated here.
- Unit headroom. The units sit at the edge of saturation. With all bits on, the bit 4 devices lie below their saturation voltage at five of the seven runs, worst by 0.064 V at tt -40 C, and above it only at fs -40 C and tt 85 C. The XB node lies 0.165 V (tt -40 C) to 0.333 V (tt 85 C) below VDD, and the long unit runs at a higher overdrive than XB on the same gate because its threshold is lower (by 80 mV at tt 27 C). The units' current therefore depends on the XB node and on each switch's drop.
- Step from code 15 to 16. Bit 4 carries about 0.9 uA through its switch and bits 0 to 3 together about the same through four switches, so the bit 4 devices see the largest drop and, being at the edge of saturation, lose current. The step from code 15 to 16 is 5.7% below the one-unit step at tt 27 C and 16.3% below it at tt -40 C (0.2430% against 0.2903%). It is a systematic step error that the sizing code must count against the 0.5% LSB budget.
- The one-unit step changes with the corner from 0.2622% of ICP (ss 85 C) to 0.3113% (ff -40 C), because the unit and XB differ in length and so in threshold. KAOT architecture (Charge pump) expects this movement and counts it as systematic step error.

Layout
------

The cell is built by kaot/chargepump/trim.py. It holds two subcells, each one ring with the devices that it guards. The nwell subcell holds the nwell ring (ring\_), the bin\_ array, the five switches and the five inverter pfets. The psub subcell holds the psub ring and the five inverter nfets. Both are named after the cell and a hash of the sizes.

Inside the nwell ring the array lies at the bottom left with its B, S and G columns on the left and its drain columns D0 to D4 on the right. The switches stand in a column to the right of the drain columns, one bit a slice from bit 0 at the bottom, each with its inverter pfet to its right. Each switch's source bar runs left on met2 to its bit's drain column and joins it through a via2 and a met3 jog. The slices are placed so that no switch's source bar lies on a track that a higher bit's drain joins use. The switch drains are joined by a met3 column (OUT) to the right of the switches, and each switch gate meets its inverter's output through a met1 link between the two. The array's source and body bars of every row run to the ring's left side, and the switch and inverter bodies and the inverter sources to its right side. The psub ring stands four tracks to the right of the nwell ring, and each inverter's input and output run straight across both rings on met2, with the nfet placed so that its drain and gate bars share tracks with those of its pfet. VDD and VSS are labelled on the rings' met1, VBP on the array's met3 gate column, OUT on switch 0's drain bar and TRIM0 to TRIM4 on the nfet gate bars.

With the committed sizes the array measures 299.92 um by 45.08 um, the nwell ring's outer edge 311.88 um by 46.92 um and the whole tap outline 317.86 um by 46.92 um.

Sign-off status
---------------

On commit 582aca5 the cell passed DRC, LVS and extraction in a scratch configuration that lists only kaot_cp_trim (``signoff run build/trim.toml --only drc,lvs,pex``, SIGNOFF PARTIAL with 3 passed), and in ``signoff run signoff/chargepump.toml --only drc,lvs,pex`` together with kaot_cp_sink and kaot_cp_source. Its area figure is 15145 um2, the bounding box of every layer, nwell included. ``make check-geometry`` passes it with its three checked subcells (the bin\_ array and both rings).

All 22 size sets of tests/cases/trim_size_grid.json, built on the same commit, passed DRC, LVS and extraction in scratch runs of the same kind, one configuration a set. They span unit widths from 0.42 um to 14.56 um, lengths from 0.5 um to 20.2 um with both edges of the refused band and lengths of an odd number of 5 nm grid steps, 1 to 13 rows, 2 to 6 fingers a unit, 1 to 3 dummies, and switches and inverters from one to twenty fingers.

Not covered yet
---------------

The runs above use the schematic netlists, with the trim's OUT held by an ideal source at the XB node's voltage, so the trim current does not move that node as it will in the charge pump. The extracted netlist, mismatch, the trim inside the whole charge pump and the trim bench of KAOT architecture (Benches) are not simulated. The bench's figure code is tested on stand-in netlists for every current, step and switch drop, but its margins and hand estimate are only checked for presence there.
