from numbers import Integral

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Rect

from kaot.primitives.base import cell_name, named_part
from kaot.primitives.binary import Binary
from kaot.primitives.block import Block
from kaot.primitives.mos import Mos
from kaot.primitives.ring import INNER, Ring
from kaot.route import coordinate, first_track, horizontal_link, label, row_index, track_above
from kaot.sizes import load_sizes
from kaot.tech import grids, rules
from kaot.tech.grids import TRACK, WIDTH
from kaot.tech.rules import RuleError

NAME = "kaot_cp_trim"
BITS = 5
PORTS = ("VDD", "VSS", "VBP") + tuple(f"TRIM{k}" for k in reversed(range(BITS))) + ("OUT",)
OFFSET = "OFF"

PARTS = {
    "unit": ("w", "l", "unit_fingers", "rows", "dummies"),
    "switch": ("w", "l", "fingers"),
    "inverter_p": ("w", "l", "fingers"),
    "inverter_n": ("w", "l", "fingers"),
}

# clearances in tracks: ring to everything inside, between slices and beside the array, between the
# outlines of the rings (four tracks from tap to tap)
CLEARANCE = 1
SLICE_GAP = 1
RING_GAP = 2

VIA2 = rules.VIA2_SIZE.nm // 2
MET2_PAD = VIA2 + rules.MET2_VIA2_ENCLOSE_END.nm
MET3_END = VIA2 + rules.MET3_VIA2_ENCLOSE.nm


