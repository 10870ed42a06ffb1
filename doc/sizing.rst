Charge-pump sizing
==================

The charge pump is sized by ``make sizing`` (``python -m kaot.chargepump.sizing``), which writes the sink, source, trim and switch entries of kaot/chargepump/sizes.json. The netlist and layout generators read that file, so kaot_cp_sink, kaot_cp_source and kaot_cp_trim are built from the sizing's output. ``make test`` runs ``make sizing-check``, which sizes again and fails when the committed file differs from the result.

The sizing starts from the two offset equations of A Static Phase Offset Reduction Technique for Multiplying Delay-Locked Loop, section 2.2, with a 10 ns reference period and a 200 ps PFD reset: the specification's 2% mismatch gives 4 ps and 1 nA of leakage gives 0.5 ps. It reads the specification's limits from signoff/chargepump.limits.toml (ICP, the mismatch, trim_lsb, leakage and area rows, the corners and the temperatures of the rows), the threshold mismatch constants from kaot/chargepump/pelgrom.toml (Threshold mismatch constants document), and the kaot:miss:sizing_* rows of signoff/pending.

Current path
------------

The sizing simulates the current path of the charge pump as one subcircuit, kaot_cp_core, which the Monte Carlo decks of the sizing Monte Carlo document place many times.

==============  ========================================================================================
device          role
==============  ========================================================================================
XA (sink)       reference, a wide-swing cascoded diode on IBIAS
XB (sink)       DN output, cascoded, through the DN steering switch to VCTRL
XC (sink)       third output, cascoded, that pulls the UP reference current out of the source
XA (source)     reference, a wide-swing cascoded diode on that current, whose gate is VBP
XB (source)     UP output, cascoded, through the UP steering switch to VCTRL
bits 0 to 4     1, 2, 4, 8 and 16 trim units on VBP, each bit through its series switch to the UP cascode's source
offset units    16 trim units on VBP drained on VBP, in parallel with the source's reference diode
==============  ========================================================================================

The sink's reference cancels in IUP - IDN, so two mirror pairs remain: XB against XC, and the source's reference against its output (design review R21). The offset units take 16 unit currents from the source's reference, so that its output carries ICP less 16 units and code 16 is balanced at every corner and temperature, because the offset units and the trim units are the same device on the same gate. A fixed mirror ratio would hold the offset at a fixed fraction of ICP while the unit current moves with the corner, and the balance at code 16 would move with it. The trim draws them in its array as the device OFF (kaot_cp_trim datasheet).

Method
------

Every figure comes from ngspice operating points of the kit's models at every corner at -40 C and 85 C and at tt 27 C, eleven runs in three passes:

1. Candidate devices. One deck a run holds every candidate alone at its current: sink and source mirror devices and cascodes as diodes at ICP, trim units on the gate of every source candidate, and steering switches carrying 23 uA at the far end of VCTRL. The candidates keep every finger within the width that the row's body tap reaches, and every pfet length at 1 um or at least 4 um.
2. Cascode-gate windows. The chosen devices form kaot_cp_core, and the sink's VCASN and the source's VCASP are swept in 5 mV steps with VCTRL at 0.8 V and 1.65 V (sink) or 1.65 V and 2.5 V (source, at codes 0 and 31). A gate value belongs to the window when every mirror device, the offset units and, at code 31, every trim unit are at least 0.1 V above saturation at both VCTRL values, every cascode is in saturation there, and the output current changes by at most 0.15% of ICP from 1.65 V to the far end. The long mirror devices keep the output change within its share even with the output cascode well in triode (0.12 V to 0.19 V below saturation at the upper edge of the sink's first windows, in scratch runs of the sink's DC bench), so the change alone does not bound the window. The narrowest windows are those of the source at ss and sf 85 C, 55 mV each. The window is the longest run of such values and must be at least 20 mV wide.
3. Operating points at the middle of both windows, at codes 0, 15, 16 and 31 and at both ends of VCTRL.

The candidates are chosen in pass 1 as the set of least estimated area whose candidate figures hold every condition below with allowances for what pass 1 cannot see (0.3% of ICP of systematic error, 0.1% of its drift and 0.05% of step error). Passes 2 and 3 then decide. The untrimmed mismatch sigma counts the threshold mismatch of every device of the current path at the weight that its gm sets in IUP - IDN at code 16, from the operating point. The cascodes' mismatch is left out, because each cascode's source is held by its mirror device, and the kit models no mismatch other than the threshold's (Threshold mismatch constants document).

Conditions
----------

A condition that does not hold fails the sizing with a message that names it, unless signoff/pending lists it as a kaot:miss: row with the key below. A listed condition that holds fails too, because its row must then go.

