CI budget
=========

CI must finish within 60 minutes on a 2-core machine, and ``make test`` runs the sign-off exactly once. The stages below were timed by ``.ci/run`` on a clean clone of commit 7be7e35, with an empty HOME, on the 8-core development machine. Each stage prints its own line, ``stage NAME: N s``, so every CI log carries the current figures.

==============  =======  ========================================================================
stage           seconds  content
==============  =======  ========================================================================
install         0        Debian packages already present, tool check
venv            43       .venv created and the pinned PyPI packages installed
netlists        4        build/netlist for every cell
layouts         5        build/gds and the geometry sidecars for kaot_cp_sink and kaot_cp_source
check-geometry  2        the geometry check of both cells, most of it in importing kaot.build
pytest          73       328 passed, 46 of them the sink's and the source's size grids, each built, exported and geometry-checked
signoff         26       drawn checks of both cells and the two planted faults, no bench yet
total           153
==============  =======  ========================================================================

Sign-off runs
-------------

The sign-off has no bench yet, so it holds no simulation. Its time is in the drawn checks of the two listed cells and in the faults check, which copies the project twice, plants one patch in each copy, rebuilds it with ``make netlists layouts`` and runs ``make check-geometry``. The seconds below are those that the sign-off of the same CI run printed for each check, and a check of two cells or faults is counted once.

============================================================  ====================  ===========================
item                                                          runs in one sign-off  seconds, measured
============================================================  ====================  ===========================
DRC of kaot_cp_sink and kaot_cp_source (KLayout and Magic)    1                     8
LVS of both cells                                             1                     2
extraction of both cells                                      1                     1
faults centroid_swap and guard_ring_open                      1                     16
============================================================  ====================  ===========================

DRC time grows with the drawing, so the sizes that the sizing code picks set it. A scratch ``signoff run --only drc,lvs`` of a sink whose mirror row held 8 units of 12 fingers a device, 216 fingers of 14.425 um by 20.2 um with the dummies, took 32 minutes of DRC on one thread on commit 6eaf9d1. The code of commit 857e934 draws that row 4.47 mm long.

The DC runs of kaot_cp_sink (``make sink-dc``, ``make sink-dc-flat`` and ``make sink-dc-short-cascode``) are not part of CI. Each makes seven runs of about 9 s, nearly all of it in loading the kit's models through libs.tech/combined, and took 64 s to 72 s in all on the development machine (commit 1776d1c).

The DC runs of kaot_cp_source (``make source-dc``) are not part of CI either. It makes seven runs of about 9 s each (8.7 s at tt 27 C and 8.8 s at ss 85 C, each timed alone) and took 64 s in all, netlists included, on the development machine (commit 7be4618).

``make model-range`` is not part of CI either. It makes twelve runs and took 105 s on the sources of commit 0dd8074.

kaot_cp_trim is not in the timings above, which predate it. On the development machine it adds 2.9 s to the layouts stage, and a scratch sign-off of the cell alone (``signoff run build/trim.toml --only drc,lvs,pex`` on commit 582aca5) took 11 s of DRC, 3 s of LVS and 3 s of extraction. tests/test_trim.py and tests/test_trim_bench.py add 74 tests, which took 98 s and 135 s in two runs on a shared machine. In the second run the grid of 22 size sets took 93 s and the four runs of ``make trim-dc`` on stand-in netlists 22 s. The DC runs of kaot_cp_trim (``make trim-dc``) are not part of CI. They make seven runs of about 9 s each and took 63 s in all, netlists included, on commit 582aca5.
