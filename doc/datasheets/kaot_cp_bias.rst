kaot_cp_bias
============

kaot_cp_bias makes the cascode gates of the charge pump, VCASN for kaot_cp_sink and VCASP for kaot_cp_source, and the bias current of the op-amp (IOPAMP). Every current in it is a copy of IBIAS taken by its own nfets on the sink's mirror gate (IREF), so no mirror pair of the bias lies in the path of ICP and the two pairs that remain in IUP - IDN are those of the sink and the source (design review R21).

Each cascode gate comes from a stack that carries one copy. VCASP is the gate and drain of a pfet replica of the source's output cascode, run at the cascode's own current density, whose source sits on a pfet level device with its gate on the same node. The level device works in triode and sets the source mirror's VSD, while the replica gives the cascode's VSG with the same body effect, so VCASP follows the pfet threshold over the corners and temperatures. A second pfet stack on VCASP copies the current into the nfet stack that makes VCASN in the same way. The op-amp's current is an nfet copy on IREF, cascoded by VCASN.

No loop in the cell has a state without current while IBIAS flows, because the copies are not cascoded. The one loop of the charge pump's bias, from IREF through the copies, VCASN and the sink's reference cascode back to IREF, has one solution (Power-up below), so the cell has no start-up circuit.

Ports
-----

======  =========  ================================================================
port    direction  description
======  =========  ================================================================
VDD     supply     3.3 V nominal, the nwell ring
VSS     supply     ground, substrate and the psub ring
IREF    input      the sink's mirror gate, which IBIAS sets through the sink's reference
VCASN   output     the sink's cascode gate
VCASP   output     the source's cascode gate
IOPAMP  output     bias current of the op-amp, sunk into the pin, 10 uA nominal
======  =========  ================================================================

Devices
-------

The sizes are read from the "bias" entry of kaot/chargepump/sizes.json, which is kept by hand (``make sizing`` leaves it as it stands). The pfets are 1 um or at least 4 um long.

=====================  ======  ======  ======  =======  ===============================================
instance               device  W       L       fingers  role
=====================  ======  ======  ======  =======  ===============================================
XCOPY                  nfet    5 um    8 um    1        copy on IREF, about 5 uA out of the VCASP stack
XLEVELP, XLEVELPN      pfet    8 um    6 um    1        level devices of the two pfet stacks, in triode
XREPLICAP, XREPLICAPN  pfet    14 um   1 um    3        replicas of the source's output cascode
XREPLICAN              nfet    4 um    2 um    2        diode of the VCASN stack
XLEVELN                nfet    0.8 um  6.6 um  2        level device of the VCASN stack, in triode
XOPAMP                 nfet    5 um    8 um    2        copy on IREF for IOPAMP
XOPAMPCAS              nfet    5 um    1 um    2        its cascode on VCASN
=====================  ======  ======  ======  =======  ===============================================

XCOPY and XOPAMP have the sink's mirror unit (5 um by 8 um), so they carry a quarter and a half of IBIAS. XREPLICAP carries 5 uA on three fingers, the density of the source's cascode (20 uA on twelve fingers of the same size). The nfet stack was sized by its margins and not as a replica: a 5 um by 1 um replica of the sink's cascode over a 0.8 um by 4 um level device put VCASN near the middle of each window, which left the sink's output cascode 0.065 V above saturation at tt 85 C and the mirror 0.15 V at -40 C (scratch runs of the four cells on the tree of commit 11c9384, not committed). The present stack has a stronger negative temperature coefficient and balances the two.

DC characterisation
-------------------

``make refs-dc`` on commit 5682bfb (kaot/chargepump/refs.py, ngspice 45, two runs at once, one thread each) simulated the schematic netlists of kaot_cp_bias, kaot_cp_sink, kaot_cp_source and kaot_cp_trim wired as in kaot_cp at every corner at -40 C and 85 C and at tt 27 C. IBIAS is an ideal 20 uA source, the sink's and the source's OUT are held at VCTRL by ideal sources, and IOPAMP is held at VDD - 1 V until kaot_cp_opamp exists. The gates at VCTRL = 1.65 V and code 16, against the cascode-gate windows that ``make sizing`` found with ideal gate sources (Charge-pump sizing), in V:

=======  =====  ===========  =====  ===========
run      VCASN  window       VCASP  window
=======  =====  ===========  =====  ===========
tt -40   1.498  1.475-1.890  1.740  1.205-1.760
tt 85    1.573  1.515-1.710  1.847  1.480-1.930
ss -40   1.536  1.515-1.925  1.395  1.235-1.400
ss 85    1.617  1.555-1.745  1.501  1.510-1.565
ff -40   1.461  1.440-1.855  2.086  1.180-2.120
ff 85    1.530  1.470-1.680  2.193  1.540-2.290
sf -40   1.435  1.400-1.810  1.354  1.195-1.355
sf 85    1.507  1.435-1.635  1.459  1.465-1.520
fs -40   1.561  1.555-1.965  1.527  1.365-1.560
fs 85    1.638  1.595-1.785  1.635  1.640-1.725
tt 27    1.540  1.495-1.795  1.795  1.350-1.850
=======  =====  ===========  =====  ===========

