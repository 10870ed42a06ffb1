import json
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import gdstk
import klayout.db as kdb
import pytest

from kaot import build, cells, geometry
from kaot.calibration.ctest import NAME as CTEST
from kaot.cells import CHECKED_SUBCELLS
from kaot.chargepump.bias import NAME as BIAS
from kaot.chargepump.sink import NAME as SINK, Sink
from kaot.chargepump.source import NAME as SOURCE
from kaot.chargepump.switch import NAME as SWITCH
from kaot.chargepump.trim import NAME as TRIM
from kaot.comparator.latch import NAME as LATCH
from kaot.geometry import PREFIXES, check_cell, intents, main, sidecar_path, write_sidecar
from kaot.primitives.mirror import Mirror
from kaot.primitives.ring import Ring
from kaot.sizes import load_sizes
from tests.drawing import (BINARY, BINARY_MIDDLE, BINARY_OUTER, BINARY_ROWS, BINARY_UNITS, CELL, COLUMNS, MIRROR,
                           PAIR, PAIR_UNITS, RING, array_cell, binary_array, columns_of, draw_case, draw_plain_case,
                           pair_array, pair_rows, pattern_of, ring_cell)

ROOT = Path(__file__).resolve().parents[1]


def drawn_subcells(folder):
    """checked subcells of the drawn case by prefix, none for a case without a readable GDS"""
    try:
        library = gdstk.read_gds(Path(folder) / f"{CELL}.gds")
    except OSError:
        return {}
    names = [cell.name for cell in library.cells if cell.name != CELL]
    counts = {prefix: sum(name.startswith(prefix) for name in names) for prefix in PREFIXES}
    return {prefix: count for prefix, count in counts.items() if count}


def checked_case(folder):
    # the drawn cases test the other findings, so each states the subcells that it draws
    return check_cell(folder, CELL, drawn_subcells(folder))


def findings(folder):
    return checked_case(folder)[0]


def matching(lines, text):
    """the findings that contain text, after asserting that there is at least one"""
    hits = [line for line in lines if text in line]
    assert hits, lines
    return hits


@pytest.fixture(scope="module")
def sink_build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    build.layouts(folder)
    return folder / "gds"


# clean cases

def test_clean_array_and_ring_pass(tmp_path):
    draw_case(tmp_path)
    lines, checked = checked_case(tmp_path)
    assert lines == []
    assert checked == [MIRROR, RING]


@pytest.mark.parametrize("cell, device", [(SINK, "n"), ("kaot_cp_source", "p")])
def test_built_cells_pass(sink_build, cell, device):
    lines, checked = check_cell(sink_build, cell)
    assert lines == []
    assert [name[:5] for name in checked] == [f"ccm_{device}", "ring_"]


def test_built_sidecar(sink_build):
    path = sink_build / f"{SINK}.geometry.json"
    data = json.loads(path.read_text())
    assert next(iter(data)) == "written_by" and data["written_by"] == "kaot.build"
    assert data["cell"] == SINK
    entries = list(data["subcells"].values())
    assert entries[0]["rows"] == [[None, None, "XA", "XA", "XB", "XB", "XC", "XC", "XC", "XC", "XB", "XB", "XA", "XA",
                                   None, None]]
    assert {finger for finger in entries[0]["rows"][0] if finger} == {"XA", "XB", "XC"}
    assert entries[1] == {"primitive": "ring", "kind": "psub"}


def test_built_trim_sidecar_names_the_offset_units(sink_build):
    data = json.loads((sink_build / f"{TRIM}.geometry.json").read_text())
    (array,) = [entry for name, entry in data["subcells"].items() if name.startswith("bin_")]
    fingers = [finger for row in array["rows"] for finger in row]
    unit = load_sizes()["trim"]["unit"]
    assert fingers.count("OFF") == load_sizes()["trim"]["offset_units"] * unit["unit_fingers"]
    assert {finger for finger in fingers if finger} == {"D0", "D1", "D2", "D3", "D4", "OFF"}


def test_built_sink_with_swapped_units_fails(tmp_path, monkeypatch):
    units = Mirror.units

    def swapped(self):
        order = units(self)
        order[1], order[2] = order[2], order[1]
        return order

    monkeypatch.setattr(Mirror, "units", swapped)
    build.layouts(tmp_path)
    lines = check_cell(tmp_path / "gds", SINK)[0]
    matching(lines, "device XA centroid")
    matching(lines, "device XB centroid")
    matching(lines, "are not mirror images")


def test_built_sink_with_open_ring_fails(tmp_path, monkeypatch):
    draw = Ring.draw

    def opened(self):
        elements, pins, size = draw(self)
        del elements["met1_e"]
        return elements, pins, size

    monkeypatch.setattr(Ring, "draw", opened)
    build.layouts(tmp_path)
    assert check_cell(tmp_path / "gds", SINK)[0] == [
        f"{Sink().ring.cellname}: met1 is not one closed loop: 1 polygon with 0 holes"]


def test_mirror_intent_follows_units():
    mirror = Mirror("nfet_g5v0d10v5", 2000, 2000, 2, (2, 4), dummies=1, drains=["XA", "XB"])
    fingers = [net for unit in mirror.units() for net in [unit] * 2]
    assert mirror.intent() == {"primitive": "ccm", "source": "S", "rows": [fingers]}


