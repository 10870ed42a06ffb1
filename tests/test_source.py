import copy
import json
from pathlib import Path

import klayout.db as kdb
import pytest

from kaot.chargepump.source import NAME, PORTS, Source, load_sizes
from kaot.export import export
from kaot.geometry import check_cell, intents, write_sidecar
from kaot.primitives.row import max_width
from kaot.tech import rules
from kaot.tech.layers import DRAWING, LABEL
from kaot.tech.rules import RuleError
from tests.test_mos import parse_devices
from tests.test_sink import labels_of, layers_of

SIZE_GRID = json.loads((Path(__file__).parent / "cases" / "source_size_grid.json").read_text())
DEVICE = "pfet_g5v0d10v5"


@pytest.fixture(scope="module")
def source_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / f"{NAME}.gds"
    export(Source().layout(), path)
    return read(path)


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def flat(layout, cell, layer):
    """the merged shapes of one drawing layer in the cell and everything below it"""
    index = layout.find_layer(*DRAWING[layer])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def assert_one_nwell_over_pfets(layout):
    top = layout.cell(NAME)
    nwell = flat(layout, top, "nwell")
    assert nwell.count() == 1
    pdiff = flat(layout, top, "diff") & flat(layout, top, "psdm")
    ntap = flat(layout, top, "tap") & flat(layout, top, "nsdm")
    assert not pdiff.is_empty() and not ntap.is_empty()
    assert (flat(layout, top, "diff") - pdiff).is_empty()
    assert (flat(layout, top, "tap") - ntap).is_empty()
    for inside, rule in ((pdiff, rules.NWELL_ENCLOSE_MV_PDIFF), (ntap, rules.NWELL_ENCLOSE_MV_NTAP)):
        assert (inside.sized(rule.nm) - nwell).is_empty(), rule.name


def test_hierarchy(source_gds):
    source = Source()
    assert [cell.name for cell in source_gds.top_cells()] == [NAME]
    names = {cell.name for cell in source_gds.each_cell()}
    for prefix in ("ccm_", "mos_", "ring_"):
        assert any(name.startswith(prefix) for name in names)
    assert source.ring.kind == "nwell"
    assert source.ring.cellname.startswith("ring_nwell_")
    top = source_gds.cell(NAME)
    children = {source_gds.cell(inst.cell_index).name for inst in top.each_inst()}
    assert {source.mirror.cellname, source.cascode.cellname, source.ring.cellname} <= children


def test_device_layers(source_gds):
    source = Source()
    for name in (source.mirror.cellname, source.cascode.cellname):
        layers = layers_of(source_gds, source_gds.cell(name))
        for layer in ("diff", "tap", "poly", "psdm", "nsdm", "nwell", "hvi", "licon1", "npc", "li1", "mcon", "met1"):
            assert DRAWING[layer] in layers, (name, layer)
        assert DRAWING["hvntm"] not in layers
    ring = layers_of(source_gds, source_gds.cell(source.ring.cellname))
    for layer in ("tap", "nsdm", "nwell", "hvi", "licon1", "li1", "mcon", "met1"):
        assert DRAWING[layer] in ring, layer
    assert DRAWING["psdm"] not in ring


def test_one_nwell_encloses_pdiff_and_ntap(source_gds):
    assert_one_nwell_over_pfets(source_gds)


def test_port_labels(source_gds):
    source = Source()
    top = labels_of(source_gds, source_gds.cell(NAME))
    assert set(top) == set(PORTS)
    assert top["VDD"] == LABEL["met1"]
    for port in ("IREF", "OUT", "VCASP"):
        assert top[port] == LABEL["met2"]
    assert set(labels_of(source_gds, source_gds.cell(source.mirror.cellname))) == {"XA", "XB", "G", "S", "B"}
    assert set(labels_of(source_gds, source_gds.cell(source.cascode.cellname))) == {"D", "G", "S", "B"}
    assert set(labels_of(source_gds, source_gds.cell(source.ring.cellname))) == {"B"}


def test_schematic_ports_and_devices():
    source = Source()
    spice = source.spice()
    assert f".subckt {NAME} {' '.join(PORTS)}" in spice
    lines = [line.split() for line in spice.splitlines() if line.startswith("X")]
    instances = {fields[0]: fields[1:] for fields in lines if fields[-1].startswith(("ccm_", "mos_"))}
    assert instances == {
        "XMIRROR": ["XA", "XB", "IREF", "VDD", "VDD", source.mirror.cellname],
        "XCASA": ["IREF", "VCASP", "XA", "VDD", source.cascode.cellname],
        "XCASB": ["OUT", "VCASP", "XB", "VDD", source.cascode.cellname],
    }
    assert {device for device, *_ in parse_devices(spice)} == {DEVICE}


