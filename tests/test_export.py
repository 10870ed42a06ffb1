from types import SimpleNamespace

import laygo2.util.transform as tf
import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin, Rect, VirtualInstance

from kaot.export import ARRAY_LIMIT, Writer, export
from kaot.primitives.base import Primitive
from kaot.primitives.mirror import Mirror
from kaot.tech import grids
from kaot.tech.layers import DRAWING, LABEL
from tests.gds import read

BAR = [[100, 60], [360, 400]]


class Block(Primitive):
    """one met1 bar, off centre, so a flip or a wrong step shows"""

    ports = ("A",)

    def __init__(self, name="blk_test"):
        self.cellname = name

    def draw(self):
        elements = {"bar": Rect(xy=BAR, layer=["met1", "drawing"])}
        pins = {"A": Pin(xy=[[100, 60], [360, 120]], layer=["met1", "pin"], netname="A")}
        return elements, pins, (460, 920)

    def devices(self):
        return []


def flat_boxes(layout, cell_name, layer):
    index = layout.layer(*layer)
    found = []
    shapes = layout.cell(cell_name).begin_shapes_rec(index)
    while not shapes.at_end():
        box = shapes.shape().bbox().transformed(shapes.trans())
        found.append((box.left, box.bottom, box.right, box.top))
        shapes.next()
    return sorted(found)


def assert_refused(design, path, pattern, error=ValueError):
    with pytest.raises(error, match=pattern):
        export(design, path)
    assert not path.exists()


def design_of(*instances, name="top_test"):
    design = Design(name=name, libname="kaot")
    for instance, mn in instances:
        design.place(instance, grids.placement(), mn)
    return design


def expected_bars(instance):
    """the bar of every element where laygo2 holds it"""
    boxes = []
    for element in instance.elements.flat:
        corners = np.asarray(element.xy) + np.asarray(BAR) @ tf.Mt(instance.transform).T
        low, high = corners.min(axis=0), corners.max(axis=0)
        boxes.append((int(low[0]), int(low[1]), int(high[0]), int(high[1])))
    return sorted(boxes)


# arrays

def test_row_of_three(tmp_path):
    row = Block().template().generate(name="row", shape=[3, 1])
    path = export(design_of((row, [2, 1])), tmp_path / "row.gds")
    layout = read(path)

    top = layout.cell("top_test")
    references = list(top.each_inst())
    assert len(references) == 1 and references[0].is_regular_array()
    assert references[0].na * references[0].nb == 3
    assert flat_boxes(layout, "top_test", DRAWING["met1"]) == [
        (1020, 520, 1280, 860),
        (1480, 520, 1740, 860),
        (1940, 520, 2200, 860),
    ]
    assert len(flat_boxes(layout, "top_test", LABEL["met1"])) == 3


@pytest.mark.parametrize("transform", ["R0", "MX", "MY", "R180", "R90", "R270", "MXY"])
@pytest.mark.parametrize("pitch", [None, [920, 1380]])
def test_two_by_two(tmp_path, transform, pitch):
    array = Block().template().generate(name="quad", shape=[2, 2], pitch=pitch, transform=transform)
    path = export(design_of((array, [10, 10])), tmp_path / "quad.gds")
    layout = read(path)

    assert len(list(layout.cell("top_test").each_inst())) == 1
    assert flat_boxes(layout, "top_test", DRAWING["met1"]) == expected_bars(array)


def test_single_instance_keeps_transform(tmp_path):
    block = Block().template().generate(name="one", transform="MX")
    path = export(design_of((block, [4, 4])), tmp_path / "one.gds")
    assert flat_boxes(read(path), "top_test", DRAWING["met1"]) == [(1940, 1440, 2200, 1780)]


def stretched(count):
    """a via array of count columns whose elements are cheap stand-ins on the right lattice"""
    array = grids.via_template("mcon").generate(name="long", shape=[1, 1], pitch=[460, 460])
    array.shape = np.array([count, 1])
    array.elements = np.empty((count, 1), dtype=object)
    for column in range(count):
        array.elements[column, 0] = SimpleNamespace(xy=np.array([460 * column, 0]))
    design = Design(name="top_test", libname="kaot")
    design.append(array)
    return design


def test_longest_array_written(tmp_path):
    layout = read(export(stretched(ARRAY_LIMIT), tmp_path / "long.gds"))
    (reference,) = layout.cell("top_test").each_inst()
    assert reference.na * reference.nb == ARRAY_LIMIT


def test_array_past_limit_refused(tmp_path):
    path = tmp_path / "long.gds"
    assert_refused(stretched(ARRAY_LIMIT + 1), path, rf"{ARRAY_LIMIT + 1} by 1 exceeds")


def test_moved_element_refused(tmp_path):
    row = Block().template().generate(name="row", shape=[3, 1])
    row.elements[1, 0].xy = row.elements[1, 0].xy + np.array([5, 0])
    path = tmp_path / "moved.gds"
    assert_refused(design_of((row, [0, 0])), path, r"not on the lattice")


def test_pitch_off_grid_refused(tmp_path):
    row = Block().template().generate(name="row", shape=[2, 1], pitch=[460.5, 920])
    path = tmp_path / "pitch.gds"
    assert_refused(design_of((row, [0, 0])), path, r"pitch: .*1 nm database grid")


def test_array_without_pitch_refused(tmp_path):
    bar = {"bar": Rect(xy=BAR, layer=["met1", "drawing"])}
    row = VirtualInstance(xy=[0, 0], libname="kaot", cellname="blk_test", native_elements=bar, shape=[2, 1], name="row")
    design = Design(name="top_test", libname="kaot")
    design.append(row)
    path = tmp_path / "stack.gds"
    assert_refused(design, path, r"pitch \[0, 0\] stacks")


