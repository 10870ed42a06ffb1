from laygo2.object.physical import Pin, Rect

from kaot.primitives.row import draw
from kaot.tech import rules
from kaot.tech.grids import TRACK, WIDTH
from kaot.tech.rules import RuleError

# tracks between rows, between the rows and the nearest side column, and between the rows and a crossing band
ROW_GAP = 1
SIDE_CLEARANCE = 1
BAND_GAP = 1

# side columns run on met3 at two tracks a pitch
COLUMN_PITCH = 2 * TRACK
VIA2 = rules.VIA2_SIZE.nm // 2
MET2_PAD = VIA2 + rules.MET2_VIA2_ENCLOSE_END.nm
MET3_END = VIA2 + rules.MET3_VIA2_ENCLOSE.nm

# layers that every row draws over its whole box, drawn once over the array instead
WHOLE = ("hvi", "boundary")


def _box(rect):
    return int(min(rect.xy[0][0], rect.xy[1][0])), int(min(rect.xy[0][1], rect.xy[1][1])), \
        int(max(rect.xy[0][0], rect.xy[1][0])), int(max(rect.xy[0][1], rect.xy[1][1]))


def finger_centre(row):
    """x of the middle of the row's finger slots, in the row's own frame, doubled to stay whole"""
    elements, _, _ = row
    gates = [key for key in elements if key.startswith("gate") and key[4:].isdigit()]
    boxes = [_box(elements[key]) for key in gates]
    return min(box[0] for box in boxes) + max(box[2] for box in boxes)


