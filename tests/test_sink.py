import copy
import json
from pathlib import Path

import klayout.db as kdb
import pytest

from kaot.chargepump.sink import NAME, PORTS, Sink, load_sizes
from kaot.export import export
from kaot.geometry import check_cell, intents, write_sidecar
from kaot.primitives.row import max_width
from kaot.tech.layers import DRAWING, LABEL
from kaot.tech.rules import RuleError
from tests.test_mos import parse_devices

SIZE_GRID = json.loads((Path(__file__).parent / "cases" / "sink_size_grid.json").read_text())


@pytest.fixture(scope="module")
def sink_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / f"{NAME}.gds"
    export(Sink().layout(), path)
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def layers_of(layout, cell):
    return {(layout.get_info(i).layer, layout.get_info(i).datatype)
            for i in layout.layer_indexes() if not cell.shapes(i).is_empty()}


def labels_of(layout, cell):
    found = {}
    for i in layout.layer_indexes():
        for shape in cell.shapes(i).each():
            if shape.is_text():
                info = layout.get_info(i)
                found[shape.text_string] = (info.layer, info.datatype)
    return found


def test_hierarchy(sink_gds):
    sink = Sink()
    tops = [cell.name for cell in sink_gds.top_cells()]
    assert tops == [NAME]
    names = {cell.name for cell in sink_gds.each_cell()}
    assert {sink.mirror.cellname, sink.cascode.cellname, sink.ring.cellname} <= names
    for prefix in ("ccm_", "mos_", "ring_"):
        assert any(name.startswith(prefix) for name in names)
    top = sink_gds.cell(NAME)
    children = {sink_gds.cell(inst.cell_index).name for inst in top.each_inst()}
    assert {sink.mirror.cellname, sink.cascode.cellname, sink.ring.cellname} <= children


def test_device_layers(sink_gds):
    sink = Sink()
    for name in (sink.mirror.cellname, sink.cascode.cellname):
        layers = layers_of(sink_gds, sink_gds.cell(name))
        for layer in ("diff", "tap", "poly", "nsdm", "psdm", "hvi", "hvntm", "licon1", "npc", "li1", "mcon", "met1"):
            assert DRAWING[layer] in layers, (name, layer)
        assert DRAWING["nwell"] not in layers
    ring = layers_of(sink_gds, sink_gds.cell(sink.ring.cellname))
    for layer in ("tap", "psdm", "licon1", "li1", "mcon", "met1"):
        assert DRAWING[layer] in ring


def test_port_labels(sink_gds):
    sink = Sink()
    top = labels_of(sink_gds, sink_gds.cell(NAME))
    assert set(top) == set(PORTS)
    assert top["VSS"] == LABEL["met1"]
    for port in ("IREF", "OUT", "VCASN"):
        assert top[port] == LABEL["met2"]
    assert set(labels_of(sink_gds, sink_gds.cell(sink.mirror.cellname))) == {"XA", "XB", "G", "S", "B"}
    assert set(labels_of(sink_gds, sink_gds.cell(sink.cascode.cellname))) == {"D", "G", "S", "B"}
    assert set(labels_of(sink_gds, sink_gds.cell(sink.ring.cellname))) == {"B"}


def test_schematic_ports_and_devices():
    spice = Sink().spice()
    assert f".subckt {NAME} {' '.join(PORTS)}" in spice
    instances = [line.split()[0] for line in spice.splitlines() if line.startswith("X") and line.split()[-1].startswith(("ccm_", "mos_"))]
    assert instances == ["XMIRROR", "XCASA", "XCASB"]


@pytest.mark.parametrize("case", sorted(SIZE_GRID))
def test_size_grid_builds(case, tmp_path):
    sizes = SIZE_GRID[case]
    sink = Sink(sizes)
    design = sink.layout()
    path = export(design, tmp_path / f"{NAME}.gds")
    write_sidecar(path, NAME, intents(sink, design))
    assert check_cell(tmp_path, NAME)[0] == []
    layout = kdb.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == [NAME]
    assert set(labels_of(layout, layout.cell(NAME))) == set(PORTS)

    mirror, cascode = sizes["mirror"], sizes["cascode"]
    devices = parse_devices(sink.spice())
    unit = mirror["units"] * mirror["unit_fingers"]
    assert devices == [
        ("nfet_g5v0d10v5", mirror["w"] / 1000, mirror["l"] / 1000, unit),
        ("nfet_g5v0d10v5", mirror["w"] / 1000, mirror["l"] / 1000, unit),
        ("nfet_g5v0d10v5", mirror["w"] / 1000, mirror["l"] / 1000, 2 * mirror["dummies"] * mirror["unit_fingers"]),
        ("nfet_g5v0d10v5", cascode["w"] / 1000, cascode["l"] / 1000, cascode["fingers"]),
    ]


def test_size_grid_spans_the_legal_range():
    mirrors = [case["mirror"] for case in SIZE_GRID.values()]
    cascodes = [case["cascode"] for case in SIZE_GRID.values()]
    assert len(SIZE_GRID) >= 20
    for part in (mirrors, cascodes):
        assert min(size["w"] for size in part) == 420
        assert max(size["w"] for size in part) == max_width("nfet_g5v0d10v5")
        assert min(size["l"] for size in part) == 500
        assert max(size["l"] for size in part) == 20200
    assert min(size["fingers"] for size in cascodes) == 1
    assert any(case["mirror"] != case["cascode"] for case in SIZE_GRID.values())


def test_short_cascode_refused_before_export():
    sizes = copy.deepcopy(load_sizes()["sink"])
    sizes["cascode"]["l"] = 495
    with pytest.raises(RuleError, match=r"^l: .*poly\.13"):
        Sink(sizes)
    sizes["cascode"]["l"] = 500
    Sink(sizes)


def test_odd_mirror_units_refused():
    sizes = copy.deepcopy(load_sizes()["sink"])
    sizes["mirror"]["units"] = 3
    with pytest.raises(RuleError, match=r"^ratio: "):
        Sink(sizes)


def test_pfet_sink_refused():
    sizes = copy.deepcopy(load_sizes()["sink"])
    sizes["device"] = "pfet_g5v0d10v5"
    with pytest.raises(RuleError, match=r"^device: "):
        Sink(sizes)


def test_empty_sizes_are_not_the_committed_ones():
    with pytest.raises(RuleError, match=r"^sizes: "):
        Sink({})


@pytest.mark.parametrize("part, key", [("mirror", "dummies"), ("cascode", "fingers"), (None, "device")])
def test_sizes_missing_a_key_are_refused(part, key):
    sizes = copy.deepcopy(load_sizes()["sink"])
    del (sizes[part] if part else sizes)[key]
    with pytest.raises(RuleError, match=rf"^sizes: kaot_cp_sink needs {part or key}"):
        Sink(sizes)
