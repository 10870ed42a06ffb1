Geometry check
==============

Extraction cannot see the order of the fingers in a common-centroid array or whether a guard ring is closed, so ``kaot.geometry`` checks both on the built GDS. Every subcell of a cell, at any depth, whose name begins with ``ccm_``, ``bin_``, ``xcp_`` or ``ring_`` is examined. The subcells are found in the GDS by their names, and a sidecar file written by the layout build gives the intended pattern of each.

Arrays
------

A finger is a poly gate over diffusion (66/20 over 65/20). Each finger is assigned to its device by tracing both of its source/drain sides through licon, li1, mcon, met1, via, met2 and any higher cuts and metals to the labels of the subcell (texts on datatype 5 of each metal, for example 69/5 on met2). A finger with both sides on the source net that the sidecar names is a dummy. Otherwise the side that is not on the source net is its drain, and the drain's label names its device.

Fingers are grouped into rows by their gates' vertical extent, bottom row first and left to right within a row. The array centre is the midpoint of the outermost finger centres, dummies included, which for one row is the midpoint of its first and last finger. An array passes when all of the following hold:

- every row begins and ends with a dummy;
- the centroid of every device's fingers lies less than one manufacturing grid step (5 nm) from the array centre;
- within each row, finger k and the k-th finger from the right belong to the same device and mirror each other about the centre line to less than 5 nm;
- the traced pattern equals the pattern in the sidecar.

A finger side that reaches no label or two different labels is a finding, and so is a finger with neither side on the source net. A label that sits on no shape of its metal is a finding. The source net and every drain in the sidecar must be labelled in the subcell. Only ``ccm_`` arrays are checked so far. A ``bin_`` or ``xcp_`` subcell gives the finding ``no check for prefix bin_ yet``, so a cell that holds one cannot pass.

Guard rings
-----------

In a ``ring_`` subcell, tap (65/44), li1 and met1 must each merge into exactly one polygon with exactly one hole. The tap must lie wholly under the implant of the ring's kind in the sidecar (psdm for psub, nsdm for nwell), and wholly inside nwell for an nwell ring or wholly outside it for a psub ring. Every cell that places the ring must have devices, and all of them (poly over diffusion, flattened, the ring left out) must lie inside the hole of each of the three layers.

Sidecar
-------

``python -m kaot.build layouts`` writes ``CELL.geometry.json`` beside every ``CELL.gds``. The intents come from the primitives that the cell object holds (``Mirror.intent()`` and ``Ring.intent()``), for every prefixed subcell placed in its laygo2 design, and the build fails when a placed subcell has no primitive to give its intent. The file holds one object:

==============  ============================================================================
key             content
==============  ============================================================================
``written_by``  ``"kaot.build"``, the first key
``cell``        the top cell name
``subcells``    one entry a subcell, keyed by cell name
==============  ============================================================================

Each entry names its ``primitive``, which must match the prefix of its name.

=============  ===============  ===========================================================================
primitive      key              content
=============  ===============  ===========================================================================
``ccm``        ``source``       the common source net, ``"S"``
``ccm``        ``rows``         one list a row, bottom row first, with the drain net of every finger from left to right and ``null`` for a dummy
``ring``       ``kind``         ``"psub"`` or ``"nwell"``
=============  ===============  ===========================================================================

A sidecar that is missing, is not JSON, is empty, lists no subcells, names another writer or cell, or holds a malformed entry fails the cell. A subcell in the GDS that the sidecar lacks, and an entry that the GDS lacks, are findings as well.

Planted faults
--------------

The sign-off's faults check plants two bugs in a copy of the project, rebuilds it with ``make netlists layouts`` and runs ``make check-geometry``, which must fail and print the finding named below. Neither bug changes the netlist or the ring's net, so LVS cannot see it.

===================  ===========================================================================  ===========================
fault                patch (tests/faults/)                                                        finding
===================  ===========================================================================  ===========================
centroid_swap        the first two units after the dummies of every mirror row change places      ``are not mirror images``
guard_ring_open      the east side of every ring stops one track short of the north side         ``is not one closed loop``
===================  ===========================================================================  ===========================

Command line
------------

``python -m kaot.geometry FOLDER [CELL ...]`` checks ``FOLDER/CELL.gds`` against ``FOLDER/CELL.geometry.json`` for each cell given, or for every cell in ``kaot.build.CELLS`` when none is given. ``make check-geometry`` runs it on build/gds without building anything, so a cell whose GDS was not built fails. ``make test`` runs it after the layouts.

Each finding is printed on one line, as in ``kaot_cp_sink: ccm_n_w14_l4_u2_r2x2_d1_XA_XB: device XA centroid 5 nm from the array centre``. A cell that passes prints one line naming the subcells that were checked. Row and finger numbers in findings count from 0, like the lists in the sidecar.

======  ===================================================================
status  meaning
======  ===================================================================
0       every cell passed
1       at least one finding, including a missing GDS, top cell or sidecar
2       the check of a cell stopped on an error, printed as ``check failed``
======  ===================================================================

On the development machine (commit 33c51a4, other jobs running) the check of kaot_cp_sink took 0.02 s to 0.05 s, and ``python -m kaot.geometry build/gds`` took 1.4 s to 2.1 s in all, most of it in importing kaot.build for its list of cells. A sink built with a 4.5 mm mirror row of 216 fingers (W = 14.425 um, L = 20.2 um, 8 units of 12 fingers a device) took 0.7 s to 1.1 s of check.
