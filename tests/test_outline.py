import gdstk
import klayout.db as kdb
import pytest

from kaot.calibration.ctest import Ctest
from kaot.chargepump.bias import Bias
from kaot.chargepump.sink import Sink
from kaot.chargepump.source import Source
from kaot.chargepump.switch import Switch
from kaot.chargepump.trim import Trim
from kaot.comparator.latch import Latch
from kaot.tech import rules
from kaot.tech.grids import TRACK
from kaot.tech.layers import DRAWING, LABEL, PIN
from tests.conftest import size_grid

NAMES = {**{gds: f"{name} label" for name, gds in LABEL.items()},
         **{gds: f"{name} pin" for name, gds in PIN.items()},
         **{gds: name for name, gds in DRAWING.items()}}

# least distance from the outline, so that shapes of two cells whose outlines abut keep the rule
KEEP = {
    "capm": (rules.CAPM_MET3_SPACE.nm, rules.CAPM_MET3_SPACE),
    "tap": (rules.NTAP_PTAP_SPACE_MV.nm // 2, rules.NTAP_PTAP_SPACE_MV),
    "diff": (rules.NDIFF_NWELL_SPACE.nm, rules.NDIFF_NWELL_SPACE),
    "li1": (rules.LI_SPACE.nm // 2, rules.LI_SPACE),
    "met1": (rules.MET1_SPACE.nm // 2, rules.MET1_SPACE),
    "met2": (rules.MET2_SPACE.nm // 2, rules.MET2_SPACE),
    "met3": (rules.MET3_SPACE.nm // 2, rules.MET3_SPACE),
    "met4": (rules.MET4_WIDE_SPACE.nm // 2, rules.MET4_WIDE_SPACE),
}

# each cell and the grid of sizes it is built at
GRIDS = [(Sink, "sink"), (Source, "source"), (Trim, "trim"), (Latch, "latch"), (Ctest, "mim"), (Bias, "bias"),
         (Switch, "switch")]
BUILDS = [(cell, grid, case) for cell, grid in GRIDS for case in sorted(size_grid(grid))]


def layer_name(layout, index):
    info = layout.get_info(index)
    return NAMES.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")


def own_outline(layout, cell):
    """the cell's own prBoundary box, or a finding when it has none or more than one box"""
    index = layout.find_layer(*DRAWING["prbndry"])
    outline = kdb.Region() if index is None else kdb.Region(cell.shapes(index))
    if outline.is_empty():
        return None, "has no outline (prBoundary 235/4)"
    if outline.count() != 1:
        return None, f"has an outline of {outline.count()} shapes, not one box"
    if not outline.is_box():
        return None, "has an outline that is not a box"
    return outline.bbox(), None


def enclosure_findings(layout, cell, outline, keep):
    findings = []
    for index in layout.layer_indexes():
        reach = cell.bbox_per_layer(index)
        if reach.empty():
            continue
        name = layer_name(layout, index)
        inside = min(reach.left - outline.left, reach.bottom - outline.bottom,
                     outline.right - reach.right, outline.top - reach.top)
        if inside < 0:
            findings.append(f"{name} reaches {-inside} nm past the outline")
        elif name in keep and inside < keep[name][0]:
            least, rule = keep[name]
            findings.append(f"{name} lies {inside} nm inside the outline, less than {least} nm ({rule.name})")
    return findings


def flat(layout, cell, layer):
    index = layout.find_layer(*DRAWING[layer])
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()


def marker_findings(layout, cell, outline):
    """every kaot device is thick oxide, so a cell with diffusion or tap is hvi to its outline"""
    if flat(layout, cell, "diff").is_empty() and flat(layout, cell, "tap").is_empty():
        return []
    bare = kdb.Region(outline) - flat(layout, cell, "hvi")
    return [] if bare.is_empty() else [f"hvi leaves {bare.bbox()} of the outline bare"]


def outline_findings(path, name):
    """every shape of the flattened cell against its outline, and of each subcell with an outline

    The keep-outs of KEEP and the marker hold for the cell itself, which is placed among other
    cells. A subcell is only held to its own outline, because its parent places its subcells apart.
    """
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return [f"{path}: cannot be read: {error}"]
    top = layout.cell(name)
    if top is None:
        return [f"{name}: no such cell in {path}"]

    outline, finding = own_outline(layout, top)
    if outline is None:
        return [f"{name}: {finding}"]
    findings = [f"{name}: {text}" for text in enclosure_findings(layout, top, outline, KEEP)]
    findings += [f"{name}: {text}" for text in marker_findings(layout, top, outline)]

    # primitives that draw an outline are placed by it too
    for index in top.called_cells():
        cell = layout.cell(index)
        outline, finding = own_outline(layout, cell)
        if outline is not None:
            findings += [f"{cell.name}: {text}" for text in enclosure_findings(layout, cell, outline, {})]
        elif not finding.startswith("has no outline"):
            findings.append(f"{cell.name}: {finding}")
    return findings


# cases drawn here, against an outline of 10 um by 10 um

SIDE = 10000
CASE = "kaot_case"


def write_case(path, shapes=(), outline=((0, 0, SIDE, SIDE),), sub=None, labels=()):
    """a top cell with the outline boxes and the shapes given as (layer, x0, y0, x1, y1) in nm

    sub is (shapes, outline boxes, origin, columns) of a subcell placed in the top cell.
    """
    library = gdstk.Library(unit=1e-6, precision=1e-9)

    def fill(cell, shapes, outline):
        for layer, x0, y0, x1, y1 in shapes:
            number, datatype = DRAWING[layer]
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
        number, datatype = DRAWING["prbndry"]
        for box in outline:
            if len(box) == 4:
                x0, y0, x1, y1 = box
                box = [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]
            cell.add(gdstk.Polygon([(x / 1000, y / 1000) for x, y in box], layer=number, datatype=datatype))

    top = library.new_cell(CASE)
    fill(top, shapes, outline)
    for layer, text, x, y in labels:
        number, datatype = LABEL[layer]
        top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
    if sub is not None:
        sub_shapes, sub_outline, (x, y), columns = sub
        child = library.new_cell("sub_case")
        fill(child, sub_shapes, sub_outline)
        reference = gdstk.Reference(child, (x / 1000, y / 1000))
        if columns > 1:
            reference.repetition = gdstk.Repetition(columns, 1, spacing=(1, 0))
        top.add(reference)
    library.write_gds(str(path))
    return path


STEP = rules.GRID.nm
PAST = {
    "left": (-STEP, 2000, 1000, 3000),
    "bottom": (2000, -STEP, 3000, 1000),
    "right": (9000, 2000, SIDE + STEP, 3000),
    "top": (2000, 9000, 3000, SIDE + STEP),
}


@pytest.mark.parametrize("layer", ["nwell", "hvi", "psdm", "poly", "met3", "capm"])
@pytest.mark.parametrize("side", sorted(PAST))
def test_shape_one_grid_step_past_the_outline_fails(layer, side, tmp_path):
    path = write_case(tmp_path / "case.gds", [(layer, *PAST[side])])
    assert outline_findings(path, CASE) == [f"{CASE}: {layer} reaches {STEP} nm past the outline"]


@pytest.mark.parametrize("layer", ["nwell", "hvi", "nsdm", "hvntm"])
def test_shape_on_the_outline_passes(layer, tmp_path):
    path = write_case(tmp_path / "case.gds", [(layer, 0, 0, SIDE, SIDE)])
    assert outline_findings(path, CASE) == []


def test_label_one_grid_step_past_the_outline_fails(tmp_path):
    path = write_case(tmp_path / "on.gds", labels=[("met1", "VDD", SIDE, SIDE)])
    assert outline_findings(path, CASE) == []
    path = write_case(tmp_path / "past.gds", labels=[("met1", "VDD", SIDE + STEP, 5000)])
    assert outline_findings(path, CASE) == [f"{CASE}: met1 label reaches {STEP} nm past the outline"]


@pytest.mark.parametrize("origin, columns, passes", [
    ((0, 0), 1, True),
    ((-STEP, 0), 1, False),
    ((0, SIDE - 1000 + STEP), 1, False),
    ((0, 0), 10, True),
    ((STEP, 0), 10, False),
])
def test_shapes_of_placed_subcells_count(origin, columns, passes, tmp_path):
    # a 1 um nwell square, placed once or as an array of columns at a 1 um pitch
    path = write_case(tmp_path / "case.gds", sub=([("nwell", 0, 0, 1000, 1000)], (), origin, columns))
    findings = outline_findings(path, CASE)
    assert findings == [] if passes else findings == [f"{CASE}: nwell reaches {STEP} nm past the outline"]


def test_subcell_shape_past_its_own_outline_fails(tmp_path):
    inner = (1000, 1000, 4000, 4000)
    fits = ([("nwell", 1000, 1000, 4000, 4000)], (inner,), (0, 0), 1)
    path = write_case(tmp_path / "fits.gds", sub=fits)
    assert outline_findings(path, CASE) == []
    leaks = ([("nwell", 1000, 1000, 4000 + STEP, 4000)], (inner,), (0, 0), 1)
    path = write_case(tmp_path / "leaks.gds", sub=leaks)
    assert outline_findings(path, CASE) == [f"sub_case: nwell reaches {STEP} nm past the outline"]


@pytest.mark.parametrize("layer", sorted(KEEP))
@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_keep_out_from_the_outline(layer, side, tmp_path):
    least, rule = KEEP[layer]

    def shape(distance):
        boxes = {"left": (distance, 4000, 6000, 6000), "bottom": (4000, distance, 6000, 6000),
                 "right": (4000, 4000, SIDE - distance, 6000), "top": (4000, 4000, 6000, SIDE - distance)}
        return [(layer, *boxes[side]), ("hvi", 0, 0, SIDE, SIDE)]

    path = write_case(tmp_path / "at.gds", shape(least))
    assert outline_findings(path, CASE) == []
    path = write_case(tmp_path / "near.gds", shape(least - STEP))
    assert outline_findings(path, CASE) == [
        f"{CASE}: {layer} lies {least - STEP} nm inside the outline, less than {least} nm ({rule.name})"]


@pytest.mark.parametrize("hvi, bare", [
    ((0, 0, SIDE, SIDE), None),
    ((0, 0, SIDE - STEP, SIDE), "(9995,0;10000,10000)"),
    ((0, STEP, SIDE, SIDE), "(0,0;10000,5)"),
])
def test_hvi_fills_the_outline_of_a_cell_with_diffusion(hvi, bare, tmp_path):
    path = write_case(tmp_path / "case.gds", [("hvi", *hvi), ("tap", 4000, 4000, 6000, 6000)])
    expected = [] if bare is None else [f"{CASE}: hvi leaves {bare} of the outline bare"]
    assert outline_findings(path, CASE) == expected


def test_cell_without_diffusion_needs_no_hvi(tmp_path):
    path = write_case(tmp_path / "case.gds", [("met3", 2000, 2000, 8000, 8000)])
    assert outline_findings(path, CASE) == []
    path = write_case(tmp_path / "case.gds", [("met3", 2000, 2000, 8000, 8000), ("diff", 4000, 4000, 6000, 6000)])
    assert outline_findings(path, CASE) == [f"{CASE}: hvi leaves (0,0;10000,10000) of the outline bare"]


def test_capm_keeps_the_magic_capm_11_value():
    assert KEEP["capm"] == (1340, rules.CAPM_MET3_SPACE)
    assert rules.CAPM_MET3_SPACE.name == "capm.11"


@pytest.mark.parametrize("outline, finding", [
    ((), "has no outline (prBoundary 235/4)"),
    (((0, 0, SIDE, SIDE), (SIDE, 0, 2 * SIDE, SIDE)), "has an outline of 2 shapes, not one box"),
    ((((0, 0), (SIDE, 0), (SIDE, SIDE // 2), (SIDE // 2, SIDE // 2), (SIDE // 2, SIDE), (0, SIDE)),),
     "has an outline that is not a box"),
])
def test_cell_without_one_box_outline_fails(outline, finding, tmp_path):
    path = write_case(tmp_path / "case.gds", [("nwell", 1000, 1000, 2000, 2000)], outline=outline)
    assert outline_findings(path, CASE) == [f"{CASE}: {finding}"]


def test_subcell_outline_of_two_boxes_fails(tmp_path):
    sub = ([("met1", 0, 0, 1000, 1000)], ((0, 0, 1000, 1000), (0, 1000, 1000, 2000)), (4000, 4000), 1)
    path = write_case(tmp_path / "case.gds", sub=sub)
    assert outline_findings(path, CASE) == ["sub_case: has an outline of 2 shapes, not one box"]


def test_missing_garbled_or_other_file_fails(tmp_path):
    assert "cannot be read" in outline_findings(tmp_path / "missing.gds", CASE)[0]
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    assert "cannot be read" in outline_findings(garbled, CASE)[0]
    other = write_case(tmp_path / "other.gds")
    assert outline_findings(other, "kaot_other") == [f"kaot_other: no such cell in {other}"]


# every cell at every size of its grid, and at the committed sizes

def assert_outline(cell, path):
    assert outline_findings(path, cell.name) == []
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(cell.name)
    outline, _ = own_outline(layout, top)

    # on the placement grid, from the origin
    assert (outline.left, outline.bottom) == (0, 0)
    assert outline.width() % TRACK == 0 and outline.height() % TRACK == 0

    # the marker check has something to hold in every cell but the capacitor
    assert flat(layout, top, "hvi").is_empty() == isinstance(cell, Ctest)


@pytest.mark.parametrize("cell_class, grid, case", BUILDS,
                         ids=[f"{grid}-{case}" for _, grid, case in BUILDS])
def test_size_grid_outline_encloses_everything(grid_builds, cell_class, grid, case):
    cell, _, path = grid_builds(cell_class, grid, case)
    assert_outline(cell, path)


@pytest.mark.parametrize("cell_class", [cell for cell, _ in GRIDS], ids=[grid for _, grid in GRIDS])
def test_committed_outline_encloses_everything(grid_builds, cell_class):
    cell, _, path = grid_builds(cell_class)
    assert_outline(cell, path)
