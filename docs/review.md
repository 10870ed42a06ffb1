# Design review findings

The plan in KAOT architecture was checked once before work started, and its faults are listed in Design review as R1 to R10. The table gives each finding, the fix now in the plan and the test or run that shows the fix. Where that test belongs to a later step of the order of work (KAOT architecture, Order of work), the step is named by its number and content. Step 1 builds the project set-up, the technology module, the thick-oxide MOS, the psub guard ring, the 1-D common-centroid mirror, GDS export and kaot_cp_sink through `signoff run` (DRC, LVS and extraction). Its tests are tests/test_mos.py, tests/test_mirror.py and tests/test_export.py, together with the CI run.

| finding | fix | shown by |
|---|---|---|
| R1. Switching charge and on-time skew swamp the SPO rows | 2 ns PFD reset, a balanced reference case, rows hold the change of offset from it | Step 8 (lock bench and SPO rows), by the lock bench with its three cases and a pytest of the SPO predictor on hand-computed cases of either sign. Nothing in step 1. |
| R2. The step from code 15 to 16 spreads sqrt(31) times one unit, so the LSB rows fail in Monte Carlo | LSB bounded with its 3-sigma step spread, 3 · sqrt(31) · sigma_u below 1, one unit transistor for trim and UP source | Step 4 (sizing and charge-pump schematic), by pytest cases of the sizing code just past each condition and by trim_lsb_mc on the schematic. Step 5 (charge-pump layout) runs the row on the extracted netlist. |
| R3. A code found at one temperature drifts at the other | search at the opposite temperature extreme, measure at the run's temperature, 0.8% drift term in the budget | Step 7 (calibration), by the mismatch rows and one run showing that the Monte Carlo sample is kept across the temperature change. The drift term enters the sizing budget in step 4 (sizing and charge-pump schematic) and the datasheet statement comes in step 10 (views and datasheets). |
| R4. A single-unit device needs a centre slot, which an even array lacks | bin_ as a 1-D row or odd by odd with bit 0 in the centre, ccm_ refuses more than one odd unit count | The refused ratio in step 1 (project, technology and kaot_cp_sink), by tests/test_mirror.py. The 5-bit array run through the geometry check comes in step 3 (cross-coupled pair, binary and MIM arrays), after the check itself arrives in step 2 (nwell ring, PMOS source and geometry check). |
| R5. The sidecar alone decides what the geometry check examines | subcells found by name prefix, the check fails on a missing, unreadable, empty or stale sidecar | Step 2 (nwell ring, PMOS source and geometry check), by a pytest case for each of the four sidecar states. |
| R6. Worst-of figures and offset ramps hide or void the limit case | one figure per sweep point judged by signoff, offset by a 14-step bisection over ±100 mV | The figure-code pytest of each bench on stand-in netlists, added with the bench in step 4 (sizing and charge-pump schematic) for iv, leak, pulse and trim, step 6 (comparator) for offset and speed, step 7 (calibration) for calib and step 8 (lock bench and SPO rows) for lock. No bench exists in step 1. |
| R7. CI ran the sign-off twice | `make` and `make test` run it once each, fault builds use `make netlists layouts`, a budget table of runs | Step 1 (project, technology and kaot_cp_sink), by the CI run (.ci/run on a clean clone prints seconds per stage, with one sign-off under `make test`) and the budget table. Fault builds first exist in step 2 (nwell ring, PMOS source and geometry check), and the Monte Carlo deck with many instances comes with the Pelgrom measurement in step 4 (sizing and charge-pump schematic). |
| R8. Comparator offset follows the extracted capacitance balance | one half mirrored about the tail axis with the SR latch and output wiring, CLK on the axis, offset per fF from sizing | Step 6 (comparator), by offset_systematic on the extracted netlist with `signoff sim` at tt before the rest of the comparator sign-off. |
| R9. The calibration integrated far longer than needed | printed 2% budget, integration time from the comparator's 3-sigma offset, no swing condition | Step 7 (calibration), by the calib bench's seconds per run in the budget table and its found code against code_ideal. The sizing code prints the budget from step 4 (sizing and charge-pump schematic). |
| R10. Steps of days rather than hours | ten steps of about three hours, first cell kaot_cp_sink with a parametric layout | Partly in step 1 (project, technology and kaot_cp_sink), by its own checks (the three pytest files and `signoff run` in CI). Each later step brings its own short check, and the sink layout is regenerated from the sizing output in step 4 (sizing and charge-pump schematic). |

## Second review

A second review of the plan was filed as an issue with four cases. Each was checked against the plan and each holds. None of the parts involved is built in step 1, and each case is to stay in the pending list under a kaot:miss: key until its part is built and its test passes.

### Case 1. Loop filter on VCTRL during calibration

