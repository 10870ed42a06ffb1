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
SEGMENT_GAP = 1380

CELL = "kaot_case"
MIRROR = "ccm_case"
BINARY = "bin_case"
PAIR = "xcp_case"
RING = "ring_case"


def columns_of(units, unit_fingers=2, source="S"):
    """source/drain column nets of a row of units, as the mirror primitive draws them"""
    columns = [source]
    for unit in units:
        for finger in range(unit_fingers):
            columns.append((unit or source) if finger % 2 == 0 else source)
    return columns


UNITS = [None, "XA", "XB", "XB", "XA", None]
COLUMNS = columns_of(UNITS)


# bin_ units: a 1-D row of bits 0 to 2, and three rows of bits 0 to 3 with bit 0 in the middle
BINARY_UNITS = [None, "D2", "D1", "D2", "D0", "D2", "D1", "D2", None]
BINARY_OUTER = [None, "D3", "D2", "D1", "D2", "D3", None]
BINARY_MIDDLE = [None, "D3", "D3", "D0", "D3", "D3", None]
BINARY_ROWS = [BINARY_OUTER, BINARY_MIDDLE, BINARY_OUTER]

# xcp_ units, bottom row first: DA DB above DB DA
PAIR_UNITS = [[None, "DB", "DB", "DA", "DA", None], [None, "DA", "DA", "DB", "DB", None]]


def _box(cell, x0, y0, x1, y1, layer):
    number, datatype = DRAWING[layer]
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))


def _cut(cell, x, y, layer):
    _box(cell, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2, layer)


def segments_of(row):
    """a row as a list of diffusions, each a list of column nets"""
    return row if isinstance(row[0], list) else [row]


def pattern_of(row, sources=("S",)):
    """drain of every finger, None where both sides are on a source"""
    fingers = []
    for columns in segments_of(row):
        for left, right in zip(columns, columns[1:]):
            drains = [net for net in (left, right) if net not in sources]
            fingers.append(drains[0] if drains else None)
    return fingers


