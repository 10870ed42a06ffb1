Sizing Monte Carlo
==================

The charge-pump sizing predicts the untrimmed mismatch of IUP - IDN and the current spread of one trim unit from ngspice operating points and the threshold mismatch constants (Charge-pump sizing document). ``make sizing-mc`` runs ``python -m kaot.chargepump.montecarlo``, which checks those predictions by a second calculation. It simulates the sized current path and the sized trim unit under the kit's mismatch model and compares the spread of the samples with the sizing's figures for the same run. ``make refs-mc`` runs the same program with ``--refs``, which compares the same predictions with a Monte Carlo of IUP - IDN through the built bias, sink, source and trim cells (design review R21). The sizes are read from kaot/chargepump/sizes.json and the constants from kaot/chargepump/pelgrom.toml. Neither target is part of ``make test``.

Method
------

The predictions come from the sizing's own operating-point deck, run for ``tt_27`` and ``tt_-40`` at the cascode-gate targets that the sizes file gives for each run, and from the sizing's figures of that run with the committed constants. These two decks load the kit's plain tt section, which has no mismatch.

Every Monte Carlo deck loads section ``tt_mm`` of the kit's combined model library, fixes its draws with ``.option seed=N`` and runs ngspice on one thread. Every device line carries ``mult=N m=N``, so the kit scales each draw by the device's whole gate area. The decks run two at a time, each in its own folder under build/montecarlo.

Core decks
~~~~~~~~~~

Each core deck holds 25 copies of kaot_cp_core, each a separate instance with its own ideal 20 uA IBIAS and its own 1.65 V sources on its UP and DN ends, so that IUP and IDN of every copy are read separately. The copies share the supply, the bit-switch gate levels of code 16 and ideal cascode-gate sources at the ``tt_27`` targets. After the operating point at 27 C the deck sets ``option temp=-40``, alters both cascode-gate sources to the ``tt_-40`` targets and solves again, so every sample is read at both temperatures with the same draws. The deck holds no ``reset``, because under plain ngspice a ``reset`` draws a new mismatch sample (design review R20). In the run below the per-sample mismatch at 27 C and at -40 C has a correlation of 0.9997.

A copy holds 23 device instances, and ngspice's parse time grows faster than the instance count (a scratch deck of 20 copies took 19 s and one of 60 copies 79 s), so the 200 samples are split over eight decks with seeds 5101 to 5108. A scratch deck of two copies at the plain tt section gave the same IUP and IDN at -40 C, to all seven printed digits, as the sizing's deck at ``.temp -40``.

Trim-unit deck
~~~~~~~~~~~~~~

The trim-unit deck holds 200 pairs of one sized trim unit (W 0.6 um, L 20 um, 2 fingers, ``mult=2``) at -40 C with seed 5201. Every gate is on one ideal source at VBP of the sizing's ``tt_-40`` operating point, and every drain is on its own ideal source at that run's TRIM node voltage plus the drop of the bit-0 switch at code 31, which is the drain voltage of a unit whose switch is on. Each unit thus carries its nominal current, and the mean unit current of the run (50.77 nA) is within 0.1% of the sizing's bit-0 unit at code 31 (50.82 nA).

Built-cell deck
~~~~~~~~~~~~~~~

The deck of ``make refs-mc`` includes the netlists of kaot_cp_bias, kaot_cp_sink, kaot_cp_source and kaot_cp_trim from build/netlist and holds 100 copies of the four cells wired as in kaot_cp, each copy with its own four instances, so every device of every copy draws its own mismatch. Each copy has its own ideal 20 uA IBIAS into the IREF net of its sink and bias, its own 1.65 V sources on the source's OUT (IUP) and the sink's OUT (IDN), and its own ideal source holding IOPAMP at VDD - 1 V in place of the op-amp. The trim is at code 16, with TRIM4 on VDD and the other inputs on ground. The cascode gates come from each copy's own bias, so the bias's mismatch reaches IUP - IDN through the cascodes, which the sizing does not count.

The deck loads ``tt_mm`` with ``.option seed=5301``, solves at 27 C, sets ``option temp=-40`` and solves again. It holds neither ``alter`` nor ``reset``, so both temperatures read the same draws. All 100 copies sit in one deck of about 4500 device instances. Its run took about 9 minutes of one thread, against 22 s, 59 s and 166 s for scratch decks of 10, 25 and 50 copies.

Statistics
~~~~~~~~~~

Each core sample gives 100 (IUP - IDN) / ICP in % with ICP = (IUP + IDN) / 2. Each unit pair gives 100 (Ia - Ib) / ((Ia + Ib) / 2), and sigma_u is the standard deviation of these over sqrt(2). Standard deviations are taken with N - 1.

===================  ======================================================================
comparison           holds when
===================  ======================================================================
sigma, each run      the Monte Carlo sigma is within 20% of the sizing's sigma_pct
mean, each run       the mean differs from the sizing's sys_pct by at most 3 sigma / sqrt(N)
sigma_u, tt -40 C      the Monte Carlo sigma_u is within 20% of the sizing's sigma_u_pct
===================  ======================================================================

