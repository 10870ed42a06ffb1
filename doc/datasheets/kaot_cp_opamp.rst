kaot_cp_opamp
=============

kaot_cp_opamp is the unity-gain buffer that holds the charge pump's dummy node DUMMY at VCTRL. INP is on VCTRL and OUT drives DUMMY, and the feedback from OUT to INN is closed outside the cell, in kaot_cp, so that a bench can break the loop there (design review R24). Whenever a steering switch points away from VCTRL its branch current flows through DUMMY, so the buffer must sink IUP with DN high and UP low, source IDN with UP high and DN low, carry IUP - IDN with both low and only leakage with both high, and in every state keep DUMMY within 5 mV of VCTRL (design review R23).

No single thick-oxide pair covers the input range of 0.8 V to 2.5 V at VDD = 3.0 V, so the first stage has an nfet pair on the tail NT and a pfet pair on the tail PT, each drawn as a common-centroid pair (xcp\_ with its own gates and one source net). The n pair's drains load the pfet mirror LD/X1. The p pair's drains go to two nfet diodes, FA and FB, whose mirrors pull from LD and X1, so the p pair's current is folded into the same load and both transconductances add at X1. The p pair's body is its own tail node, which lowers its threshold by the body effect it would have on VDD and lets it conduct to a higher common mode. The second stage is a pfet common-source device on X1 against a 30 uA nfet sink on OUT. It sinks up to 30 uA less the few uA that keep the pfet in control, and it sources as much as the pfet's width allows. A MIM capacitor of 0.80 pF from OUT to a pfet in triode on X1 splits the poles of X1 and OUT. The pfet, gate on VSS and body on X1, is a resistor of 3.8 kOhm at tt 27 C that moves the right-half-plane zero of the Miller capacitor to high frequency. Its body is on its own source so that its resistance follows VDD - V(X1) without the body effect, which had made a first version's resistor 43 kOhm at sf -40 C (Design choices below).

The bias current comes from the IOPAMP port of kaot_cp_bias, which sinks about 10 uA out of IBIAS. A pfet diode on IBIAS sets the tail of the p pair and a copy into an nfet diode, which sets the tail of the n pair and the output sink.

Ports
-----

=====  =========  ==================================================================
port   direction  description
=====  =========  ==================================================================
VDD    supply     3.3 V nominal, source and body of the bias, load and output pfets
VSS    supply     ground and substrate
IBIAS  input      bias current, about 10 uA drawn out of the pin by kaot_cp_bias
INP    input      non-inverting input, on VCTRL in kaot_cp
INN    input      inverting input, tied to OUT in kaot_cp
OUT    output     drives DUMMY
=====  =========  ==================================================================

Devices
-------

The sizes are read from the "opamp" entry of kaot/chargepump/sizes.json, which is kept by hand (``make sizing`` leaves it as it stands). Every pfet is 1 um or at least 4 um long and every nfet at least 0.5 um. The mirrors are ccm\_ rows with one dummy unit at each end, the pairs xcp\_ cells with one dummy unit at each row end, and a unit has two fingers.

==========  ====================  =======  =====  ============  ======================================  ========================================
instance    primitive and device  W        L      fingers       nets                                    role
==========  ====================  =======  =====  ============  ======================================  ========================================
XBIASP      ccm\_, pfet           5 um     4 um   8, 4, 2       IBIAS (diode), PT, PC                   10 uA diode, 5 uA p tail, 2.5 uA copy
XBIASN      ccm\_, nfet           5 um     2 um   2, 4, 24      PC (diode), NT, OUT                     2.5 uA diode, 5 uA n tail, 30 uA sink
XPAIRN      xcp\_, nfet           1 um     2 um   4 and 4       A: LD, INN. B: X1, INP. S: NT           n input pair
XPAIRP      xcp\_, pfet           1 um     4 um   4 and 4       A: FA, INP. B: FB, INN. S and body: PT  p input pair
XLOAD       ccm\_, pfet           5 um     4 um   4, 4          LD (diode), X1                          first-stage load
XFOLDA      ccm\_, nfet           2 um     4 um   4, 4          FA (diode), LD                          folds the p pair's A side
XFOLDB      ccm\_, nfet           2 um     4 um   4, 4          FB (diode), X1                          folds the p pair's B side
XOUT        mos\_, pfet           10 um    1 um   8             OUT, X1, VDD, VDD                       output stage
XZERO       mos\_, pfet           6 um     1 um   1             XZ, VSS, X1, X1                         nulling resistor, in triode
XMILLER     mim\_, cap_mim_m3_1   14 um    14 um  1 by 2 units  XZ (top), OUT (bottom)                  Miller capacitor
==========  ====================  =======  =====  ============  ======================================  ========================================

The input devices are long and narrow on purpose. With the first sizes (5 um by 1 um pairs of 8 fingers) each pair gave about 50 uS, and the right-half-plane zero gm2/Cc lay within a factor of two of the unity-gain frequency whenever the output pfet carried only a few uA. The present pairs give 29 uS (n) and 12 uS (p) at tt 27 C, so the output pfet's gm stays well above the input stage's in every state.