def test_unknown_subcell_refused():
    design = SimpleNamespace(cellname="kaot_x", items=lambda: [("ring", SimpleNamespace(cellname="ring_x",
                                                                                          native_elements={}))])
    with pytest.raises(ValueError, match="ring_x is placed in kaot_x"):
        intents(object(), design)


# centroid order

@pytest.mark.parametrize("first, second", [(3, 5), (7, 9)], ids=["left", "right"])
def test_swapped_pair_fails(tmp_path, first, second):
    columns = list(COLUMNS)
    columns[first], columns[second] = columns[second], columns[first]
    draw_case(tmp_path, columns)
    lines = findings(tmp_path)
    matching(lines, "device XA centroid")
    matching(lines, "device XB centroid")
    matching(lines, "are not mirror images")
    assert not [line for line in lines if "sidecar" in line]


@pytest.mark.parametrize("finger, device, shift", [(2, "XA", 20), (4, "XB", -20)])
def test_centroid_one_grid_step_off_fails(tmp_path, finger, device, shift):
    draw_case(tmp_path, shifts={finger: shift})
    matching(findings(tmp_path), f"device {device} centroid 5 nm from the array centre")


@pytest.mark.parametrize("finger, shift", [(2, 16), (4, -16)])
def test_centroid_just_inside_one_grid_step(tmp_path, finger, shift):
    draw_case(tmp_path, shifts={finger: shift})
    lines = findings(tmp_path)
    assert not [line for line in lines if "centroid" in line]
    matching(lines, "nm from the mirror position")


@pytest.mark.parametrize("units, text", [
    (["XA", "XB", "XB", "XA", None], "row 0 begins with XA"),
    ([None, "XA", "XB", "XB", "XA"], "row 0 ends with XA"),
], ids=["left", "right"])
def test_missing_dummy_fails(tmp_path, units, text):
    draw_case(tmp_path, columns_of(units))
    matching(findings(tmp_path), text)


def test_traced_pattern_differs_from_intent(tmp_path):
    intent = pattern_of(columns_of([None, "XB", "XA", "XA", "XB", None]))
    draw_case(tmp_path, intent=intent)
    lines = findings(tmp_path)
    assert len(lines) == 1
    matching(lines, "row 0 differs from the sidecar at 8 fingers, first at finger 2 (XA, the sidecar gives XB)")


@pytest.mark.parametrize("label", ["XB", "S"])
def test_missing_label_fails(tmp_path, label):
    draw_case(tmp_path, omit_labels=(label,))
    matching(findings(tmp_path), f"{MIRROR}: no label {label}")


def test_drain_reaching_no_label_fails(tmp_path):
    draw_case(tmp_path, opens=(5,))
    lines = matching(findings(tmp_path), "side reaches no label")
    assert len(lines) == 2


def test_drain_reaching_two_labels_fails(tmp_path):
    draw_case(tmp_path, shorts={5: "XA"})
    matching(findings(tmp_path), "side reaches labels XA, XB")


def test_finger_with_neither_side_on_source_fails(tmp_path):
    columns = list(COLUMNS)
    columns[4] = "XB"
    draw_case(tmp_path, columns)
    lines = matching(findings(tmp_path), "neither on the source net S")
    assert len(lines) == 2


def test_finger_off_the_diffusion_end_fails(tmp_path):
    draw_case(tmp_path, shifts={0: -1000})
    matching(findings(tmp_path), "row 0 finger 0 at x = 0.42 um has 1 source/drain side, not 2")


def test_label_off_its_metal_fails(tmp_path):
    gds = draw_case(tmp_path)
    library = gdstk.read_gds(gds)
    cell = next(cell for cell in library.cells if cell.name == MIRROR)
    cell.add(gdstk.Label("XA", (-5, -5), layer=69, texttype=5))
    library.write_gds(gds)
    matching(findings(tmp_path), "label XA sits on no met2 shape")


# binary-weighted arrays

def swap(units, first, second):
    units = list(units)
    units[first], units[second] = units[second], units[first]
    return units


@pytest.mark.parametrize("units", [[BINARY_UNITS], BINARY_ROWS], ids=["one_row", "three_rows"])
def test_clean_binary_array_passes(tmp_path, units):
    draw_case(tmp_path, array=binary_array(units))
    assert checked_case(tmp_path) == ([], [BINARY, RING])


def test_binary_bit0_off_centre_fails(tmp_path):
    draw_case(tmp_path, array=binary_array([swap(BINARY_UNITS, 4, 2)]))
    lines = findings(tmp_path)
    matching(lines, f"{BINARY}: bit 0 (D0) does not take the centre slot: fingers 4 to 5 of row 0")
    matching(lines, "device D0 centroid")


def test_binary_bit0_outside_the_middle_row_fails(tmp_path):
    top, middle = list(BINARY_OUTER), list(BINARY_MIDDLE)
    top[3], middle[3] = "D0", "D1"
    draw_case(tmp_path, array=binary_array([BINARY_OUTER, middle, top]))
    lines = findings(tmp_path)
    matching(lines, f"{BINARY}: bit 0 (D0) has fingers in row 2, not only in the middle row 1")
    matching(lines, "device D0 centroid")


