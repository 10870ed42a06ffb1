import copy
import json
from pathlib import Path

import klayout.db as kdb
import pytest

from kaot.chargepump.bias import NAME, PARTS, PORTS, Bias
from kaot.geometry import check_cell
from kaot.primitives.row import max_width
from kaot.sizes import load_sizes
from kaot.tech import rules
from kaot.tech.layers import LABEL
from kaot.tech.rules import RuleError
from tests.gds import assert_rings_guard_their_blocks, assert_two_ring_cell_builds, labels_of
from tests.part_limits import (BAND_EDGES, BAND_INSIDE, assert_band_is_for_pfets_only, assert_length_limits,
                               assert_pfet_band_edge_accepted, assert_pfet_band_refused, assert_width_limits)
from tests.test_mos import parse_devices

CASES = Path(__file__).parent / "cases"
GRID = json.loads((CASES / "bias_size_grid.json").read_text())
PFETS = ("p_level", "p_replica")
NFETS = ("copy", "n_level", "n_replica", "opamp_copy", "opamp_cascode")

# the schematic: instance, nodes (drain, gate, source, body) and part
LINES = [
    ("XCOPY", "VCASP IREF VSS VSS", "copy"),
    ("XLEVELP", "XP VCASP VDD VDD", "p_level"),
    ("XREPLICAP", "VCASP VCASP XP VDD", "p_replica"),
    ("XLEVELPN", "XPN VCASP VDD VDD", "p_level"),
    ("XREPLICAPN", "VCASN VCASP XPN VDD", "p_replica"),
    ("XREPLICAN", "VCASN VCASN XN VSS", "n_replica"),
    ("XLEVELN", "XN VCASN VSS VSS", "n_level"),
    ("XOPAMP", "XO IREF VSS VSS", "opamp_copy"),
    ("XOPAMPCAS", "IOPAMP VCASN XO VSS", "opamp_cascode"),
]


def small():
    return copy.deepcopy(GRID["smallest"])


def device(part):
    return "pfet_g5v0d10v5" if part in PFETS else "nfet_g5v0d10v5"


def um(nm):
    return f"{nm / 1000:.4f}".rstrip("0").rstrip(".")


def top_lines(spice):
    top = spice[spice.index(f".subckt {NAME} "):spice.index(f".ends {NAME}")]
    return top.splitlines()


@pytest.fixture(scope="module")
def committed_layout(grid_builds):
    cell, folder, gds = grid_builds(Bias)
    layout = kdb.Layout()
    layout.read(str(gds))
    return cell, folder, layout


# schematic

def test_ports():
    cell = Bias(small())
    assert cell.ports == PORTS == ("VDD", "VSS", "IREF", "VCASN", "VCASP", "IOPAMP")
    assert top_lines(cell.spice())[0] == f".subckt {NAME} VDD VSS IREF VCASN VCASP IOPAMP"


@pytest.mark.parametrize("case", sorted(GRID))
def test_device_lines(case):
    sizes = GRID[case]
    cell = Bias(sizes)
    spice = cell.spice()
    assert top_lines(spice)[1:] == [f"{name} {nodes} {cell.parts[part].cellname}" for name, nodes, part in LINES]

    # each part's subcircuit holds its one kit device with mult and m both the fingers
    for part in PARTS:
        size = sizes[part]
        name = cell.parts[part].cellname
        body = spice[spice.index(f".subckt {name} "):spice.index(f".ends {name}")].splitlines()
        assert body == [f".subckt {name} D G S B",
                        f"XM0 D G S B sky130_fd_pr__{device(part)} W={um(size['w'])} L={um(size['l'])} "
                        f"mult={size['fingers']} m={size['fingers']}"]


def test_committed_sizes_follow_the_file():
    sizes = load_sizes()["bias"]
    cell = Bias()
    assert cell.sizes == sizes
    found = set(parse_devices(cell.spice()))
    assert found == {(device(part), sizes[part]["w"] / 1000, sizes[part]["l"] / 1000, sizes[part]["fingers"])
                     for part in PARTS}


# layout

def expected_subcells(cell):
    return sorted([cell.nwell_ring.cellname, cell.psub_ring.cellname])


def test_committed_geometry(committed_layout):
    cell, folder, _ = committed_layout
    assert check_cell(folder, cell.name) == ([], expected_subcells(cell))


def test_port_labels(committed_layout):
    cell, _, layout = committed_layout
    top = labels_of(layout, layout.cell(cell.name))
    assert set(top) == set(PORTS)
    assert top["VDD"] == top["VSS"] == LABEL["met1"]
    assert top["IREF"] == top["VCASN"] == top["VCASP"] == LABEL["met3"]
    assert top["IOPAMP"] == LABEL["met2"]