def stack(rows, left=(), right=(), above=(), below=(), symmetric=False):
    """rows drawn by row.draw(), bottom first, in one array with the bars of each net joined

    Every row must have the same width and the same finger positions. Each net in left or
    right gets a met3 column on that side, with a via2 onto the net's bar in every row that
    has one; the columns on the right mirror those on the left about the middle of the
    fingers. A net in both lists gets a column on each side. With symmetric, the box, the
    thick-oxide marker and the well are drawn symmetric about the middle of the fingers.

    A crossing ((P, P_right), (Q, Q_right)) joins P's left column to P_right's right column
    and Q's likewise. The two run on a pair of met2 tracks, P on the lower track on the left
    and on the upper one on the right and Q the other way round, so that the pair mirrors
    itself with P and Q exchanged everywhere but in the twist at the middle. There P steps up
    on met3 and Q passes over it on met4. The crossings in above lie above the rows, bottom
    first, and those in below under them, and every crossed column runs over all of them.

    Returns (elements, pins, size) like row.draw(): each joined net has a pin on its column
    (the right one of a net on both sides is keyed NET.right), and the bar of every net in
    every row is a pin named NET.rowN. Nets are bar keys of the rows, and shapes and pins
    carry the net names that the rows give them.
    """
    drawings = [draw(row) for row in rows]
    widths = {size[0] for _, _, size in drawings}
    centres = {finger_centre(drawing) for drawing in drawings}
    if len(widths) != 1 or len(centres) != 1:
        raise RuleError("rows: every row of an array needs the same width and finger positions")
    both = [net for net in left if net in right]
    crossings = list(below) + list(above)
    for (p, p_right), (q, q_right) in crossings:
        if any(net not in left or net in both for net in (p, q)) or \
                any(net not in right or net in both for net in (p_right, q_right)) or p == q:
            raise RuleError(f"above, below: (({p}, {p_right}), ({q}, {q_right})) must join two nets of left only "
                            "to nets of right only")
    crossed = {net for pair in crossings for piece in pair for net in piece}
    if symmetric and not (left and right):
        raise RuleError("symmetric: an array with columns on one side only cannot be symmetric")
    row_w = widths.pop()
    doubled_centre = centres.pop()

    # left columns outward from the rows, right columns at their mirror positions
    x0 = (len(left) + SIDE_CLEARANCE) * COLUMN_PITCH if left or right else 0
    left_x = {net: x0 - SIDE_CLEARANCE * TRACK - TRACK // 2 - k * COLUMN_PITCH for k, net in enumerate(left)}
    mirror = 2 * x0 + doubled_centre
    right_x = {net: mirror - (x0 - SIDE_CLEARANCE * TRACK - TRACK // 2 - k * COLUMN_PITCH)
               for k, net in enumerate(right)}
    if right and not left:
        right_x = {net: x0 + row_w + SIDE_CLEARANCE * TRACK + TRACK // 2 + k * COLUMN_PITCH
                   for k, net in enumerate(right)}
    far = max([x0 + row_w] + [x + TRACK + TRACK // 2 for x in right_x.values()])
    width = -(-far // TRACK) * TRACK
    if symmetric:
        # the right columns mirror the left ones, so the mirror line is as far from both edges
        width = max(mirror, width)

    # each crossing takes two tracks, with a spare track beside it for the met3 pads
    def band(count, base):
        return [(base + TRACK // 2 + 3 * k * TRACK, base + TRACK // 2 + (3 * k + 1) * TRACK) for k in range(count)]

    tracks = band(len(below), 0)
    elements, pins, bars, names = {}, {}, {}, {}
    y = (3 * len(below) + BAND_GAP) * TRACK if below else 0
    for r, (row_elements, row_pins, (_, height)) in enumerate(drawings):
        for key, rect in row_elements.items():
            if key in WHOLE:
                continue
            a, b, c, d = _box(rect)
            elements[f"r{r}_{key}"] = Rect(xy=[[a + x0, b + y], [c + x0, d + y]], layer=list(rect.layer),
                                           netname=rect.netname)
        for net, pin in row_pins.items():
            a, b, c, d = _box(pin)
            moved = [[a + x0, b + y], [c + x0, d + y]]
            pins[f"{net}.row{r}"] = Pin(xy=moved, layer=list(pin.layer), netname=pin.netname)
            bars.setdefault(net, []).append(moved)
            if names.setdefault(net, pin.netname) != pin.netname:
                raise RuleError(f"rows: key {net} stands for nets {names[net]} and {pin.netname} in different rows")
        y += height + ROW_GAP * TRACK
    height = y - ROW_GAP * TRACK
    tracks += band(len(above), height + BAND_GAP * TRACK)
    if above:
        height = tracks[-1][1] + TRACK // 2
    for pair in crossings:
        for a, b in pair:
            if names.get(a, a) != names.get(b, b):
                raise RuleError(f"above, below: ({a}, {b}) would join nets {names.get(a, a)} and {names.get(b, b)}")

    # one well and one thick-oxide marker over the whole array, so rows never meet their spacing rules
    elements["hvi"] = Rect(xy=[[0, 0], [width, height]], layer=["hvi", "drawing"])
    elements["boundary"] = Rect(xy=[[0, 0], [width, height]], layer=["prbndry", "drawing"])
    if rows[0].device.startswith("pfet"):
        well = (x0, x0 + row_w)
        if symmetric:
            reach = max(doubled_centre // 2, row_w - doubled_centre // 2)
            well = (x0 + doubled_centre // 2 - reach, x0 + doubled_centre // 2 + reach)
        elements["nwell_array"] = Rect(xy=[[well[0], 0], [well[1], height]], layer=["nwell", "drawing"])

    columns = [(net, x, net) for net, x in left_x.items()]
    columns += [(net, x, f"{net}.right" if net in left_x else net) for net, x in right_x.items()]
    for net, x, key in columns:
        if net not in bars:
            raise RuleError(f"left, right: net {net} has no bar in any row")
        half = WIDTH["met2"] // 2
        ys = []
        for k, ((a, b), (c, d)) in enumerate(bars[net]):
            bar_y = (b + d) // 2
            ys.append(bar_y)
            reach = (min(a, x - MET2_PAD), max(c, x + MET2_PAD))
            elements[f"join_{key}_{k}"] = Rect(xy=[[reach[0], bar_y - half], [reach[1], bar_y + half]],
                                               layer=["met2", "drawing"], netname=names[net])
            elements[f"via2_{key}_{k}"] = _cut("via2", x, bar_y)
        if net in crossed:
            ys += [y for pair in tracks for y in pair]
        # a column on one bar is only a via pad, so it runs on upwards far enough for m3.6
        low = min(ys) - MET3_END
        high = max(max(ys) + MET3_END, low + rules.snap(-(-rules.MET3_AREA.nm // WIDTH["met3"])))
        shift = max(0, high - height)
        low, high = low - shift, high - shift
        column = [[x - WIDTH["met3"] // 2, low], [x + WIDTH["met3"] // 2, high]]
        elements[f"column_{key}"] = Rect(xy=column, layer=["met3", "drawing"], netname=names[net])
        pins[key] = Pin(xy=column, layer=["met3", "pin"], netname=names[net])

    middle = mirror // 2
    for k, (((p, p_right), (q, q_right)), (low, high)) in enumerate(zip(crossings, tracks)):
        near, far = (high, low) if k < len(below) else (low, high)
        _crossing(elements, f"cross{k}", middle, near, far, (left_x[p], right_x[p_right], names[p]),
                  (left_x[q], right_x[q_right], names[q]))
    return elements, pins, (width, height)


def _cut(layer, x, y):
    size = {"via2": rules.VIA2_SIZE.nm, "via3": rules.VIA3_SIZE.nm}[layer] // 2
    return Rect(xy=[[x - size, y - size], [x + size, y + size]], layer=[layer, "drawing"])


def _crossing(elements, name, middle, near, far, first, second):
    """two nets across the middle on the tracks near and far from the rows

    first runs on the near track on the left and on the far one on the right, stepping over
    on met3 at the middle; second runs the other way round and passes over on met4 on the far
    track, so that the crossings below the rows are the vertical mirror image of those above.
    """
    half = WIDTH["met2"] // 2
    away = 1 if far > near else -1
    (p_left, p_right, p_net), (q_left, q_right, q_net) = first, second

    def wire(key, x_from, x_to, y, net):
        low_x, high_x = sorted((x_from, x_to))
        elements[key] = Rect(xy=[[low_x - MET2_PAD, y - half], [high_x + MET2_PAD, y + half]],
                             layer=["met2", "drawing"], netname=net)
        elements[key + "_via2_0"] = _cut("via2", x_from, y)
        elements[key + "_via2_1"] = _cut("via2", x_to, y)

    def riser(key, x, y0, y1, net):
        y0, y1 = sorted((y0, y1))
        elements[key] = Rect(xy=[[x - WIDTH["met3"] // 2, y0], [x + WIDTH["met3"] // 2, y1]],
                             layer=["met3", "drawing"], netname=net)

    # the first net steps over on met3 at the middle
    wire(f"{name}_p_left", p_left, middle, near, p_net)
    riser(f"{name}_p_riser", middle, near - away * MET3_END, far + away * MET3_END, p_net)
    wire(f"{name}_p_right", middle, p_right, far, p_net)

    # the second net leaves its track a column pitch before the middle and passes over on met4
    start, end = middle - COLUMN_PITCH, middle + COLUMN_PITCH
    wire(f"{name}_q_left", q_left, start, far, q_net)
    via3_end = rules.VIA3_SIZE.nm // 2 + rules.MET3_VIA3_ENCLOSE_END.nm
    stub = rules.snap(-(-rules.MET3_AREA.nm // WIDTH["met3"]))
    riser(f"{name}_q_stub", start, far + away * via3_end, far + away * (via3_end - stub), q_net)
    riser(f"{name}_q_riser", end, near - away * MET3_END, far + away * via3_end, q_net)
    pad = rules.VIA3_SIZE.nm // 2 + rules.MET4_VIA3_ENCLOSE.nm
    elements[f"{name}_q_bridge"] = Rect(xy=[[start - pad, far - pad], [end + pad, far + pad]],
                                        layer=["met4", "drawing"], netname=q_net)
    elements[f"{name}_q_via3_0"] = _cut("via3", start, far)
    elements[f"{name}_q_via3_1"] = _cut("via3", end, far)
    wire(f"{name}_q_right", end, q_right, near, q_net)
