import copy

import klayout.db as kdb
import pytest

from kaot.chargepump.sink import NAME, PORTS, Sink, load_sizes
from kaot.export import export
from kaot.tech.layers import DRAWING, LABEL
from kaot.tech.rules import RuleError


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
        for layer in ("diff", "poly", "nsdm", "hvi", "hvntm", "licon1", "npc", "li1", "mcon", "met1"):
            assert DRAWING[layer] in layers, (name, layer)
        assert DRAWING["psdm"] not in layers and DRAWING["nwell"] not in layers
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
    assert set(labels_of(sink_gds, sink_gds.cell(sink.mirror.cellname))) == {"XA", "XB", "G", "S"}
    assert set(labels_of(sink_gds, sink_gds.cell(sink.cascode.cellname))) == {"D", "G", "S"}
    assert set(labels_of(sink_gds, sink_gds.cell(sink.ring.cellname))) == {"B"}


def test_schematic_ports_and_devices():
    spice = Sink().spice()
    assert f".subckt {NAME} {' '.join(PORTS)}" in spice
    instances = [line.split()[0] for line in spice.splitlines() if line.startswith("X") and line.split()[-1].startswith(("ccm_", "mos_"))]
    assert instances == ["XMIRROR", "XCASA", "XCASB"]


def test_short_cascode_refused_before_export(tmp_path):
    sizes = copy.deepcopy(load_sizes()["sink"])
    sizes["cascode"]["l"] = 450
    with pytest.raises(RuleError, match=r"^l: .*poly\.13"):
        export(Sink(sizes).layout(), tmp_path / "bad.gds")
    assert not (tmp_path / "bad.gds").exists()
