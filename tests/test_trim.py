import copy
import json
from pathlib import Path

import klayout.db as kdb
import pytest

from kaot.chargepump.trim import BITS, NAME, OFFSET, PORTS, Trim
from kaot.geometry import check_cell
from kaot.primitives.row import max_width
from kaot.sizes import load_sizes
from kaot.tech import rules
from kaot.tech.layers import LABEL
from kaot.tech.rules import RuleError
from tests.gds import labels_of
from tests.part_limits import assert_band_is_for_pfets_only, assert_length_limits, assert_width_limits
from tests.test_mos import parse_devices

CASES = Path(__file__).parent / "cases"
GRID = json.loads((CASES / "trim_size_grid.json").read_text())
PARTS = ("unit", "switch", "inverter_p", "inverter_n")
DEVICE = {"unit": "pfet_g5v0d10v5", "switch": "pfet_g5v0d10v5", "inverter_p": "pfet_g5v0d10v5",
          "inverter_n": "nfet_g5v0d10v5"}

# a small drawing, so that a size accepted at its limit builds quickly
SMALL = GRID["smallest"]


def small():
    return copy.deepcopy(SMALL)


def instances(spice):
    """nodes and subcircuit of every instance line of the top subcircuit"""
    top = spice[spice.index(f".subckt {NAME} "):]
    rows = [line.split() for line in top.splitlines() if line.startswith("X")]
    return {fields[0]: (fields[1:-1], fields[-1]) for fields in rows}


def subcircuit(spice, name):
    body = spice[spice.index(f".subckt {name} "):spice.index(f".ends {name}")]
    return body.splitlines()


@pytest.fixture(scope="module")
def committed_cell(grid_builds):
    return grid_builds(Trim)[0]


@pytest.fixture(scope="module")
def committed_layout(grid_builds):
    cell, folder, gds = grid_builds(Trim)
    layout = kdb.Layout()
    layout.read(str(gds))
    return cell, folder, layout


def test_ports(committed_cell):
    cell = committed_cell
    assert cell.ports == PORTS == ("VDD", "VSS", "VBP", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "OUT")
    assert f".subckt {NAME} {' '.join(PORTS)}\n" in cell.spice()


def test_port_labels(committed_layout):
    cell, _, layout = committed_layout
    top = labels_of(layout, layout.cell(cell.name))
    assert set(top) == set(PORTS)
    assert top["VDD"] == top["VSS"] == LABEL["met1"]
    assert top["VBP"] == LABEL["met3"]
    for port in ("OUT",) + tuple(f"TRIM{k}" for k in range(BITS)):
        assert top[port] == LABEL["met2"]


def test_connectivity(committed_cell):
    cell = committed_cell
    found = instances(cell.spice())
    bits = [f"BIT{k}" for k in range(BITS)]
    assert found["XARRAY"] == (bits + ["VBP", "VBP", "VDD", "VDD"], cell.array.cellname)
    for k in range(BITS):
        assert found[f"XSW{k}"] == (["OUT", f"TRIMB{k}", f"BIT{k}", "VDD"], cell.switch.cellname)
        assert found[f"XINVP{k}"] == ([f"TRIMB{k}", f"TRIM{k}", "VDD", "VDD"], cell.inverter_p.cellname)
        assert found[f"XINVN{k}"] == ([f"TRIMB{k}", f"TRIM{k}", "VSS", "VSS"], cell.inverter_n.cellname)
    assert len(found) == 1 + 3 * BITS

    # inside the array every bit's device has drain D<k>, gate G (VBP above) and source S (VDD)
    lines = subcircuit(cell.spice(), cell.array.cellname)
    assert lines[0].split()[2:] == [f"D{k}" for k in range(BITS)] + [OFFSET, "G", "S", "B"]
    unit = committed()["unit"]
    for k in range(BITS):
        device = next(line for line in lines if line.startswith(f"XM{k} "))
        assert device.split()[1:5] == [f"D{k}", "G", "S", "B"]
        assert f"mult={2 ** k * unit['unit_fingers']} " in device + " "


def test_offset_units_drain_into_vbp(committed_cell):
    cell = committed_cell
    offset = committed()["offset_units"]
    assert offset == 16
    assert cell.array.named == [(OFFSET, offset)]
    assert cell.array.counts == [2 ** k for k in range(BITS)] + [offset]
    ports = subcircuit(cell.spice(), cell.array.cellname)[0].split()[2:]
    nodes = instances(cell.spice())["XARRAY"][0]
    assert dict(zip(ports, nodes))[OFFSET] == dict(zip(ports, nodes))["G"] == "VBP"
    lines = subcircuit(cell.spice(), cell.array.cellname)
    device = next(line for line in lines if line.split()[1:2] == [OFFSET])
    assert device.split()[1:5] == [OFFSET, "G", "S", "B"]
    assert f"mult={offset * committed()['unit']['unit_fingers']} " in device + " "