=====================  ==================================================================================================
key                    condition
=====================  ==================================================================================================
sizing_quantisation    LSB (1 + 3 sqrt(31) sigma_u) plus the step error is at most 0.5% of ICP at every run, and 3 sqrt(31) sigma_u is below 1, with sigma_u the largest current sigma of one unit at -40 C (design review R2 and R16)
sizing_trim_range      15 LSB cover 3 sigma of the untrimmed mismatch plus the systematic error at every corner at -40 C and 85 C (design review R14)
sizing_drift           the 3-sigma change of the trimmed mismatch between -40 C and 85 C, plus the change of the systematic error, is at most 0.8% of ICP at every corner (design review R3)
sizing_vctrl           each output changes by at most 0.15% of ICP from 1.65 V to its far end of VCTRL at the window middle (design review R19)
sizing_margin          every mirror device and offset unit, and every trim unit at code 31, is at least 0.1 V above saturation, and every cascode in saturation, at the window middle (design review R19 and R22)
sizing_area            the estimated charge-pump area is at most the area row's 40000 um2
=====================  ==================================================================================================

The step error is the departure of the step from code 15 to 16 from the average step. A cascode-gate window that is empty or narrower than 20 mV always fails, because the operating points need its middle.

The drift check follows the trimmed part through a change of temperature. A fixed threshold offset gives each device a current error in proportion to its weight, and the code found at one temperature cancels the sum there. At the other temperature each device's error follows its own weight while the trim's correction follows the LSB, so each device leaves the difference of its weight and its weight scaled by the ratio of the LSBs. The check takes both directions, found at -40 C and used at 85 C and the reverse. The trim units lose current with temperature much as the mirrors lose gm/Id, so most of the drift cancels, and the sizing reports a drift sigma of 0.11 to 0.14 times the untrimmed sigma, against the 0.30 of KAOT architecture (Sizing) for a trim whose LSB would not move.

The area estimate adds the outlines that the generators place for the sink with its third output, the source and the trim's array with its offset units at the row count of least area whose sides differ by at most 10 to 1, and 3000, 1500 and 4000 um2 for kaot_cp_bias, kaot_cp_switch and kaot_cp_opamp, which are not drawn yet, and multiplies the sum by 1.25 for placing and routing the six cells.

Result
------

``make sizing`` on commit 72a1d93 printed the report below (ngspice 45, two runs at once, SIZING_JOBS=2). The sizes are those that commit 53045a1 wrote. Against the run of commit e72fc00 the offset units moved from the reference cascode's source to the reference diode, where the trim now draws them, which made the systematic error 0.02% to 0.17% more negative (their larger drain voltage adds to their current), and the area estimate takes the sink's own outline with its third output. The chosen devices are:

.. code-block:: none

   sink mirror     nfet_g5v0d10v5 W 5 um x 4 fingers, L 8 um, 160.0 um2
   source mirror   pfet_g5v0d10v5 W 14 um x 16 fingers, L 4 um, 896.0 um2
   trim unit       pfet_g5v0d10v5 W 0.6 um x 2 fingers, L 20 um, 24.0 um2
   sink cascode    nfet_g5v0d10v5 W 5 um x 4 fingers, L 1 um, 20.0 um2
   source cascode  pfet_g5v0d10v5 W 14 um x 12 fingers, L 1 um, 168.0 um2
   UP switch       pfet_g5v0d10v5 W 10 um x 4 fingers, L 1 um, 40.0 um2
   DN switch       nfet_g5v0d10v5 W 5 um x 2 fingers, L 0.5 um, 5.0 um2

The sizing writes them as 2 units of 2 fingers a sink device and 8 units of 2 fingers a source device, with one dummy unit at each end of each mirror row, and the trim's array in 7 rows. Every run of every corner at -40 C and 85 C and tt at 27 C gives, in % of ICP (sink and source are the change of each output towards its far end of VCTRL, and the windows are the cascode-gate windows in V):

