import copy
import hashlib
import re

import numpy as np
from laygo2.object.physical import VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from kaot.tech.rules import RuleError

# the classic GDSII limit on structure names, which every reader accepts
NAME_LIMIT = 32
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
WORD = re.compile(r"[A-Za-z0-9]+")

# one code a device, so that a cell name stays short
DEVICE_CODES = {"nfet_g5v0d10v5": "n", "pfet_g5v0d10v5": "p"}


class Primitive:
    """a drawn cell: subclasses set cellname and ports and define draw() and devices()"""

    cellname = ""
    ports = ()

    def draw(self):
        raise NotImplementedError

    def devices(self):
        raise NotImplementedError

    def _drawing(self):
        if not hasattr(self, "_cache"):
            self._cache = self.draw()
        return self._cache

    @property
    def size(self):
        return np.array(self._drawing()[2])

    def template(self):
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
        lines = [f".subckt {self.cellname} {' '.join(self.ports)}"]
        lines += self.devices()
        lines.append(f".ends {self.cellname}")
        return "\n".join(lines) + "\n"


def um(nm):
    """a length in nm written in um for spice, without trailing zeros"""
    return f"{nm / 1000:.4f}".rstrip("0").rstrip(".")


def device_line(name, nodes, device, w, l, fingers):
    """one kit device with its fingers as both mult and m

    The kit's models scale their mismatch with mult, and ngspice and LVS multiply by m,
    so the kit's own symbols write both.
    """
    return f"{name} {nodes} sky130_fd_pr__{device} W={um(w)} L={um(l)} mult={fingers} m={fingers}"


def dimension(nm):
    """a length in nm as a name token in um, with p for the point (2500 gives 2p5)"""
    return um(nm).replace(".", "p")


def device_code(device):
    if device not in DEVICE_CODES:
        raise ValueError(f"device: {device!r} has no cell-name code")
    return DEVICE_CODES[device]


def cell_name(prefix, *parts, hashed=False):
    """the cell name from a prefix and every parameter that changes the drawing or the ports

    hashed asks for the hashed form, which a caller needs where two parameter sets could
    give names that differ only in case, because SPICE and netgen fold case.
    """
    parts = [str(part) for part in parts]
    name = "_".join([prefix] + parts)
    if not hashed and all(WORD.fullmatch(part) for part in parts) and len(name) <= NAME_LIMIT:
        return check_name(name)

    # parts with other characters could join to the same name, and a long name is cut by some
    # readers, so the name keeps a readable head and ends in "__" and a hash of every part
    digest = hashlib.sha1(repr((prefix, *parts)).encode()).hexdigest()[:8]
    words = re.sub(r"[^A-Za-z0-9_]", "", name).split("_")
    head = prefix
    for word in words[1:]:
        if len(f"{head}_{word}__{digest}") > NAME_LIMIT:
            break
        head = f"{head}_{word}" if word else head
    return check_name(f"{head}__{digest}")


def check_name(name):
    """refuse a cell name that GDS, Magic or SPICE could not carry unchanged"""
    if not isinstance(name, str) or not NAME.fullmatch(name) or len(name) > NAME_LIMIT:
        raise ValueError(f"cell name {name!r} must be 1 to {NAME_LIMIT} letters, digits and underscores, "
                         "starting with a letter")
    return name


def named_part(part, make):
    """make a primitive of a cell's part; its refusal names the bare parameter, so the message gains the part"""
    try:
        return make()
    except RuleError as error:
        raise RuleError(f"{part}.{error}") from None


def cell_netlist(name, ports, instances, parts):
    """a cell's subcircuit from (instance, part, nodes) rows, after one subcircuit of each distinct primitive"""
    body = [f".subckt {name} {' '.join(ports)}"]
    body += [f"{instance} {' '.join(nodes)} {parts[part].cellname}" for instance, part, nodes in instances]
    body.append(f".ends {name}")
    primitives = {}
    for primitive in parts.values():
        primitives.setdefault(primitive.cellname, primitive.spice())
    return "".join(primitives.values()) + "\n".join(body) + "\n"