def test_binary_bit0_in_two_runs_fails(tmp_path):
    # bit 0 on both sides of a dummy finger, so the centroid and the mirror still hold
    left = columns_of(BINARY_UNITS[:4])
    row = left + ["D0", "S", "S", "D0", "S"] + left[::-1][1:]
    intent = [pattern_of(row)]
    cell = array_cell([row], name=BINARY)
    draw_case(tmp_path, array=(cell, {"primitive": "bin", "source": "S", "centre": "D0", "rows": intent}))
    assert findings(tmp_path) == [f"{BINARY}: bit 0 (D0) is not one run of fingers: 4 fingers spread over "
                                  "fingers 8 to 12 of row 0"]


@pytest.mark.parametrize("first, second", [(1, 2), (2, 3), (5, 6), (6, 7)],
                         ids=["left_D2_D1", "left_D1_D2", "right_D2_D1", "right_D1_D2"])
def test_binary_swapped_units_fail(tmp_path, first, second):
    draw_case(tmp_path, array=binary_array([swap(BINARY_UNITS, first, second)], intent=binary_array()[1]["rows"]))
    lines = findings(tmp_path)
    matching(lines, "device D1 centroid")
    matching(lines, "device D2 centroid")
    matching(lines, "are not mirror images")
    matching(lines, "differs from the sidecar")


@pytest.mark.parametrize("units, text", [
    ([BINARY_UNITS[1:]], "row 0 begins with D2"),
    ([BINARY_UNITS[:-1]], "row 0 ends with D2"),
    ([BINARY_OUTER[1:], BINARY_MIDDLE, BINARY_OUTER], "row 0 begins with D3"),
    ([BINARY_OUTER, BINARY_MIDDLE, BINARY_OUTER[:-1]], "row 2 ends with D3"),
], ids=["left", "right", "bottom_left", "top_right"])
def test_binary_missing_dummy_fails(tmp_path, units, text):
    draw_case(tmp_path, array=binary_array(units))
    matching(findings(tmp_path), f"{BINARY}: {text}, not a dummy")


def test_binary_with_two_rows_fails(tmp_path):
    units = [None, "D1", "D0", "D1", None]
    draw_case(tmp_path, array=binary_array([units, units]))
    assert findings(tmp_path) == [f"{BINARY}: 2 rows traced, but a bin_ array needs an odd number, "
                                  "so that bit 0 has a centre slot"]


@pytest.mark.parametrize("shift, text", [(5, "row 0: finger 13 is 5 nm from the mirror position of finger 4"),
                                         (-5, "row 0: finger 13 is 5 nm from the mirror position of finger 4"),
                                         (4, None), (-4, None)])
def test_binary_finger_shift(tmp_path, shift, text):
    draw_case(tmp_path, array=binary_array(shifts={(0, 4): shift}))
    assert findings(tmp_path) == ([f"{BINARY}: {text}"] if text else [])


@pytest.mark.parametrize("shift, text", [(5, "device D0 centroid 5 nm from the array centre"),
                                         (-5, "device D0 centroid 5 nm from the array centre"),
                                         (4, None), (-4, None)])
def test_binary_middle_row_shift(tmp_path, shift, text):
    draw_case(tmp_path, array=binary_array(BINARY_ROWS, row_shifts={1: shift}))
    assert findings(tmp_path) == ([f"{BINARY}: {text}"] if text else [])


def test_binary_drain_that_the_sidecar_does_not_name_fails(tmp_path):
    cell, entry = binary_array()
    entry["rows"] = [[net if net != "D1" else "D2" for net in entry["rows"][0]]]
    draw_case(tmp_path, array=(cell, entry))
    lines = matching(findings(tmp_path), "drains to D1, which the sidecar does not name")
    assert len(lines) == 4


# cross-coupled pairs

@pytest.mark.parametrize("sources", [("S", "S"), ("SA", "SB")], ids=["common_source", "separate_sources"])
def test_clean_pair_passes(tmp_path, sources):
    draw_case(tmp_path, array=pair_array(sources=sources))
    assert checked_case(tmp_path) == ([], [RING, PAIR])


def test_pair_in_one_row_fails(tmp_path):
    draw_case(tmp_path, array=pair_array([[None, "DA", "DB", "DB", "DA", None]]))
    lines = findings(tmp_path)
    matching(lines, f"{PAIR}: 1 row traced, but an xcp_ pair needs two (DA DB above DB DA)")
    matching(lines, "maps finger 2 (DA) onto finger 9 (DA), not onto DB")
    matching(lines, "maps finger 4 (DB) onto finger 7 (DB), not onto DA")
    assert not [line for line in lines if "centroid" in line or "point" in line]


def test_pair_in_four_rows_fails(tmp_path):
    draw_case(tmp_path, array=pair_array(PAIR_UNITS * 2))
    assert findings(tmp_path) == [f"{PAIR}: 4 rows traced, but an xcp_ pair needs two (DA DB above DB DA)"]


@pytest.mark.parametrize("row, first, second", [(1, 2, 3), (0, 2, 3), (1, 1, 4)],
                         ids=["top_DA_DB", "bottom_DB_DA", "top_outer"])
def test_pair_swapped_units_fail(tmp_path, row, first, second):
    units = list(PAIR_UNITS)
    units[row] = swap(units[row], first, second)
    draw_case(tmp_path, array=pair_array(units, intent=pair_array()[1]["rows"]))
    lines = findings(tmp_path)
    matching(lines, "device DA centroid")
    matching(lines, "device DB centroid")
    matching(lines, "are not point images")
    matching(lines, "differs from the sidecar")