def _track(pin):
    """horizontal track index of a bar pin in the frame it is given in"""
    y = int(round((pin.xy[0][1] + pin.xy[1][1]) / 2))
    index, rest = divmod(y - TRACK // 2, TRACK)
    if rest:
        raise ValueError(f"pin {pin.netname} at y = {y} nm is not centred on a track")
    return index


def _tracks(size):
    return tuple(int(v) // TRACK for v in size)


class Trim:
    """the UP trim: a 5-bit binary-weighted pfet array on the UP mirror's gate, one series switch a bit

    Each bit's devices (bit k has 2**k units) source their current from VDD into the bit's
    drain, and a pfet switch passes it on to OUT. The offset units (device OFF) share the
    array and drain into VBP beside the source's reference diode, so that the untrimmed UP
    current is low by one LSB for each of them. An inverter drives each switch gate from its
    TRIM input, so that a high TRIM turns the switch on. The pfets share one nwell ring and
    the inverter nfets sit in a psub ring of their own, and each ring with its devices is a
    subcell, so that each ring guards the devices of its own cell.
    """

    name = NAME
    ports = PORTS
    sizes_key = "trim"
    checked_subcells = {"bin_": 1, "ring_": 2}

    def __init__(self, sizes=None):
        sizes = load_sizes()[self.sizes_key] if sizes is None else sizes
        missing = [part for part, keys in PARTS.items()
                   if not isinstance(sizes.get(part), dict) or not all(key in sizes[part] for key in keys)]
        if missing:
            needs = "; ".join(f"{part} {', '.join(keys)}" for part, keys in PARTS.items())
            raise RuleError(f"sizes: {self.name} needs {', '.join(missing)} ({needs})")
        offset = sizes.get("offset_units")
        if isinstance(offset, bool) or not isinstance(offset, Integral) or offset < 1:
            raise RuleError(f"offset_units: {offset!r} must be a whole number of at least 1 unit")
        self.sizes = sizes
        unit, switch = sizes["unit"], sizes["switch"]
        inverter_p, inverter_n = sizes["inverter_p"], sizes["inverter_n"]
        self.array = named_part("unit", lambda: Binary("pfet_g5v0d10v5", unit["w"], unit["l"], unit["unit_fingers"],
                                                  BITS, named=((OFFSET, offset),), rows=unit["rows"],
                                                  dummies=unit["dummies"]))
        self.switch = named_part("switch", lambda: Mos("pfet_g5v0d10v5", switch["w"], switch["l"], switch["fingers"]))
        self.inverter_p = named_part("inverter_p", lambda: Mos("pfet_g5v0d10v5", inverter_p["w"], inverter_p["l"],
                                                          inverter_p["fingers"]))
        self.inverter_n = named_part("inverter_n", lambda: Mos("nfet_g5v0d10v5", inverter_n["w"], inverter_n["l"],
                                                          inverter_n["fingers"]))
        self._plan()

    # netlist

    def spice(self):
        body = [f".subckt {self.name} {' '.join(self.ports)}"]
        bits = " ".join(f"BIT{k}" for k in range(BITS))
        body.append(f"XARRAY {bits} VBP VBP VDD VDD {self.array.cellname}")
        for k in range(BITS):
            body.append(f"XSW{k} OUT TRIMB{k} BIT{k} VDD {self.switch.cellname}")
            body.append(f"XINVP{k} TRIMB{k} TRIM{k} VDD VDD {self.inverter_p.cellname}")
            body.append(f"XINVN{k} TRIMB{k} TRIM{k} VSS VSS {self.inverter_n.cellname}")
        body.append(f".ends {self.name}")
        parts = {}
        for primitive in (self.array, self.switch, self.inverter_p, self.inverter_n):
            parts.setdefault(primitive.cellname, primitive.spice())
        return "".join(parts.values()) + "\n".join(body) + "\n"

    # placement, in tracks

    def _plan(self):
        array_w, array_h = _tracks(self.array.size)
        switch_w, switch_h = _tracks(self.switch.size)
        inverter_p_w, inverter_p_h = _tracks(self.inverter_p.size)
        inverter_n_w, inverter_n_h = _tracks(self.inverter_n.size)
        switch_pins = self.switch.template().pins()
        p_pins = self.inverter_p.template().pins()
        n_pins = self.inverter_n.template().pins()

        # the array, the switches beside its drain columns, the OUT column, the gate links and the inverters
        joins = grids.routing()["met3_met2"]
        self.array_xy = (INNER + CLEARANCE, INNER + CLEARANCE)
        self.switch_x = self.array_xy[0] + array_w + SLICE_GAP
        self.out_column = track_above(joins.vgrid, (self.switch_x + switch_w + 1) * TRACK)
        self.link_m = (coordinate(joins.vgrid, self.out_column) - TRACK // 2) // TRACK + 2
        self.inverter_p_x = self.link_m + 2

        # a switch's source bar runs left across the drain columns, so it keeps off the tracks
        # of every higher bit's joins, of the offset units' joins and of their link to VBP
        array_pins = self.array.template().pins()
        forbidden = {k: set() for k in range(BITS)}
        for key, pin in array_pins.items():
            net, _, row = key.partition(".row")
            if row and net.startswith("D") and net[1:].isdigit():
                for k in range(int(net[1:])):
                    forbidden[k].add(self.array_xy[1] + _track(pin))
            elif row and net == OFFSET:
                for k in range(BITS):
                    forbidden[k].add(self.array_xy[1] + _track(pin))
        self.offset_gate = _offset_gate(array_pins)
        for k in range(BITS):
            forbidden[k].add(self.array_xy[1] + _track(array_pins[self.offset_gate]))

        source_track = _track(switch_pins["S"])
        offset = _track(p_pins["D"]) - _track(n_pins["D"])
        slice_h = max(switch_h, inverter_p_h)
        self.slice_y, self.inverter_n_y = [], []
        y, n_floor = self.array_xy[1], None
        for k in range(BITS):
            while (y + source_track in forbidden[k]
                   or (n_floor is not None and y + offset < n_floor)):
                y += 1
            self.slice_y.append(y)
            self.inverter_n_y.append(y + offset)
            n_floor = y + offset + inverter_n_h + SLICE_GAP
            y += slice_h + SLICE_GAP

        inner_w = self.inverter_p_x + inverter_p_w + CLEARANCE - INNER
        inner_h = max(self.array_xy[1] + array_h, self.slice_y[-1] + slice_h) + CLEARANCE - INNER
        self.nwell_ring = Ring("nwell", inner_w * TRACK, inner_h * TRACK)
        nwell_w = inner_w + 2 * INNER

        low = min(self.inverter_n_y) - INNER - CLEARANCE
        high = max(y + inverter_n_h for y in self.inverter_n_y) + CLEARANCE + INNER
        self.psub_xy = (nwell_w + RING_GAP, low)
        self.psub_ring = Ring("psub", (inverter_n_w + 2 * CLEARANCE) * TRACK, (high - low - 2 * INNER) * TRACK)
        self.shift = max(0, -low)

    # layout

    def _block_name(self, kind):
        parts = [f"{part}{key}{self.sizes[part][key]}" for part in PARTS for key in PARTS[part]]
        return cell_name(f"{self.name}_{kind}", *parts, hashed=True)

    def _nwell_block(self):
        place = grids.placement()
        routing = grids.routing()
        bars, joins = routing["met1_met2"], routing["met3_met2"]
        design = Design(name="nwell", libname="kaot")

        ring = self.nwell_ring.template().generate(name="ring")
        design.place(ring, place, [0, 0])
        array = self.array.template().generate(name="array")
        design.place(array, place, list(self.array_xy))
        switches, inverters = [], []
        for k, y in enumerate(self.slice_y):
            switches.append(self.switch.template().generate(name=f"switch{k}"))
            design.place(switches[-1], place, [self.switch_x, y])
            inverters.append(self.inverter_p.template().generate(name=f"inverter{k}"))
            design.place(inverters[-1], place, [self.inverter_p_x, y])

        # array sources and bodies to the ring on the left
        ring_left, ring_right = self.nwell_ring.straps()
        for key, pin in array.pins.items():
            if key.startswith(("S.row", "B.row")):
                horizontal_link(design, bars, pin, ring_left)

        _column_link(design, array.pins[OFFSET], array.pins[self.offset_gate])

        for k, (switch, inverter) in enumerate(zip(switches, inverters)):
            _column_link(design, array.pins[f"D{k}"], switch.pins["S"])

            # switch drain to the OUT column, switch gate and inverter output joined between them
            horizontal_link(design, bars, switch.pins["D"], self.link_m - 2, via_end=False)
            horizontal_link(design, bars, switch.pins["G"], self.link_m, via_end=False)
            horizontal_link(design, bars, inverter.pins["D"], self.link_m, via_end=False)
            gate, output = row_index(bars, switch.pins["G"]), row_index(bars, inverter.pins["D"])
            if gate != output:
                design.route(grid=bars, mn=[[self.link_m, gate], [self.link_m, output]], via_tag=[True, True])

            # the switch's body bar runs on through the inverter's to the ring
            horizontal_link(design, bars, switch.pins["B"], ring_right)
            horizontal_link(design, bars, inverter.pins["S"], ring_right)

        rows = [row_index(joins, switch.pins["D"]) for switch in switches]
        design.route(grid=joins, mn=[[self.out_column, n] for n in rows], via_tag=[True] * len(rows))

        pins = {"VDD": ring.pins["B"], "VBP": array.pins["G"], "OUT": switches[0].pins["D"]}
        for k, inverter in enumerate(inverters):
            pins[f"TRIMB{k}"] = inverter.pins["D"]
            pins[f"TRIM{k}"] = inverter.pins["G"]
        return Block(self._block_name("nwell"), design, pins, np.array(self.nwell_ring.size))

    def _psub_block(self):
        place = grids.placement()
        bars = grids.routing()["met1_met2"]
        design = Design(name="psub", libname="kaot")
        ring = self.psub_ring.template().generate(name="ring")
        design.place(ring, place, [0, 0])
        ring_right = self.psub_ring.straps()[1]
        pins = {"VSS": ring.pins["B"]}
        for k, y in enumerate(self.inverter_n_y):
            inverter = self.inverter_n.template().generate(name=f"inverter{k}")
            design.place(inverter, place, [INNER + CLEARANCE, y - self.psub_xy[1]])
            horizontal_link(design, bars, inverter.pins["S"], ring_right)
            horizontal_link(design, bars, inverter.pins["B"], ring_right)
            pins[f"TRIMB{k}"] = inverter.pins["D"]
            pins[f"TRIM{k}"] = inverter.pins["G"]
        return Block(self._block_name("psub"), design, pins, np.array(self.psub_ring.size))

    def layout(self):
        place = grids.placement()
        bars = grids.routing()["met1_met2"]
        design = Design(name=self.name, libname="kaot")
        nwell = self._nwell_block().template().generate(name="pfets")
        design.place(nwell, place, [0, self.shift])
        psub = self._psub_block().template().generate(name="nfets")
        design.place(psub, place, [self.psub_xy[0], self.psub_xy[1] + self.shift])

        # one thick-oxide marker over both rings and the gap between them, so it fills the outline
        width = self.psub_xy[0] * TRACK + int(self.psub_ring.size[0])
        height = max(self.shift * TRACK + int(self.nwell_ring.size[1]),
                     (self.psub_xy[1] + self.shift) * TRACK + int(self.psub_ring.size[1]))
        _rect(design, "hvi", 0, 0, width, height)
        _rect(design, "prbndry", 0, 0, width, height)

        # inverter inputs and outputs straight across both rings
        for k in range(BITS):
            for net in (f"TRIMB{k}", f"TRIM{k}"):
                horizontal_link(design, bars, nwell.pins[net], first_track(bars, psub.pins[net]), via_end=False)

        label(design, "VDD", nwell.pins["VDD"])
        label(design, "VSS", psub.pins["VSS"])
        label(design, "VBP", nwell.pins["VBP"])
        label(design, "OUT", nwell.pins["OUT"])
        for k in range(BITS):
            label(design, f"TRIM{k}", psub.pins[f"TRIM{k}"])
        return design


def _rect(design, layer, x0, y0, x1, y1, net=None):
    design.append(Rect(xy=[[int(min(x0, x1)), int(min(y0, y1))], [int(max(x0, x1)), int(max(y0, y1))]],
                       layer=[layer, "drawing"], netname=net))


def _column_link(design, column, bar):
    """a met3 column of the array to a met2 bar on either side of it: a met2 run along the bar's track,
    a via2, and the column carried on to that track

    The array's right columns sit one grid step off the tracks for a unit length of an odd
    number of grid steps, so this link is drawn in nm and not on a routing grid.
    """
    (cx0, cy0), (cx1, cy1) = np.sort(np.asarray(column.xy), axis=0)
    (bx0, by0), (bx1, by1) = np.sort(np.asarray(bar.xy), axis=0)
    x = int((cx0 + cx1) // 2)
    y = int((by0 + by1) // 2)
    half2, half3 = WIDTH["met2"] // 2, WIDTH["met3"] // 2
    if bx0 > x:
        _rect(design, "met2", x - MET2_PAD, y - half2, bx0 + half2, y + half2, column.netname)
    else:
        _rect(design, "met2", bx1 - half2, y - half2, x + MET2_PAD, y + half2, column.netname)
    _rect(design, "via2", x - VIA2, y - VIA2, x + VIA2, y + VIA2)
    _rect(design, "met3", x - half3, min(cy0, y - MET3_END), x + half3, max(cy1, y + MET3_END), column.netname)


def _offset_gate(pins):
    """the gate bar of the top row, where the offset units' drain column joins VBP"""
    rows = [key for key in pins if key.startswith("G.row")]
    return max(rows, key=lambda key: int(key.partition(".row")[2]))