The MIM capacitor is not a Mos or Mirror primitive. No MOS capacitor keeps its channel between X1 (near 2 V) and OUT (0.8 V to 2.5 V) over the whole range, so the compensation uses the kit's cap_mim_m3_1 through the mim\_ primitive. Its bottom plate, with the larger parasitic, is on OUT.

The cell has a schematic and no layout yet. kaot/cells.py lists it among the cells whose netlists ``make netlists`` writes without a layout, and ``make layouts`` and the geometry check do not see it.

Loop gain and dummy node
------------------------

``make opamp-ac`` (kaot/chargepump/opampac.py, ngspice 45, two runs at once, one thread each) simulates the schematic netlists of kaot_cp_opamp, kaot_cp_bias, kaot_cp_sink, kaot_cp_source and kaot_cp_trim wired as in kaot_cp, with IBIAS an ideal 20 uA source into IREF and the op-amp's IBIAS on the bias's IOPAMP. The four steering switches are single transistors of the sizing's "switch" entry (pfets from the source's OUT to VCTRL and to DUMMY, nfets from VCTRL and DUMMY to the sink's OUT) with ideal gate levels, until kaot_cp_switch exists. VCTRL is an ideal source swept from 0.8 V to 2.5 V in 0.1 V steps, and the op-amp's OUT reaches DUMMY through a 0 V source that measures its current. Tian's probe breaks the loop between DUMMY and INN: a 0 V source in series, from DUMMY to INN, and a current source into INN, each given the AC input in its own analysis (10 points a decade, 1 Hz to 10 GHz) at the closed loop's operating point. The loop gain is

T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) - V1 - I2)),

with V the AC voltage of INN and I the current through the series source, 1 for the voltage and 2 for the current injection. The unity-gain frequency is the first crossing of |T| = 1, interpolated on log frequency, and the phase margin is the least over every crossing. A point whose loop gain starts below unity, whose phase at 1 Hz is more than 45 degrees from zero, which never falls below unity by 10 GHz, or whose data is missing or garbled fails the run. Each run has 144 points (18 VCTRL values, four switch states, codes 16 and 31). After them IBIAS is raised to 22 uA, the top of the icp row, and dummy_mv is read again at code 31 with DN high and UP low and with UP high and DN low, where the op-amp sinks about 23 uA and sources about 22 uA.

On commit f1dd0ea ``make opamp-ac`` gave, in 479 s (the same figures as the first run on the working tree of commit 9da8c4c with the cell):

=======  ======  ======================  ========  =====================  ========  ===========  ===========  =====
run      worst   where (VCTRL, state,    worst     where                  at 22 uA  sunk (uA)    sourced      iq
         pm_deg  code)                   dummy_mv                         dummy_mv               (uA)         (uA)
=======  ======  ======================  ========  =====================  ========  ===========  ===========  =====
tt -40   61.8    1.8 V, DN high, 31      0.645     1.7 V, DN high, 31     0.687     22.78        22.00        58.2
tt 85    61.0    1.8 V, DN high, 31      1.249     1.7 V, DN high, 31     1.325     22.68        22.00        58.5
ss -40   67.0    1.7 V, DN high, 31      0.643     1.3 V, DN high, 31     0.684     22.77        22.00        57.6
ss 85    64.0    1.8 V, DN high, 31      1.244     1.4 V, DN high, 31     1.318     22.67        22.00        58.0
ff -40   58.5    2.1 V, DN high, 31      0.646     2.0 V, DN high, 31     0.687     22.78        22.01        58.7
ff 85    58.8    2.1 V, DN high, 31      1.259     2.1 V, DN high, 31     1.335     22.69        22.01        59.0
sf -40   68.3    1.7 V, DN high, 31      0.695     2.5 V, DN high, 31     0.754     22.85        22.00        57.7
sf 85    64.0    1.7 V, DN high, 31      1.287     2.5 V, DN high, 31     1.377     22.73        22.00        58.1
fs -40   63.0    1.7 V, DN high, 31      0.709     0.8 V, DN high, 31     0.753     22.70        22.00        57.8
fs 85    61.6    1.6 V, DN high, 31      1.345     1.5 V, DN high, 31     1.426     22.63        22.00        58.2
tt 27    61.4    1.8 V, DN high, 31      0.935     1.7 V, DN high, 31     0.993     22.72        22.00        58.4
=======  ======  ======================  ========  =====================  ========  ===========  ===========  =====

Every point holds 45 degrees and 5 mV. The least margin, 58.5 degrees at ff -40 C, lies where both pairs conduct (VCTRL 1.6 V to 2.1 V) and in the state in which the op-amp sinks IUP, because its output pfet then carries only the sink's 30 uA less IUP and its gm, which sets the second pole and the zero, is least there. Over the eleven runs the least margin of each state is 70.7 degrees with both switches low, 58.5 degrees with DN high, 73.9 degrees with UP high and 72.0 degrees with both high, so the lighter load with both switches on does not cost margin. With Miller compensation the load sits on the second pole, which a lighter load moves up. The unity-gain frequency lies between 2.7 MHz and 9.5 MHz and is highest where both pairs conduct. Over all runs, states and codes the least margin is 64.9 degrees at 0.8 V, 59.0 degrees at 1.8 V and 59.5 degrees at 2.5 V, so the ends gain less over the middle than design review R18 feared. dummy_mv is positive at every point and largest with DN high, at 85 C, where the first stage's gain is least. The supply current iq_ua is that of the op-amp's own supply, IBIAS included, with both switches high.