def test_pair_mirror_mapping_a_onto_a_fails(tmp_path):
    # each row is point symmetric to the other, and the centroids hold, but the mirror keeps DA on DA
    units = [[None, "DA", "DB", "DB", "DA", None], [None, "DA", "DB", "DB", "DA", None]]
    draw_case(tmp_path, array=pair_array(units))
    lines = findings(tmp_path)
    assert len(lines) == 8
    matching(lines, f"{PAIR}: row 1: the mirror about the centre line maps finger 2 (DA) onto finger 9 (DA)")


@pytest.mark.parametrize("row, end, text", [
    (0, "left", "row 0 begins with DB"), (0, "right", "row 0 ends with DA"),
    (1, "left", "row 1 begins with DA"), (1, "right", "row 1 ends with DB"),
])
def test_pair_missing_dummy_fails(tmp_path, row, end, text):
    units = list(PAIR_UNITS)
    units[row] = units[row][1:] if end == "left" else units[row][:-1]
    draw_case(tmp_path, array=pair_array(units))
    lines = findings(tmp_path)
    matching(lines, f"{PAIR}: {text}, not a dummy")
    matching(lines, "rows 0 and 1 have")


@pytest.mark.parametrize("device, source", [("DA", "SB"), ("DB", "SA")])
def test_pair_finger_on_the_other_source_fails(tmp_path, device, source):
    rows = pair_rows(PAIR_UNITS, ("SA", "SB"))
    segment = rows[1][0] if device == "DA" else rows[1][1]
    index = len(segment) - 1 if device == "DA" else 0
    segment[index] = source
    draw_case(tmp_path, array=pair_array(sources=("SA", "SB"), rows=rows))
    lines = findings(tmp_path)
    assert len(lines) == 1
    own = "SA" if device == "DA" else "SB"
    matching(lines, f"is a finger of {device} with its other side on {source}, not on its source {own}")


def test_pair_finger_between_drains_fails(tmp_path):
    rows = pair_rows(PAIR_UNITS, ("S", "S"))
    rows[1][6] = "DB"
    draw_case(tmp_path, array=pair_array(rows=rows))
    matching(findings(tmp_path), "has sides DA and DB, neither on the source net S")


@pytest.mark.parametrize("shift, text", [
    (5, ["row 1 finger 4 is 5 nm from the point image of row 0 finger 7",
         "row 1: finger 7 is 5 nm from the mirror position of finger 4"]),
    (-5, ["row 1 finger 4 is 5 nm from the point image of row 0 finger 7",
          "row 1: finger 7 is 5 nm from the mirror position of finger 4"]),
    (4, []), (-4, []),
])
def test_pair_finger_shift(tmp_path, shift, text):
    draw_case(tmp_path, array=pair_array(shifts={(1, 4): shift}))
    assert findings(tmp_path) == [f"{PAIR}: {line}" for line in text]


def test_pair_separate_sources_shift(tmp_path):
    draw_case(tmp_path, array=pair_array(sources=("SA", "SB"), shifts={(0, 9): 5}))
    assert findings(tmp_path) == [f"{PAIR}: row 1 finger 2 is 5 nm from the point image of row 0 finger 9",
                                  f"{PAIR}: row 0: finger 9 is 5 nm from the mirror position of finger 2"]


@pytest.mark.parametrize("array", [binary_array, pair_array], ids=["bin", "xcp"])
def test_array_missing_from_the_sidecar_is_not_checked(tmp_path, array):
    cell, _ = array()
    gds = draw_case(tmp_path, array=array())
    data = json.loads(sidecar_path(gds).read_text())
    del data["subcells"][cell.name]
    sidecar_path(gds).write_text(json.dumps(data))
    assert findings(tmp_path) == [f"{cell.name}: in the GDS but not in the sidecar",
                                  f"{cell.name}: not checked, because the sidecar gives no usable entry for it"]


@pytest.mark.parametrize("label", ["SA", "SB", "DB"])
def test_pair_missing_label_fails(tmp_path, label):
    draw_case(tmp_path, array=pair_array(sources=("SA", "SB"), omit_labels=(label,)))
    assert findings(tmp_path) == [f"{PAIR}: no label {label}"]


# guard rings

@pytest.mark.parametrize("layer", ["tap", "li1", "met1"])
def test_ring_gap_of_one_grid_step_fails(tmp_path, layer):
    draw_case(tmp_path, ring_gaps=(layer,))
    assert findings(tmp_path) == [f"{RING}: {layer} is not one closed loop: 1 polygon with 0 holes"]


@pytest.mark.parametrize("kind, layers", [("nwell", ("nsdm", "nwell"))])
def test_ring_of_either_kind_passes(tmp_path, kind, layers):
    draw_case(tmp_path, ring_kind=kind, ring_layers=layers)
    assert findings(tmp_path) == []


@pytest.mark.parametrize("kind, layers, text", [
    ("psub", ("nsdm",), "psub ring: its tap is not all under psdm"),
    ("psub", ("psdm", "nwell"), "psub ring: its tap lies in nwell"),
    ("nwell", ("psdm", "nwell"), "nwell ring: its tap is not all under nsdm"),
    ("nwell", ("nsdm",), "nwell ring: its tap is not all inside nwell"),
], ids=["psub_under_nsdm", "psub_in_nwell", "nwell_under_psdm", "nwell_without_well"])
def test_ring_of_the_wrong_kind_fails(tmp_path, kind, layers, text):
    draw_case(tmp_path, ring_kind=kind, ring_layers=layers)
    assert findings(tmp_path) == [f"{RING}: {text}"]