@pytest.mark.parametrize("native", [None, {}])
def test_instance_without_drawing_refused(tmp_path, native):
    empty = VirtualInstance(xy=[0, 0], libname="kaot", cellname="blk_test", native_elements=native, name="empty")
    design = Design(name="top_test", libname="kaot")
    design.append(empty)
    path = tmp_path / "empty.gds"
    assert_refused(design, path, r"empty of blk_test has no drawing")


@pytest.mark.parametrize("transform", ["R45", None])
def test_unknown_transform_refused(tmp_path, transform):
    block = Block().template().generate(name="one")
    design = design_of((block, [0, 0]))
    block.transform = transform
    path = tmp_path / "turn.gds"
    assert_refused(design, path, r"transform .* is not one of")


# cell names

def mirror(drains):
    return Mirror("nfet_g5v0d10v5", 1000, 1000, 2, (2, 2), dummies=1, drains=drains)


def cell_labels(layout, name):
    found = set()
    for index in layout.layer_indexes():
        found |= {shape.text_string for shape in layout.cell(name).shapes(index).each() if shape.is_text()}
    return found


def test_mirrors_with_other_drains_are_two_cells(tmp_path):
    first, second = mirror(["XA", "XB"]), mirror(["BIAS", "OUT"])
    design = design_of((first.template().generate(name="m0"), [0, 0]),
                       (second.template().generate(name="m1"), [0, 10]))
    layout = read(export(design, tmp_path / "pair.gds"))
    assert first.cellname != second.cellname
    assert cell_labels(layout, first.cellname) == {"XA", "XB", "G", "S", "B"}
    assert cell_labels(layout, second.cellname) == {"BIAS", "OUT", "G", "S", "B"}


def test_same_parameters_give_one_cell(tmp_path):
    first, second = mirror(["XA", "XB"]), mirror(["XA", "XB"])
    design = design_of((first.template().generate(name="m0"), [0, 0]),
                       (second.template().generate(name="m1"), [0, 10]))
    layout = read(export(design, tmp_path / "twice.gds"))
    mirrors = [cell.name for cell in layout.each_cell() if cell.name.startswith("ccm_")]
    assert mirrors == [first.cellname]
    children = [layout.cell(inst.cell_index).name for inst in layout.cell("top_test").each_inst()]
    assert children.count(first.cellname) == 2


def test_colliding_names_refused(tmp_path):
    first, second = mirror(["XA", "XB"]), mirror(["BIAS", "OUT"])
    second.cellname = first.cellname
    design = design_of((first.template().generate(name="m0"), [0, 0]),
                       (second.template().generate(name="m1"), [0, 10]))
    path = tmp_path / "clash.gds"
    assert_refused(design, path, rf"cell name {first.cellname} is given to two different drawings")


def test_top_named_like_a_subcell_refused(tmp_path):
    block = Block().template().generate(name="one")
    path = tmp_path / "top.gds"
    assert_refused(design_of((block, [0, 0]), name="blk_test"), path, r"cell name blk_test is given")


def test_one_bar_moved_is_another_drawing(tmp_path):
    class Moved(Block):
        def draw(self):
            elements, pins, size = super().draw()
            elements["bar"] = Rect(xy=[[100, 60], [360, 405]], layer=["met1", "drawing"])
            return elements, pins, size

    design = design_of((Block().template().generate(name="a"), [0, 0]),
                       (Moved().template().generate(name="b"), [0, 4]))
    with pytest.raises(ValueError, match=r"cell name blk_test is given"):
        export(design, tmp_path / "moved.gds")


@pytest.mark.parametrize("name", ["blk-test", "", "1blk", "b" * 33, None])
def test_bad_cell_name_refused(tmp_path, name):
    path = tmp_path / "name.gds"
    assert_refused(design_of((Block(name).template().generate(name="one"), [0, 0])), path, r"cell name .* must be 1 to 32")


def test_longest_cell_name_written(tmp_path):
    name = "b" * 32
    layout = read(export(design_of((Block(name).template().generate(name="one"), [0, 0])), tmp_path / "name.gds"))
    assert layout.cell(name) is not None


# failures leave no file

def test_failure_part_way_leaves_no_file(tmp_path):
    # the mirror is written into the library before the foreign instance stops the export
    design = design_of((mirror(["XA", "XB"]).template().generate(name="m0"), [0, 0]))
    design.append(Instance(xy=[0, 0], libname="nokit", cellname="foreign", name="foreign"))
    path = tmp_path / "part.gds"
    path.write_bytes(b"stale")
    assert_refused(design, path, r"foreign has no drawing", TypeError)


def test_garbled_pin_refused(tmp_path):
    design = design_of((Block().template().generate(name="one"), [0, 0]))
    pin = Pin(xy=[[0, 0], [100, 100]], layer=["met1", "pin"], name="nameless")
    pin.netname = None
    design.append(pin)
    path = tmp_path / "pin.gds"
    assert_refused(design, path, r"has no net name")


def test_failed_write_leaves_no_partial_file(tmp_path):
    class Broken:
        def write_gds(self, name):
            with open(name, "wb") as handle:
                handle.write(b"\x00\x06\x00\x02")
            raise OSError("disk full")

    writer = Writer()
    writer.library = Broken()
    with pytest.raises(OSError, match="disk full"):
        writer.write(tmp_path / "half.gds")
    assert list(tmp_path.iterdir()) == []
