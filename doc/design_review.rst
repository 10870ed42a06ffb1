Design review findings
======================

The plan of KAOT architecture carries a fix for each of the findings R1 to R25 of Design review. R1 to R10 came from the first reading of the plan, R11 to R14 from the second, R15 to R19 from the third, R21 to R24 from the reading of the charge pump's split into cells, and R20 and R25 from simulations of the built cells. The table gives each finding's failing case, its severity, the fix and the test or run that covers it today. The tests are those of tests/ and the CI run (``.ci/run``, which calls ``make test`` and with it the geometry check and the sign-off of every cell listed in signoff/chargepump.toml). Where nothing covers a finding yet, the entry names the step of KAOT architecture, Order of work that brings its test.

A finding is high where a row of the specification or the geometry check would fail whatever the design or pass a faulty one, medium where the verdicts hold but CI time, a budget term or a figure would be wrong, and low where only the planning is affected.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With a 200 ps PFD reset the SPO rows allow about 3 ps of error, less than the switching skew that the two offset equations (A Static Phase Offset Reduction Technique for Multiplying Delay-Locked Loop, section 2.2) omit, so both rows fail whatever the design.
     - high
     - A 2 ns reset and a balanced reference case, and each row holds the change of offset from that case against the predicted change.
     - None yet. Step 8 (lock bench and SPO rows).
   * - R2
     - The step from code 15 to 16 has sqrt(31) times the spread of one trim unit, so trim_lsb_mc fails on almost every run.
     - high
     - The sizing code holds LSB · (1 + 3 · sqrt(31) · sigma_u) plus any systematic step error to 0.5% of ICP, and 3 · sqrt(31) · sigma_u below 1.
     - The sizing code's own check of both conditions at every run, with sigma_u from the units at -40 C (``make sizing``, run by ``make test`` as ``make sizing-check``). tests/test_sizing.py: test_monotonic_steps_either_side_of_one and test_step_size_either_side_of_the_limit, just inside and just past each condition, and test_judge_fails_an_unlisted_unmet_condition. trim_lsb_mc: none yet, step 4d (trim bench on kaot_cp).
   * - R3
     - A code found at one temperature leaves about 27% of the untrimmed error at the other, which a bench that searches and measures at one temperature cannot see.
     - high
     - The search runs at the opposite temperature extreme and the mismatch is measured at the run's own with the code held, and the budget carries a 0.8% drift term.
     - The drift check of the sizing code, from each sized device's weight (its gm/Id) at -40 C and 85 C at every corner, taken in both directions of the search (``make sizing``). tests/test_sizing.py: test_drift_takes_the_worse_direction, test_drift_picks_the_reverse_direction_when_it_is_worse and test_drift_either_side_of_its_line. The calib bench and the mismatch rows: none yet, step 7.
   * - R4
     - An even 2-D array has no centre slot for a single-unit device, so a correct trim array fails the geometry check on every landing.
     - high
     - bin\_ is a 1-D row or an odd by odd array with bit 0 in the centre, and ccm\_ refuses ratios in which more than one device has an odd unit count.
     - The refused ratios by tests/test_mirror.py (test_two_odd_devices_refused) and tests/test_binary.py (test_other_than_one_odd_count_refused, test_even_or_bad_row_count_refused and test_centre_line_pairs_just_enough_and_one_short). The geometry check on the built 5-bit bin\_ array in one row and in three, five and seven rows, with every other size set of tests/cases/bin_size_grid.json (tests/test_binary.py, test_size_grid_builds_and_exports), and on a built array with bit 0 moved off its slot (test_built_array_with_bit0_off_centre_fails). Drawn cases in tests/test_geometry.py: test_binary_bit0_off_centre_fails, test_binary_bit0_outside_the_middle_row_fails, test_binary_with_two_rows_fails, test_binary_swapped_units_fail and test_binary_missing_dummy_fails.
   * - R5
     - The geometry check examined only the subcells that its sidecar named, so a missing, empty or stale sidecar passed with nothing checked.
     - high
     - Arrays and rings are found in the GDS by cell-name prefix, and the check fails when the sidecar is missing, unreadable, empty or differs from the GDS.
     - tests/test_geometry.py: test_missing_sidecar_fails, test_unusable_sidecar_fails (unreadable, empty and malformed), test_sidecar_lacking_a_subcell_fails and test_sidecar_entry_missing_from_gds_fails.
   * - R6
     - A worst-of-three figure against a two-sided window lets 0.93 at one point hide 1.12 at another, and an offset ramp that ends before the flip voids the run.
     - high
     - Every bench prints a figure for each point of its sweep and signoff judges every value. The offset comes from a 14-step bisection over ±100 mV.
     - None yet. The figure-code tests come with each bench, first in step 4 (iv, leak, pulse and trim benches).
   * - R7
     - ``make`` and ``make test`` each ran the sign-off, and fault builds ran it again, which does not fit 60 minutes on 2 cores.
     - medium
     - Each of ``make`` and ``make test`` runs the sign-off once, fault builds call ``make netlists layouts``, and the budget is a table of runs and measured seconds.
     - The CI run, which prints the seconds of each stage with one sign-off under ``make test``, and the stage table of CI budget. Fault builds: the centroid_swap and guard_ring_open entries of signoff/chargepump.toml, whose build is ``make netlists layouts`` and whose command is ``make check-geometry``, caught in the sign-off's faults check.
   * - R8
     - The comparator's offset moves about 42 mV per fF of imbalance on an integrating node, so one-sided routing fails offset_systematic after extraction.
     - high
     - One half of the comparator is mirrored about the tail axis, SR latch and output wiring included, with CLK on the axis, and the sizing code reports the offset per fF.
     - None yet. Step 6 (comparator).
   * - R9
     - An integration sized for 0.25 LSB at 12 mV took 5 to 7 us a calibration, run about 70 times a sign-off, and its swing condition could have no solution.
     - medium
     - The 2% is split into a printed budget, the integration time follows from the comparator's measured 3-sigma offset, and the swing condition is dropped.
     - None yet. Step 4 prints the budget, step 7 (calib bench) brings the seconds per run and the code against code_ideal.
   * - R10
     - The steps of the order of work held days of work, the first of them six separately testable pieces.
     - low
     - Ten steps of about three hours, the first cell being kaot_cp_sink with a parametric layout.
     - Step 1 by its own checks, the pytest files and the CI run. The parametric layouts of the sink and the source by tests/test_cascode.py (test_size_grid_builds, 21 and 25 size sets built, exported and geometry-checked). Regenerating the sink from the sizing output: none yet, step 4.
   * - R11
     - With a 50 pF loop filter on VCTRL the 12 mV comparator offset stands for 1.04 uA (5.2% of ICP), while a calib bench without a loop filter passes.
     - high
     - The routine scales its integration time with the total capacitance on VCTRL, the datasheet says so, and one calib case runs with a 50 pF loop filter.
     - None yet. Step 7 (calibration routine and calib bench).
   * - R12
     - A one-row A B B A pair passes the centroid check, but the comparator's mirror about the tail axis maps A onto A instead of onto B.
     - high
     - xcp\_ is two rows, A B above B A, held to point symmetry about its centre, and the mirror about its vertical centre line must map A onto B.
     - The geometry check on every built xcp\_ of tests/cases/xcp_size_grid.json (tests/test_xcp.py, test_size_grid_builds_exports_and_passes_both_checks) and on both pairs of kaot_comp_latch (tests/test_comp_latch.py, test_built_latch_passes_the_geometry_check). A one-row A B B A pattern fails (tests/test_geometry.py, test_pair_in_one_row_fails and test_pair_mirror_mapping_a_onto_a_fails). offset_systematic on the extracted comparator: none yet, step 6 (comparator).
   * - R13
     - A signed SPO error with only an upper limit passes a change that is 60% short, missing or of the wrong sign.
     - high
     - Both spo figures are 100 · \|measured change − predicted change\| / \|predicted change\|, and the predictor fails on a zero or missing prediction.
     - None yet. Step 8 (lock bench and SPO rows).
   * - R14
     - Code 16 is balanced, so an error of one sign has only 15 LSB, yet the plan counted all 31 and accepted a sizing that reaches about 2.5% trimmed mismatch.
     - high
     - 15 LSB must cover the 3-sigma untrimmed mismatch plus the largest systematic UP/DN error over every corner at -40 C and 85 C.
     - The sizing code's range check at every corner at -40 C and 85 C (``make sizing``). tests/test_sizing.py: test_trim_range_either_side, just covering and just failing with a systematic error of each sign. The kaot:miss:review2_trim_range_per_side row is dropped.
   * - R15
     - A 60 s loop-filter case inside the calib deck would run in all of its 70 runs, adding 4200 s to a 60-minute CI.
     - medium
     - A calib_loop bench of its own, judged at tt only by a row of the project's configuration and budgeted as one run.
     - None yet. Step 7 (calibration).
   * - R16
     - Trim units at the UP source's current density mismatch by about 10%, so 3 · sqrt(31) · sigma_u reaches 1.7 and trim_monotonic_mc fails.
     - high
     - The units are sized by their current sigma at -40 C, the simulated gm/Id times the threshold sigma of their gate area, and the sizing code holds both conditions of R2 with it (design review R25 withdrew the first fix, about 50 um2 a unit).
     - The sizing code sizes the units by their current sigma at -40 C and holds both conditions of R2 with the simulated gm/Id (``make sizing``), and the Monte Carlo of one sized unit pair (``make sizing-mc``, the sizing Monte Carlo document) compares its sigma_u with the sizing's. trim_monotonic_mc: none yet, step 4d.
   * - R17
     - The budget carried 0.4% for quantisation and 0.2% for the comparator, while one step of the search can reach 0.5% and the comparator term 0.26%.
     - medium
     - The budget is quantisation 0.5, VCTRL 0.3, drift 0.8, comparator and switches 0.26 and margin 0.14, and the integration time uses the 3-sigma offset plus 2 mV with the test capacitor at its high corner.
     - The budget that ``make sizing`` prints with the design's own figure for each line (tests/test_sizing.py: test_budget_must_add_up_to_the_mismatch_limit and test_quantisation_line_must_match_the_lsb_limit). The calib code against code_ideal: none yet, step 7. Note that kaot_ctest is 12.2% above tt at the ss corner in ``make ctest-cap`` (the four units 12.8%, because the kit's sw_cap_mim_dw grows with sw_cap_mim_ca), not the 11.5% that the comparator term was figured with.
   * - R18
     - The op-amp's phase margin, good at the ends of the VCTRL range, falls to about 41 degrees where both input pairs conduct, around the 1.65 V of the calibration, and no DC row sees the ringing.
     - medium
     - An opamp bench measures the phase margin from 0.8 V to 2.5 V in 0.1 V steps at every corner, held at 45 degrees or more by a row of the project's configuration.
     - ``make opamp-ac`` measures the loop gain of the op-amp's schematic through Tian's probe between OUT and INN with the built bias, sink, source and trim and plain steering switches, from 0.8 V to 2.5 V in 0.1 V steps, in all four switch states and at codes 16 and 31, at every corner at -40 C and 85 C: at least 58.5 degrees, at ff -40 C, VCTRL = 2.1 V, DN high, code 31 (kaot_cp_opamp datasheet; tests/test_opampac.py: test_two_pole_margin_by_hand and test_worst_point). The sign-off bench on the extracted cells and its row: none yet, step 4c.
   * - R19
     - The rule of 0.1 V of mirror margin bounds one edge of the cascode-gate window only, and a low PMOS cascode gate let the source droop 1.1% from 1.65 V to 2.5 V against the 0.3% budget.
     - high
     - The sizing code also bounds each output current's change from 1.65 V to the far end of its range by its share of the 0.3%, at every corner and at -40 C and 85 C.
     - The sizing code's cascode-gate windows at every corner at -40 C and 85 C, each bounded by the mirror margins and by the output's change towards its far end of VCTRL (tests/test_sizing.py: test_current_change_against_the_share, test_margin_at_an_edge_point, test_window_narrower_than_the_bias_can_land_in_fails, test_cascode_in_triode_at_an_edge_point, test_vctrl_change_past_its_share, test_mirror_margin_under_its_limit and test_cascode_margin_at_the_window_centre), and every cascode of the current path held in saturation across the window. The refs bench's row refs_vctrl holds the change of IUP - IDN from 1.65 V to every VCTRL point within the 0.3% line on the extracted bias, sink, source and trim at every corner at -40 C and 85 C (``signoff run``; tests/test_refs.py: test_vctrl_error_just_past_the_limit_at_its_end at either end and sign), and ``make refs-dc`` prints every margin under the bias with the gates against their windows (tests/test_refs.py: test_worst_point_at_either_end_and_code, test_table_names_gates_outside_their_window; kaot_cp_bias datasheet). The source's output cascode keeps only 0.008 V at VCTRL = 2.5 V at ss 85 C, a listed miss. The iv bench's currents at 0.8 V and 2.5 V: none yet, step 4d.
   * - R20
     - Under plain ngspice a ``reset`` draws a new mismatch sample, so a Pelgrom or trim-unit deck that resets between steps mixes samples.
     - medium
     - The project's own Monte Carlo decks change inputs with ``alter`` and ``option temp`` only and hold every sample as separate instances in one deck.
     - The Pelgrom measurement holds all pairs as separate instances in one deck per device with one operating point and no ``reset`` (tests/test_pelgrom.py: test_deck_uses_the_mismatch_section_a_seed_and_one_op), and its constants agree with the kit's within 15% (test_committed_constant_agrees_with_the_kit; Threshold mismatch constants document). The sizing Monte Carlo changes the temperature with ``option temp`` and ``alter`` only (tests/test_montecarlo.py).
   * - R21
     - A bias mirror in front of the references adds two mirror pairs to IUP - IDN, four in all, which reach 1.88% sigma at -40 C while a sizing that counts only the sink and source reports 1.68%.
     - high
     - IBIAS enters the sink's reference directly and the sink's array gets a cascoded third output XC that pulls the UP reference current, so two pairs remain, and the sizing counts every remaining pair.
     - The sizing's current path holds XA, XB and XC of the sink and counts both remaining pairs (Charge-pump sizing document), and its predicted sigma agrees with a fixed-seed Monte Carlo of IUP - IDN through the sink and source together within 6% at tt 27 C and -40 C (``make sizing-mc``, sizing Monte Carlo document; tests/test_montecarlo.py). kaot_cp_sink draws XA, XB and XC in one common-centroid row, each with its cascode, and the geometry check holds the three-device pattern (tests/test_cascode.py, tests/test_geometry.py), and kaot_cp_bias takes its copies on IREF without feeding either reference (kaot_cp_bias datasheet). A fixed-seed Monte Carlo of IUP - IDN through 100 copies of the built bias, sink, source and trim at code 16 gives a sigma of 0.791% against the predicted 0.827% at tt 27 C and 0.924% against 0.971% at -40 C, with its mean within three standard errors of the predicted systematic error (``make refs-mc`` on commit fdad4b1, sizing Monte Carlo document; tests/test_montecarlo.py: test_refs_deck_holds_separate_copies_at_code_16, test_refs_sigma_just_inside_and_past_20_pct and test_refs_mean_just_inside_and_past_3_errors). mismatch_mc: none yet, step 7.
   * - R22
     - The source had no port at its cascode's source, so the trim could only join OUT, which follows VCTRL, and uncascoded units changed their current by about 2.9% from VCTRL = 1.65 V to either end of the range.
     - high
     - kaot_cp_source brings the node out as its TRIM port, and the trim bench measures the step as the change of the source's OUT current with the trim joined there.
     - The sizing joins the units at the UP cascode's source and holds every unit 0.1 V above saturation at code 31 (tests/test_sizing.py: test_unit_margin_at_code_31_under_its_limit). kaot_cp_source brings XB's drain out as TRIM (tests/test_cascode.py), ``make trim-dc`` joins the trim there under kaot_cp_bias and takes each step as the change of the source's OUT current (kaot_cp_trim datasheet; tests/test_trim_bench.py), and ``make refs-dc`` holds every unit at least 0.102 V above saturation at code 31 under the bias. trim_lsb and the iv bench at codes 16 and 31: none yet, step 4d.
   * - R23
     - With DN high, UP low and the trim at code 31 the op-amp sinks about 1.05 ICP, 23 uA at the top of the icp row, and an output stage that clips lets the dummy node run to a rail while every current row still passes.
     - high
     - The output stage is sized for 23 uA sunk and 22 uA sourced, the benches print dummy_mv at every DC point, held to at most 5 mV, and the opamp bench sweeps all four switch states at codes 16 and 31.
     - ``make opamp-ac`` prints dummy_mv at every DC point in all four switch states at codes 16 and 31, at most 1.345 mV, and a duty check with IBIAS at 22 uA that draws up to 22.85 uA from the op-amp, short of the 23 uA (kaot:miss:opamp_sink_duty; tests/test_opampac.py: test_dummy_error_beyond_the_limit_fails). The dummy_mv and pm_deg rows on the extracted cells: none yet, step 4c.
   * - R24
     - The opamp bench was to instantiate kaot_cp, whose ports hide DUMMY and the buffer's feedback, so no loop-gain probe could be placed.
     - medium
     - kaot_cp_opamp has separate INP, INN and OUT ports with INN tied to OUT in kaot_cp, and the bench puts its probe between OUT and INN on the extracted cells.
     - kaot_cp_opamp has INP, INN and OUT as separate ports (tests/test_opamp.py), and ``make opamp-ac`` puts Tian's probe between OUT and INN on the schematics. The probe on the extracted cells: none yet, step 4c.
   * - R25
     - The trim unit was sized by gate area alone, and a unit on the UP mirror's gate cannot reach 50 um2 at about 60 nA within the model's 20.2 um length, while a long narrow unit in strong inversion meets both conditions of R2 at far less area.
     - medium
     - The units are sized by their current sigma at -40 C, gm/Id times the threshold sigma of their gate area, and the conditions of R2 decide.
     - The sizing's sigma_u, read where the unit conducts (tests/test_sizing.py: test_unit_sigma_is_read_where_bit_0_conducts), against a fixed-seed Monte Carlo of one sized unit pair: 2.387% predicted and 2.371% in 200 pairs at tt -40 C (``make sizing-mc``, sizing Monte Carlo document). trim_lsb_mc: none yet, step 4d.