def test_device_outside_ring_fails(tmp_path):
    draw_case(tmp_path, outside=True)
    lines = findings(tmp_path)
    assert len(lines) == 3
    matching(lines, f"1 device of {CELL} outside the tap hole")


def test_ring_around_no_device_fails(tmp_path):
    library = gdstk.Library("kaot", unit=1e-6, precision=1e-9)
    top, ring = gdstk.Cell(CELL), ring_cell(5000, 5000)
    top.add(gdstk.Reference(ring))
    library.add(top, ring)
    gds = tmp_path / f"{CELL}.gds"
    library.write_gds(gds)
    write_sidecar(gds, CELL, {RING: {"primitive": "ring", "kind": "psub"}})
    assert findings(tmp_path) == [f"{RING}: guards no device in {CELL}"]


def _two_rings(folder, devices):
    """CELL.gds with a psub ring and an nwell ring side by side and a small device at each x in devices"""
    library = gdstk.Library("kaot", unit=1e-6, precision=1e-9)
    top = gdstk.Cell(CELL)
    left, right = ring_cell(5000, 5000, name="ring_left"), ring_cell(5000, 5000, name="ring_right", layers=("nsdm", "nwell"))
    top.add(gdstk.Reference(left, (0, 0)), gdstk.Reference(right, (8, 0)))
    for x in devices:
        top.add(gdstk.rectangle((x, 2), (x + 1, 4), layer=65, datatype=20))
        top.add(gdstk.rectangle((x + 0.25, 1.8), (x + 0.75, 4.2), layer=66, datatype=20))
    library.add(top, left, right)
    gds = folder / f"{CELL}.gds"
    library.write_gds(gds)
    write_sidecar(gds, CELL, {"ring_left": {"primitive": "ring", "kind": "psub"},
                              "ring_right": {"primitive": "ring", "kind": "nwell"}})


def test_two_rings_each_around_own_devices_pass(tmp_path):
    _two_rings(tmp_path, [2, 10])
    assert findings(tmp_path) == []


def test_device_outside_both_rings_fails(tmp_path):
    _two_rings(tmp_path, [2, 10, 17])
    lines = findings(tmp_path)
    assert len(lines) == 6
    assert len(matching(lines, f"1 device of {CELL} outside every tap hole")) == 2


@pytest.mark.parametrize("devices, empty", [([2], "ring_right"), ([10], "ring_left")])
def test_one_of_two_rings_around_no_device_fails(tmp_path, devices, empty):
    _two_rings(tmp_path, devices)
    assert findings(tmp_path) == [f"{empty}: guards no device in {CELL}"]


# sidecar states

def test_missing_sidecar_fails(tmp_path):
    draw_case(tmp_path, sidecar=False)
    matching(findings(tmp_path), "no sidecar at")


@pytest.mark.parametrize("text, reason", [
    ("{\"written_by\": ", "is unreadable"),
    ("", "is empty"),
    ("{}", "is empty"),
    (json.dumps({"written_by": "kaot.build", "cell": CELL}), "has no subcells object"),
    (json.dumps({"written_by": "nokit", "cell": CELL, "subcells": {RING: {"primitive": "ring", "kind": "psub"}}}),
     "does not say that kaot.build wrote it"),
    (json.dumps({"written_by": "kaot.build", "cell": CELL, "subcells": {MIRROR: {"primitive": "ccm", "source": "S",
                                                                                   "rows": "XA XB"}}}),
     "rows is not a list of finger lists"),
], ids=["bad_json", "zero_bytes", "no_keys", "no_subcells_object", "other_writer", "bad_rows"])
def test_unusable_sidecar_fails(tmp_path, text, reason):
    gds = draw_case(tmp_path)
    sidecar_path(gds).write_text(text)
    lines = findings(tmp_path)
    matching(lines, reason)
    matching(lines, f"{MIRROR}: not checked")


def test_sidecar_listing_no_subcells_fails_where_the_gds_has_some(tmp_path):
    gds = draw_case(tmp_path)
    write_sidecar(gds, CELL, {})
    assert findings(tmp_path) == [f"{MIRROR}: in the GDS but not in the sidecar",
                                  f"{RING}: in the GDS but not in the sidecar",
                                  f"{MIRROR}: not checked, because the sidecar gives no usable entry for it"]


BINARY_ENTRY = {"primitive": "bin", "source": "S", "centre": "D0", "rows": [[None, "D1", "D0", "D1", None]]}
PAIR_ENTRY = {"primitive": "xcp", "drains": ["DA", "DB"], "sources": ["S", "S"],
              "rows": [[None, "DB", "DA", None], [None, "DA", "DB", None]]}


