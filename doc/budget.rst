CI budget
=========

CI must finish within 60 minutes on a 2-core machine, and ``make test`` runs the sign-off exactly once. The stages below were timed by ``.ci/run`` on a clean clone of commit 8a78476, with an empty HOME, on the 8-core development machine while other ngspice runs and a second CI ran on it. Each stage prints its own line, ``stage NAME: N s``, so every CI log carries the current figures.

==============  =======  ========================================================================
stage           seconds  content
==============  =======  ========================================================================
install         0        Debian packages already present, tool check
venv            52       .venv created and the pinned PyPI packages installed
netlists        11       build/netlist for every cell
layouts         23       build/gds and the geometry sidecars of the six cells
check-geometry  2        the geometry check of the six cells
pelgrom-check   60       the Pelgrom measurement again, two decks of 1200 devices at once, nearly all of it in parsing the decks
sizing-check    369      the charge-pump sizing again, 33 ngspice runs two at a time: 11 candidate-device decks of about 30 s each, 11 window sweeps and 11 operating-point decks of about 9 s each
pytest          801      1590 passed, among them the size grids of every generator, each built and exported once a session and checked by the grid tests and the outline test, four runs of ``make trim-dc`` on stand-in netlists and four ngspice runs of the refs bench on stand-ins
signoff         102      drawn checks of the six cells, the refs bench at ten runs on the extracted cells (51 s for the spec check) and the two planted faults
total           1420
==============  =======  ========================================================================

On a 2-core machine the Pelgrom and sizing checks keep their times, because they run two ngspice processes at once, and pytest runs on one core, so the stages add up to about 24 minutes there, within the hour. The sizing check and pytest ran about 40% longer than in the previous budget's run of commit e72fc00 (256 s and 566 s), partly because the machine was more loaded and partly because of the new cells and tests.

Sign-off runs
-------------

The sign-off's one bench is refs, ten runs on the extracted cells, 51 s in all for the spec check in the same CI run (39 s in ``signoff run`` on commit f82d1d5). The rest of its time is in the drawn checks of the listed cells and in the faults check, which copies the project twice, plants one patch in each copy, rebuilds it with ``make netlists layouts`` and runs ``make check-geometry``. The seconds below are those that the sign-off of the same CI run printed for each check, and a check of several cells or faults is counted once.

=============================================================  ====================  ===========================
item                                                           runs in one sign-off  seconds, measured
=============================================================  ====================  ===========================
DRC of the six cells (KLayout and Magic)                       1                     42
LVS of the six cells                                           1                     7
extraction of the six cells                                    1                     6
faults centroid_swap and guard_ring_open                       1                     49
refs bench, extracted, every corner at -40 C and 85 C          10                    51 for all ten
=============================================================  ====================  ===========================

DRC time grows with the drawing, so the sizes that the sizing code picks set it. A scratch ``signoff run --only drc,lvs`` of a sink whose mirror row held 8 units of 12 fingers a device, 216 fingers of 14.425 um by 20.2 um with the dummies, took 32 minutes of DRC on one thread on commit 6eaf9d1. The code of commit 857e934 draws that row 4.47 mm long.

The DC runs of kaot_cp_sink (``make sink-dc``, ``make sink-dc-flat`` and ``make sink-dc-short-cascode``) are not part of CI. Each makes seven runs of about 9 s, nearly all of it in loading the kit's models through libs.tech/combined, and took 64 s to 72 s in all on the development machine (commit 1776d1c).

The DC runs of kaot_cp_source (``make source-dc``) are not part of CI either. It makes seven runs of about 9 s each (8.7 s at tt 27 C and 8.8 s at ss 85 C, each timed alone) and took 64 s in all, netlists included, on the development machine (commit 7be4618).

``make model-range`` is not part of CI either. It makes twelve runs and took 105 s on the sources of commit 0dd8074.

The DC runs of kaot_cp_trim (``make trim-dc``) are not part of CI. They make seven runs of about 9 s each and took 63 s in all, netlists included, on commit 582aca5.

``make sizing`` writes the sizes file and makes the same 33 runs as ``make sizing-check``; with SIZING_JOBS=6 it took 170 s on commit 53045a1. ``make sizing-mc`` is not part of CI. It makes eight core decks of 25 samples and one deck of 200 unit pairs, two at a time, and took 106 s on commit 05cb27d.

``make refs-dc``, ``make bias-startup``, ``make refs-mc`` and ``make trim-dc`` are not part of CI. ``make refs-dc`` makes eleven runs and took 65 s on the sources of commit 5682bfb, ``make bias-startup`` 44 transients and 22 smaller decks and took 429 s on commit 9abb84c, and ``make refs-mc`` one deck of 100 copies of the four cells, which took 578 s on commit fdad4b1. ``make ctest-extract`` and ``make ctest-cap`` are not part of CI either. They make seven ngspice runs of the extracted netlist of kaot_ctest and were not timed.

Pytest modules
--------------

Pytest took 269 s in the clean-clone CI of commit 010a219. The shares below come from ``pytest --durations=0`` on a clone of 010a219, which ran for 544 s because other work loaded the machine, so only the shares carry over. The time of every test's setup and call is added up by module.

=========================  =====  ===================================================================
module                     share  where the time goes
=========================  =====  ===================================================================
tests/test_trim.py         39%    the 22 trim size sets, 5 s to 15 s each, and two module fixtures that each build the committed trim
tests/test_cascode.py      13%    the 21 sink and 25 source size sets
tests/test_geometry.py     10%    three builds of the committed sink for the built-cell cases, about 15 s to 19 s each
tests/test_binary.py       9%     the 22 bin\_ size sets
tests/test_comp_latch.py   8%     the 22 latch size sets
tests/test_ctest_cap.py    5%     two ngspice runs of the capacitance bench
tests/test_trim_bench.py   5%     four runs of ``make trim-dc`` on stand-in netlists
tests/test_mim.py          5%     the 24 mim\_ size sets
tests/test_xcp.py          4%     the 23 xcp\_ size sets
other modules              1%
=========================  =====  ===================================================================

The size grids take 67% of the time, and they are the point of those tests, so none of their cases is cut.