def expected_devices(sizes):
    mirror, cascode = sizes["mirror"], sizes["cascode"]
    unit = mirror["units"] * mirror["unit_fingers"]
    mirror_w, mirror_l = mirror["w"] / 1000, mirror["l"] / 1000
    return [
        (DEVICE, mirror_w, mirror_l, unit),
        (DEVICE, mirror_w, mirror_l, unit),
        (DEVICE, mirror_w, mirror_l, 2 * mirror["dummies"] * mirror["unit_fingers"]),
        (DEVICE, cascode["w"] / 1000, cascode["l"] / 1000, cascode["fingers"]),
    ]


@pytest.mark.parametrize("case", sorted(SIZE_GRID))
def test_size_grid_builds(case, tmp_path):
    sizes = SIZE_GRID[case]
    source = Source(sizes)
    design = source.layout()
    gds = export(design, tmp_path / f"{NAME}.gds")
    write_sidecar(gds, NAME, intents(source, design))
    assert check_cell(tmp_path, NAME)[0] == []
    layout = read(gds)
    assert [cell.name for cell in layout.top_cells()] == [NAME]
    assert set(labels_of(layout, layout.cell(NAME))) == set(PORTS)
    assert_one_nwell_over_pfets(layout)
    assert parse_devices(source.spice()) == expected_devices(sizes)


def test_size_grid_spans_the_legal_range():
    mirrors = [case["mirror"] for case in SIZE_GRID.values()]
    cascodes = [case["cascode"] for case in SIZE_GRID.values()]
    assert len(SIZE_GRID) >= 20
    assert {case["device"] for case in SIZE_GRID.values()} == {DEVICE}
    for part in (mirrors, cascodes):
        assert min(size["w"] for size in part) == rules.MODEL_W_MIN.nm
        assert max(size["w"] for size in part) == max_width(DEVICE)
        assert min(size["l"] for size in part) == rules.GATE_LENGTH_MV.nm
        assert max(size["l"] for size in part) == rules.MODEL_L_MAX.nm
        assert any(size["l"] % (2 * rules.GRID.nm) for size in part)
    assert {size["fingers"] for size in cascodes} >= {1, 20}
    assert {size["units"] for size in mirrors} >= {2, 8}
    assert {size["dummies"] for size in mirrors} >= {1, 2, 3}

    # the kit's pfet model shows impact ionisation from about 1.5 um to 3 um, which sizing avoids
    # but the generator must still draw
    assert any(1500 <= size["l"] <= 3000 for size in mirrors + cascodes)

    pairs = [(case["mirror"], case["cascode"]) for case in SIZE_GRID.values()]
    for key in ("w", "l"):
        assert any(mirror[key] > cascode[key] for mirror, cascode in pairs), key
        assert any(mirror[key] < cascode[key] for mirror, cascode in pairs), key


def committed():
    return copy.deepcopy(load_sizes()["source"])


def test_short_cascode_refused_before_export():
    sizes = committed()
    sizes["cascode"]["l"] = 495
    with pytest.raises(RuleError, match=r"^l: .*poly\.13"):
        Source(sizes)
    sizes["cascode"]["l"] = 500
    Source(sizes)


@pytest.mark.parametrize("part", ["mirror", "cascode"])
def test_finger_width_past_latchup_bound_refused(part):
    bound = max_width(DEVICE)
    assert bound == 14560
    sizes = committed()
    sizes[part]["w"] = bound + rules.GRID.nm
    with pytest.raises(RuleError, match=r"^w: .*LU\.3"):
        Source(sizes)
    sizes[part]["w"] = bound
    Source(sizes).layout()


def test_odd_mirror_units_refused():
    sizes = committed()
    sizes["mirror"]["units"] = 3
    with pytest.raises(RuleError, match=r"^ratio: "):
        Source(sizes)


def test_nfet_source_refused():
    sizes = committed()
    sizes["device"] = "nfet_g5v0d10v5"
    with pytest.raises(RuleError, match=r"^device: "):
        Source(sizes)


def test_empty_sizes_are_not_the_committed_ones():
    with pytest.raises(RuleError, match=r"^sizes: "):
        Source({})
