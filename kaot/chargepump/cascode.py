from laygo2.object.database import Design
from laygo2.object.physical import Rect

from kaot.primitives.mirror import Mirror
from kaot.primitives.mos import Mos
from kaot.primitives.ring import INNER, Ring
from kaot.route import (coordinate, first_track, horizontal_link, label, row_index, side_link, track_above,
                        track_below, track_index, tracks_inside)
from kaot.sizes import load_sizes
from kaot.tech import grids
from kaot.tech.grids import TRACK, VIAS
from kaot.tech.rules import RuleError

# clearances in tracks: ring to everything inside, between device rows, between the cascodes
CLEARANCE = 1
ROW_GAP = 1
CASCODE_GAP = 2

MIRROR_KEYS = ("w", "l", "unit_fingers", "units", "dummies")
CASCODE_KEYS = ("w", "l", "fingers")

# tracks beside the devices for the vertical wires, which run on met3 at two tracks a pitch
SIDE = 4

REFERENCE = "XA"


class CascodedMirror:
    """a reference XA and its outputs in one common-centroid row, each device with its cascode above

    The reference is a wide-swing cascoded diode: the mirror gate is taken from the drain of
    the reference cascode. The drains, the gate and the cascode sources are joined by met3
    wires, so the cell links at any size. XA and the gate take columns on the left of the
    devices and the first output one on the right. The cascodes sit in a row with the
    reference on the left and the first output on the right, and any further output between
    them takes a column in the gap on its left.

    Subclasses set the name, the ports (reference, cascode gate, the rest, supply last), the
    outputs as mirror drain and cascode drain port, the mirror drains brought out as ports of
    their own (taps), the device, the ring kind and the key of their sizes.
    """

    name = ""
    ports = ()
    outputs = {}
    taps = {}
    device = ""
    ring_kind = ""
    sizes_key = ""

    # subcells of the geometry check that the built cell holds, counted by prefix
    checked_subcells = {"ccm_": 1, "ring_": 1}

    def __init__(self, sizes=None):
        named = {self.reference, self.bias, self.supply} | set(self.outputs.values()) | set(self.taps.values())
        if not self.outputs or REFERENCE in self.outputs or set(self.taps) - set(self.outputs) \
                or len(self.ports) != len(set(self.ports)) or set(self.ports) != named:
            raise RuleError(f"ports: {self.name} ports {self.ports} do not match its outputs {self.outputs} "
                            f"and taps {self.taps}")
        sizes = load_sizes()[self.sizes_key] if sizes is None else sizes
        missing = [key for key, parts in (("device", None), ("mirror", MIRROR_KEYS), ("cascode", CASCODE_KEYS))
                   if key not in sizes or (parts and not all(part in sizes[key] for part in parts))]
        if missing:
            raise RuleError(f"sizes: {self.name} needs {', '.join(missing)} with "
                            f"mirror {', '.join(MIRROR_KEYS)} and cascode {', '.join(CASCODE_KEYS)}")
        device = sizes["device"]
        if device != self.device:
            raise RuleError(f"device: {device!r} cannot form {self.name}, which is drawn in {self.device} "
                            f"inside a {self.ring_kind} ring")
        mirror, cascode = sizes["mirror"], sizes["cascode"]
        self.drains = [REFERENCE] + list(self.outputs)
        self.mirror = Mirror(device, mirror["w"], mirror["l"], mirror["unit_fingers"],
                             (mirror["units"],) * len(self.drains), mirror["dummies"], drains=self.drains)
        self.cascode = Mos(device, cascode["w"], cascode["l"], cascode["fingers"])
        mirror_w, mirror_h = (int(v) // TRACK for v in self.mirror.size)
        cascode_w, cascode_h = (int(v) // TRACK for v in self.cascode.size)
        self.devices_w = max(mirror_w, len(self.drains) * (cascode_w + CASCODE_GAP) - CASCODE_GAP)
        inner_w = self.devices_w + 2 * (SIDE + CLEARANCE)
        inner_h = mirror_h + ROW_GAP + cascode_h + 2 * CLEARANCE
        self.ring = Ring(self.ring_kind, inner_w * TRACK, inner_h * TRACK)

    @property
    def reference(self):
        return self.ports[0]

    @property
    def bias(self):
        return self.ports[1]

    @property
    def supply(self):
        return self.ports[-1]

    def nets(self):
        """net of every mirror drain inside the cell"""
        return {drain: self.taps.get(drain, drain) for drain in self.drains}

    def spice(self):
        nets = self.nets()
        body = [
            f".subckt {self.name} {' '.join(self.ports)}",
            f"XMIRROR {' '.join(nets.values())} {self.reference} {self.supply} {self.supply} {self.mirror.cellname}",
            f"XCASA {self.reference} {self.bias} {nets[REFERENCE]} {self.supply} {self.cascode.cellname}",
        ]
        for drain, port in self.outputs.items():
            body.append(f"XCAS{drain[1:]} {port} {self.bias} {nets[drain]} {self.supply} {self.cascode.cellname}")
        body.append(f".ends {self.name}")
        return self.mirror.spice() + self.cascode.spice() + "\n".join(body) + "\n"

    def layout(self):
        place = grids.placement()
        routing = grids.routing()
        bars, joins = routing["met1_met2"], routing["met3_met2"]
        design = Design(name=self.name, libname="kaot")

        ring = self.ring.template().generate(name="ring")
        design.place(ring, place, [0, 0])
        width, height = (int(value) for value in self.ring.size)
        design.append(Rect(xy=[[0, 0], [width, height]], layer=["prbndry", "drawing"]))

        # mirror row centred, the cascodes above it side by side
        mirror_w = int(self.mirror.size[0]) // TRACK
        cascode_w = int(self.cascode.size[0]) // TRACK
        left = INNER + CLEARANCE + SIDE
        base = INNER + CLEARANCE
        mirror = self.mirror.template().generate(name="mirror")
        design.place(mirror, place, [left + (self.devices_w - mirror_w) // 2, base])
        row = base + int(self.mirror.size[1]) // TRACK + ROW_GAP
        first, *middle = self.outputs
        order = [REFERENCE] + middle + [first]
        span = len(order) * (cascode_w + CASCODE_GAP) - CASCODE_GAP
        start = left + (self.devices_w - span) // 2
        cascodes = {}
        for k, drain in enumerate(order):
            cascodes[drain] = self.cascode.template().generate(name=f"cascode_{drain.lower()}")
            design.place(cascodes[drain], place, [start + k * (cascode_w + CASCODE_GAP), row])
        reference = cascodes[REFERENCE]

        # columns beside the devices: gate outermost on the left, XA inside it, the first output on the right
        devices_x0 = left * TRACK
        devices_x1 = (left + self.devices_w) * TRACK
        inner_left = track_below(joins.vgrid, devices_x0 - TRACK)
        outer_left = inner_left - 1
        right = track_above(joins.vgrid, devices_x1 + TRACK)
        side_link(design, bars, joins, mirror.pins[REFERENCE], reference.pins["S"], inner_left)
        side_link(design, bars, joins, mirror.pins["G"], reference.pins["D"], outer_left)
        side_link(design, bars, joins, mirror.pins[first], cascodes[first].pins["S"], right)

        # further outputs drop through the gap on their left, which always holds a met3 track
        for k, drain in enumerate(middle, start=1):
            gap = (start + k * (cascode_w + CASCODE_GAP) - CASCODE_GAP) * TRACK
            column = track_above(joins.vgrid, gap)
            _reach(design, bars, mirror.pins[drain], coordinate(joins.vgrid, column))
            _reach(design, bars, cascodes[drain].pins["S"], coordinate(joins.vgrid, column))
            rows = [row_index(joins, mirror.pins[drain]), row_index(joins, cascodes[drain].pins["S"])]
            design.route(grid=joins, mn=[[column, n] for n in rows], via_tag=[True, True])

        # cascode gates joined along their track
        horizontal_link(design, bars, reference.pins["G"], first_track(bars, cascodes[first].pins["G"]),
                        via_end=False)

        # sources and bodies to the ring, a middle cascode's body through its left neighbour's
        ring_left, ring_right = self.ring.straps()
        for pin in (mirror.pins["S"], mirror.pins["B"]):
            horizontal_link(design, bars, pin, ring_left)
            horizontal_link(design, bars, pin, ring_right)
        horizontal_link(design, bars, reference.pins["B"], ring_left)
        horizontal_link(design, bars, cascodes[first].pins["B"], ring_right)
        for previous, drain in zip(order, middle):
            body = cascodes[previous].pins["B"]
            last = tracks_inside(bars, *sorted(int(point[0]) for point in body.xy), 0)[-1]
            horizontal_link(design, bars, cascodes[drain].pins["B"], last, via_end=False)

        label(design, self.reference, reference.pins["D"])
        label(design, self.bias, reference.pins["G"])
        for drain, port in self.outputs.items():
            label(design, port, cascodes[drain].pins["D"])
        for drain, port in self.taps.items():
            label(design, port, mirror.pins[drain])
        label(design, self.supply, ring.pins["B"])
        return design


def _reach(design, bars, pin, x):
    """draw met2 along a bar's track so that a via2 can land at x"""
    (x0, _), (x1, _) = sorted(pin.xy.tolist())
    margin = VIAS["via2"][2] // 2 + VIAS["via2"][3][0]
    m = track_index(bars.vgrid, x)
    if m is None:
        raise ValueError(f"x = {x} nm is not a vertical track of {bars.name}")
    if x0 + margin <= x <= x1 - margin:
        return
    inside = tracks_inside(bars, x0, x1, 0)
    if m < inside[0] or m > inside[-1]:
        horizontal_link(design, bars, pin, m, via_end=False)
        return

    # the bar covers x but ends too close to it, so the run goes on to the bar's far end
    far = inside[-1] if x - x0 < x1 - x else inside[0]
    n = row_index(bars, pin)
    design.route(grid=bars, mn=[[m, n], [far, n]], via_tag=[False, False])