def test_offset_units_follow_the_sizes():
    sizes = small()
    sizes["offset_units"] = 8
    cell = Trim(sizes)
    assert cell.array.counts[-1] == 8
    assert OFFSET in cell.array.drains

    # bit 0 holds the one centre slot, so an odd offset count has no pattern
    sizes["offset_units"] = 5
    with pytest.raises(RuleError, match=r"^unit\.counts: "):
        Trim(sizes)


@pytest.mark.parametrize("value", [None, 0, -16, 16.0, "16", True])
def test_offset_units_refused(value):
    sizes = small()
    if value is None:
        del sizes["offset_units"]
    else:
        sizes["offset_units"] = value
    with pytest.raises(RuleError, match=r"^offset_units: "):
        Trim(sizes)


def test_committed_rows_hold_the_offset_units():
    # 31 bit units and the offset units in a legal common-centroid pattern at the committed row count
    sizes = committed()
    cell = Trim(sizes)
    units = [unit for row in cell.array.units() for unit in row]
    assert units.count(OFFSET) == sizes["offset_units"]
    assert len(cell.array.pattern) == sizes["unit"]["rows"]


def committed():
    return load_sizes()["trim"]


def test_switch_and_inverter_terminals(committed_cell):
    cell = committed_cell
    for primitive, device in ((cell.switch, "pfet_g5v0d10v5"), (cell.inverter_p, "pfet_g5v0d10v5"),
                              (cell.inverter_n, "nfet_g5v0d10v5")):
        lines = subcircuit(cell.spice(), primitive.cellname)
        assert lines[0].split()[2:] == ["D", "G", "S", "B"]
        assert [line.split()[1:6] for line in lines[1:]] == [["D", "G", "S", "B", f"sky130_fd_pr__{device}"]]


def test_committed_sizes_keep_pfets_out_of_the_band():
    sizes = committed()
    for part in ("unit", "switch", "inverter_p"):
        length = sizes[part]["l"]
        assert length <= rules.PFET_L_BAND_LOW.nm or length >= rules.PFET_L_BAND_HIGH.nm, part


def checked_subcells(cell):
    return sorted([cell.array.cellname, cell.nwell_ring.cellname, cell.psub_ring.cellname])


def test_committed_geometry(committed_layout):
    cell, folder, _ = committed_layout
    assert check_cell(folder, cell.name) == ([], checked_subcells(cell))
    assert [name[:4] for name in checked_subcells(cell)] == ["bin_", "ring", "ring"]


def expected_devices(cell):
    sizes = cell.sizes
    unit = sizes["unit"]
    w, l = unit["w"] / 1000, unit["l"] / 1000
    array = cell.array
    found = [("pfet_g5v0d10v5", w, l, 2 ** k * unit["unit_fingers"]) for k in range(BITS)]
    found.append(("pfet_g5v0d10v5", w, l, sizes["offset_units"] * unit["unit_fingers"]))
    spares = sum(row.count(None) for row in (array.units()[1:-1] if unit["rows"] > 1 else array.units()))
    found.append(("pfet_g5v0d10v5", w, l, spares * unit["unit_fingers"]))
    if unit["rows"] > 1:
        found.append(("pfet_g5v0d10v5", w, l, 2 * len(array.units()[0]) * unit["unit_fingers"]))
    names = []
    for part in ("switch", "inverter_p", "inverter_n"):
        size = sizes[part]
        entry = (DEVICE[part], size["w"] / 1000, size["l"] / 1000, size["fingers"])
        if entry not in names:
            names.append(entry)
    return found + names


@pytest.mark.parametrize("case", sorted(GRID))
def test_size_grid_builds(case, grid_builds):
    cell, folder, gds = grid_builds(Trim, "trim", case)
    assert check_cell(folder, cell.name) == ([], checked_subcells(cell))
    layout = kdb.Layout()
    layout.read(str(gds))
    assert [top.name for top in layout.top_cells()] == [cell.name]
    assert set(labels_of(layout, layout.cell(cell.name))) == set(PORTS)
    assert parse_devices(cell.spice()) == expected_devices(cell)


