# KAOT

KAOT is a Python layout library for SKY130 thick-oxide analog design. Its primitives are laygo2 templates on a placement and routing grid, each with a netlist writer that emits a SPICE subcircuit with the same ports and device sizes. The first release builds a 20 uA cascoded charge pump on sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 with a 5-bit UP trim, and a StrongARM comparator that senses the mismatch left after trimming.

## Set-up

| command | effect |
|---|---|
| `make` | creates .venv from python3 on first use, builds every netlist and layout, and runs the sign-off once |
| `make test` | builds, runs the geometry check, the Pelgrom and sizing checks and pytest, runs the sign-off once, and prints signoff/pending |
| `make netlists`, `make layouts`, `make signoff` | one stage each |
| `make check-geometry` | the centroid and guard-ring check of every built GDS in build/gds against its sidecar (doc/geometry.rst), without building |
| `make sink-dc` | the DC runs of kaot_cp_sink at the five corners and at tt -40 C and 85 C, one build folder each (see the kaot_cp_sink datasheet) |
| `make sink-dc-flat` | the same runs on a flat netlist written by hand, the second calculation of the sink's DC figures |
| `make sink-dc-short-cascode` | the sink's output current with 0.5 um cascodes, the reason for their 1 um length |
| `make source-dc` | the DC runs of kaot_cp_source at the same seven runs, each at its corner's VDD (3.3 V at tt, 3.0 V at ss, sf and fs, 3.6 V at ff), one build folder each (see the kaot_cp_source datasheet) |
| `make trim-dc` | the UP current of kaot_cp_source at all 32 codes of kaot_cp_trim on its TRIM port, under kaot_cp_bias with kaot_cp_sink, at the same seven runs (see the kaot_cp_trim datasheet) |
| `make ctest-extract` | builds the netlists and layouts and writes the extracted netlist of kaot_ctest to build/extracted with `signoff extract` |
| `make ctest-cap` | the capacitance of kaot_ctest from that netlist (or CTEST_NETLIST) at the same seven runs, one build folder each (see the kaot_ctest datasheet) |
| `make pelgrom` | the threshold mismatch constants of both thick-oxide devices, measured on pairs under the kit's mismatch models, into kaot/chargepump/pelgrom.toml (see the Threshold mismatch constants document) |
| `make pelgrom-check` | the same measurement again, failing when it differs from the committed file beyond its rounding; `make test` runs it |
| `make sizing` | the charge-pump sizing, which writes the sink, source, trim and switch entries of kaot/chargepump/sizes.json and prints the mismatch budget (see the Charge-pump sizing document); SIZING_JOBS sets the ngspice runs at once |
| `make sizing-check` | the sizing again, failing when kaot/chargepump/sizes.json differs from its result; `make test` runs it |
| `make sizing-mc` | the fixed-seed Monte Carlo of the sized current path and of one trim-unit pair against the sizing's predictions (see the sizing Monte Carlo document) |
| `make bias-startup` | the power-up transients of kaot_cp_bias with the sink, source and trim at every run, with the supply ramped in 1 us and 100 us and IBIAS present from the start or 10 us late, its settling times against 50 us, and its operating points from forced starts |
| `make refs-dc` | the saturation margin of every mirror, cascode and trim unit of the sink, source and trim on their schematics, with the cascode gates that kaot_cp_bias makes, at VCTRL = 0.8, 1.65 and 2.5 V and codes 0, 16 and 31 at the sizing's eleven runs, and those gates against the sizing's windows |
| `make switch-tran` | the switching transient of kaot_cp_switch's schematic at the sizing's eleven runs, with ideal 20 uA sources on UPIN and DNIN and VCTRL and DUMMY held at 1.65 V: the make-before-break overlap of each pair at every edge of UP and DN, the delay to the VCTRL switch and the UP/DN skew for each edge direction |
| `make refs-mc` | the fixed-seed Monte Carlo of IUP - IDN through the built bias, sink, source and trim at code 16, against the same predictions (see the sizing Monte Carlo document) |
| `make opamp-ac` | the loop gain of kaot_cp_opamp through Tian's probe between OUT and INN, with the built bias, sink, source and trim and plain steering switches, at the sizing's eleven runs, VCTRL 0.8 V to 2.5 V, all four switch states and codes 16 and 31, and V(DUMMY) - VCTRL at every DC point; `--second` gives the hand estimates (see the kaot_cp_opamp datasheet) |
| `make model-range` | one run at each edge of the kit's model bins for both thick-oxide devices, the source of the width and length limits in kaot/tech/rules.py |