The built-cell deck is held to the same sigma and mean comparisons at both runs, with its figures named with the prefix ``refs_``. The program prints every figure as a ``name = value`` line and the comparisons as a table, and it exits non-zero naming each comparison that fails. A run also fails on an ngspice error line, a missing or non-numeric sample, a sample that the deck did not write, a current that is not positive, fewer than 100 samples or pairs, repeated seeds and a ``tt_mm`` section that does not switch the mismatch on. The ratio of the sigma at -40 C to that at 27 C is printed as a second look at the drift of design review R3, without a condition.

Results
-------

The run below was made by ``make sizing-mc`` on commit 05cb27d, with ngspice 45 and the kit in $PDK_ROOT/sky130A. Two earlier runs of the same decks on commit feaf1be gave identical Monte Carlo figures among themselves. All figures are in % of ICP.

=================  ==========  ===========  ===========  ==================  =======
figure             run         predicted    Monte Carlo  allowed             held
=================  ==========  ===========  ===========  ==================  =======
sigma              tt 27 C     0.8267       0.8756       0.6614 to 0.9920    yes
mean               tt 27 C     +0.0144      -0.0683      -0.1713 to 0.2001   yes
sigma              tt -40 C    0.9715       1.0275       0.7772 to 1.1658    yes
mean               tt -40 C    +0.0088      -0.0854      -0.2092 to 0.2268   yes
sigma_u            tt -40 C    2.387        2.371        1.909 to 2.864      yes
=================  ==========  ===========  ===========  ==================  =======

=================================  ====================================
item                               value
=================================  ====================================
core samples                       200 at each temperature
core seeds                         5101 to 5108, 25 samples each
unit pairs                         200
unit seed                          5201
sigma at -40 C over sigma at 27 C  1.173 (the sizing's 1.175)
wall time                          106 s on 8 cores, two runs at once
=================================  ====================================

The Monte Carlo sigma of IUP - IDN is 5.9% above the prediction at 27 C and 5.8% above it at -40 C, and both means lie within their bounds. The sizing leaves out the mismatch of the cascodes and switches, which may account for part of the difference.

The runs on commit feaf1be failed the sigma_u comparison, 73% above the prediction of 1.367%. The sizing then took the unit's gm/Id from bit 0 at code 16, where bit 0 is switched off and its unit carries no current (VDS 4 pV and 2 aA in the ``tt_-40`` operating deck), so the figure was 5.43 instead of the 9.48 of the same unit at code 31. Commit 8511216 takes it at code 31, and the prediction of 2.387% now lies 0.7% from the Monte Carlo figure. Commit 53045a1 moved the cascode-gate targets, so the run above replaces the first figures.

Built cells
~~~~~~~~~~~

The run below was made by ``make refs-mc`` on commit fdad4b1, with ngspice 45 and the kit in $PDK_ROOT/sky130A. All figures are in % of ICP. The predictions are those of the sizing's deck at these sizes, which has held the offset units on the reference diode since commit 72a1d93, so they differ from the predictions in the table above, whose core runs were not repeated.

=================  ==========  ===========  ===========  ==================  =======
figure             run         predicted    Monte Carlo  allowed             held
=================  ==========  ===========  ===========  ==================  =======
sigma              tt 27 C     0.8266       0.7911       0.6613 to 0.9919    yes
mean               tt 27 C     -0.0719      +0.0158      -0.3092 to 0.1654   yes
sigma              tt -40 C    0.9713       0.9240       0.7770 to 1.1655    yes
mean               tt -40 C    -0.1120      -0.0227      -0.3892 to 0.1652   yes
=================  ==========  ===========  ===========  ==================  =======

=================================  ====================================
item                               value
=================================  ====================================
copies                             100 at each temperature
seed                               5301
sigma at -40 C over sigma at 27 C  1.168 (the sizing's 1.175)
standard error of the mean         0.0791 (27 C), 0.0924 (-40 C)
wall time                          578 s, one thread, with other runs on the machine
=================================  ====================================

The Monte Carlo sigma is 4.3% below the prediction at 27 C and 4.9% below it at -40 C, and both means lie within their bounds. The per-copy mismatch at 27 C and at -40 C has a correlation of 0.9997. The same cells without mismatch, in the DC runs of the kaot_cp_trim datasheet at the plain tt section, give IUP - IDN = -0.094% at tt 27 C and -0.151% at tt -40 C, within 1.4 standard errors of the means above.

A first run of the deck tied TRIM4 to a node named 3.3 instead of VDD, so the bit 4 switch's inverter input floated. ngspice reported a singular matrix and still printed every sample, with means of -0.181% and -0.208%. The deck now ties a set bit to the node vdd, and the test of the deck checks every trim line.

