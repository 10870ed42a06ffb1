import argparse
import json
import math
import sys
import time
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from kaot.files import replace_atomically
from kaot.tech.layers import DRAWING
from kaot.tech.rules import GRID

PREFIXES = ("ccm_", "bin_", "xcp_", "ring_")
WRITER = "kaot.build"
SUFFIX = ".geometry.json"
RING_KINDS = ("psub", "nwell")
RING_LAYERS = ("tap", "li1", "met1")

# kaot draws nothing above met4 yet, but a drain traced through a GDS may rise higher
LAYERS = dict(DRAWING, via4=(71, 44), met5=(72, 20))
STACK = ("licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")
METALS = ("li1", "met1", "met2", "met3", "met4", "met5")
LABEL_DATATYPE = 5


class Unreadable(Exception):
    """a sidecar that the check cannot use"""


# sidecar, written by the layout build

def sidecar_path(gds):
    gds = Path(gds)
    return gds.with_name(gds.stem + SUFFIX)


def _placed(objects):
    for obj in objects:
        if isinstance(obj, (list, tuple)):
            yield from _placed(obj)
        elif hasattr(obj, "native_elements") and hasattr(obj, "cellname"):
            yield obj.cellname
            yield from _placed((obj.native_elements or {}).values())


def _primitives(root):
    """every object with an intent() held by root, searched through kaot objects and containers"""
    stack, seen = [root], set()
    while stack:
        obj = stack.pop()
        if id(obj) in seen:
            continue
        seen.add(id(obj))
        if isinstance(obj, dict):
            stack.extend(obj.values())
        elif isinstance(obj, (list, tuple, set)):
            stack.extend(obj)
        elif type(obj).__module__.startswith("kaot.") and hasattr(obj, "__dict__"):
            if callable(getattr(obj, "intent", None)) and getattr(obj, "cellname", None):
                yield obj
            stack.extend(value for key, value in vars(obj).items() if not key.startswith("_"))


def intents(cell, design):
    """intent of every ccm_, bin_, xcp_ and ring_ subcell placed in the design, from the primitives of the cell"""
    given = {}
    for primitive in _primitives(cell):
        given.setdefault(primitive.cellname, primitive.intent())
    entries = {}
    for name in sorted(set(_placed(obj for _, obj in design.items()))):
        if not name.startswith(PREFIXES):
            continue
        if name not in given:
            raise ValueError(f"{name} is placed in {design.cellname}, but no primitive of the cell gives its intent")
        entries[name] = given[name]
    return entries


def write_sidecar(gds, cellname, entries):
    """write CELL.geometry.json beside CELL.gds"""
    path = sidecar_path(gds)
    # one line a subcell, so that a diff of two builds shows which pattern changed
    rows = [f"  {json.dumps(name)}: {json.dumps(entry)}" for name, entry in entries.items()]
    text = "\n".join(["{", f' "written_by": {json.dumps(WRITER)},', f' "cell": {json.dumps(cellname)},',
                      ' "subcells": {', ",\n".join(rows), " }", "}", ""])

    return replace_atomically(path, lambda partial: Path(partial).write_text(text))


# sidecar, read by the check

def _entry_problem(name, entry):
    if not isinstance(entry, dict):
        return "entry is not an object"
    primitive = entry.get("primitive")
    if not isinstance(primitive, str) or not name.startswith(f"{primitive}_"):
        return f"primitive {primitive!r} does not match the name"
    if primitive == "ring" and entry.get("kind") not in RING_KINDS:
        return f"kind {entry.get('kind')!r} is not one of {', '.join(RING_KINDS)}"
    if primitive == "ccm":
        source, rows = entry.get("source"), entry.get("rows")
        if not isinstance(source, str) or not source:
            return f"source {source!r} is not a net name"
        if not isinstance(rows, list) or not rows or not all(isinstance(row, list) and row for row in rows):
            return "rows is not a list of finger lists"
        for row in rows:
            if not all(net is None or (isinstance(net, str) and net and net != source) for net in row):
                return f"a row holds {row!r}, not drain names and nulls"
    return None