The corners keep the kit's names. Note that in this kit's model files the fs section is slow N and fast P for nfet_g5v0d10v5 and pfet_g5v0d10v5, the opposite of its header comment.

`make test` is the test command that CI runs through `.ci/run`. Netlists go to build/netlist and layouts to build/gds. `python -m kaot.build netlists|layouts FOLDER --sizes FILE` builds them from another sizes file, in the form of kaot/chargepump/sizes.json, for example to try a size set through `signoff run` with a configuration that points at FOLDER. PDK_ROOT must name the folder that holds sky130A, and the build stops with a message when it does not, or when one of the tools below is missing.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: the kit's DRC, LVS, parasitic extraction and the specification. Only SIGNOFF PASS, its last line, is signed off |
| ngspice 45 | benches and characterisation |
| Magic | extraction and DRC, run by `signoff` |
| netgen | LVS, run by `signoff` |
| KLayout | DRC, run by `signoff`, and its Python module for reading layouts back |
| OpenVAF | the Verilog-A view |

These come with the machine image, not from a package registry. Debian serves ngspice 44.2 and netgen-lvs 1.5.133 and no Magic, so a machine without the image cannot stand in for them. Python packages come from PyPI and are pinned in pyproject.toml. laygo2's own GDS export needs gdspy, so gdstk stands in for it and kaot/export.py writes the GDS.

## Layout

| folder | content |
|---|---|
| kaot/cells.py | the list of built cells, with the sizes entry and the checked subcells of each |
| kaot/geometry.py | the centroid, symmetry and guard-ring check of the arrays (ccm_, bin_, xcp_) and rings of built GDS |
| kaot/spice.py | the ngspice runner of the measurements and the sizing, which fails on an error line or a missing figure |
| kaot/symmetry.py | the check of a built cell against its mirror image about a vertical line, used by the latch's tests |
| kaot/tech | SKY130 layers, the design-rule values under the kit's rule names, and the laygo2 grids with via templates |
| kaot/primitives | thick-oxide MOS (mos_), 1-D common-centroid mirror (ccm_), binary-weighted array (bin_) and cross-coupled pair (xcp_), each row with its own body tap and stacked rows joined by side columns (array.py), the psub and nwell guard rings (ring_) and the cap_mim_m3_1 array (mim_) |
| kaot/chargepump | kaot_cp_sink, kaot_cp_source, the UP trim kaot_cp_trim, the cascode bias kaot_cp_bias, the steering switches kaot_cp_switch, the op-amp kaot_cp_opamp (schematic only), the Pelgrom measurement, the charge-pump sizing with its Monte Carlo, the refs-dc margins, the bias power-up runs and the sizes file of every cell |
| kaot/calibration | the test capacitor kaot_ctest |
| kaot/comparator | kaot_comp_latch, the comparator's cross-coupled latch |
| signoff | the locked specification, the sign-off configuration and the pending list |
| benches | ngspice decks |
| doc | datasheets, the geometry check, the design review table and the CI budget, in reStructuredText |
| tests | pytest, cases/ for inputs the project writes, fixtures/ for files taken from elsewhere, faults/ for the planted faults that the sign-off applies to a copy of the project |

Open items stand in signoff/pending, one row each, and `make test` prints them.
