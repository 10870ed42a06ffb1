import copy
import json
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from kaot.chargepump.sink import Sink
from kaot.chargepump.source import Source
from kaot.export import export
from kaot.geometry import check_cell
from kaot.primitives.row import latchup_rule, max_width
from kaot.sizes import load_sizes
from kaot.tech import rules
from kaot.tech.layers import DRAWING, LABEL
from kaot.tech.rules import RuleError
from tests.gds import flat, labels_of, layers_of, read
from tests.test_mos import parse_devices

CELLS = [Sink, Source]
CASES = Path(__file__).parent / "cases"
GRIDS = {cell: json.loads((CASES / f"{cell.sizes_key}_size_grid.json").read_text()) for cell in CELLS}
OTHER_DEVICE = {"nfet_g5v0d10v5": "pfet_g5v0d10v5", "pfet_g5v0d10v5": "nfet_g5v0d10v5"}


def assert_wells(layout, cell_class):
    """an nwell-ring cell has one nwell around every p diffusion and n-tap, a psub-ring cell none"""
    top = layout.cell(cell_class.name)
    nwell = flat(layout, top, "nwell")
    if cell_class.ring_kind == "psub":
        assert nwell.is_empty()
        return
    assert nwell.count() == 1
    pdiff = flat(layout, top, "diff") & flat(layout, top, "psdm")
    ntap = flat(layout, top, "tap") & flat(layout, top, "nsdm")
    assert not pdiff.is_empty() and not ntap.is_empty()
    assert (flat(layout, top, "diff") - pdiff).is_empty()
    assert (flat(layout, top, "tap") - ntap).is_empty()
    for inside, rule in ((pdiff, rules.NWELL_ENCLOSE_MV_PDIFF), (ntap, rules.NWELL_ENCLOSE_MV_NTAP)):
        assert (inside.sized(rule.nm) - nwell).is_empty(), rule.name


@pytest.fixture(scope="module", params=CELLS, ids=[cell.sizes_key for cell in CELLS])
def built(request, tmp_path_factory):
    cell = request.param()
    path = tmp_path_factory.mktemp("gds") / f"{cell.name}.gds"
    export(cell.layout(), path)
    return cell, read(path)


def test_hierarchy(built):
    cell, layout = built
    assert [top.name for top in layout.top_cells()] == [cell.name]
    parts = {cell.mirror.cellname, cell.cascode.cellname, cell.ring.cellname}
    assert {name[:4] for name in parts} == {"ccm_", "mos_", "ring"}
    assert cell.ring.cellname.startswith(f"ring_{cell.ring_kind}_")
    children = {layout.cell(inst.cell_index).name for inst in layout.cell(cell.name).each_inst()}
    assert parts <= children


def test_port_labels(built):
    cell, layout = built
    top = labels_of(layout, layout.cell(cell.name))
    assert set(top) == set(cell.ports)
    assert top[cell.supply] == LABEL["met1"]
    for port in cell.ports[:-1]:
        assert top[port] == LABEL["met2"]
    assert set(labels_of(layout, layout.cell(cell.mirror.cellname))) == set(cell.drains) | {"G", "S", "B"}
    assert set(labels_of(layout, layout.cell(cell.cascode.cellname))) == {"D", "G", "S", "B"}
    assert set(labels_of(layout, layout.cell(cell.ring.cellname))) == {"B"}


def test_wells(built):
    assert_wells(built[1], type(built[0]))


def instances(spice):
    lines = [line.split() for line in spice.splitlines() if line.startswith("X")]
    return {fields[0]: fields[1:] for fields in lines if fields[-1].startswith(("ccm_", "mos_"))}


def test_sink_schematic():
    cell = Sink()
    spice = cell.spice()
    assert cell.ports == ("IREF", "VCASN", "OUT", "IREFP", "VSS")
    assert ".subckt kaot_cp_sink IREF VCASN OUT IREFP VSS\n" in spice
    assert instances(spice) == {
        "XMIRROR": ["XA", "XB", "XC", "IREF", "VSS", "VSS", cell.mirror.cellname],
        "XCASA": ["IREF", "VCASN", "XA", "VSS", cell.cascode.cellname],
        "XCASB": ["OUT", "VCASN", "XB", "VSS", cell.cascode.cellname],
        "XCASC": ["IREFP", "VCASN", "XC", "VSS", cell.cascode.cellname],
    }
    assert cell.mirror.drains == ["XA", "XB", "XC"]
    assert cell.mirror.ratio == (2, 2, 2)
    assert cell.mirror.units() == [None, "XA", "XB", "XC", "XC", "XB", "XA", None]