def read_sidecar(path, cellname):
    """subcell entries of the sidecar, or Unreadable saying why the check cannot use it"""
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"no sidecar at {path}")
    try:
        text = path.read_bytes().decode()
        data = json.loads(text) if text.strip() else None
    except ValueError as error:
        raise Unreadable(f"sidecar {path} is unreadable: {error}") from None
    if not data:
        raise Unreadable(f"sidecar {path} is empty")
    if not isinstance(data, dict) or data.get("written_by") != WRITER:
        raise Unreadable(f"sidecar {path} does not say that {WRITER} wrote it")
    if data.get("cell") != cellname:
        raise Unreadable(f"sidecar {path} is for cell {data.get('cell')!r}, not {cellname}")
    subcells = data.get("subcells")
    if not isinstance(subcells, dict):
        raise Unreadable(f"sidecar {path} has no subcells object")
    if not subcells:
        raise Unreadable(f"sidecar {path} is empty: it lists no subcells")
    for name, entry in subcells.items():
        problem = _entry_problem(name, entry)
        if problem:
            raise Unreadable(f"sidecar {path}: {name}: {problem}")
    return subcells


# shapes

def _index(layout, name):
    return layout.find_layer(*LAYERS[name])


def _region(layout, cell, name, skip=()):
    """flat region of one drawing layer below cell, leaving out the cells in skip"""
    index = _index(layout, name)
    if index is None:
        return kdb.Region()
    shapes = cell.begin_shapes_rec(index)
    if skip:
        shapes.unselect_cells(list(skip))
    return kdb.Region(shapes)


def _devices(layout, cell, skip=()):
    return (_region(layout, cell, "diff", skip) & _region(layout, cell, "poly", skip)).merged()


def _count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def _um(nm):
    return f"{float(nm) / 1000:.4f}".rstrip("0").rstrip(".")


def _interior(polygon):
    """a point inside the polygon"""
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    points = list(polygon.decompose_trapezoids()[0].each_point())
    return kdb.Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))


# common-centroid order

class Finger:
    def __init__(self, box, scale):
        self.box = box
        self.x = Fraction(box.left + box.right, 2) * scale
        self.y = Fraction(box.bottom + box.top, 2) * scale
        self.net = None


def _rows(gates, scale):
    """fingers grouped into rows whose gates overlap in y, bottom row first, each left to right"""
    fingers = sorted((Finger(gate.bbox(), scale) for gate in gates), key=lambda f: (f.box.bottom, f.x))
    rows, top = [], None
    for finger in fingers:
        if top is None or finger.box.bottom >= top:
            rows.append([])
            top = finger.box.top
        rows[-1].append(finger)
        top = max(top, finger.box.top)
    return [sorted(row, key=lambda f: f.x) for row in rows]


def _label_nets(layout, cell, l2n, regions):
    """label names by net, and findings for labels that sit on no shape of their metal"""
    names, findings = {}, []
    for metal in METALS:
        index = layout.find_layer(LAYERS[metal][0], LABEL_DATATYPE)
        if index is None:
            continue
        for text in kdb.Texts(cell.begin_shapes_rec(index)).each():
            net = l2n.probe_net(regions[metal], text.position())
            if net is None:
                findings.append(f"label {text.string} sits on no {metal} shape")
                continue
            names.setdefault(net.cluster_id, set()).add(text.string)
    return names, findings


def _netlist(layout, cell):
    """connectivity from the source/drain diffusion up through every cut and metal"""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def make(name):
        index = _index(layout, name)
        return l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)

    sd = make("diff") - make("poly")
    l2n.register(sd, "sd")
    regions = {"sd": sd}
    below = sd
    l2n.connect(sd)
    for name in STACK:
        regions[name] = make(name)
        l2n.connect(regions[name])
        l2n.connect(below, regions[name])
        below = regions[name]
    l2n.extract_netlist()
    return l2n, regions


