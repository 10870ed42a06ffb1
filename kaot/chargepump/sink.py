"""kaot_cp_sink: the charge pump's cascoded NMOS sink."""

import json
from pathlib import Path

from laygo2.object.database import Design

from kaot.primitives.mirror import Mirror
from kaot.primitives.mos import Mos
from kaot.primitives.ring import Ring
from kaot.route import first_track, horizontal_link, label, track_index, vertical_link
from kaot.tech import grids
from kaot.tech.grids import TRACK

NAME = "kaot_cp_sink"
PORTS = ("IREF", "VCASN", "OUT", "VSS")
SIZES = Path(__file__).with_name("sizes.json")

# tracks of clearance between the ring and the devices, and between device rows
CLEARANCE = 1
ROW_GAP = 1
CASCODE_GAP = 2


def load_sizes(path=SIZES):
    return json.loads(Path(path).read_text())


class Sink:
    """A mirror pair (reference XA, output XB) in one common-centroid row, each with its cascode above."""

    def __init__(self, sizes=None):
        sizes = sizes or load_sizes()["sink"]
        device = sizes["device"]
        mirror, cascode = sizes["mirror"], sizes["cascode"]
        self.mirror = Mirror(device, mirror["w"], mirror["l"], mirror["unit_fingers"],
                             (mirror["units"], mirror["units"]), mirror["dummies"], drains=["XA", "XB"])
        self.cascode = Mos(device, cascode["w"], cascode["l"], cascode["fingers"])
        mirror_w, mirror_h = (int(v) for v in self.mirror.size)
        cascode_w, cascode_h = (int(v) for v in self.cascode.size)
        self.inner_w = max(mirror_w, 2 * cascode_w + CASCODE_GAP * TRACK) + 2 * CLEARANCE * TRACK
        self.inner_h = mirror_h + ROW_GAP * TRACK + cascode_h + 2 * CLEARANCE * TRACK
        self.ring = Ring("psub", self.inner_w, self.inner_h)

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
        met32 = grids.routing()["met3_met2"]
        met12 = grids.routing()["met1_met2"]
        design = Design(name=NAME, libname="kaot")

        ring = self.ring.template().generate(name="ring")
        design.place(ring, place, [0, 0])

        # mirror row centred, cascodes above it on either side of the centre
        tracks_w = self.inner_w // TRACK
        mirror_w = int(self.mirror.size[0]) // TRACK
        cascode_w = int(self.cascode.size[0]) // TRACK
        base = 1 + CLEARANCE
        mirror = self.mirror.template().generate(name="mirror")
        design.place(mirror, place, [1 + (tracks_w - mirror_w) // 2, base])
        row = base + int(self.mirror.size[1]) // TRACK + ROW_GAP
        centre = 1 + tracks_w // 2
        half_gap = CASCODE_GAP // 2
        casa = self.cascode.template().generate(name="casa")
        casb = self.cascode.template().generate(name="casb")
        design.place(casa, place, [centre - half_gap - cascode_w, row])
        design.place(casb, place, [centre + half_gap, row])

        # mirror drains to the cascode sources, the gate to IREF
        vertical_link(design, met32, mirror.pins["XA"], casa.pins["S"], choose=0)
        vertical_link(design, met32, mirror.pins["XB"], casb.pins["S"], choose=-1)
        vertical_link(design, met32, mirror.pins["G"], casa.pins["D"], choose=-1)

        # cascode gates joined along their track
        horizontal_link(design, met32, casa.pins["G"], first_track(met32, casb.pins["G"]), via_end=False)

        # sources to the ring on both sides
        horizontal_link(design, met12, mirror.pins["S"], 0)
        horizontal_link(design, met12, mirror.pins["S"], _ring_track(met12, self.ring))

        label(design, "IREF", casa.pins["D"])
        label(design, "OUT", casb.pins["D"])
        label(design, "VCASN", casa.pins["G"])
        label(design, "VSS", ring.pins["B"])
        return design


def _ring_track(grid, ring):
    return track_index(grid.vgrid, ring.outer()[0] - TRACK // 2)