.. code-block:: none

   run        ICP uA   LSB %  15-16 %   sys %  sigma % sigma_u %  sink % source %  VCASN window V  VCASP window V
   tt_-40     19.990  0.2535   0.2528  -0.112   0.9713     2.388 -0.0137  -0.0213   1.475-1.890   1.205-1.760
   tt_85      19.997  0.2152   0.2146  -0.046   0.7333     2.024 -0.0474  -0.0266   1.515-1.710   1.480-1.930
   ss_-40     19.984  0.2525   0.2513  -0.163   0.9638     2.297 -0.0127  -0.0376   1.515-1.925   1.235-1.400
   ss_85      19.992  0.2125   0.2111  -0.091   0.7277     1.950 -0.0466  -0.0595   1.555-1.745   1.510-1.565
   ff_-40     19.994  0.2527   0.2522  -0.070   0.9783     2.478 -0.0145  -0.0167   1.440-1.855   1.180-2.120
   ff_85      20.001  0.2162   0.2158  -0.014   0.7381     2.092 -0.0483  -0.0193   1.470-1.680   1.540-2.290
   sf_-40     19.983  0.2786   0.2773  -0.176   0.9624     2.262 -0.0136  -0.0389   1.400-1.810   1.195-1.355
   sf_85      19.992  0.2335   0.2319  -0.101   0.7276     1.928 -0.0468  -0.0613   1.435-1.635   1.465-1.520
   fs_-40     19.988  0.2278   0.2270  -0.127   0.9773     2.519 -0.0134  -0.0402   1.555-1.965   1.365-1.560
   fs_85      19.995  0.1962   0.1953  -0.063   0.7361     2.111 -0.0483  -0.0604   1.595-1.785   1.640-1.725
   tt_27      19.994  0.2302   0.2296  -0.072   0.8266     2.156 -0.0260  -0.0233   1.495-1.795   1.350-1.850

The budget of the trimmed mismatch and the remaining figures:

.. code-block:: none

   budget of the trimmed mismatch, % of ICP
   line          budget  design  from
   quantisation    0.50   0.397  largest LSB x (1 + 3 sqrt(31) sigma_u) plus step error, design review R2
   vctrl           0.30   0.061  largest change of either output towards its far end of VCTRL
   drift           0.80   0.453  largest 3-sigma drift between -40 C and 85 C, design review R3
   comparator      0.26   0.260  the budget's figure; the comparator is not sized yet
   margin          0.14   0.140  the budget's figure
   total           2.00   1.311  against the mismatch limit 2%

   untrimmed mismatch sigma 0.978% of ICP (worst run), 3 sigma 2.935%; systematic -0.176% at sf_-40
   drift sigma over untrimmed sigma 0.11 to 0.14
   LSB 0.2302% of ICP at tt_27, 0.1962% to 0.2786% over the runs; sigma_u 2.519% at -40 C, 3 sqrt(31) sigma_u 0.421
   estimated area 49902 um2 against 40000 um2 (kaot_cp_sink 2785, kaot_cp_source 6382, kaot_cp_trim 22255, kaot_cp_bias 3000, kaot_cp_switch 1500, kaot_cp_opamp 4000, x 1.25 routing)
   off-switch leakage 11.160 pA with 5 mV across (largest run)
   static phase offset, Tref 10 ns, dt_on 200 ps (section 2.2 of the reference):
     trimmed mismatch 1.171% of ICP: tau = 2.343 ps (the specification's 2%: 4.000 ps)
     leakage 0.0112 nA: tau = 0.00558 ps (the specification's 1 nA: 0.500 ps)

The comparator and margin lines carry the budget's own figures, because the comparator is not sized yet and the margin is no error. The static phase offset of the trimmed mismatch adds the design's quantisation, VCTRL and drift figures to the comparator line. The off-switch leakage is the channel current of each steering switch with 5 mV across it. The model gives no junction leakage, because the device lines carry no drain area.

The trim range has its least margin at fs -40 C, where 15 LSB are 3.417% of ICP against 3 sigma of 2.932% plus a systematic error of 0.127%. The sizing chose the least area that holds, and more gate area in the source mirror would widen that margin.

Area
----

The area condition is not met and stands in signoff/pending as kaot:miss:sizing_area. The trim's array dominates the estimate: every row of 0.6 um fingers carries its own bars and body tap, and the odd by odd array adds a dummy row above and below and a dummy unit at each end of every row, so its outline is about 20 times its gate area. Three unit shapes were tried on the chosen sink and source, with the other candidates as chosen, by evaluating the sizing's candidate conditions on the pass-1 figures of the run that wrote the committed sizes (commit feaf1be) and the area estimate of commit e72fc00 (49877 um2 for the committed sizing then, 49902 um2 in the run of commit 72a1d93 above):

========================  ==============  =========================================================================
unit (W x 2 fingers, L)   estimated area  conditions
========================  ==============  =========================================================================
0.6 um, 20 um             49902 um2       every condition but the area holds (the committed sizing)
0.42 um, 20 um            47892 um2       R14 fails on the candidate figures: 15 LSB fall short of 3 sigma plus the 0.3% allowance
0.42 um, 10 um            36685 um2       R2 fails: LSB 0.305% to 0.457%, sigma_u 4.1%, LSB (1 + 3 sqrt(31) sigma_u) up to 0.77%
========================  ==============  =========================================================================

With units of 10 um length no candidate set of the sizing holds the conditions: the shorter unit needs a lower gate overdrive for the same LSB, which takes a wider source mirror, and its smaller gate area raises sigma_u. The area is therefore taken as out of reach of the present primitives. A denser trim array (rows sharing their body taps and bars, or no dummy rows) is the way to it.