Second calculations
-------------------

``python -m kaot.chargepump.opampac --second --build build/opamp-ac`` on commit b25dbd1 runs the bench at tt 27 C, reads the operating point at VCTRL = 1.65 V and code 16 with UP and DN low, and estimates the phase margin from the poles of a two-stage Miller amplifier. The node capacitances are sums of the devices' gate capacitance (cgg), drain junction (capbd) and gate-drain overlap (cgdo) from the operating point, and the MIM capacitance is the kit model's value.

==============================================  ==============================
figure                                          value
==============================================  ==============================
n pair gm, p pair gm                            28.9 uS, 12.1 uS
output pfet gm2                                 421 uS
nulling resistor Rz                             3.76 kOhm
Cc (MIM and the output's gate-drain overlap)    0.818 pF
C1 at X1, C2 at OUT and DUMMY                   126 fF, 226 fF
fu = Gm1 / (2 pi Cc)                            7.99 MHz
second pole, Rz pole, zero (left half plane)    173 MHz, 337 MHz, 141 MHz
mirror poles LD, FA, FB                         24.2 MHz, 30.9 MHz, 30.8 MHz
phase at fu: poles, zero, mirrors               -4.0, +3.3, -13.1 degrees
phase margin by hand                            76.2 degrees at 7.99 MHz
phase margin simulated                          73.9 degrees at 7.42 MHz
V(X1) - V(LD), code 31, DN high                 191.1 mV
first-stage gain Gm1 R1, DC loop gain           203, 90.6 dB
VCTRL over the DC loop gain                     0.049 mV
dummy_mv by hand, (V(X1) - V(LD)) / (Gm1 R1)    0.940 mV
dummy_mv simulated                              0.934 mV
==============================================  ==============================

The estimate is 90 degrees less the second pole gm2 Cc / (C1 C2 + Cc (C1 + C2)) and the nulling resistor's pole 1 / (Rz C1), plus the left-half-plane zero 1 / (Cc (Rz - 1/gm2)), each taken as atan(fu/p) at fu = Gm1 / (2 pi Cc), and the phase of the input stage's current mirrors at fu. Half of the n pair's signal passes the mirror pole of LD, and all of the p pair's passes FA or FB and half of it LD as well, so the mirrors cost more phase than the output stage. The hand figure lies within 10 degrees of the simulated one.

For dummy_mv the same run reads the operating point at code 31 with DN high and UP low, where the op-amp sinks IUP. The output pfet must then sit at another VSG than the load diode, so X1 stands away from LD. The first stage balances that with an input difference of (V(X1) - V(LD)) / (Gm1 R1), where R1 is the parallel output resistance of the load, the n pair and the fold at X1, and that difference is V(DUMMY) - VCTRL, because INN is DUMMY. The finite DC loop gain alone would leave VCTRL / T0, which is printed for scale and is far smaller.

Design choices
--------------

The sizes were found in scratch runs of kaot/chargepump/opampac.py with a shorter sweep (VCTRL 0.8, 1.1, 1.3, 1.5, 1.7, 2.0 and 2.5 V, both codes and all four states), not committed:

1. 5 um by 1 um input pairs of 8 fingers, a 1.6 pF capacitor and a 5 um by 1 um nulling pfet with its body on VDD. At tt 27 C the least margin was 58.4 degrees, but at sf -40 C it fell to 9.1 degrees with UP high and DN low. X1 sat at 1.65 V there, and with the body effect the nulling pfet was barely on, 43 kOhm against 6.6 kOhm at tt 27 C. The zero then fell to about 1 MHz, and the loop gain flattened near 13 dB up to a pole above 30 MHz.
2. The nulling pfet's body on its own source (X1), 6 um by 1 um, the pairs cut to 1 um by 2 um (n) and 1 um by 4 um (p) of 4 fingers, and the capacitor to 0.80 pF. The least margin over the six runs simulated (tt 27 C, ss 85 C, ff -40 C, ff 85 C, sf -40 C and sf 85 C) was 58.5 degrees and the greatest dummy_mv 1.29 mV. These are the committed sizes.
3. The same sizes over all eleven runs and the full sweep, which is the table above.

Not covered
-----------

The figures are on schematics. The layout of the cell, the extracted bench with kaot_cp_switch in place of the plain switches, and the wiring capacitance of DUMMY and INP from kaot_cp are the next step. The op-amp's own mismatch, which adds a random offset to dummy_mv, is not simulated. The output pfet sinks at most the output sink's 30 uA less what keeps it conducting, about 7 uA at tt 27 C, so a larger IUP than at the top of the icp row would make it clip.
