import gdstk

from kaot.geometry import write_sidecar
from kaot.tech.layers import DRAWING, LABEL

# a loose sketch of a finger row in nm, faithful in connectivity and finger position, not DRC clean
PITCH = 1380
GATE = 500
DIFF = (1000, 3000)
CONTACT_Y = 2000
GATE_CONTACT_Y = 3300
SOURCE_BAR = 400
FIRST_BAR = 3800
BAR_STEP = 500
CUT = 170
WIRE = 260
RING_BAND = 300
RING_CLEARANCE = 500
RING_GAP = 5

CELL = "kaot_case"
MIRROR = "ccm_case"
RING = "ring_case"


def columns_of(units, unit_fingers=2):
    """source/drain column nets of a row of units, as the mirror primitive draws them"""
    columns = ["S"]
    for unit in units:
        for finger in range(unit_fingers):
            columns.append((unit or "S") if finger % 2 == 0 else "S")
    return columns


def pattern_of(columns):
    """drain of every finger, None where both sides are on S"""
    fingers = []
    for left, right in zip(columns, columns[1:]):
        drains = [net for net in (left, right) if net != "S"]
        fingers.append(drains[0] if drains else None)
    return fingers


UNITS = [None, "XA", "XB", "XB", "XA", None]
COLUMNS = columns_of(UNITS)


def _box(cell, x0, y0, x1, y1, layer):
    number, datatype = DRAWING[layer]
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))


def _cut(cell, x, y, layer):
    _box(cell, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2, layer)


def mirror_cell(columns=COLUMNS, shifts=None, omit_labels=(), opens=(), shorts=None, name=MIRROR):
    """a row of fingers between the given columns, with met2 bars S below and G and the drains above

    shifts moves gates by nm, opens leaves the via off a column, and shorts adds a via from a
    column to a second bar.
    """
    shifts, shorts = shifts or {}, shorts or {}
    cell = gdstk.Cell(name)
    column_x = [600 + i * PITCH for i in range(len(columns))]
    gate_x = [600 + PITCH // 2 + j * PITCH + shifts.get(j, 0) for j in range(len(columns) - 1)]
    gate_nets = ["S" if left == right == "S" else "G" for left, right in zip(columns, columns[1:])]
    drains = [net for net in dict.fromkeys(columns) if net != "S"]
    bar_y = {"S": SOURCE_BAR, "G": FIRST_BAR}
    bar_y.update({net: FIRST_BAR + (k + 1) * BAR_STEP for k, net in enumerate(drains)})

    # diffusion and gates
    _box(cell, column_x[0] - 300, DIFF[0], column_x[-1] + 300, DIFF[1], "diff")
    for x, net in zip(gate_x, gate_nets):
        top = GATE_CONTACT_Y + 150 if net == "G" else DIFF[1] + 200
        _box(cell, x - GATE / 2, DIFF[0] - 200, x + GATE / 2, top, "poly")

    # contact stacks and met1 columns to the bars
    vias = {net: [] for net in bar_y}
    stacks = [(x, CONTACT_Y, net, k) for k, (x, net) in enumerate(zip(column_x, columns))]
    stacks += [(x, GATE_CONTACT_Y, "G", None) for x, net in zip(gate_x, gate_nets) if net == "G"]
    for x, y, net, column in stacks:
        _cut(cell, x, y, "licon1")
        _box(cell, x - 100, y - 300, x + 100, y + 300, "li1")
        _cut(cell, x, y, "mcon")
        reach = [bar_y[net]] + [bar_y[extra] for extra in [shorts.get(column)] if extra]
        _box(cell, x - WIRE / 2, min(reach + [y]) - 200, x + WIRE / 2, max(reach + [y]) + 200, "met1")
        if column not in opens:
            vias[net].append(x)
        for extra in [shorts.get(column)] if shorts.get(column) else []:
            vias[extra].append(x)

    # met2 bars with their labels
    for net, xs in vias.items():
        if not xs:
            continue
        y = bar_y[net]
        for x in xs:
            _cut(cell, x, y, "via")
        _box(cell, min(xs) - 200, y - 100, max(xs) + 200, y + 100, "met2")
        if net not in omit_labels:
            layer, texttype = LABEL["met2"]
            cell.add(gdstk.Label(net, ((min(xs) + max(xs)) / 2000, y / 1000), layer=layer, texttype=texttype))
    return cell


def ring_cell(width, height, gaps=(), name=RING, layers=("psdm",)):
    """tap, li1 and met1 loops around an inner box of width by height nm, each as four sides

    Every layer in gaps has its east side cut by a slot one grid step wide, and each of
    layers (an implant or nwell) is drawn as one box over the whole ring.
    """
    cell = gdstk.Cell(name)
    outer_w, outer_h = width + 2 * RING_BAND, height + 2 * RING_BAND
    for layer in layers:
        _box(cell, -RING_BAND, -RING_BAND, outer_w + RING_BAND, outer_h + RING_BAND, layer)
    for layer, inset, band in (("tap", 0, RING_BAND), ("li1", 50, 200), ("met1", 50, 200)):
        x0, y0, x1, y1 = inset, inset, outer_w - inset, outer_h - inset
        _box(cell, x0, y0, x1, y0 + band, layer)
        _box(cell, x0, y1 - band, x1, y1, layer)
        _box(cell, x0, y0, x0 + band, y1, layer)
        if layer in gaps:
            middle = outer_h // 2
            _box(cell, x1 - band, y0, x1, middle, layer)
            _box(cell, x1 - band, middle + RING_GAP, x1, y1, layer)
        else:
            _box(cell, x1 - band, y0, x1, y1, layer)
    return cell


def draw_case(folder, columns=COLUMNS, intent=None, ring_gaps=(), outside=False, extra=(), sidecar=True,
              ring_kind="psub", ring_layers=("psdm",), **mirror):
    """CELL.gds with the mirror in a ring, and its sidecar unless sidecar is false; returns the GDS path

    intent replaces the finger pattern that the sidecar gives, outside adds a device beyond
    the ring, and extra names further subcells (such as bin_case) holding one small box each.
    """
    library = gdstk.Library("kaot", unit=1e-6, precision=1e-9)
    top = gdstk.Cell(CELL)
    array = mirror_cell(columns, **mirror)
    (x0, y0), (x1, y1) = array.bounding_box()
    width = round((x1 - x0) * 1000) + 2 * RING_CLEARANCE
    height = round((y1 - y0) * 1000) + 2 * RING_CLEARANCE
    ring = ring_cell(width, height, gaps=ring_gaps, layers=ring_layers)
    offset = RING_BAND + RING_CLEARANCE
    top.add(gdstk.Reference(ring, (0, 0)))
    top.add(gdstk.Reference(array, (offset / 1000 - x0, offset / 1000 - y0)))
    library.add(top, array, ring)

    if outside:
        x = width + 2 * RING_BAND + 2000
        _box(top, x, 1000, x + 1000, 3000, "diff")
        _box(top, x + 250, 800, x + 750, 3200, "poly")
    for name in extra:
        cell = gdstk.Cell(name)
        _box(cell, 0, 0, 100, 100, "met1")
        top.add(gdstk.Reference(cell, (-1, -1)))
        library.add(cell)

    path = folder / f"{CELL}.gds"
    library.write_gds(path)
    if sidecar:
        entries = {
            MIRROR: {"primitive": "ccm", "source": "S", "rows": [intent or pattern_of(columns)]},
            RING: {"primitive": "ring", "kind": ring_kind},
        }
        entries.update({name: {"primitive": name.split("_")[0]} for name in extra})
        write_sidecar(path, CELL, entries)
    return path