def test_source_schematic():
    cell = Source()
    spice = cell.spice()
    assert cell.ports == ("IREF", "VCASP", "OUT", "TRIM", "VDD")
    assert ".subckt kaot_cp_source IREF VCASP OUT TRIM VDD\n" in spice
    # TRIM is XB's drain, the node between the output device and its cascode
    assert instances(spice) == {
        "XMIRROR": ["XA", "TRIM", "IREF", "VDD", "VDD", cell.mirror.cellname],
        "XCASA": ["IREF", "VCASP", "XA", "VDD", cell.cascode.cellname],
        "XCASB": ["OUT", "VCASP", "TRIM", "VDD", cell.cascode.cellname],
    }
    assert cell.mirror.drains == ["XA", "XB"]


@pytest.mark.parametrize("cell_class", CELLS, ids=[cell.sizes_key for cell in CELLS])
def test_schematic_devices(cell_class):
    cell = cell_class()
    spice = cell.spice()
    assert {device for device, *_ in parse_devices(spice)} == {cell.device}
    assert parse_devices(spice) == expected_devices(cell.device, load_sizes()[cell.sizes_key], len(cell.drains))


def test_source_trim_label_sits_on_xb(grid_builds):
    cell, _, gds = grid_builds(Source)
    layout = read(gds)
    top = layout.cell(cell.name)
    mirror = layout.cell(cell.mirror.cellname)
    placed = next(inst for inst in top.each_inst() if inst.cell_index == mirror.cell_index())
    label_layer = layout.layer(*LABEL["met2"])
    texts = lambda cell_, name: [shape.text for shape in cell_.shapes(label_layer).each()
                                 if shape.is_text() and shape.text.string == name]
    (xb,), (trim,) = texts(mirror, "XB"), texts(top, "TRIM")
    met2 = kdb.Region(mirror.begin_shapes_rec(layout.layer(*DRAWING["met2"]))).merged()
    bar = [polygon for polygon in met2.each() if polygon.inside(xb.position()) or polygon.touches(
        kdb.Box(xb.position(), xb.position()))]
    assert len(bar) == 1
    assert bar[0].transformed(placed.trans).touches(kdb.Box(trim.position(), trim.position()))


def expected_devices(device, sizes, count):
    mirror, cascode = sizes["mirror"], sizes["cascode"]
    unit = mirror["units"] * mirror["unit_fingers"]
    mirror_w, mirror_l = mirror["w"] / 1000, mirror["l"] / 1000
    return [(device, mirror_w, mirror_l, unit)] * count + [
        (device, mirror_w, mirror_l, 2 * mirror["dummies"] * mirror["unit_fingers"]),
        (device, cascode["w"] / 1000, cascode["l"] / 1000, cascode["fingers"]),
    ]


@pytest.mark.parametrize("cell_class, case", [(cell, case) for cell in CELLS for case in sorted(GRIDS[cell])],
                         ids=[f"{cell.sizes_key}-{case}" for cell in CELLS for case in sorted(GRIDS[cell])])
def test_size_grid_builds(cell_class, case, grid_builds):
    sizes = GRIDS[cell_class][case]
    cell, folder, gds = grid_builds(cell_class, cell_class.sizes_key, case)
    assert check_cell(folder, cell.name) == ([], sorted([cell.mirror.cellname, cell.ring.cellname]))
    layout = read(gds)
    assert [top.name for top in layout.top_cells()] == [cell.name]
    assert set(labels_of(layout, layout.cell(cell.name))) == set(cell.ports)
    assert_wells(layout, cell_class)
    assert parse_devices(cell.spice()) == expected_devices(cell.device, sizes, len(cell.drains))


def committed(cell_class):
    return copy.deepcopy(load_sizes()[cell_class.sizes_key])


@pytest.mark.parametrize("cell_class", CELLS, ids=[cell.sizes_key for cell in CELLS])
def test_short_cascode_refused_before_export(cell_class):
    sizes = committed(cell_class)
    sizes["cascode"]["l"] = 495
    with pytest.raises(RuleError, match=r"^l: .*poly\.13"):
        cell_class(sizes)
    sizes["cascode"]["l"] = 500
    cell_class(sizes)


@pytest.mark.parametrize("cell_class", CELLS, ids=[cell.sizes_key for cell in CELLS])
def test_odd_mirror_units_refused(cell_class):
    sizes = committed(cell_class)
    sizes["mirror"]["units"] = 3
    with pytest.raises(RuleError, match=r"^ratio: "):
        cell_class(sizes)


