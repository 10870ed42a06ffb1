kaot_cp_switch
==============

kaot_cp_switch steers the charge pump's two branch currents between VCTRL and the dummy node. The UP current enters at UPIN from kaot_cp_source and leaves through one of two pfets, to VCTRL while UP is high and to DUMMY while it is low. The DN current leaves at DNIN into kaot_cp_sink and is drawn through one of two nfets, from VCTRL while DN is high and from DUMMY while it is low. The op-amp holds DUMMY at VCTRL, so the current sources stay in saturation whichever way their current is steered.

Each input drives its pair through two stages of 3.3 V CMOS. The first stage inverts the input and, beside the inverter, passes it on through an always-on pass gate, which gives the true and the complementary signal at about the same delay. The second stage is a pair of skewed inverters on the switch gates. The inverters on the pfet gates pull down through a strong nfet and up through a weak long-channel pfet, and those on the nfet gates pull up through a strong pfet and down through a weak long-channel nfet. The gate of the switch that turns on therefore moves fast and the gate of the switch that turns off moves slowly, so both switches of a pair conduct for a while at every edge and the current source is never left open (make before break). The path from UP to its VCTRL switch (pass gate, strong pull-down) and the path from DN to its VCTRL switch (inverter, strong pull-up) have two stages each, and the weak devices are sized so that the UP and DN delays match on the extracted cell for rising inputs and come within about 0.9 ns for falling ones (Switching transient below).

Ports
-----

======  =========  ================================================================
port    direction  description
======  =========  ================================================================
VDD     supply     3.3 V nominal, the nwell ring and the drivers' supply
VSS     supply     ground, substrate and the psub ring
UP      input      3.3 V logic, high steers the UP current into VCTRL
DN      input      3.3 V logic, high steers the DN current out of VCTRL
UPIN    input      the UP current, from kaot_cp_source's OUT
DNIN    output     the DN current, into kaot_cp_sink's OUT
VCTRL   output     the charge-pump output
DUMMY   output     the dummy node, held at VCTRL by kaot_cp_opamp
======  =========  ================================================================

Devices
-------

The switches take the "switch" entry of kaot/chargepump/sizes.json, which ``make sizing`` writes, and the drivers take the "switch_drivers" entry, which is kept by hand and which the sizing leaves as it stands. The pfets are 1 um or at least 4 um long.

==================  ======  =======  ======  =======  =========================================
instance            device  W        L       fingers  role
==================  ======  =======  ======  =======  =========================================
XUP, XUPDUMMY       pfet    10 um    1 um    4        UP switches, UPIN to VCTRL and to DUMMY
XDN, XDNDUMMY       nfet    5 um     0.5 um  2        DN switches, VCTRL and DUMMY to DNIN
XUPINVP, XDNINVP    pfet    4 um     1 um    1        first-stage inverters
XUPINVN, XDNINVN    nfet    2 um     0.5 um  1        first-stage inverters
XUPPASSP, XDNPASSP  pfet    4 um     1 um    1        pass gates, gate on VSS
XUPPASSN, XDNPASSN  nfet    2 um     0.5 um  1        pass gates, gate on VDD
XGUPN, XGUPDUMMYN   nfet    4 um     0.5 um  2        strong pull-down of the pfet switch gates
XGUPP, XGUPDUMMYP   pfet    1.5 um   4 um    1        weak pull-up of the pfet switch gates
XGDNP, XGDNDUMMYP   pfet    4 um     1 um    1        strong pull-up of the nfet switch gates
XGDNN, XGDNDUMMYN   nfet    0.84 um  5 um    1        weak pull-down of the nfet switch gates
==================  ======  =======  ======  =======  =========================================

The pass gates lead to the VCTRL switch on the UP side (UP, pass gate, GUP) and to the dummy switch on the DN side (DN, pass gate, GDNDUMMY), because the pfet switch on VCTRL needs the inverse of UP and the nfet switch on VCTRL needs DN itself.

Leakage
-------

With UP and DN low the off switches on VCTRL (XUP and XDN) have VCTRL on one side and UPIN or DNIN on the other, and the on dummy switches hold UPIN and DNIN at DUMMY plus their own drop. The voltage across an off switch is therefore the difference between V(DUMMY) and VCTRL, in magnitude, plus the drop of the on switch of its pair, and the leakage row (leak.ileak_na, at most 1 nA at 85 C) depends on both. The op-amp holds the first term within 5 mV. The second term depends strongly on VCTRL, because the switches' sources follow VCTRL while their gates sit at a rail. ``make switch-tran`` (below) prints it at VCTRL = DUMMY = 0.8, 1.65 and 2.5 V with both inputs low, in mV:

