"""GDS writer for laygo2 designs, with gdstk, keeping every template instance as a subcell."""

from pathlib import Path

import gdstk
import numpy as np
from laygo2.object.physical import Pin, Rect, Text, VirtualInstance

from kaot.tech.layers import gds

UNIT = 1e-6
PRECISION = 1e-9
NM = 1e-3

TRANSFORMS = {"R0": (0.0, False), "MX": (0.0, True), "R180": (np.pi, False), "MY": (np.pi, True)}


def _box(rect):
    xy = np.sort(np.asarray(rect.xy), axis=0)
    grow = np.array([getattr(rect, "hextension", 0), getattr(rect, "vextension", 0)])
    return (xy[0] - grow) * NM, (xy[1] + grow) * NM


def _label(cell, pin):
    """A pin shape on the metal's pin datatype and its net name on the label datatype."""
    low, high = _box(pin)
    layer, datatype = gds([pin.layer[0], "pin"])
    cell.add(gdstk.rectangle(low, high, layer=layer, datatype=datatype))
    layer, datatype = gds([pin.layer[0], "label"])
    cell.add(gdstk.Label(pin.netname, (low + high) / 2, layer=layer, texttype=datatype))


class Writer:
    def __init__(self, libname="kaot"):
        self.library = gdstk.Library(libname, unit=UNIT, precision=PRECISION)
        self.cells = {}

    def _subcell(self, instance):
        name = instance.cellname
        if name in self.cells:
            return self.cells[name]
        cell = gdstk.Cell(name)
        self.cells[name] = cell
        self._fill(cell, instance.native_elements.values())
        self.library.add(cell)
        return cell

    def _fill(self, cell, objects):
        for obj in objects:
            if isinstance(obj, VirtualInstance):
                child = self._subcell(obj)
                rotation, reflect = TRANSFORMS[obj.transform]
                cell.add(gdstk.Reference(child, np.asarray(obj.xy) * NM, rotation=rotation, x_reflection=reflect))
            elif isinstance(obj, Pin):
                _label(cell, obj)
            elif isinstance(obj, Rect):
                layer, datatype = gds(obj.layer)
                low, high = _box(obj)
                cell.add(gdstk.rectangle(low, high, layer=layer, datatype=datatype))
            elif isinstance(obj, Text):
                layer, datatype = gds(obj.layer)
                cell.add(gdstk.Label(obj.text, np.asarray(obj.xy) * NM, layer=layer, texttype=datatype))
            elif isinstance(obj, (list, tuple)):
                self._fill(cell, obj)
            else:
                raise TypeError(f"cannot write {type(obj).__name__} to GDS")

    def add_design(self, design):
        """Add a laygo2 Design as a top cell named after it."""
        cell = gdstk.Cell(design.cellname)
        self._fill(cell, [obj for _, obj in design.items()])
        self.library.add(cell)
        return cell

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(path))
        return path


def export(design, path):
    """Write one design and everything it instantiates to a GDS file."""
    writer = Writer()
    writer.add_design(design)
    return writer.write(path)
