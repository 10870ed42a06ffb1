from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from kaot.tech.layers import DRAWING, LABEL, PIN

NAMES = {**{value: f"{name} drawing" for name, value in DRAWING.items()},
         **{value: f"{name} pin" for name, value in PIN.items()},
         **{value: f"{name} label" for name, value in LABEL.items()}}
LABEL_DATATYPE = 5


def _um(value, dbu):
    return f"{float(value) * dbu:.4f}".rstrip("0").rstrip(".")


def _dbu(nm, dbu, what):
    value = Fraction(str(nm)) / (Fraction(str(dbu)) * 1000)
    if value.denominator != 1:
        raise ValueError(f"{what}: {float(nm):g} nm is not on the {dbu * 1000:g} nm database grid")
    return int(value)


def check_symmetry(gds, cellname, axis, partners, exempt=()):
    """findings for the mirror symmetry of a cell about the vertical line x = axis nm

    Every layer of the flattened cell must equal its own mirror image, apart from the exempt
    boxes (x0, y0, x1, y1 in nm) and their mirror images. Every label of the top cell must name a key of partners and
    have a label of its partner on the same layer exactly at its mirror position, and every
    key of partners must be labelled. A missing or unreadable GDS or cell is a finding.
    """
    gds = Path(gds)
    if not gds.is_file():
        return [f"no GDS at {gds}"]
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        return [f"cannot read {gds}: {error}"]
    if not layout.has_cell(cellname):
        return [f"no top cell {cellname} in {gds}"]
    dbu = layout.dbu
    try:
        twice = _dbu(2 * Fraction(str(axis)), dbu, "axis, doubled")
        boxes = [kdb.Box(*(_dbu(value, dbu, "exempt") for value in box)) for box in exempt]
    except ValueError as error:
        return [str(error)]
    mirror = kdb.Trans(kdb.Trans.M90, kdb.Vector(twice, 0))
    spared = kdb.Region(boxes)
    spared |= spared.transformed(mirror)

    findings = []
    top = layout.cell(cellname)

    # port labels of the top cell
    labels = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != LABEL_DATATYPE:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.add((shape.text_string, info.layer, shape.text_pos.x, shape.text_pos.y))
    for name, number, x, y in sorted(labels):
        where = f"label {name} at ({_um(x, dbu)}, {_um(y, dbu)}) um"
        if name not in partners:
            findings.append(f"{where} is not a port of the mirror pairs")
        elif (partners[name], number, twice - x, y) not in labels:
            findings.append(f"{where} has no label {partners[name]} at its mirror position "
                            f"({_um(twice - x, dbu)}, {_um(y, dbu)}) um")
    named = {name for name, *_ in labels}
    findings += [f"no label {name}" for name in partners if name not in named]

    # every layer against its mirror image, flattened
    flat = kdb.Layout()
    flat.dbu = dbu
    copy = flat.create_cell(cellname)
    copy.copy_tree(top)
    copy.flatten(True)
    for index in flat.layer_indexes():
        info = flat.get_info(index)
        region = kdb.Region(copy.shapes(index)).merged()
        if region.is_empty():
            continue
        off = (region ^ region.transformed(mirror)) - spared
        if not off.is_empty():
            name = NAMES.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")
            centre = off.bbox().center()
            findings.append(f"{name}: {off.area() * dbu * dbu:.6g} um2 off its mirror image, within the box "
                            f"centred at ({_um(centre.x, dbu)}, {_um(centre.y, dbu)}) um")
    return findings
