import json
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import gdstk
import pytest

from kaot import build, geometry
from kaot.chargepump.sink import NAME as SINK, Sink
from kaot.geometry import check_cell, intents, main, sidecar_path, write_sidecar
from kaot.primitives.mirror import Mirror
from kaot.primitives.ring import Ring
from tests.drawing import CELL, COLUMNS, MIRROR, RING, columns_of, draw_case, pattern_of, ring_cell

ROOT = Path(__file__).resolve().parents[1]


def findings(folder):
    return check_cell(folder, CELL)[0]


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
    lines, checked = check_cell(tmp_path, CELL)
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
    assert entries[0]["rows"] == [[None, None, "XA", "XA", "XB", "XB", "XB", "XB", "XA", "XA", None, None]]
    assert entries[1] == {"primitive": "ring", "kind": "psub"}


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


# sidecar states

def test_missing_sidecar_fails(tmp_path):
    draw_case(tmp_path, sidecar=False)
    matching(findings(tmp_path), "no sidecar at")


@pytest.mark.parametrize("text, reason", [
    ("{\"written_by\": ", "is unreadable"),
    ("", "is empty"),
    ("{}", "is empty"),
    (json.dumps({"written_by": "kaot.build", "cell": CELL, "subcells": {}}), "is empty: it lists no subcells"),
    (json.dumps({"written_by": "nokit", "cell": CELL, "subcells": {RING: {"primitive": "ring", "kind": "psub"}}}),
     "does not say that kaot.build wrote it"),
    (json.dumps({"written_by": "kaot.build", "cell": CELL, "subcells": {MIRROR: {"primitive": "ccm", "source": "S",
                                                                                   "rows": "XA XB"}}}),
     "rows is not a list of finger lists"),
], ids=["bad_json", "zero_bytes", "no_keys", "no_subcells", "other_writer", "bad_rows"])
def test_unusable_sidecar_fails(tmp_path, text, reason):
    gds = draw_case(tmp_path)
    sidecar_path(gds).write_text(text)
    lines = findings(tmp_path)
    matching(lines, reason)
    matching(lines, f"{MIRROR}: not checked")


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


def test_prefix_without_a_check_fails(tmp_path):
    draw_case(tmp_path, extra=("bin_case", "xcp_case"))
    assert findings(tmp_path) == ["bin_case: no check for prefix bin_ yet", "xcp_case: no check for prefix xcp_ yet"]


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
    matching(check_cell(tmp_path, "kaot_other")[0], "no top cell kaot_other")


# command line

def test_cli_exit_status(tmp_path, capsys):
    draw_case(tmp_path)
    assert main([str(tmp_path), CELL]) == 0
    assert capsys.readouterr().out.startswith(f"{CELL}: 2 subcells pass")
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
    assert result.stdout.startswith(f"{SINK}: 2 subcells pass")
