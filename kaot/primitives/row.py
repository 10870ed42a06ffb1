"""One row of gate fingers on a shared diffusion, the drawing behind mos_ and ccm_."""

from dataclasses import dataclass, field

import numpy as np
from laygo2.object.physical import Pin, Rect

from kaot.tech import rules as r
from kaot.tech.grids import TRACK
from kaot.tech.rules import require, snap

DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")

# kit model limits of the thick-oxide devices
MODEL_W_MIN = 420
MODEL_W_MAX = 100000
MODEL_L_MAX = 20000

MET1_COLUMN = r.VIA_SIZE.nm + 2 * r.MET1_VIA_ENCLOSE.nm
MET2_BAR = 300
BAR_CLEARANCE = 300
EDGE_N = snap(r.HVNTM_ENCLOSE_NDIFF.nm, up=True) + 15
EDGE_P = snap(r.NWELL_ENCLOSE_MV_PDIFF.nm, up=True) + 5


@dataclass
class Row:
    """A finger row: columns[i] is the net of source/drain column i, gates[j] the net of finger j."""

    device: str
    w: int
    l: int
    columns: list
    gates: list
    up: tuple = ()
    order: list = field(default_factory=list)


def check_device(device, w, l, fingers):
    """Refuse parameters that the kit or the rules do not allow, naming the parameter."""
    if device not in DEVICES:
        raise r.RuleError(f"device: {device!r} is not one of {', '.join(DEVICES)}")
    if not isinstance(fingers, (int, np.integer)) or fingers < 1:
        raise r.RuleError(f"fingers: {fingers!r} must be a whole number of at least 1")
    require(l >= r.GATE_LENGTH_MV.nm, "l", r.GATE_LENGTH_MV, f"l = {l} nm")
    require(w >= r.DIFF_WIDTH_MV.nm, "w", r.DIFF_WIDTH_MV, f"w = {w} nm")
    if w < MODEL_W_MIN or w > MODEL_W_MAX:
        raise r.RuleError(f"w: {w} nm per finger is outside the kit model range {MODEL_W_MIN} to {MODEL_W_MAX} nm")
    if l > MODEL_L_MAX:
        raise r.RuleError(f"l: {l} nm is above the kit model range of {MODEL_L_MAX} nm")
    if w % r.GRID.nm or l % r.GRID.nm:
        raise r.RuleError(f"w, l: {w} and {l} nm must lie on the {r.GRID.nm} nm grid ({r.GRID.name})")