===================  ==========  ==========  ==========
pair, VCTRL          least       greatest    tt 27 C
===================  ==========  ==========  ==========
UP, 0.8 V            568.3       879.0       768.3
UP, 1.65 V           31.6        74.0        49.9
UP, 2.5 V            7.8         13.0        11.2
DN, 0.8 V            3.9         8.8         5.8
DN, 1.65 V           6.3         60.5        13.0
DN, 2.5 V            114.9       848.3       446.7
===================  ==========  ==========  ==========

The pfet switch on VCTRL thus has up to 0.88 V across it while it is off at VCTRL = 0.8 V, and the nfet switch up to 0.85 V at VCTRL = 2.5 V, where the leak bench sweeps. The sizing holds each switch's drop to 20 mV at 23 uA only at its own favourable end of VCTRL (2.5 V for the pfet, 0.8 V for the nfet).

Switching transient
-------------------

``make switch-tran`` (kaot/chargepump/switchtran.py, ngspice 45, two runs at once, one thread each) simulates the schematic netlist at every corner at -40 C and 85 C and at tt 27 C, the eleven runs of the sizing. An ideal 20 uA source drives UPIN from VDD and another draws 20 uA out of DNIN to VSS, VCTRL and DUMMY are held at 1.65 V by ideal sources, and UP and then DN are pulsed between 0 V and the corner's VDD with 100 ps edges, 40 ns apart. The figures are:

- overlap, the time during which both switches of a pair have a gate overdrive above zero. The overdrive is the magnitude of VGS less that of the model's VTH, with the source taken at the switch's end further from its gate. It runs from the last rise through zero of the switch that turns on to the first fall through zero of the other, so it must be positive. The switch currents are not used for it, because the gate edges couple more than 100 uA into UPIN and DNIN for up to about 0.2 ns and move both currents through any threshold.
- delay, from the input at VDD/2 to the moment when the VCTRL switch carries half of its pair's current.
- skew, the UP delay less the DN delay, for rising and for falling inputs.

The target fails on an ngspice error, a missing or garbled figure or waveform, a pair that has not switched over by the end of its window, and an edge that breaks before it makes, which it names. The run on commit 448da03 gave, in ps (the same figures as the first run on the working tree of commit 9da8c4c with the cell):

==========  =======  =======  =======  =======  ======  ======  ======  ======  ======  ======
run         UP rise  UP fall  DN rise  DN fall  UP      UP      DN      DN      skew    skew
            overlap  overlap  overlap  overlap  rise    fall    rise    fall    rise    fall
                                                delay   delay   delay   delay
==========  =======  =======  =======  =======  ======  ======  ======  ======  ======  ======
tt -40      912.8    803.5    278.6    389.2    676.2   699.6   444.7   522.4   231.5   177.1
tt 85       2279.7   2174.1   616.5    743.4    933.0   981.5   690.9   785.1   242.1   196.4
ss -40      1350.1   1178.7   132.8    248.3    927.2   898.8   534.2   629.3   393.0   269.4
ss 85       3215.1   3026.1   465.3    604.4    1256.7  1239.3  830.6   940.9   426.1   298.4
ff -40      628.9    572.1    332.3    432.7    511.4   575.2   380.5   445.8   131.0   129.5
ff 85       1656.1   1627.5   674.1    790.5    692.4   802.5   589.0   670.6   103.4   131.9
sf -40      1188.5   1038.0   218.2    349.4    858.2   877.1   501.7   602.8   356.5   274.3
sf 85       2936.3   2792.7   558.3    705.1    1139.8  1194.1  776.9   893.5   363.0   300.6
fs -40      1611.5   1460.7   97.1     185.3    837.0   801.7   515.0   596.7   322.0   205.0
fs 85       3497.8   3329.4   409.3    535.6    1146.5  1120.5  796.4   892.7   350.1   227.8
tt 27       1597.7   1484.1   452.5    572.0    830.1   860.0   577.9   665.9   252.2   194.1
==========  =======  =======  =======  =======  ======  ======  ======  ======  ======  ======

Every edge makes before it breaks. The least overlap is 97 ps, for DN rising at fs -40 C, where the nfets are slow, and the skew lies between +103 ps and +426 ps. The delays of 0.38 ns to 1.26 ns are set mostly by the weak edge, because the VCTRL switch carries half of the current only when the two switches of its pair conduct equally. A current pulse on VCTRL is longer than its input pulse by the fall delay less the rise delay, which is -35 ps to +110 ps for UP and +65 ps to +117 ps for DN.

The same module run on the extracted netlist of the sign-off run below (``python -m kaot.chargepump.switchtran --netlists build/signoff/chargepump/netlists --build build/switch-tran-extracted``, same tree), in which each switch is four or two extracted fingers whose currents are added, gave:

