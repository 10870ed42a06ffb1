import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from kaot.primitives.base import cell_name, cell_netlist, named_part
from kaot.primitives.block import Block
from kaot.primitives.mos import Mos
from kaot.primitives.ring import INNER, Ring
from kaot.route import coordinate, horizontal_link, label, row_index, track_above, track_index
from kaot.sizes import load_sizes
from kaot.tech import grids
from kaot.tech.grids import TRACK, WIDTH
from kaot.tech.rules import RuleError

NAME = "kaot_cp_bias"
PORTS = ("VDD", "VSS", "IREF", "VCASN", "VCASP", "IOPAMP")

# part and its device
PARTS = {
    "copy": "nfet_g5v0d10v5",
    "p_level": "pfet_g5v0d10v5",
    "p_replica": "pfet_g5v0d10v5",
    "n_level": "nfet_g5v0d10v5",
    "n_replica": "nfet_g5v0d10v5",
    "opamp_copy": "nfet_g5v0d10v5",
    "opamp_cascode": "nfet_g5v0d10v5",
}
KEYS = ("w", "l", "fingers")

# instance, part and nodes (drain, gate, source, body) in netlist order
DEVICES = (
    ("XCOPY", "copy", ("VCASP", "IREF", "VSS", "VSS")),
    ("XLEVELP", "p_level", ("XP", "VCASP", "VDD", "VDD")),
    ("XREPLICAP", "p_replica", ("VCASP", "VCASP", "XP", "VDD")),
    ("XLEVELPN", "p_level", ("XPN", "VCASP", "VDD", "VDD")),
    ("XREPLICAPN", "p_replica", ("VCASN", "VCASP", "XPN", "VDD")),
    ("XREPLICAN", "n_replica", ("VCASN", "VCASN", "XN", "VSS")),
    ("XLEVELN", "n_level", ("XN", "VCASN", "VSS", "VSS")),
    ("XOPAMP", "opamp_copy", ("XO", "IREF", "VSS", "VSS")),
    ("XOPAMPCAS", "opamp_cascode", ("IOPAMP", "VCASN", "XO", "VSS")),
)
TERMINALS = ("D", "G", "S", "B")

# each ring with its supply and its devices from the bottom up. The psub ring sits below the nwell
# ring, so the devices on VCASN and VCASP are put next to the gap to keep the crossing columns short.
RINGS = {
    "psub": ("VSS", ("XOPAMP", "XOPAMPCAS", "XLEVELN", "XREPLICAN", "XCOPY")),
    "nwell": ("VDD", ("XREPLICAPN", "XLEVELPN", "XREPLICAP", "XLEVELP")),
}

# clearances in tracks: ring to everything inside, between device rows, devices to the first
# column, and between the outlines of the two rings
CLEARANCE = 1
ROW_GAP = 1
SIDE = 1
RING_GAP = 1