@pytest.mark.parametrize("cell_class", CELLS, ids=[cell.sizes_key for cell in CELLS])
def test_other_device_refused(cell_class):
    sizes = committed(cell_class)
    sizes["device"] = OTHER_DEVICE[cell_class.device]
    with pytest.raises(RuleError, match=r"^device: "):
        cell_class(sizes)


@pytest.mark.parametrize("cell_class", CELLS, ids=[cell.sizes_key for cell in CELLS])
def test_empty_sizes_are_not_the_committed_ones(cell_class):
    with pytest.raises(RuleError, match=r"^sizes: "):
        cell_class({})


@pytest.mark.parametrize("cell_class", CELLS, ids=[cell.sizes_key for cell in CELLS])
@pytest.mark.parametrize("part, key", [("mirror", "dummies"), ("cascode", "fingers"), (None, "device")])
def test_sizes_missing_a_key_are_refused(cell_class, part, key):
    sizes = committed(cell_class)
    del (sizes[part] if part else sizes)[key]
    with pytest.raises(RuleError, match=rf"^sizes: {cell_class.name} needs {part or key}"):
        cell_class(sizes)


# layers each device kind must and must not draw, in its rows and in its ring
ROW_LAYERS = {
    "nfet_g5v0d10v5": (("nsdm", "psdm", "hvntm"), ("nwell",)),
    "pfet_g5v0d10v5": (("psdm", "nsdm", "nwell"), ("hvntm",)),
}
RING_LAYERS = {"psub": (("psdm",), ("nsdm", "nwell")), "nwell": (("nsdm", "nwell", "hvi"), ("psdm",))}


def test_device_layers(built):
    cell, layout = built
    drawn, absent = ROW_LAYERS[cell.device]
    for name in (cell.mirror.cellname, cell.cascode.cellname):
        layers = layers_of(layout, layout.cell(name))
        for layer in ("diff", "tap", "poly", "hvi", "licon1", "npc", "li1", "mcon", "met1") + drawn:
            assert DRAWING[layer] in layers, (name, layer)
        for layer in absent:
            assert DRAWING[layer] not in layers, (name, layer)
    drawn, absent = RING_LAYERS[cell.ring_kind]
    ring = layers_of(layout, layout.cell(cell.ring.cellname))
    for layer in ("tap", "licon1", "li1", "mcon", "met1") + drawn:
        assert DRAWING[layer] in ring, layer
    for layer in absent:
        assert DRAWING[layer] not in ring, layer


@pytest.mark.parametrize("cell_class", CELLS, ids=[cell.sizes_key for cell in CELLS])
def test_size_grid_spans_the_legal_range(cell_class):
    grid = GRIDS[cell_class]
    mirrors = [case["mirror"] for case in grid.values()]
    cascodes = [case["cascode"] for case in grid.values()]
    assert len(grid) >= 20
    assert {case["device"] for case in grid.values()} == {cell_class.device}
    for part in (mirrors, cascodes):
        assert min(size["w"] for size in part) == rules.MODEL_W_MIN.nm
        assert max(size["w"] for size in part) == max_width(cell_class.device)
        assert min(size["l"] for size in part) == rules.GATE_LENGTH_MV.nm
        assert max(size["l"] for size in part) == rules.MODEL_L_MAX.nm
        assert any(size["l"] % (2 * rules.GRID.nm) for size in part)
    assert {size["fingers"] for size in cascodes} >= {1, 20}
    assert {size["units"] for size in mirrors} >= {2, 8}
    assert {size["dummies"] for size in mirrors} >= {1, 2, 3}

    pairs = [(case["mirror"], case["cascode"]) for case in grid.values()]
    for key in ("w", "l"):
        assert any(mirror[key] > cascode[key] for mirror, cascode in pairs), key
        assert any(mirror[key] < cascode[key] for mirror, cascode in pairs), key


@pytest.mark.parametrize("cell_class", CELLS, ids=[cell.sizes_key for cell in CELLS])
@pytest.mark.parametrize("part", ["mirror", "cascode"])
def test_finger_width_past_latchup_bound_refused(cell_class, part):
    bound = max_width(cell_class.device)
    rule = latchup_rule(cell_class.device)
    sizes = committed(cell_class)
    sizes[part]["w"] = bound + rules.GRID.nm
    with pytest.raises(RuleError, match=rf"^w: .*{re.escape(rule.name)}"):
        cell_class(sizes)
    sizes[part]["w"] = bound
    cell_class(sizes).layout()