The second review, case 1, points out that the test capacitor is not alone on VCTRL during calibration, because VCTRL also drives the user's loop filter. The plan derives the integration time from the test capacitor only. With the comparator's share of the budget (0.2% of ICP, or 40 nA) and its 3-sigma offset of 12 mV, the time is 2 pF · 12 mV / 40 nA = 0.6 us. With a 50 pF loop capacitor on the node, the same 12 mV stands for 52 pF · 12 mV / 0.6 us = 1.04 uA, which is 5.2% of ICP and 26 times the comparator's share. The search can then settle on a code far outside the 2% rows. The calib bench as planned has no loop filter, so the mismatch rows would pass while a part in a loop fails.

The case holds. When built, the routine must take the total capacitance on VCTRL as a parameter and scale the integration time linearly with it, and the datasheet must state that the loop filter counts toward it. A series resistor in the loop filter only slows the charging of its capacitor, so the full capacitance is the safe value to enter. The calib bench must run one case with a loop filter connected. A 52 pF node needs 15.6 us per step and 78 us for the five steps, so this case should run once at tt and its seconds must be added to the budget table.

The routine and the calib bench are not built yet. They come in step 7 (calibration), and the datasheet in step 10 (views and datasheets).

### Case 2. Cross-coupled pair in the mirrored comparator

The second review, case 2, points out that a one-row xcp_ cannot pass the centroid check and also sit in the mirrored comparator. In the row A B B A both centroids coincide and the pattern is symmetric, but the mirror about the row centre maps A onto A and B onto B. The comparator's mirror about the tail axis must instead map each device of the pair onto the other. A's fingers sit at the row ends and B's in the middle, so the two halves differ in their neighbours and in their wiring. The ±2 mV offset row allows about 50 aF of imbalance on the integrating nodes (2 mV at 42 mV per fF), which such a difference easily exceeds.

The case holds. When built, xcp_ must be drawn as two rows, A B above B A, each row ending in dummies. With more fingers, the mirror must turn the first row into itself with A and B exchanged, and the second row is the first with A and B exchanged. Both centroids then fall on the array centre, a half turn about the centre maps each device onto itself, and the mirror about the vertical axis through the centre maps A onto B. That axis must be the comparator's tail axis. The geometry check must define the symmetry of an xcp_ pattern as point symmetry about the array centre, in place of mirror symmetry. Note that this replaces the single interdigitated row that the plan's primitive table implies.

The geometry check, xcp_ and the comparator layout are not built yet. They come in step 2 (nwell ring, PMOS source and geometry check), step 3 (cross-coupled pair, binary and MIM arrays) and step 6 (comparator) respectively.

### Case 3. Signed SPO error

The second review, case 3, points out that the spo rows have an upper limit of 20% and no lower limit. If the predictor prints (measured change − predicted change) / predicted change, a measured change of 40 ps against 100 ps predicted gives −60%, a missing 200 nA load gives −100% and a change of the wrong sign gives −200%, and all three pass. The 100 ps is the leakage case, Tref · Ileak / ICP = 10 ns · 200 nA / 20 uA (A Static Phase Offset Reduction Technique for Multiplying Delay-Locked Loop, section 2.2, equation (1)). The limits are locked, so the fix must be in the figure.

The case holds. When built, the SPO predictor (kaot/loop/spo.py) must print both spo_mismatch_error_pct and spo_leakage_error_pct as 100 · |measured change − predicted change| / |predicted change|, and it must fail rather than print when the predicted change is zero or missing. Its pytest cases must put the measured change at 0.79 and 1.21 times the prediction, where the figure exceeds 20, and at 0.81 and 1.19 times, where it stays below, each with a prediction of either sign. A zero change must give 100, and a change of the right size but the wrong sign must give 200.

The lock bench, the predictor and the spo rows are not built yet. They come in step 8 (lock bench and SPO rows).

### Case 4. Trim range on each side of code 16

The second review, case 4, points out that code 16 is nominally balanced, so 15 steps remain above it and 16 below. The plan asks the whole 31 LSB to cover the 3-sigma untrimmed mismatch plus the largest systematic error, although an error of one sign can use only one side. With 2.9% of untrimmed error and an LSB of 0.1%, the rule passes (3.1%), but code 31 adds only 1.5%. That leaves 1.4%, and with the drift term of 0.27 · 2.9% = 0.78% and the 0.3% VCTRL dependence the trimmed mismatch reaches about 2.5%, above the 2% rows. The other sign fares no better, because 16 LSB give 1.6%. The 2.9% is inside the plan's own drift bound (0.8% / 0.27, about 2.96%), so the sizing code would accept this design.

The case holds. When built, the sizing code must require 15 LSB, the smaller side of code 16, to cover the 3-sigma untrimmed mismatch plus the largest systematic UP/DN error over every corner at -40 C and 85 C, and it must fail with a message naming this condition otherwise. In the example this asks for an LSB of at least 0.19%, which must still meet the step bound of R2. Pytest cases of the sizing code just past this bound, with an untrimmed error of each sign, must fail.

The sizing code is not built yet. It comes in step 4 (sizing and charge-pump schematic).
