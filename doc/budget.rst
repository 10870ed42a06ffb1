CI budget
=========

CI must finish within 60 minutes on a 2-core machine, and ``make test`` runs the sign-off exactly once. The stages below were timed by ``.ci/run`` on a clean clone of commit 8a7ac48, with an empty HOME, on the 8-core development machine. Each stage prints its own line, ``stage NAME: N s``, so every CI log carries the current figures.

=========  =======  =============================================================
stage      seconds  content
=========  =======  =============================================================
install    0        Debian packages already present, tool check
venv       42       .venv created and the pinned PyPI packages installed
netlists   2        build/netlist for every cell
layouts    1        build/gds for every cell (kaot_cp_sink itself took 0.42 s)
pytest     4        46 passed, 1 expected failure (a listed miss)
signoff    7        lock, DRC, LVS and extraction of kaot_cp_sink, no bench yet
total      56
=========  =======  =============================================================

Sign-off runs
-------------

The sign-off has no bench yet, so it holds no simulation. Its time is in the drawn checks of the one listed cell.

==========================================  ====================  ===========================
item                                        runs in one sign-off  seconds per run, measured
==========================================  ====================  ===========================
DRC of kaot_cp_sink (KLayout and Magic)     1                     7
LVS of kaot_cp_sink                         1                     1
extraction of kaot_cp_sink                  1                     1
==========================================  ====================  ===========================

The DC runs of kaot_cp_sink (``make sink-dc``, ``make sink-dc-flat`` and ``make sink-dc-short-cascode``) are not part of CI. Each makes seven runs of about 9 s, nearly all of it in loading the kit's models through libs.tech/combined, and took 64 s to 72 s in all on the development machine (commit 1776d1c).