def finger_pitch(l):
    """Column pitch: a contact between two gates, rounded up to whole routing tracks."""
    # one grid step spare, because a gate of odd length sits half a step off centre
    least = l + r.LICON_SIZE.nm + 2 * r.LICON_GATE_SPACE.nm + r.GRID.nm
    least = max(least, l + r.POLY_SPACE.nm + 2 * r.LICON_POLY_ENCLOSE.nm)
    least = max(least, l + r.LICON_SIZE.nm + 2 * r.LICON_DIFF_ENCLOSE.nm)
    least = max(least, l + r.DIFF_EXTEND_GATE.nm)
    return -(-least // TRACK) * TRACK


def _rect(elements, key, x0, y0, x1, y1, layer, netname=None):
    elements[key] = Rect(xy=[[int(x0), int(y0)], [int(x1), int(y1)]], layer=[layer, "drawing"], netname=netname)


def cut_centres(low, high, size, space, margin):
    """Centres of as many cuts as fit between low and high with the given end margin."""
    room = high - low - 2 * margin
    count = max(1, (room + space) // (size + space))
    span = count * size + (count - 1) * space
    start = low + (high - low - span) // 2
    return [snap(start + k * (size + space) + size / 2, up=False) for k in range(count)]


def runs(nets):
    """Maximal runs of equal neighbours, as (net, first, last) index triples."""
    found = []
    for index, net in enumerate(nets):
        if found and found[-1][0] == net and found[-1][2] == index - 1:
            found[-1] = (net, found[-1][1], index)
        else:
            found.append((net, index, index))
    return found


def draw(row):
    """Draw the row. Returns (elements, pins, size) in nm with the origin at the lower left."""
    nf = len(row.gates)
    if len(row.columns) != nf + 1:
        raise r.RuleError(f"columns: {len(row.columns)} columns given for {nf} fingers")
    check_device(row.device, row.w, row.l, nf)
    is_n = row.device.startswith("nfet")
    pitch = finger_pitch(row.l)
    edge = EDGE_N if is_n else EDGE_P

    nets = list(dict.fromkeys(list(row.order) + list(row.columns) + list(row.gates)))
    up_nets = [net for net in nets if net in row.up]
    down_nets = [net for net in nets if net not in row.up]

    # vertical stack
    half = TRACK // 2
    bar_y = {}
    for k, net in enumerate(down_nets):
        bar_y[net] = half + (len(down_nets) - 1 - k) * TRACK
    lowest_diff = edge + r.POLY_EXTEND_GATE.nm
    y_d0 = snap(lowest_diff)
    if down_nets:
        y_d0 = max(y_d0, snap(half + (len(down_nets) - 1) * TRACK + BAR_CLEARANCE))
    y_d1 = y_d0 + row.w
    y_pc = y_d1 + _gate_contact_rise()
    first_up = -(-(y_pc + BAR_CLEARANCE - half) // TRACK) * TRACK + half
    for k, net in enumerate(up_nets):
        bar_y[net] = first_up + k * TRACK
    top = (bar_y[up_nets[-1]] + half) if up_nets else (y_pc + r.LICON_SIZE.nm // 2 + edge)
    top = -(-top // TRACK) * TRACK

    # horizontal stack
    x0 = half
    while x0 - (pitch - row.l) // 2 < edge:
        x0 += TRACK
    column_x = [x0 + i * pitch for i in range(nf + 1)]
    gate_x = [x0 + pitch // 2 + j * pitch for j in range(nf)]
    diff_x0 = snap(column_x[0] - (pitch - row.l) / 2, up=False)
    diff_x1 = snap(column_x[-1] + (pitch - row.l) / 2)
    gate_x0 = [snap(x - row.l / 2, up=False) for x in gate_x]
    width = -(-(diff_x1 + edge) // TRACK) * TRACK

    el = {}
    _rect(el, "diff", diff_x0, y_d0, diff_x1, y_d1, "diff")
    implant = r.IMPLANT_ENCLOSE_DIFF.nm
    _rect(el, "sdm", diff_x0 - implant, y_d0 - implant, diff_x1 + implant, y_d1 + implant, "nsdm" if is_n else "psdm")
    if is_n:
        grow = r.HVNTM_ENCLOSE_NDIFF.nm
        extra = max(0, (r.HVNTM_WIDTH.nm - (row.w + 2 * grow) + 1) // 2)
        extra = snap(extra)
        _rect(el, "hvntm", diff_x0 - grow, y_d0 - grow - extra, diff_x1 + grow, y_d1 + grow + extra, "hvntm")
    else:
        grow = r.NWELL_ENCLOSE_MV_PDIFF.nm
        _rect(el, "nwell", diff_x0 - grow, y_d0 - grow, diff_x1 + grow, y_d1 + grow, "nwell")
    _rect(el, "hvi", 0, 0, width, top, "hvi")
    _rect(el, "boundary", 0, 0, width, top, "prbndry")

    # gates, poly bars, poly contacts and the li1 gate straps
    pc = r.LICON_SIZE.nm // 2
    bar = pc + r.LICON_POLY_ENCLOSE.nm
    for j, (x, left) in enumerate(zip(gate_x, gate_x0)):
        _rect(el, f"gate{j}", left, y_d0 - r.POLY_EXTEND_GATE.nm, left + row.l, y_pc + bar, "poly")
        _rect(el, f"pc{j}", x - pc, y_pc - pc, x + pc, y_pc + pc, "licon1")
    for k, (net, first, last) in enumerate(runs(row.gates)):
        _rect(el, f"polybar{k}", gate_x0[first], y_pc - bar, gate_x0[last] + row.l, y_pc + bar, "poly")
        reach = pc + r.LI_LICON_ENCLOSE_END.nm
        _rect(el, f"gateli{k}", gate_x[first] - reach, y_pc - pc, gate_x[last] + reach, y_pc + pc, "li1", net)
    npc = pc + r.NPC_LICON_ENCLOSE.nm
    _rect(el, "npc", gate_x[0] - npc, y_pc - npc, gate_x[-1] + npc, y_pc + npc, "npc")

    # source and drain contacts
    licon_low = y_d0 + r.LICON_DIFF_ENCLOSE_END.nm
    licon_high = y_d1 - r.LICON_DIFF_ENCLOSE_END.nm
    licon_y = cut_centres(licon_low, licon_high, r.LICON_SIZE.nm, r.LICON_SPACE.nm, 0)
    li_y0 = licon_y[0] - pc - r.LI_LICON_ENCLOSE_END.nm
    li_y1 = licon_y[-1] + pc + r.LI_LICON_ENCLOSE_END.nm
    mcon_y = cut_centres(li_y0, li_y1, r.MCON_SIZE.nm, r.MCON_SPACE.nm, 0)
    cover = pc + r.MET1_MCON_ENCLOSE_END.nm
    for i, (x, net) in enumerate(zip(column_x, row.columns)):
        for k, y in enumerate(licon_y):
            _rect(el, f"licon{i}_{k}", x - pc, y - pc, x + pc, y + pc, "licon1")
        _rect(el, f"sdli{i}", x - pc, li_y0, x + pc, li_y1, "li1", net)
        for k, y in enumerate(mcon_y):
            _rect(el, f"sdmcon{i}_{k}", x - pc, y - pc, x + pc, y + pc, "mcon")
        _column(el, f"sd{i}", x, mcon_y[0] - cover, mcon_y[-1] + cover, bar_y[net], net)

    # gate columns up or down to their bars
    for j, (x, net) in enumerate(zip(gate_x, row.gates)):
        _rect(el, f"gmcon{j}", x - pc, y_pc - pc, x + pc, y_pc + pc, "mcon")
        _column(el, f"g{j}", x, y_pc - cover, y_pc + cover, bar_y[net], net)

    # met2 bars, one a net
    pins = {}
    reach = r.VIA_SIZE.nm // 2 + r.MET2_VIA_ENCLOSE_END.nm
    for net in nets:
        xs = [x for x, n in zip(column_x, row.columns) if n == net] + [x for x, n in zip(gate_x, row.gates) if n == net]
        y = bar_y[net]
        xy = [[min(xs) - reach, y - MET2_BAR // 2], [max(xs) + reach, y + MET2_BAR // 2]]
        _rect(el, f"bar_{net}", *xy[0], *xy[1], "met2", net)
        pins[net] = Pin(xy=xy, layer=["met2", "pin"], netname=net)
        for k, x in enumerate(xs):
            v = r.VIA_SIZE.nm // 2
            _rect(el, f"via_{net}_{k}", x - v, y - v, x + v, y + v, "via")
    return el, pins, (width, top)


def _gate_contact_rise():
    """Height of the poly contact centre above the diffusion, from the rules that meet there."""
    licon_top_in_diff = -r.LICON_DIFF_ENCLOSE_END.nm
    bottom = max(
        r.POLY_LICON_DIFF_SPACE.nm,
        r.POLY_DIFF_SPACE.nm + r.LICON_POLY_ENCLOSE.nm,
        licon_top_in_diff + r.NPC_DIFF_LICON_SPACE.nm + r.NPC_LICON_ENCLOSE.nm,
        licon_top_in_diff + r.LI_LICON_ENCLOSE_END.nm + r.LI_SPACE.nm,
    )
    return snap(bottom) + r.LICON_SIZE.nm // 2


def _column(el, key, x, y_low, y_high, bar, net):
    """A met1 column from a contact stack to a met2 bar, with room for the via."""
    end = r.VIA_SIZE.nm // 2 + r.MET1_VIA_ENCLOSE_END.nm
    y0 = min(y_low, bar - end)
    y1 = max(y_high, bar + end)
    half = MET1_COLUMN // 2
    _rect(el, key, x - half, y0, x + half, y1, "met1", net)