@pytest.mark.parametrize("name, change, reason", [
    (BINARY, {"primitive": "ccm"}, "primitive 'ccm' does not match the name"),
    (BINARY, {"source": None}, "source None is not a net name"),
    (BINARY, {"source": ""}, "source '' is not a net name"),
    (BINARY, {"rows": []}, "rows is not a list of finger lists"),
    (BINARY, {"rows": [[]]}, "rows is not a list of finger lists"),
    (BINARY, {"rows": [[None, "S", None]]}, "a row holds [None, 'S', None], not drain names and nulls"),
    (BINARY, {"rows": [[None, 1, None]]}, "a row holds [None, 1, None], not drain names and nulls"),
    (BINARY, {"centre": None}, "centre None is not a drain of its rows"),
    (BINARY, {"centre": "D2"}, "centre 'D2' is not a drain of its rows"),
    (BINARY, {"centre": "S"}, "centre 'S' is not a drain of its rows"),
    (PAIR, {"drains": None}, "drains None is not a list of two different net names"),
    (PAIR, {"drains": ["DA"]}, "drains ['DA'] is not a list of two different net names"),
    (PAIR, {"drains": ["DA", "DA"]}, "drains ['DA', 'DA'] is not a list of two different net names"),
    (PAIR, {"drains": ["DA", "DB", "DC"]}, "drains ['DA', 'DB', 'DC'] is not a list of two different net names"),
    (PAIR, {"sources": "S"}, "sources 'S' is not a list of two net names other than the drains"),
    (PAIR, {"sources": ["S"]}, "sources ['S'] is not a list of two net names other than the drains"),
    (PAIR, {"sources": ["S", "DB"]}, "sources ['S', 'DB'] is not a list of two net names other than the drains"),
    (PAIR, {"sources": ["S", None]}, "sources ['S', None] is not a list of two net names other than the drains"),
    (PAIR, {"rows": None}, "rows is not a list of finger lists"),
    (PAIR, {"rows": [[None, "DC", None]]}, "a row holds [None, 'DC', None], not DA and DB and nulls"),
    (PAIR, {"rows": [[None, "S", None]]}, "a row holds [None, 'S', None], not DA and DB and nulls"),
    ("xcp_other", {"primitive": "bin"}, "primitive 'bin' does not match the name"),
    ("mim_case", {"primitive": "mim"}, "primitive 'mim' is not one of ccm, bin, xcp, ring"),
])
def test_garbled_entry_fails(tmp_path, name, change, reason):
    entry = dict(BINARY_ENTRY if name.startswith("bin_") else PAIR_ENTRY, **change)
    gds = draw_case(tmp_path, array=binary_array())
    data = json.loads(sidecar_path(gds).read_text())
    data["subcells"][name] = entry
    sidecar_path(gds).write_text(json.dumps(data))
    lines = findings(tmp_path)
    assert lines[0] == f"sidecar {sidecar_path(gds)}: {name}: {reason}"
    assert lines[1:] == [f"{BINARY}: not checked, because the sidecar gives no usable entry for it"]


@pytest.mark.parametrize("entry", [BINARY_ENTRY, PAIR_ENTRY], ids=["bin", "xcp"])
def test_sound_entry_is_read(tmp_path, entry):
    path = write_sidecar(tmp_path / f"{CELL}.gds", CELL, {f"{entry['primitive']}_case": entry})
    assert geometry.read_sidecar(path, CELL) == {f"{entry['primitive']}_case": entry}


def test_sidecar_lacking_a_subcell_fails(tmp_path):
    gds = draw_case(tmp_path)
    data = json.loads(sidecar_path(gds).read_text())
    del data["subcells"][RING]
    sidecar_path(gds).write_text(json.dumps(data))
    assert findings(tmp_path) == [f"{RING}: in the GDS but not in the sidecar"]


def test_sidecar_entry_missing_from_gds_fails(tmp_path):
    gds = draw_case(tmp_path)
    data = json.loads(sidecar_path(gds).read_text())
    data["subcells"]["ccm_gone"] = data["subcells"][MIRROR]
    sidecar_path(gds).write_text(json.dumps(data))
    assert findings(tmp_path) == ["ccm_gone: in the sidecar but not in the GDS"]


def test_arrays_without_fingers_fail(tmp_path):
    draw_case(tmp_path, extra={BINARY: binary_array()[1], PAIR: pair_array()[1]})
    assert findings(tmp_path) == [f"{name}: no fingers (poly over diffusion)" for name in (BINARY, PAIR)]


# cells without a checked subcell

def test_cell_without_checked_subcells_passes(tmp_path, capsys, monkeypatch):
    draw_plain_case(tmp_path)
    assert check_cell(tmp_path, CELL, {}) == ([], [])
    monkeypatch.setitem(CHECKED_SUBCELLS, CELL, {})
    assert main([str(tmp_path), CELL]) == 0
    assert capsys.readouterr().out.startswith(f"{CELL}: holds no checked subcell, as stated (no ccm_, bin_, xcp_ "
                                              "or ring_ in the GDS or the sidecar), passes in ")


def test_cell_without_checked_subcells_needs_its_sidecar(tmp_path):
    draw_plain_case(tmp_path, sidecar=False)
    matching(findings(tmp_path), "no sidecar at")


@pytest.mark.parametrize("text, reason", [
    ("{\"written_by\": ", "is unreadable"),
    ("", "is empty"),
    ("{}", "is empty"),
    ("[]", "is empty"),
    (json.dumps({"written_by": "kaot.build", "cell": CELL}), "has no subcells object"),
    (json.dumps({"written_by": "kaot.build", "cell": CELL, "subcells": []}), "has no subcells object"),
    (json.dumps({"written_by": "kaot.build", "cell": "kaot_other", "subcells": {}}), "is for cell 'kaot_other'"),
], ids=["bad_json", "zero_bytes", "no_keys", "empty_list", "no_subcells_object", "subcells_list", "other_cell"])
def test_cell_without_checked_subcells_fails_on_an_unusable_sidecar(tmp_path, text, reason):
    gds = draw_plain_case(tmp_path)
    sidecar_path(gds).write_text(text)
    assert len(matching(findings(tmp_path), reason)) == 1


