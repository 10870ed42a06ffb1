CI budget
=========

CI must finish within 60 minutes on a 2-core machine, and ``make test`` runs the sign-off exactly once. The stages below were timed by ``.ci/run`` on a clean clone of commit ade1ad2, with an empty HOME, on the 8-core development machine. Each stage prints its own line, ``stage NAME: N s``, so every CI log carries the current figures.

=========  =======  =============================================================
stage      seconds  content
=========  =======  =============================================================
install    0        Debian packages already present, tool check
venv       49       .venv created and the pinned PyPI packages installed
netlists   2        build/netlist for every cell
layouts    2        build/gds for every cell (kaot_cp_sink itself took 0.51 s)
pytest     29       181 passed, 21 of them the sink's size grid built and exported
signoff    9        DRC, LVS and extraction of kaot_cp_sink, no bench yet
total      91
=========  =======  =============================================================

The check-geometry stage came after that run. Run alone on the development machine (commit 33c51a4), it printed 1 s to 2 s, and tests/test_geometry.py added 45 tests and about 8 s to pytest (the whole suite, 226 tests, took 41 s with other jobs running).

Sign-off runs
-------------

The sign-off has no bench yet, so it holds no simulation. Its time is in the drawn checks of the one listed cell.

==========================================  ====================  ===========================
item                                        runs in one sign-off  seconds per run, measured
==========================================  ====================  ===========================
DRC of kaot_cp_sink (KLayout and Magic)     1                     8
LVS of kaot_cp_sink                         1                     1
extraction of kaot_cp_sink                  1                     1
==========================================  ====================  ===========================

DRC time grows with the drawing, so the sizes that the sizing code picks set it. A scratch ``signoff run --only drc,lvs`` of a sink whose mirror row is about 5.5 mm long (8 units of 12 fingers each, 14.425 um by 20.2 um) took 32 minutes of DRC on one thread on commit 6eaf9d1.

The DC runs of kaot_cp_sink (``make sink-dc``, ``make sink-dc-flat`` and ``make sink-dc-short-cascode``) are not part of CI. Each makes seven runs of about 9 s, nearly all of it in loading the kit's models through libs.tech/combined, and took 64 s to 72 s in all on the development machine (commit 1776d1c).

The DC runs of kaot_cp_source (``make source-dc``) are not part of CI either. It makes seven runs of about 9 s each (8.7 s at tt 27 C and 8.8 s at ss 85 C, each timed alone) and took 64 s in all, netlists included, on the development machine (commit 7be4618).

``make model-range`` is not part of CI either. It makes twelve runs and took 105 s on the sources of commit 0dd8074.