VCASN lies inside its window at every run. VCASP lies inside at eight runs and 5 mV to 9 mV below the window at ss, sf and fs 85 C, where the low edge is the saturation of the source's output cascode at VCTRL = 2.5 V.

The same run gives the least margin above saturation (|VDS| - |VDSAT| from the model's operating point) of every device of the current path over VCTRL = 0.8, 1.65 and 2.5 V and codes 0, 16 and 31, a trim bit counting only where it is on:

==========================  ==============  ====================================
group                       least margin    where
==========================  ==============  ====================================
sink mirror (XA, XB, XC)    0.106 V         XB at fs -40 C, VCTRL 0.8 V
sink cascodes               0.108 V         output cascode at sf 85 C, 0.8 V
source mirror (XA, XB)      0.177 V         XB at sf -40 C, 2.5 V, code 31
source cascodes             0.008 V         output cascode at ss 85 C, 2.5 V
trim units                  0.102 V         bit 4 at sf -40 C, 2.5 V, code 31
==========================  ==============  ====================================

Every device but the source's output cascode holds 0.1 V. That cascode is 0.008 V to 0.010 V above saturation at VCTRL = 2.5 V at ss, sf and fs 85 C, and it stands in signoff/pending as kaot:miss:source_cascode_headroom. The output current still changes little there, because the mirror below it keeps 0.23 V, and the refs bench (Sign-off bench below) holds the change of IUP - IDN within 0.08% of ICP on the extracted cells.

The source's headroom
---------------------

At VDD = 3.0 V and VCTRL = 2.5 V the source's mirror and output cascode share 0.5 V, and the trim units, joined at the cascode's source, need the same headroom as the mirror. At 85 C the trim units' margin and the cascode's margin at VCTRL = 2.5 V add to about 0.16 V at ss, sf and fs (0.151 V and 0.008 V at ss 85 C), so no VCASP gives both 0.1 V with the present source sizes. The bias was sized for the trim units, which set ICP's trim steps, and leaves the cascode in saturation. Three bias stacks were tried for VCASP in scratch runs on the tree of commit 72a1d93 (not committed), each judged by the distance of VCASP from the sizing's windows over the eleven runs:

1. One diode-connected pfet from VDD, L of 1, 4 and 8 um and W of 0.42 um to 5 um, at 0.5 uA to 10 uA. The best, 0.8 um by 1 um at 5 uA, lies 22 mV outside the windows. Its VSG falls by 80 mV from -40 C to 85 C at ss, where the windows fall by 225 mV.
2. The present stack, a cascode replica of 1 to 4 fingers of 14 um by 1 um over a level device of 6 um to 16 um by 4 um to 10 um, at 4 uA to 7 uA. The best lies 2.4 mV outside the windows (12 um by 8 um under three replica fingers at 5.5 uA), and the chosen one, at the cascode's own density with a copy of exactly a quarter of IBIAS, 4.3 mV outside. The level device's VSD rises from 0.29 V at -40 C to 0.38 V at 85 C, and the windows leave it only 0.336 V to 0.376 V at 85 C.
3. A stack current with a falling temperature coefficient, from an nfet copy on IREF of another length than the sink's mirror, to slow that rise. Copies of 0.42 um to 5 um by 0.5 um to 8 um changed their current from -40 C to 85 C by factors of 0.83 to 1.13, and the factor differed by up to 0.15 between corners, more than the stack can take.

Wider source devices, with lower saturation voltages, would give the cascode its margin, and that is a change of the sizing. A scratch ``make sizing`` run on commit 6eabefc with the cascodes' condition raised from saturation to 0.1 V above it (not committed) stopped with no VCASP window at ss 85 C for its chosen devices, so the sizing's present candidate choice does not reach it either.

Power-up
--------

``make bias-startup`` on commit 9abb84c (kaot/chargepump/startup.py, benches/bias_startup.sp, ngspice 45, two runs at once, one thread each, gear integration) powers the four cells up as wired in kaot_cp at every corner at -40 C and 85 C and at tt 27 C, at code 16 with IOPAMP drawn at VDD - 1 V. VDD ramps from 0 V to the corner's VDD in 1 us or in 100 us, and IBIAS flows from the start or arrives 10 us after VDD has reached its final value, four cases a run. IBIAS is given about 0.1 V of headroom below VDD, as a pfet mirror would have, because an ideal source drives IREF to hundreds of volts while nothing conducts (688 V at tt 27 C in a first version of the bench). VCTRL ramps with VDD to 1.65 V, so that the outputs never forward-bias a drain junction. A signal has settled when it stays within 1% of its final value to the end of the transient, and the final values agree with a DC operating point at the same conditions to 1e-4 or better in every case.

=====================================  ==========================  ===========================
case                                   settled, us from time 0     after VDD and IBIAS are in
=====================================  ==========================  ===========================
1 us ramp, IBIAS from the start        0.51 to 1.00                0 (VCASP follows VDD)
1 us ramp, IBIAS 10 us late            11.18 to 11.52              at most 0.52
100 us ramp, IBIAS from the start      37.56 to 99.55              0 (VCASP follows VDD)
100 us ramp, IBIAS 10 us late          110.18 to 110.52            at most 0.52
=====================================  ==========================  ===========================

Every bias, V(IREF), IUP, IDN and IOPAMP is within 1% of its final value within 0.52 us of the moment when VDD has reached its final value and IBIAS flows, at every run, so the requirement of 50 us holds read from that moment. Read from time 0 it cannot hold for the 100 us ramp, because VCASP is referred to VDD and settles with it (99.39 us to 99.55 us), and the target prints those cases as failing that reading.

The same target looks for states without current. Operating points started from every node at 0 V and from VCASN and VCASP forced near either rail all reach the one solution at every run, as do 100 us transients from the same starts. With the loop broken at the sink's cascode gate, a forced VCASN swept from 0 V to VDD crosses the returned VCASN once at every run, with the ideal IBIAS and with the limited one, and a forced VCASN of 0 V returns 1.97 V to 2.87 V with the ideal IBIAS and 2.47 V to 2.99 V with the limited one, which pulls the loop up. The one state without current is IBIAS absent.

Layout
------

The cell is built by kaot/chargepump/bias.py from the Mos primitive. The four pfets stand in one column inside an nwell ring and the five nfets in one column inside a psub ring below it, each ring with its devices a subcell of its own, so that each ring guards the devices of its own cell, as in kaot_cp_trim. Nets that join several devices run on met3 columns to the right of the devices, and VCASN and VCASP cross between the rings in the top cell. One thick-oxide marker and the outline cover both rings and the gap between them. VDD and VSS are labelled on the rings' met1, IOPAMP on met2 and IREF, VCASN and VCASP on met3.

With the committed sizes the outline measures 26.68 um by 95.22 um (2540.5 um2). The cell passed DRC, LVS and extraction in ``signoff run signoff/chargepump.toml`` on commit f82d1d5, with 291.4 fF of extracted wiring, and ``make check-geometry`` finds both rings closed around their devices. Six further size sets of tests/cases/bias_size_grid.json passed DRC, LVS and extraction in scratch configurations, one a set, from 344 um2 to 14939 um2.

Sign-off bench
--------------

The refs bench (benches/refs.sp) holds the four cells wired as in kaot_cp, on their extracted netlists, and sweeps VCTRL from 0.8 V to 2.5 V in 0.1 V steps at codes 16 and 31. The row refs_vctrl of signoff/chargepump.toml, the VCTRL line of the charge-pump budget, holds the change of IUP - IDN from its value at 1.65 V to at most 0.3% of ICP at every corner at -40 C and 85 C. In ``signoff run signoff/chargepump.toml`` on commit f82d1d5 it passed with these greatest values over both codes, and the bench printed the systematic error at 1.65 V and code 16, 100 (IUP - IDN) / ICP:

=======  ======================  ==================
run      greatest vctrl_pct (%)  sys_pct, code 16
=======  ======================  ==================
tt -40   0.0544                  -0.152
tt 85    0.0672                  -0.059
ss -40   0.0635                  -0.182
ss 85    0.0756                  -0.082
ff -40   0.0549                  -0.122
ff 85    0.0673                  -0.036
sf -40   0.0639                  -0.199
sf 85    0.0760                  -0.092
fs -40   0.0672                  -0.137
fs 85    0.0791                  -0.053
=======  ======================  ==================

The greatest change, 0.079% at fs 85 C, is 26% of the line. The systematic error of -0.04% to -0.20% comes mostly from the offset units, whose drains sit on the reference diode at a larger VSD than the trim units (Charge-pump sizing, Result), and it lies within the 0.3% that the sizing allows.

Not covered yet
---------------

``make refs-dc`` and ``make bias-startup`` run on the schematic netlists, and only the refs bench runs on the extracted cells. The bias's own mismatch enters the Monte Carlo of IUP - IDN through the built cells (``make refs-mc``, sizing Monte Carlo document) but not the figures here. The op-amp's load on IOPAMP is an ideal source at VDD - 1 V until kaot_cp_opamp exists.