def test_cell_without_checked_subcells_fails_on_a_stale_sidecar(tmp_path):
    gds = draw_plain_case(tmp_path)
    write_sidecar(gds, CELL, {RING: {"primitive": "ring", "kind": "psub"}})
    assert findings(tmp_path) == [f"{RING}: in the sidecar but not in the GDS"]


# GDS states

def test_missing_gds_fails(tmp_path):
    matching(findings(tmp_path), "no GDS at")


def test_unreadable_gds_fails(tmp_path):
    (tmp_path / f"{CELL}.gds").write_bytes(b"not a layout")
    matching(findings(tmp_path), "cannot read")


def test_missing_top_cell_fails(tmp_path):
    gds = draw_case(tmp_path)
    gds.rename(tmp_path / "kaot_other.gds")
    sidecar_path(gds).rename(tmp_path / "kaot_other.geometry.json")
    matching(check_cell(tmp_path, "kaot_other", {})[0], "no top cell kaot_other")


# stated subcells

def test_every_built_cell_states_its_checked_subcells():
    assert CHECKED_SUBCELLS == {SINK: {"ccm_": 1, "ring_": 1}, SOURCE: {"ccm_": 1, "ring_": 1},
                                TRIM: {"bin_": 1, "ring_": 2}, CTEST: {}, LATCH: {"xcp_": 2, "ring_": 2},
                                BIAS: {"ring_": 2}, SWITCH: {"ring_": 2}}
    assert list(CHECKED_SUBCELLS) == list(cells.CELLS)


@pytest.mark.parametrize("cell", list(CHECKED_SUBCELLS))
def test_built_cells_hold_their_stated_subcells(sink_build, cell):
    lines, checked = check_cell(sink_build, cell)
    assert lines == []
    counts = {prefix: sum(name.startswith(prefix) for name in checked) for prefix in PREFIXES}
    assert {prefix: count for prefix, count in counts.items() if count} == CHECKED_SUBCELLS[cell]


def renamed_case(built, folder, cell, prefix, other):
    """a copy of a built cell whose first subcell named prefix... is renamed to begin with other, with a
    sidecar that no longer names it"""
    layout = kdb.Layout()
    layout.read(str(built / f"{cell}.gds"))
    subcell = next(subcell for subcell in layout.each_cell() if subcell.name.startswith(prefix))
    old = subcell.name
    subcell.name = other + old[len(prefix):]
    gds = folder / f"{cell}.gds"
    layout.write(str(gds))
    entries = geometry.read_sidecar(sidecar_path(built / f"{cell}.gds"), cell)
    del entries[old]
    write_sidecar(gds, cell, entries)


def test_array_with_a_renamed_prefix_fails(sink_build, tmp_path, capsys):
    renamed_case(sink_build, tmp_path, TRIM, "bin_", "bn_")
    lines, checked = check_cell(tmp_path, TRIM)
    assert lines == [f"0 bin_ subcells in the GDS, but {TRIM} states 1"]
    assert [name[:5] for name in checked] == ["ring_", "ring_"]
    assert main([str(tmp_path), TRIM]) == 1
    assert capsys.readouterr().out == f"{TRIM}: 0 bin_ subcells in the GDS, but {TRIM} states 1\n"


@pytest.mark.parametrize("cell, prefix, other, text", [
    (SINK, "ccm_", "cm_", f"0 ccm_ subcells in the GDS, but {SINK} states 1"),
    (SOURCE, "ring_", "rng_", f"0 ring_ subcells in the GDS, but {SOURCE} states 1"),
    (TRIM, "ring_psub", "rng_psub", f"1 ring_ subcell in the GDS, but {TRIM} states 2"),
    (LATCH, "xcp_n", "xp_n", f"1 xcp_ subcell in the GDS, but {LATCH} states 2"),
    (BIAS, "ring_nwell", "rng_nwell", f"1 ring_ subcell in the GDS, but {BIAS} states 2"),
], ids=["sink_ccm", "source_ring", "trim_ring", "latch_xcp", "bias_ring"])
def test_subcell_with_a_renamed_prefix_fails(sink_build, tmp_path, cell, prefix, other, text):
    renamed_case(sink_build, tmp_path, cell, prefix, other)
    assert check_cell(tmp_path, cell)[0] == [text]


def test_subcell_beyond_the_statement_fails(sink_build, tmp_path):
    # a second mirror cell placed over the first, with its own sidecar entry, so that only the count is wrong
    layout = kdb.Layout()
    layout.read(str(sink_build / f"{SINK}.gds"))
    mirror = next(cell for cell in layout.each_cell() if cell.name.startswith("ccm_"))
    extra = layout.create_cell("ccm_extra")
    extra.copy_tree(mirror)
    top = layout.cell(SINK)
    for instance in list(top.each_inst()):
        if instance.cell_index == mirror.cell_index():
            top.insert(kdb.CellInstArray(extra.cell_index(), instance.cplx_trans))
    gds = tmp_path / f"{SINK}.gds"
    layout.write(str(gds))
    entries = geometry.read_sidecar(sidecar_path(sink_build / f"{SINK}.gds"), SINK)
    entries["ccm_extra"] = entries[mirror.name]
    write_sidecar(gds, SINK, entries)
    assert check_cell(tmp_path, SINK) == ([f"2 ccm_ subcells in the GDS, but {SINK} states 1"],
                                          sorted([mirror.name, "ccm_extra", Sink().ring.cellname]))