class Bias:
    """VCASN, VCASP and the op-amp's current, all from copies of IBIAS on the sink's mirror gate (IREF)

    VCASP is the gate of a pfet stack that carries one copy: a replica of the source's cascode at
    its current density, diode connected, over a level device in triode with its gate on the same
    node. The replica gives the cascode's VSG with its body effect, and the level device sets the
    mirror's VSD. A second pfet stack on VCASP feeds the nfet stack that makes VCASN in the same
    way. The copies are not cascoded, so no loop in the cell has a state without current while
    IBIAS flows.

    The pfets sit in an nwell ring above a psub ring that holds the nfets, and each ring is drawn
    with its devices as a subcell, so that each ring guards the devices of its own cell. The
    devices of a ring are stacked at one left edge with their supply bars run out to the ring's
    west side. Every other net joins its bars on a met3 column right of the devices, and the
    columns of the nets that both rings share (VCASN and VCASP) run on across the gap.
    """

    name = NAME
    ports = PORTS
    sizes_key = "bias"
    checked_subcells = {"ring_": 2}
    instances = DEVICES
    ring_rows = RINGS

    def __init__(self, sizes=None):
        sizes = load_sizes()[self.sizes_key] if sizes is None else sizes
        missing = [part for part in PARTS
                   if not isinstance(sizes.get(part), dict) or not all(key in sizes[part] for key in KEYS)]
        if missing:
            raise RuleError(f"sizes: {self.name} needs {', '.join(missing)}, each with {', '.join(KEYS)}")
        self.sizes = sizes
        self.parts = {}
        for part, device in PARTS.items():
            entry = sizes[part]
            self.parts[part] = named_part(part, lambda: Mos(device, entry["w"], entry["l"], entry["fingers"]))
        self._plan()

    def spice(self):
        return cell_netlist(self.name, self.ports, self.instances, self.parts)

    # placement, in tracks

    def _plan(self):
        devices = {instance: (part, nodes) for instance, part, nodes in self.instances}
        self.nets = {kind: {} for kind in self.ring_rows}
        for kind, (_, order) in self.ring_rows.items():
            for instance in order:
                part, nodes = devices[instance]
                for terminal, net in zip(TERMINALS, nodes):
                    self.nets[kind].setdefault(net, []).append((instance, terminal))

        # one met3 column for each net that joins two bars or leaves its ring. A net that stays in
        # one ring shares its column with a net of the other ring, and a crossing net has its own.
        # A ring's supply crosses too when a device of the other ring has a terminal on it.
        supplies = {supply for supply, _ in self.ring_rows.values()}
        crossing = [net for net in self.nets["psub"] if net in self.nets["nwell"]]
        local = {kind: [net for net, ends in nets.items()
                        if net not in supplies and net not in crossing and len(ends) > 1]
                 for kind, nets in self.nets.items()}
        slots = max(len(nets) for nets in local.values())
        self.crossing = crossing
        self.columns = {kind: {net: k for k, net in enumerate(nets)} for kind, nets in local.items()}
        for kind in self.ring_rows:
            self.columns[kind].update({net: slots + k for k, net in enumerate(crossing)})

        # devices at one left edge, the columns right of the widest and both rings as wide
        joins = grids.routing()["met3_met2"]
        self.devices_x = INNER + CLEARANCE
        devices_w = max(int(mos.size[0]) // TRACK for mos in self.parts.values())
        self.first_column = track_above(joins.vgrid, (self.devices_x + devices_w + SIDE) * TRACK)
        last = coordinate(joins.vgrid, self.first_column + slots + len(crossing) - 1) + TRACK // 2
        inner_w = -(-last // TRACK) + CLEARANCE - INNER
        self.rows, self.rings = {}, {}
        for kind, (_, order) in self.ring_rows.items():
            y = INNER + CLEARANCE
            self.rows[kind] = {}
            for instance in order:
                self.rows[kind][instance] = y
                y += int(self.parts[devices[instance][0]].size[1]) // TRACK + ROW_GAP
            inner_h = y - ROW_GAP + CLEARANCE - INNER
            self.rings[kind] = Ring(kind, inner_w * TRACK, inner_h * TRACK)
        self.psub_ring, self.nwell_ring = self.rings["psub"], self.rings["nwell"]
        self.nwell_y = int(self.psub_ring.size[1]) // TRACK + RING_GAP

    # layout

    def _block_name(self, kind):
        parts = [f"{part}{key}{self.sizes[part][key]}" for part in PARTS for key in KEYS]
        return cell_name(f"{self.name}_{kind}", *parts, hashed=True)

    def _block(self, kind):
        """one ring with its devices, the supply bars run out to the ring and every other net on its column"""
        place = grids.placement()
        routing = grids.routing()
        bars, joins = routing["met1_met2"], routing["met3_met2"]
        design = Design(name=kind, libname="kaot")
        ring = self.rings[kind].template().generate(name="ring")
        design.place(ring, place, [0, 0])
        parts = {instance: part for instance, part, _ in self.instances}
        placed = {}
        for instance, y in self.rows[kind].items():
            placed[instance] = self.parts[parts[instance]].template().generate(name=instance.lower())
            design.place(placed[instance], place, [self.devices_x, y])

        supply = self.ring_rows[kind][0]
        ring_left = self.rings[kind].straps()[0]
        pins = {supply: _named(supply, ring.pins["B"])}
        for net, ends in self.nets[kind].items():
            bars_of_net = [placed[instance].pins[terminal] for instance, terminal in ends]
            if net == supply:
                for pin in bars_of_net:
                    horizontal_link(design, bars, pin, ring_left)
            if net in self.columns[kind]:
                column = self.first_column + self.columns[kind][net]
                pins[net] = _column(design, bars, joins, net, bars_of_net, column)
            elif net != supply:
                pins[net] = _named(net, bars_of_net[0])
        pins = {net: pin for net, pin in pins.items() if net in self.ports or net in self.crossing}
        return Block(self._block_name(kind), design, pins, np.array(self.rings[kind].size))

    def layout(self):
        place = grids.placement()
        joins = grids.routing()["met3_met2"]
        design = Design(name=self.name, libname="kaot")
        psub = self._block("psub").template().generate(name="nfets")
        design.place(psub, place, [0, 0])
        nwell = self._block("nwell").template().generate(name="pfets")
        design.place(nwell, place, [0, self.nwell_y])

        # the crossing nets' columns joined across the gap
        for net in self.crossing:
            low, high = psub.pins[net], nwell.pins[net]
            column = track_index(joins.vgrid, _centre(low)[0])
            rows = [track_index(joins.hgrid, np.max(np.asarray(low.xy)[:, 1]) - WIDTH["met3"] // 2),
                    track_index(joins.hgrid, np.min(np.asarray(high.xy)[:, 1]) + WIDTH["met3"] // 2)]
            design.route(grid=joins, mn=[[column, n] for n in rows], via_tag=[False, False])

        # one thick-oxide marker over both rings and the gap between them, so it fills the outline
        width = int(self.psub_ring.size[0])
        height = self.nwell_y * TRACK + int(self.nwell_ring.size[1])
        for layer in ("hvi", "prbndry"):
            design.append(Rect(xy=[[0, 0], [width, height]], layer=[layer, "drawing"]))

        for port in self.ports:
            block = nwell if port in nwell.pins else psub
            label(design, port, block.pins[port])
        return design


def _named(net, pin):
    return Pin(xy=np.asarray(pin.xy), layer=list(pin.layer), netname=net)


def _centre(pin):
    xy = np.asarray(pin.xy)
    return int(xy[:, 0].sum()) // 2, int(xy[:, 1].sum()) // 2


def _column(design, bars, joins, net, pins, column):
    """every bar of a net run right along its track to a met3 column, with a via2 at each

    Returns the column as a met3 pin from its lowest via to its highest.
    """
    x = coordinate(joins.vgrid, column)
    m = track_index(bars.vgrid, x)
    for pin in pins:
        horizontal_link(design, bars, pin, m, via_end=False)
    rows = sorted(row_index(joins, pin) for pin in pins)
    if len(rows) > 1:
        design.route(grid=joins, mn=[[column, n] for n in rows], via_tag=[True] * len(rows))
    else:
        design.via(grid=joins, mn=[[column, rows[0]]])
    half = WIDTH["met3"] // 2
    y0, y1 = coordinate(joins.hgrid, rows[0]), coordinate(joins.hgrid, rows[-1])
    return Pin(xy=np.array([[x - half, y0 - half], [x + half, y1 + half]]), layer=["met3", "pin"], netname=net)
