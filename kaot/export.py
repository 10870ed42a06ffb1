import math
from pathlib import Path

import gdstk
import laygo2.util.transform as tf
import numpy as np
from laygo2.object.physical import Instance, Pin, Rect, Text, VirtualInstance

from kaot.files import replace_atomically
from kaot.primitives.base import check_name
from kaot.tech.layers import gds

UNIT = 1e-6
PRECISION = 1e-9
NM = 1e-3

# laygo2 transform as GDS rotation in degrees and x reflection, which GDS applies first
TRANSFORMS = {
    "R0": (0, False),
    "R90": (90, False),
    "R180": (180, False),
    "R270": (270, False),
    "MX": (0, True),
    "MY": (180, True),
    "MXY": (90, True),
}

# GDS stores the columns and rows of an array reference as 2-byte signed integers
ARRAY_LIMIT = 32767


def _nm(values, what):
    """whole nm, or an error naming what is off the 1 nm database grid"""
    values = np.asarray(values, dtype=float)
    whole = np.round(values)
    if not np.array_equal(values, whole):
        raise ValueError(f"{what}: {values.tolist()} is not on the 1 nm database grid")
    return whole.astype(np.int64)


def _box(rect):
    xy = np.sort(_nm(rect.xy, f"{rect.layer[0]} shape"), axis=0)
    grow = _nm([getattr(rect, "hextension", 0), getattr(rect, "vextension", 0)], f"{rect.layer[0]} extension")
    return (xy[0] - grow) * NM, (xy[1] + grow) * NM


def _label(cell, pin):
    if not pin.netname:
        raise ValueError(f"pin on {pin.layer[0]} in {cell.name} has no net name")
    low, high = _box(pin)
    layer, datatype = gds([pin.layer[0], "pin"])
    cell.add(gdstk.rectangle(low, high, layer=layer, datatype=datatype))
    layer, datatype = gds([pin.layer[0], "label"])
    cell.add(gdstk.Label(pin.netname, (low + high) / 2, layer=layer, texttype=datatype))


def _lattice(instance):
    """columns, rows and the two step vectors in nm of an instance array"""
    where = f"instance {instance.name} of {instance.cellname}"
    if instance.transform not in TRANSFORMS:
        raise ValueError(f"{where}: transform {instance.transform!r} is not one of {', '.join(TRANSFORMS)}")
    if instance.shape is None:
        return 1, 1, np.zeros(2, np.int64), np.zeros(2, np.int64)

    shape = np.asarray(instance.shape)
    if shape.shape != (2,) or np.any(shape < 1):
        raise ValueError(f"{where}: shape {shape.tolist()} is not a count of columns and rows")
    columns, rows = (int(n) for n in shape)
    if max(columns, rows) > ARRAY_LIMIT:
        raise ValueError(f"{where}: {columns} by {rows} exceeds the {ARRAY_LIMIT} columns or rows "
                         "of a GDS array reference")

    pitch = _nm(instance.pitch, f"{where} pitch")
    if (columns > 1 and pitch[0] == 0) or (rows > 1 and pitch[1] == 0):
        raise ValueError(f"{where}: pitch {pitch.tolist()} stacks its {columns} by {rows} elements on one place")
    matrix = tf.Mt(instance.transform)
    step_column = matrix @ np.array([pitch[0], 0])
    step_row = matrix @ np.array([0, pitch[1]])

    # every element must sit where the array reference puts it, or GDS would move it
    index = np.indices((columns, rows)).reshape(2, -1).T
    expected = _nm(instance.xy, f"{where} origin") + index[:, :1] * step_column + index[:, 1:] * step_row
    placed = np.array([np.asarray(element.xy, dtype=float) for element in instance.elements.flat])
    if placed.shape != expected.shape or not np.array_equal(placed, expected):
        raise ValueError(f"{where}: elements are not on the lattice of its pitch and transform, "
                         "so it cannot be written as one GDS array reference")
    return columns, rows, step_column, step_row