@pytest.mark.parametrize("stated, text", [
    ({"ccm_": 1, "ring_": 1, "bin_": 1}, f"0 bin_ subcells in the GDS, but {CELL} states 1"),
    ({"ccm_": 2, "ring_": 1}, f"1 ccm_ subcell in the GDS, but {CELL} states 2"),
    ({"ring_": 1}, f"1 ccm_ subcell in the GDS, but {CELL} states 0"),
    ({"ccm_": 1}, f"1 ring_ subcell in the GDS, but {CELL} states 0"),
    ({}, f"1 ccm_ subcell in the GDS, but {CELL} states 0"),
], ids=["one_more_prefix", "one_more", "one_fewer_array", "one_fewer_ring", "none"])
def test_counts_other_than_the_statement_fail(tmp_path, stated, text):
    draw_case(tmp_path)
    matching(check_cell(tmp_path, CELL, stated)[0], text)


def test_statement_fails_a_cell_whatever_its_sidecar_says(tmp_path):
    draw_plain_case(tmp_path)
    assert check_cell(tmp_path, CELL, {"ring_": 1}) == ([f"0 ring_ subcells in the GDS, but {CELL} states 1"], [])


@pytest.mark.parametrize("stated, reason", [
    ([["ccm_", 1], ["ring_", 1]], "[['ccm_', 1], ['ring_', 1]] is not a mapping of prefixes to counts"),
    ({"bn_": 1, "ring_": 1}, "prefix 'bn_' is not one of ccm_, bin_, xcp_, ring_"),
    ({"ccm_": 0, "ring_": 1}, "ccm_ count 0 is not a whole number of at least 1"),
    ({"ccm_": "1", "ring_": 1}, "ccm_ count '1' is not a whole number of at least 1"),
    ({"ccm_": True, "ring_": 1}, "ccm_ count True is not a whole number of at least 1"),
    ({"ccm_": 1.0, "ring_": 1}, "ccm_ count 1.0 is not a whole number of at least 1"),
], ids=["list", "other_prefix", "zero", "text", "bool", "float"])
def test_unusable_statement_fails(tmp_path, stated, reason):
    draw_case(tmp_path)
    assert check_cell(tmp_path, CELL, stated)[0] == [f"the checked subcells stated for {CELL} are unusable: {reason}"]


def test_cell_without_a_statement_fails(tmp_path, capsys):
    draw_case(tmp_path)
    assert check_cell(tmp_path, CELL)[0] == [f"{CELL} is not a cell of kaot.cells, so its checked subcells are not "
                                             "stated"]
    assert main([str(tmp_path), CELL]) == 1
    assert capsys.readouterr().out.startswith(f"{CELL}: {CELL} is not a cell of kaot.cells")


@pytest.mark.parametrize("module, absent", [("kaot.cells", ("kaot.build", "kaot.geometry")),
                                            ("kaot.geometry", ("kaot.build", "kaot.cells"))])
def test_cell_list_geometry_and_build_import_without_a_circle(module, absent):
    env = dict(os.environ, PYTHONPATH=os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]))
    result = subprocess.run([sys.executable, "-c", f"import sys, {module}; print(*sorted(sys.modules))"], cwd=ROOT,
                            env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert not set(absent) & set(result.stdout.split())


# command line

def test_cli_exit_status(tmp_path, capsys, monkeypatch):
    monkeypatch.setitem(CHECKED_SUBCELLS, CELL, {"ccm_": 1, "ring_": 1})
    draw_case(tmp_path)
    assert main([str(tmp_path), CELL]) == 0
    assert capsys.readouterr().out.startswith(f"{CELL}: 2 subcells pass, as stated (ccm_ 1, ring_ 1): "
                                              f"{MIRROR}, {RING} in ")
    draw_case(tmp_path, ring_gaps=("met1",))
    assert main([str(tmp_path), CELL]) == 1
    assert capsys.readouterr().out == f"{CELL}: {RING}: met1 is not one closed loop: 1 polygon with 0 holes\n"


def test_cli_checks_every_built_cell_by_default(tmp_path, capsys):
    assert main([str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith(f"{SINK}: no GDS at")


def test_cli_crash_fails(tmp_path, capsys, monkeypatch):
    def crash(folder, cellname):
        raise KeyError("nokit")

    monkeypatch.setattr(geometry, "check_cell", crash)
    assert main([str(tmp_path), CELL]) == 2
    assert capsys.readouterr().out == f"{CELL}: check failed: KeyError: 'nokit'\n"


def test_module_runs_on_the_built_sink(sink_build):
    env = dict(os.environ, PYTHONPATH=os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]))
    result = subprocess.run([sys.executable, "-m", "kaot.geometry", str(sink_build)], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(":")[0] for line in lines] == list(CHECKED_SUBCELLS)
    assert lines[0].startswith(f"{SINK}: 2 subcells pass, as stated (ccm_ 1, ring_ 1): ccm_n_")
    assert lines[2].startswith(f"{TRIM}: 3 subcells pass, as stated (bin_ 1, ring_ 2): bin_p_")
    assert lines[3].startswith(f"{CTEST}: holds no checked subcell, as stated")
    assert lines[4].startswith(f"{LATCH}: 4 subcells pass, as stated (xcp_ 2, ring_ 2): ring_")