def array_cell(rows, sources=("S",), shifts=None, row_shifts=None, omit_labels=(), opens=(), shorts=None,
               name=MIRROR):
    """rows of fingers, bottom row first, each a list of column nets or a list of such lists (one a diffusion)

    Each row has met2 bars, the first source below it and G, the drains and any other source
    above. The rows' bars of a net are joined by a met3 strap left of the array, and only the
    lowest bar of a net is labelled. shifts moves the gate of finger (row, j) by nm in x,
    row_shifts moves a whole row by nm in y, opens leaves the via off column (row, i), and
    shorts adds a via from column (row, i) to a second bar.
    """
    shifts, row_shifts, shorts = shifts or {}, row_shifts or {}, shorts or {}
    cell = gdstk.Cell(name)
    nets = list(dict.fromkeys(net for row in rows for columns in segments_of(row) for net in columns))
    others = [net for net in nets if net not in sources] + [net for net in sources[1:] if net in nets]
    bar_y = {sources[0]: SOURCE_BAR, "G": FIRST_BAR}
    bar_y.update({net: FIRST_BAR + (k + 1) * BAR_STEP for k, net in enumerate(others)})
    band = max(bar_y.values()) + 2 * BAR_STEP
    bars = {net: [] for net in bar_y}

    for r, row in enumerate(rows):
        base = r * band + row_shifts.get(r, 0)
        column_x, columns, gates = [], [], []
        x = 600
        for segment in segments_of(row):
            first = len(column_x)
            for net in segment:
                column_x.append(x)
                columns.append(net)
                x += PITCH
            x += SEGMENT_GAP

            # diffusion and gates
            _box(cell, column_x[first] - 300, base + DIFF[0], column_x[-1] + 300, base + DIFF[1], "diff")
            for i in range(first, len(column_x) - 1):
                net = "S" if columns[i] in sources and columns[i + 1] in sources else "G"
                gates.append(((column_x[i] + column_x[i + 1]) // 2 + shifts.get((r, len(gates)), 0), net))
        for x, net in gates:
            top = GATE_CONTACT_Y + 150 if net == "G" else DIFF[1] + 200
            _box(cell, x - GATE / 2, base + DIFF[0] - 200, x + GATE / 2, base + top, "poly")

        # contact stacks and met1 columns to the bars
        vias = {net: [] for net in bar_y}
        stacks = [(x, CONTACT_Y, net, i) for i, (x, net) in enumerate(zip(column_x, columns))]
        stacks += [(x, GATE_CONTACT_Y, "G", None) for x, net in gates if net == "G"]
        for x, y, net, column in stacks:
            _cut(cell, x, base + y, "licon1")
            _box(cell, x - 100, base + y - 300, x + 100, base + y + 300, "li1")
            _cut(cell, x, base + y, "mcon")
            extra = shorts.get((r, column))
            reach = [bar_y[net]] + ([bar_y[extra]] if extra else [])
            _box(cell, x - WIRE / 2, base + min(reach + [y]) - 200, x + WIRE / 2, base + max(reach + [y]) + 200,
                 "met1")
            if (r, column) not in opens:
                vias[net].append(x)
            if extra:
                vias[extra].append(x)
        for net, xs in vias.items():
            if xs:
                bars[net].append((base + bar_y[net], xs))

    # met2 bars, met3 straps and labels
    straps = len(rows) > 1
    for k, (net, found) in enumerate(bars.items()):
        if not found:
            continue
        strap_x = 600 - 800 - k * 400
        for y, xs in found:
            for x in xs:
                _cut(cell, x, y, "via")
            if straps:
                _cut(cell, strap_x, y, "via2")
            _box(cell, (strap_x - 150 if straps else min(xs) - 200), y - 100, max(xs) + 200, y + 100, "met2")
        if straps:
            _box(cell, strap_x - 150, found[0][0] - 150, strap_x + 150, found[-1][0] + 150, "met3")
        if net not in omit_labels:
            y, xs = found[0]
            layer, texttype = LABEL["met2"]
            cell.add(gdstk.Label(net, ((min(xs) + max(xs)) / 2000, y / 1000), layer=layer, texttype=texttype))
    return cell


def mirror_cell(columns=COLUMNS, shifts=None, omit_labels=(), opens=(), shorts=None, name=MIRROR):
    """one row of fingers between the given columns, with met2 bars S below and G and the drains above

    shifts moves gates by nm, opens leaves the via off a column, and shorts adds a via from a
    column to a second bar.
    """
    return array_cell([columns], shifts={(0, j): nm for j, nm in (shifts or {}).items()}, omit_labels=omit_labels,
                      opens={(0, i) for i in opens}, shorts={(0, i): net for i, net in (shorts or {}).items()},
                      name=name)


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


def draw_case(folder, columns=COLUMNS, intent=None, ring_gaps=(), outside=False, extra=None, sidecar=True,
              ring_kind="psub", ring_layers=("psdm",), array=None, **mirror):
    """CELL.gds with the mirror in a ring, and its sidecar unless sidecar is false; returns the GDS path

    intent replaces the finger pattern that the sidecar gives, array is a (cell, entry) pair
    that replaces the mirror, outside adds a device beyond the ring, and extra maps further
    subcells (such as bin_case) holding one small box each to their sidecar entries.
    """
    library = gdstk.Library("kaot", unit=1e-6, precision=1e-9)
    top = gdstk.Cell(CELL)
    if array is None:
        array = mirror_cell(columns, **mirror)
        entry = {"primitive": "ccm", "source": "S", "rows": [intent or pattern_of(columns)]}
    else:
        array, entry = array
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
    for name in extra or {}:
        cell = gdstk.Cell(name)
        _box(cell, 0, 0, 100, 100, "met1")
        top.add(gdstk.Reference(cell, (-1, -1)))
        library.add(cell)

    path = folder / f"{CELL}.gds"
    library.write_gds(path)
    if sidecar:
        entries = {array.name: entry, RING: {"primitive": "ring", "kind": ring_kind}}
        entries.update(extra or {})
        write_sidecar(path, CELL, entries)
    return path


def binary_array(units=(BINARY_UNITS,), centre="D0", intent=None, **drawing):
    """a bin_ cell of rows of two-finger units and its sidecar entry"""
    rows = [columns_of(row) for row in units]
    entry = {"primitive": "bin", "source": "S", "centre": centre, "rows": intent or [pattern_of(row) for row in rows]}
    return array_cell(rows, name=BINARY, **drawing), entry


def pair_rows(units, sources):
    """xcp_ rows from unit lists, on one diffusion a row for a common source, else on one diffusion a device"""
    if sources[0] == sources[1]:
        return [columns_of(row, source=sources[0]) for row in units]
    source_of = {"DA": sources[0], "DB": sources[1]}
    rows = []
    for row in units:
        half = len(row) // 2
        left, right = row[:half], row[half:]
        rows.append([columns_of(left, source=source_of[next(unit for unit in left if unit)]),
                     columns_of(right, source=source_of[next(unit for unit in right if unit)])])
    return rows


def pair_array(units=PAIR_UNITS, sources=("S", "S"), rows=None, intent=None, **drawing):
    """an xcp_ cell and its sidecar entry, with rows of column nets given directly or built from units"""
    rows = rows or pair_rows(units, sources)
    entry = {"primitive": "xcp", "drains": ["DA", "DB"], "sources": list(sources),
             "rows": intent or [pattern_of(row, sources) for row in rows]}
    return array_cell(rows, sources=tuple(dict.fromkeys(sources)), name=PAIR, **drawing), entry


def draw_plain_case(folder, sidecar=True):
    """CELL.gds holding only a mim_ subcell (plates on met3 and met4), and its sidecar listing no subcells"""
    library = gdstk.Library("kaot", unit=1e-6, precision=1e-9)
    top, unit = gdstk.Cell(CELL), gdstk.Cell("mim_case")
    _box(unit, 0, 0, 10000, 10000, "met3")
    _box(unit, 1000, 1000, 9000, 9000, "met4")
    for column in range(2):
        top.add(gdstk.Reference(unit, (column * 12, 0)))
    library.add(top, unit)
    path = folder / f"{CELL}.gds"
    library.write_gds(path)
    if sidecar:
        write_sidecar(path, CELL, {})
    return path