def _content(cell):
    """the drawn content of a cell in nm, in an order that does not depend on how it was built"""

    def point(xy):
        return tuple(int(v) for v in np.round(np.asarray(xy) / NM))

    items = [("polygon", p.layer, p.datatype, tuple(point(xy) for xy in p.points)) for p in cell.polygons]
    items += [("label", label.text, label.layer, label.texttype, point(label.origin)) for label in cell.labels]
    for reference in cell.references:
        repetition = reference.repetition
        lattice = (1, 1, (0, 0), (0, 0))
        if repetition.size > 1:
            lattice = (repetition.columns, repetition.rows, point(repetition.v1), point(repetition.v2))
        items.append(("reference", reference.cell.name, point(reference.origin),
                      round(math.degrees(reference.rotation)) % 360, reference.x_reflection, lattice))
    return sorted(items, key=repr)


class Writer:
    def __init__(self, libname="kaot"):
        self.library = gdstk.Library(libname, unit=UNIT, precision=PRECISION)
        self.cells = {}

    def _register(self, cell):
        # a cell name stands for one drawing, because both the GDS and the netlists reuse cells by name
        content = _content(cell)
        known = self.cells.get(cell.name)
        if known is None:
            self.cells[cell.name] = (cell, content)
            self.library.add(cell)
            return cell
        if known[1] != content:
            raise ValueError(f"cell name {cell.name} is given to two different drawings")
        return known[0]

    def _reference(self, instance):
        columns, rows, step_column, step_row = _lattice(instance)
        if not instance.native_elements:
            raise ValueError(f"instance {instance.name} of {instance.cellname} has no drawing")
        cell = gdstk.Cell(check_name(instance.cellname))
        self._fill(cell, instance.native_elements.values())
        child = self._register(cell)

        rotation, reflect = TRANSFORMS[instance.transform]
        origin = _nm(instance.xy, f"instance {instance.name} origin") * NM
        reference = gdstk.Reference(child, origin, rotation=math.radians(rotation), x_reflection=reflect)
        if columns * rows > 1:
            reference.repetition = gdstk.Repetition(columns, rows, v1=step_column * NM, v2=step_row * NM)
        return reference

    def _fill(self, cell, objects):
        for obj in objects:
            if isinstance(obj, VirtualInstance):
                cell.add(self._reference(obj))
            elif isinstance(obj, Instance):
                raise TypeError(f"instance {obj.name} of {obj.libname}/{obj.cellname} has no drawing to write")
            elif isinstance(obj, Pin):
                _label(cell, obj)
            elif isinstance(obj, Rect):
                layer, datatype = gds(obj.layer)
                low, high = _box(obj)
                cell.add(gdstk.rectangle(low, high, layer=layer, datatype=datatype))
            elif isinstance(obj, Text):
                layer, datatype = gds(obj.layer)
                origin = _nm(obj.xy, f"text {obj.text!r}") * NM
                cell.add(gdstk.Label(obj.text, origin, layer=layer, texttype=datatype))
            elif isinstance(obj, (list, tuple)):
                self._fill(cell, obj)
            else:
                raise TypeError(f"cannot write {type(obj).__name__} to GDS")

    def add_design(self, design):
        """add a laygo2 Design as a top cell named after it"""
        cell = gdstk.Cell(check_name(design.cellname))
        self._fill(cell, [obj for _, obj in design.items()])
        return self._register(cell)

    def write(self, path):
        return replace_atomically(path, self.library.write_gds)


def export(design, path):
    """write one design and everything it instantiates to a GDS file"""
    # a failed export also removes an older GDS at the path, so no later step reads a stale layout
    path = Path(path)
    try:
        writer = Writer()
        writer.add_design(design)
        return writer.write(path)
    except BaseException:
        path.unlink(missing_ok=True)
        raise