def check_mirror(layout, top, cell, entry):
    """findings for a ccm_ array against its sidecar entry"""
    if entry is None:
        return ["not checked, because the sidecar gives no source net for it"]
    source = entry["source"]

    # a flat copy, so every net and label lies in one circuit
    flat = kdb.Layout()
    flat.dbu = layout.dbu
    copy = flat.create_cell(cell.name)
    copy.copy_tree(cell)
    copy.flatten(True)

    gates = list(_devices(flat, copy).each())
    if not gates:
        return ["no fingers (poly over diffusion)"]
    l2n, regions = _netlist(flat, copy)
    names, findings = _label_nets(flat, copy, l2n, regions)
    labelled = set().union(*names.values()) if names else set()
    wanted = [source] + sorted({net for row in entry["rows"] for net in row if net} - {source})
    findings += [f"no label {net}" for net in wanted if net not in labelled]
    if findings:
        return findings

    # every finger takes the net of its side that is not the source
    scale = Fraction(str(flat.dbu)) * 1000
    rows = _rows(gates, scale)
    pieces = (_region(flat, copy, "diff") - _region(flat, copy, "poly")).merged()
    for r, row in enumerate(rows):
        for k, finger in enumerate(row):
            where = f"row {r} finger {k} at x = {_um(finger.x)} um"
            sides = sorted(pieces.interacting(kdb.Region(finger.box)).each(), key=lambda p: p.bbox().left)
            if len(sides) != 2:
                findings.append(f"{where} has {_count(len(sides), 'source/drain side')}, not 2")
                continue
            nets = []
            for side, piece in zip(("left", "right"), sides):
                net = l2n.probe_net(regions["sd"], _interior(piece))
                found = sorted(names.get(net.cluster_id, ())) if net is not None else []
                if not found:
                    findings.append(f"{where}: its {side} side reaches no label")
                elif len(found) > 1:
                    findings.append(f"{where}: its {side} side reaches labels {', '.join(found)}")
                nets.append(found[0] if len(found) == 1 else None)
            if None in nets:
                continue
            drains = [net for net in nets if net != source]
            if len(drains) == 2:
                findings.append(f"{where} has sides {nets[0]} and {nets[1]}, neither on the source net {source}")
                continue
            finger.net = drains[0] if drains else None
    if findings:
        return findings

    # rows end in dummies
    for r, row in enumerate(rows):
        if row[0].net:
            findings.append(f"row {r} begins with {row[0].net}, not a dummy")
        if row[-1].net:
            findings.append(f"row {r} ends with {row[-1].net}, not a dummy")

    # every device centred on the array
    fingers = [finger for row in rows for finger in row]
    centre_x = (min(f.x for f in fingers) + max(f.x for f in fingers)) / 2
    centre_y = (min(f.y for f in fingers) + max(f.y for f in fingers)) / 2
    grid = GRID.nm
    for net in sorted({f.net for f in fingers if f.net}):
        own = [f for f in fingers if f.net == net]
        dx = sum(f.x for f in own) / len(own) - centre_x
        dy = sum(f.y for f in own) / len(own) - centre_y
        if dx * dx + dy * dy >= grid * grid:
            findings.append(f"device {net} centroid {math.hypot(dx, dy):.4g} nm from the array centre")

    # each row mirror symmetric about the centre line
    for r, row in enumerate(rows):
        count = len(row)
        for k in range((count + 1) // 2):
            left, right = row[k], row[count - 1 - k]
            if left.net != right.net:
                findings.append(f"row {r}: finger {k} ({left.net or 'dummy'}) and finger {count - 1 - k} "
                                f"({right.net or 'dummy'}) are not mirror images")
            off = abs(left.x + right.x - 2 * centre_x)
            if off >= grid:
                findings.append(f"row {r}: finger {count - 1 - k} is {float(off):.4g} nm from the mirror position "
                                f"of finger {k}")

    # the traced pattern is the intended one
    traced = [[f.net for f in row] for row in rows]
    intended = entry["rows"]
    if len(traced) != len(intended):
        findings.append(f"{_count(len(traced), 'row')} traced, the sidecar gives {len(intended)}")
    for r, (got, want) in enumerate(zip(traced, intended)):
        if len(got) != len(want):
            findings.append(f"row {r} has {_count(len(got), 'finger')}, the sidecar gives {len(want)}")
            continue
        wrong = [k for k, (a, b) in enumerate(zip(got, want)) if a != b]
        if wrong:
            k = wrong[0]
            findings.append(f"row {r} differs from the sidecar at {_count(len(wrong), 'finger')}, "
                            f"first at finger {k} "
                            f"({got[k] or 'dummy'}, the sidecar gives {want[k] or 'dummy'})")
    return findings


# guard rings

def check_ring(layout, top, cell, entry):
    """findings for a ring_ subcell: one closed loop a layer, around every device of each cell that places it"""
    findings, holes = [], {}
    for name in RING_LAYERS:
        polygons = list(_region(layout, cell, name).merged().each())
        count = sum(polygon.holes() for polygon in polygons)
        if len(polygons) != 1 or count != 1:
            findings.append(f"{name} is not one closed loop: {_count(len(polygons), 'polygon')} "
                            f"with {_count(count, 'hole')}")
            continue
        holes[name] = kdb.Region(kdb.Polygon(list(polygons[0].each_point_hole(0))))

    # the tap's implant and well must be those of the kind that the sidecar gives
    if entry is not None:
        tap = _region(layout, cell, "tap").merged()
        implant, well = ("psdm", False) if entry["kind"] == "psub" else ("nsdm", True)
        if not (tap - _region(layout, cell, implant)).is_empty():
            findings.append(f"{entry['kind']} ring: its tap is not all under {implant}")
        nwell = _region(layout, cell, "nwell")
        if well and not (tap - nwell).is_empty():
            findings.append("nwell ring: its tap is not all inside nwell")
        if not well and not (tap & nwell).is_empty():
            findings.append("psub ring: its tap lies in nwell")

    scope = set(top.called_cells()) | {top.cell_index()}
    for parent_index in sorted(cell.each_parent_cell()):
        if parent_index not in scope:
            continue
        parent = layout.cell(parent_index)
        devices = _devices(layout, parent, skip=[cell.cell_index()])
        if devices.is_empty():
            findings.append(f"guards no device in {parent.name}")
            continue
        for instance in parent.each_inst():
            if instance.cell_index != cell.cell_index():
                continue
            for trans in instance.cell_inst.each_cplx_trans():
                for name, hole in holes.items():
                    outside = devices.not_inside(hole.transformed(trans))
                    if not outside.is_empty():
                        first = outside.bbox().center().to_dtype(layout.dbu)
                        findings.append(f"{_count(outside.count(), 'device')} of {parent.name} outside the "
                                        f"{name} hole, one near ({first.x:g}, {first.y:g}) um")
    return findings


CHECKS = {"ccm_": check_mirror, "ring_": check_ring}


def check_cell(folder, cellname):
    """findings for one built cell, and the subcells that were checked"""
    gds = Path(folder) / f"{cellname}.gds"
    if not gds.is_file():
        return [f"no GDS at {gds}"], []
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        return [f"cannot read {gds}: {error}"], []
    if not layout.has_cell(cellname):
        return [f"no top cell {cellname} in {gds}"], []
    top = layout.cell(cellname)
    found = {}
    for index in top.called_cells():
        name = layout.cell(index).name
        if name.startswith(PREFIXES):
            found[name] = layout.cell(index)

    # sidecar against the GDS, both ways
    findings = []
    try:
        entries = read_sidecar(sidecar_path(gds), cellname)
    except Unreadable as error:
        findings.append(str(error))
        entries = {}
    else:
        findings += [f"{name}: in the GDS but not in the sidecar" for name in sorted(set(found) - set(entries))]
        findings += [f"{name}: in the sidecar but not in the GDS" for name in sorted(set(entries) - set(found))]

    for name, cell in sorted(found.items()):
        prefix = next(prefix for prefix in PREFIXES if name.startswith(prefix))
        check = CHECKS.get(prefix)
        if check is None:
            findings.append(f"{name}: no check for prefix {prefix} yet")
            continue
        findings += [f"{name}: {line}" for line in check(layout, top, cell, entries.get(name))]
    return findings, sorted(found)


def _built_cells():
    # imported here, so the check of a GDS does not need the generators
    from kaot.build import CELLS
    return list(CELLS)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kaot.geometry",
                                     description="check common-centroid order and guard-ring closure in built GDS")
    parser.add_argument("folder", help="folder that holds CELL.gds and CELL.geometry.json")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every cell that kaot.build builds)")
    args = parser.parse_args(argv)
    cells = args.cells or _built_cells()
    if not cells:
        print("no cells to check")
        return 1

    status = 0
    for cellname in cells:
        start = time.perf_counter()
        try:
            findings, checked = check_cell(args.folder, cellname)
        except Exception as error:
            print(f"{cellname}: check failed: {type(error).__name__}: {error}")
            status = 2
            continue
        for line in findings:
            print(f"{cellname}: {line}")
        if findings:
            status = status or 1
        else:
            print(f"{cellname}: {len(checked)} subcells pass ({', '.join(checked)}) "
                  f"in {time.perf_counter() - start:.2f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
