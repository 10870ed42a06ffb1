"""Shared plumbing of the primitives: a laygo2 template and a SPICE subcircuit of one cell."""

import copy

import numpy as np
from laygo2.object.physical import VirtualInstance
from laygo2.object.template import UserDefinedTemplate


class Primitive:
    """A drawn cell: subclasses set cellname and ports and define draw() and devices()."""

    cellname = ""
    ports = ()

    def draw(self):
        raise NotImplementedError

    def devices(self):
        """SPICE device lines of the subcircuit body."""
        raise NotImplementedError

    def _drawing(self):
        if not hasattr(self, "_cache"):
            self._cache = self.draw()
        return self._cache

    @property
    def size(self):
        return np.array(self._drawing()[2])

    def template(self):
        """The laygo2 template whose instances are this cell."""

        def bbox(params=None):
            return np.array([[0, 0], self.size])

        def pins(params=None):
            return copy.deepcopy(dict(self._drawing()[1]))

        def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
            # the cell keeps its own labelled pins, and each instance gets copies that move with it
            elements, cell_pins, size = self._drawing()
            native = dict(elements)
            native.update({f"pin_{net}": pin for net, pin in cell_pins.items()})
            return VirtualInstance(name=name, libname="kaot", cellname=self.cellname, xy=np.array([0, 0]),
                                   native_elements=native, shape=shape, pitch=pitch, transform=transform,
                                   unit_size=np.array(size), pins=copy.deepcopy(dict(cell_pins)), params=params)

        return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=self.cellname)

    def spice(self):
        """The subcircuit, with the same ports and device sizes as the layout."""
        lines = [f".subckt {self.cellname} {' '.join(self.ports)}"]
        lines += self.devices()
        lines.append(f".ends {self.cellname}")
        return "\n".join(lines) + "\n"


def um(nm):
    """A length in nm written in um for SPICE, without trailing zeros."""
    return f"{nm / 1000:.4f}".rstrip("0").rstrip(".")