def test_size_grid_spans_the_legal_range():
    assert len(GRID) >= 20
    for part in PARTS:
        sizes = [case[part] for case in GRID.values()]
        assert min(size["w"] for size in sizes) == rules.MODEL_W_MIN.nm, part
        assert max(size["w"] for size in sizes) == max_width(DEVICE[part]), part
        assert min(size["l"] for size in sizes) == rules.GATE_LENGTH_MV.nm, part
        assert any(size["l"] % (2 * rules.GRID.nm) for size in sizes), part
    for part in ("unit", "switch", "inverter_p"):
        lengths = {case[part]["l"] for case in GRID.values()}
        assert {rules.PFET_L_BAND_LOW.nm, rules.PFET_L_BAND_HIGH.nm} <= lengths, part
    assert max(case["unit"]["l"] for case in GRID.values()) == rules.MODEL_L_MAX.nm
    assert any(rules.PFET_L_BAND_LOW.nm < case["inverter_n"]["l"] < rules.PFET_L_BAND_HIGH.nm
               for case in GRID.values())
    units = [case["unit"] for case in GRID.values()]
    assert {unit["rows"] for unit in units} >= {1, 3, 5, 7, 9, 11, 13}
    assert {unit["unit_fingers"] for unit in units} >= {2, 4, 6}
    assert {unit["dummies"] for unit in units} >= {1, 2, 3}
    for part in ("switch", "inverter_p", "inverter_n"):
        assert {case[part]["fingers"] for case in GRID.values()} >= {1, 2, 20}, part


@pytest.mark.parametrize("part", ["unit", "switch", "inverter_p"])
@pytest.mark.parametrize("length", [rules.PFET_L_BAND_LOW.nm + rules.GRID.nm, 2000,
                                    rules.PFET_L_BAND_HIGH.nm - rules.GRID.nm])
def test_pfet_length_in_the_band_refused(part, length):
    sizes = small()
    sizes[part]["l"] = length
    with pytest.raises(RuleError, match=rf"^{part}\.l: l = {length} nm .*pfet impact ionisation"):
        Trim(sizes)


@pytest.mark.parametrize("part", ["unit", "switch", "inverter_p"])
@pytest.mark.parametrize("length", [rules.PFET_L_BAND_LOW.nm, rules.PFET_L_BAND_HIGH.nm])
def test_pfet_length_at_the_band_edges_accepted(part, length):
    sizes = small()
    sizes[part]["l"] = length
    Trim(sizes)


def test_band_applies_to_pfets_only():
    assert_band_is_for_pfets_only(Trim, small(), "inverter_n")


@pytest.mark.parametrize("part", PARTS)
def test_length_limits(part):
    assert_length_limits(Trim, small(), part)


@pytest.mark.parametrize("part", PARTS)
def test_width_limits(part):
    assert_width_limits(Trim, small(), part, DEVICE[part])


def test_off_grid_size_refused():
    sizes = small()
    sizes["switch"]["w"] = 1002
    with pytest.raises(RuleError, match=r"^switch\.w, l: .*x\.1b"):
        Trim(sizes)


@pytest.mark.parametrize("part", ["switch", "inverter_p", "inverter_n"])
def test_no_fingers_refused(part):
    sizes = small()
    sizes[part]["fingers"] = 0
    with pytest.raises(RuleError, match=rf"^{part}\.fingers: "):
        Trim(sizes)
    sizes[part]["fingers"] = 1
    Trim(sizes)


@pytest.mark.parametrize("key, refused, accepted", [("unit_fingers", 3, 2), ("unit_fingers", 5, 4),
                                                    ("rows", 2, 3), ("rows", 0, 1), ("dummies", 0, 1)])
def test_unit_shape_refused(key, refused, accepted):
    sizes = small()
    sizes["unit"][key] = refused
    with pytest.raises(RuleError, match=rf"^unit\.{key}: "):
        Trim(sizes)
    sizes["unit"][key] = accepted
    Trim(sizes)


@pytest.mark.parametrize("part", PARTS)
def test_sizes_missing_a_part_refused(part):
    sizes = small()
    del sizes[part]
    with pytest.raises(RuleError, match=rf"^sizes: {NAME} needs {part} "):
        Trim(sizes)


@pytest.mark.parametrize("part, key", [("unit", "rows"), ("switch", "fingers"), ("inverter_n", "l")])
def test_sizes_missing_a_key_refused(part, key):
    sizes = small()
    del sizes[part][key]
    with pytest.raises(RuleError, match=rf"^sizes: {NAME} needs {part} "):
        Trim(sizes)


def test_garbled_part_refused():
    sizes = small()
    sizes["switch"] = [420, 500, 1]
    with pytest.raises(RuleError, match=rf"^sizes: {NAME} needs switch "):
        Trim(sizes)
