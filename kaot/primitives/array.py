from laygo2.object.physical import Pin, Rect

from kaot.primitives.row import draw
from kaot.tech import rules
from kaot.tech.grids import TRACK, WIDTH
from kaot.tech.rules import RuleError

# tracks between rows, and between the rows and the nearest side column
ROW_GAP = 1
SIDE_CLEARANCE = 1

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


def stack(rows, left=(), right=()):
    """rows drawn by row.draw(), bottom first, in one array with the bars of each net joined

    Every row must have the same width and the same finger positions. Each net in left or
    right gets a met3 column on that side, with a via2 onto the net's bar in every row that
    has one; the columns on the right mirror those on the left about the middle of the
    fingers. Returns (elements, pins, size) like row.draw(): each joined net has a pin on its
    column, and the bar of every net in every row is a pin named NET.rowN.
    """
    drawings = [draw(row) for row in rows]
    widths = {size[0] for _, _, size in drawings}
    centres = {finger_centre(drawing) for drawing in drawings}
    if len(widths) != 1 or len(centres) != 1:
        raise RuleError("rows: every row of an array needs the same width and finger positions")
    if set(left) & set(right):
        raise RuleError(f"left, right: nets {sorted(set(left) & set(right))} are given a column on both sides")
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

    elements, pins, bars = {}, {}, {}
    y = 0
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
            pins[f"{net}.row{r}"] = Pin(xy=moved, layer=list(pin.layer), netname=net)
            bars.setdefault(net, []).append(moved)
        y += height + ROW_GAP * TRACK
    height = y - ROW_GAP * TRACK

    # one well and one thick-oxide marker over the whole array, so rows never meet their spacing rules
    elements["hvi"] = Rect(xy=[[0, 0], [width, height]], layer=["hvi", "drawing"])
    elements["boundary"] = Rect(xy=[[0, 0], [width, height]], layer=["prbndry", "drawing"])
    if rows[0].device.startswith("pfet"):
        elements["nwell_array"] = Rect(xy=[[x0, 0], [x0 + row_w, height]], layer=["nwell", "drawing"])

    for net, x in list(left_x.items()) + list(right_x.items()):
        if net not in bars:
            raise RuleError(f"left, right: net {net} has no bar in any row")
        half = WIDTH["met2"] // 2
        ys = []
        for k, ((a, b), (c, d)) in enumerate(bars[net]):
            bar_y = (b + d) // 2
            ys.append(bar_y)
            reach = (min(a, x - MET2_PAD), max(c, x + MET2_PAD))
            elements[f"join_{net}_{k}"] = Rect(xy=[[reach[0], bar_y - half], [reach[1], bar_y + half]],
                                               layer=["met2", "drawing"], netname=net)
            elements[f"via2_{net}_{k}"] = Rect(xy=[[x - VIA2, bar_y - VIA2], [x + VIA2, bar_y + VIA2]],
                                               layer=["via2", "drawing"])
        # a column on one bar is only a via pad, so it runs on upwards far enough for m3.6
        low = min(ys) - MET3_END
        high = max(max(ys) + MET3_END, low + rules.snap(-(-rules.MET3_AREA.nm // WIDTH["met3"])))
        shift = max(0, high - height)
        low, high = low - shift, high - shift
        column = [[x - WIDTH["met3"] // 2, low], [x + WIDTH["met3"] // 2, high]]
        elements[f"column_{net}"] = Rect(xy=column, layer=["met3", "drawing"], netname=net)
        pins[net] = Pin(xy=column, layer=["met3", "pin"], netname=net)
    return elements, pins, (width, height)