def test_each_ring_guards_its_own_block(committed_layout):
    cell, _, layout = committed_layout
    parts = {part: mos.cellname for part, mos in cell.parts.items()}
    assert_rings_guard_their_blocks(layout, cell.name, [parts[part] for part in PFETS],
                                    [parts[part] for part in NFETS])


@pytest.mark.parametrize("case", sorted(GRID))
def test_size_grid_builds(case, grid_builds):
    assert_two_ring_cell_builds(*grid_builds(Bias, "bias", case), PORTS)


def test_size_grid_spans_the_legal_range():
    assert len(GRID) >= 6
    for part in PARTS:
        sizes = [case[part] for case in GRID.values()]
        assert min(size["w"] for size in sizes) == rules.MODEL_W_MIN.nm, part
        assert max(size["w"] for size in sizes) == max_width(device(part)), part
        assert min(size["l"] for size in sizes) == rules.GATE_LENGTH_MV.nm, part
        assert max(size["l"] for size in sizes) == rules.MODEL_L_MAX.nm, part
        assert any(size["l"] % (2 * rules.GRID.nm) for size in sizes), part
        fingers = {size["fingers"] for size in sizes}
        assert 1 in fingers and max(fingers) >= 10, part
    for part in PFETS:
        lengths = {case[part]["l"] for case in GRID.values()}
        assert {rules.PFET_L_BAND_LOW.nm, rules.PFET_L_BAND_HIGH.nm} <= lengths, part
    assert any(rules.PFET_L_BAND_LOW.nm < case[part]["l"] < rules.PFET_L_BAND_HIGH.nm
               for case in GRID.values() for part in NFETS)


# refusals

@pytest.mark.parametrize("part", PFETS)
@pytest.mark.parametrize("length", BAND_INSIDE)
def test_pfet_length_in_the_band_refused(part, length):
    assert_pfet_band_refused(Bias, small(), part, length)


@pytest.mark.parametrize("part", PFETS)
@pytest.mark.parametrize("length", BAND_EDGES)
def test_pfet_length_at_the_band_edges_accepted(part, length):
    assert_pfet_band_edge_accepted(Bias, small(), part, length)


@pytest.mark.parametrize("part", NFETS)
def test_band_applies_to_pfets_only(part):
    assert_band_is_for_pfets_only(Bias, small(), part)


@pytest.mark.parametrize("part", PARTS)
def test_length_limits(part):
    assert_length_limits(Bias, small(), part)


@pytest.mark.parametrize("part", PARTS)
def test_width_limits(part):
    assert_width_limits(Bias, small(), part, device(part))


def test_off_grid_size_refused():
    sizes = small()
    sizes["n_replica"]["w"] = 1002
    with pytest.raises(RuleError, match=r"^n_replica\.w, l: .*x\.1b"):
        Bias(sizes)


@pytest.mark.parametrize("part", PARTS)
def test_no_fingers_refused(part):
    sizes = small()
    sizes[part]["fingers"] = 0
    with pytest.raises(RuleError, match=rf"^{part}\.fingers: "):
        Bias(sizes)


@pytest.mark.parametrize("part", PARTS)
def test_sizes_missing_a_part_refused(part):
    sizes = small()
    del sizes[part]
    with pytest.raises(RuleError, match=rf"^sizes: {NAME} needs {part}(,| each)"):
        Bias(sizes)


@pytest.mark.parametrize("part", PARTS)
@pytest.mark.parametrize("key", ["w", "l", "fingers"])
def test_sizes_missing_a_key_refused(part, key):
    sizes = small()
    del sizes[part][key]
    with pytest.raises(RuleError, match=rf"^sizes: {NAME} needs {part}(,| each)"):
        Bias(sizes)


def test_garbled_part_refused():
    sizes = small()
    sizes["copy"] = [420, 500, 1]
    with pytest.raises(RuleError, match=rf"^sizes: {NAME} needs copy, "):
        Bias(sizes)


@pytest.mark.parametrize("part", ["copy", "opamp_copy"])
def test_copies_have_the_sinks_mirror_unit(part):
    # the copies on IREF carry a set fraction of IBIAS only while they match the sink's mirror device
    sizes = load_sizes()
    assert (sizes["bias"][part]["w"], sizes["bias"][part]["l"]) == \
        (sizes["sink"]["mirror"]["w"], sizes["sink"]["mirror"]["l"])