==========  =======  =======  =======  =======  ======  ======  ======  ======  ======  ======
run         UP rise  UP fall  DN rise  DN fall  UP      UP      DN      DN      skew    skew
            overlap  overlap  overlap  overlap  rise    fall    rise    fall    rise    fall
                                                delay   delay   delay   delay
==========  =======  =======  =======  =======  ======  ======  ======  ======  ======  ======
tt -40      1552.4   552.7    645.3    914.3    1326.7  894.4   1179.5  1321.7  147.3   -427.2
tt 85       3540.1   2260.5   1507.2   1860.1   1812.2  1184.9  1749.1  1943.1  63.1    -758.2
ss -40      2259.3   978.4    283.9    559.6    1815.1  1103.1  1463.0  1644.6  352.1   -541.5
ss 85       4942.8   3290.7   1139.5   1521.2   2407.2  1450.9  2159.5  2393.5  247.7   -942.6
ff -40      1108.5   252.7    776.6    1027.6   1005.8  753.9   984.2   1098.4  21.6    -344.4
ff 85       2619.9   1615.6   1637.0   1966.9   1393.3  999.3   1458.3  1621.4  -65.0   -622.1
sf -40      2012.1   688.8    479.2    792.6    1660.3  1058.4  1366.0  1551.0  294.3   -492.6
sf 85       4528.8   2879.3   1370.2   1770.5   2179.2  1358.9  2006.5  2248.8  172.7   -889.9
fs -40      2551.2   1471.1   201.0    413.5    1635.9  1003.7  1372.1  1532.1  263.9   -528.4
fs 85       5229.0   3812.7   981.7    1326.1   2194.5  1352.5  2029.0  2235.5  165.5   -883.0
tt 27       2562.6   1403.6   1076.5   1393.4   1616.8  1053.1  1487.5  1660.0  129.3   -606.9
==========  =======  =======  =======  =======  ======  ======  ======  ======  ======  ======

The wiring slows the weak edges most, so every overlap but UP falling grows and the least is 201 ps. The rise skew lies between -65 ps and +352 ps, but the fall skew is -344 ps to -943 ps, because the UP fall delay stays near 1 ns while the DN fall delay grows to 1.1 ns to 2.4 ns. The same two commands with the weak pull-down of the nfet gates at 0.42 um, half its present width, gave a schematic skew of -152 ps to +206 ps but an extracted skew of down to -1399 ps for rising and -2546 ps for falling inputs, so the width was doubled. The weak device of each pair is shared by both of its gates, so the fall skew cannot be trimmed without moving the rise skew too. Note that the weak edges keep coupling gate charge into UPIN and DNIN, and so into VCTRL, for several nanoseconds after each input edge (22 uA to 26 uA through the on UP switch for about 5 ns after UP rises at tt -40 C on the extracted cell). These edges last longer than a 1 ns pulse, so the dummy switch stays on through such a pulse, and the cell as drawn fails the pulse_charge row of the specification.

Layout
------

The cell is built by kaot/chargepump/switch.py in the same way as kaot_cp_bias, whose placement and routing it uses: the ten pfets stand in one column inside an nwell ring and the ten nfets in one column inside a psub ring below it, each ring with its devices a subcell of its own, so that each ring guards the devices of its own cell. The switches sit next to the gap between the rings. Every net that joins several devices runs on a met3 column to the right of the devices, and the nets that both rings share cross the gap on their columns in the top cell. Because the pass gates' gates sit on the other ring's supply, VDD and VSS cross too. One thick-oxide marker and the outline cover both rings and the gap. Every port is labelled on its met3 column.

With the committed sizes the outline measures 23.92 um by 138.46 um (3312 um2), against the 1500 um2 that the sizing's area estimate allows for the cell. The cell passed DRC, LVS and extraction in ``signoff run signoff/chargepump.toml --only drc,lvs,pex`` on the working tree of commit 9da8c4c with the cell, with 488 fF of extracted wiring, and again in the whole ``signoff run signoff/chargepump.toml`` on commit bd0525d, and ``make check-geometry`` finds both rings closed around their devices. Two further size sets of tests/cases/switch_size_grid.json (band_edges_odd_lengths, 3807 um2, and many_fingers, 13286 um2) passed DRC, LVS and extraction in scratch configurations, one a set, and the seven sets of that file build and pass the geometry and outline tests.

Not covered
-----------

``make switch-tran`` runs on the schematic netlist at VCTRL = 1.65 V only. The extracted run above is not a make target, and neither run covers the large switch drops at the far ends of VCTRL. The charge that the gate edges inject into VCTRL and DUMMY is not measured here. No signoff row judges the cell on its own, and its leakage, charge and skew reach the specification only through the leak, pulse and lock benches on kaot_cp, which do not exist yet.
