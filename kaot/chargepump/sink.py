import json
from pathlib import Path

from laygo2.object.database import Design

from kaot.primitives.mirror import Mirror
from kaot.primitives.mos import Mos
from kaot.primitives.ring import Ring
from kaot.route import first_track, horizontal_link, label, side_link, track_above, track_below, track_index
from kaot.tech import grids
from kaot.tech.grids import TRACK
from kaot.tech.rules import RuleError

NAME = "kaot_cp_sink"
PORTS = ("IREF", "VCASN", "OUT", "VSS")
SIZES = Path(__file__).with_name("sizes.json")

# clearances in tracks: ring to everything inside, between device rows, between the cascodes
CLEARANCE = 1
ROW_GAP = 1
CASCODE_GAP = 2

# tracks beside the devices for the vertical wires, which run on met3 at two tracks a pitch
SIDE = 4


def load_sizes(path=SIZES):
    return json.loads(Path(path).read_text())


class Sink:
    """a mirror pair (reference XA, output XB) in one common-centroid row, each with its cascode above

    The drains, the gate and the cascode sources are joined by met3 wires in columns beside
    the devices, so the cell links at any size: XA and the gate on the left, XB on the right.
    """

    def __init__(self, sizes=None):
        sizes = load_sizes()["sink"] if sizes is None else sizes
        device = sizes["device"]
        if device != "nfet_g5v0d10v5":
            raise RuleError(f"device: {device!r} cannot form {NAME}, an NMOS sink in a psub ring")
        mirror, cascode = sizes["mirror"], sizes["cascode"]
        self.mirror = Mirror(device, mirror["w"], mirror["l"], mirror["unit_fingers"],
                             (mirror["units"], mirror["units"]), mirror["dummies"], drains=["XA", "XB"])
        self.cascode = Mos(device, cascode["w"], cascode["l"], cascode["fingers"])
        mirror_w, mirror_h = (int(v) // TRACK for v in self.mirror.size)
        cascode_w, cascode_h = (int(v) // TRACK for v in self.cascode.size)
        self.devices_w = max(mirror_w, 2 * cascode_w + CASCODE_GAP)
        inner_w = self.devices_w + 2 * (SIDE + CLEARANCE)
        inner_h = mirror_h + ROW_GAP + cascode_h + 2 * CLEARANCE
        self.ring = Ring("psub", inner_w * TRACK, inner_h * TRACK)

    def spice(self):
        body = [
            f".subckt {NAME} {' '.join(PORTS)}",
            f"XMIRROR XA XB IREF VSS VSS {self.mirror.cellname}",
            f"XCASA IREF VCASN XA VSS {self.cascode.cellname}",
            f"XCASB OUT VCASN XB VSS {self.cascode.cellname}",
            f".ends {NAME}",
        ]
        return self.mirror.spice() + self.cascode.spice() + "\n".join(body) + "\n"

    def layout(self):
        place = grids.placement()
        routing = grids.routing()
        bars, joins = routing["met1_met2"], routing["met3_met2"]
        design = Design(name=NAME, libname="kaot")

        ring = self.ring.template().generate(name="ring")
        design.place(ring, place, [0, 0])

        # mirror row centred, the two cascodes above it side by side
        mirror_w = int(self.mirror.size[0]) // TRACK
        cascode_w = int(self.cascode.size[0]) // TRACK
        left = 1 + CLEARANCE + SIDE
        base = 1 + CLEARANCE
        mirror = self.mirror.template().generate(name="mirror")
        design.place(mirror, place, [left + (self.devices_w - mirror_w) // 2, base])
        row = base + int(self.mirror.size[1]) // TRACK + ROW_GAP
        pair = 2 * cascode_w + CASCODE_GAP
        reference = self.cascode.template().generate(name="cascode_reference")
        output = self.cascode.template().generate(name="cascode_output")
        design.place(reference, place, [left + (self.devices_w - pair) // 2, row])
        design.place(output, place, [left + (self.devices_w - pair) // 2 + cascode_w + CASCODE_GAP, row])

        # columns beside the devices: gate outermost on the left, XA inside it, XB on the right
        devices_x0 = left * TRACK
        devices_x1 = (left + self.devices_w) * TRACK
        inner_left = track_below(joins.vgrid, devices_x0 - TRACK)
        outer_left = inner_left - 1
        right = track_above(joins.vgrid, devices_x1 + TRACK)
        side_link(design, bars, joins, mirror.pins["XA"], reference.pins["S"], inner_left)
        side_link(design, bars, joins, mirror.pins["G"], reference.pins["D"], outer_left)
        side_link(design, bars, joins, mirror.pins["XB"], output.pins["S"], right)

        # cascode gates joined along their track
        horizontal_link(design, bars, reference.pins["G"], first_track(bars, output.pins["G"]), via_end=False)

        # sources and bodies to the ring
        ring_left, ring_right = 0, _ring_track(bars, self.ring)
        for pin in (mirror.pins["S"], mirror.pins["B"]):
            horizontal_link(design, bars, pin, ring_left)
            horizontal_link(design, bars, pin, ring_right)
        horizontal_link(design, bars, reference.pins["B"], ring_left)
        horizontal_link(design, bars, output.pins["B"], ring_right)

        label(design, "IREF", reference.pins["D"])
        label(design, "OUT", output.pins["D"])
        label(design, "VCASN", reference.pins["G"])
        label(design, "VSS", ring.pins["B"])
        return design


def _ring_track(grid, ring):
    return track_index(grid.vgrid, ring.outer()[0] - TRACK // 2)
