import re
from numbers import Integral

from kaot.primitives.base import Primitive, cell_name, device_code, device_line, dimension
from kaot.primitives.row import Row, check_device, draw
from kaot.tech.rules import RuleError

NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


def centroid_pattern(counts):
    """unit order of a symmetric 1-D array whose device centroids coincide

    Each half holds half of every device's units, spread evenly, and the one device
    with an odd count (if any) takes the centre slot.
    """
    odd = [k for k, n in enumerate(counts) if n % 2]
    if len(odd) > 1:
        names = ", ".join(str(k) for k in odd)
        raise RuleError(f"ratio: devices {names} have odd unit counts {[counts[k] for k in odd]}; "
                        "a 1-D common-centroid row has one centre slot, so at most one device may be odd")
    slots = []
    for k, n in enumerate(counts):
        half = n // 2
        slots += [((i + 0.5) / half, k) for i in range(half)]
    left = [k for _, k in sorted(slots)]
    centre = [odd[0]] if odd else []
    return left + centre + left[::-1]


class Mirror(Primitive):
    """Devices with a common gate and source, in the unit ratio given, with dummy units at both ends.

    Every unit has an even number of fingers, so that it starts and ends on a source
    column that it shares with its neighbour. Dummy units have gate, drain and source
    on the source net.
    """

    def __init__(self, device, w, l, unit_fingers, ratio, dummies=1, drains=None):
        check_device(device, w, l, unit_fingers)
        if unit_fingers % 2:
            raise RuleError(f"unit_fingers: {unit_fingers} must be even, so that units share source columns")
        if len(ratio) < 2 or any(not isinstance(n, Integral) or n < 1 for n in ratio):
            raise RuleError(f"ratio: {ratio!r} must list at least two whole unit counts of 1 or more")
        if not isinstance(dummies, Integral) or dummies < 1:
            raise RuleError(f"dummies: {dummies!r} must be a whole number of at least 1 unit at each end")
        ratio, dummies = tuple(int(n) for n in ratio), int(dummies)
        drains = list(drains or [f"D{k}" for k in range(len(ratio))])
        if not all(isinstance(drain, str) and NET.fullmatch(drain) for drain in drains):
            raise RuleError(f"drains: {drains!r} must be net names of letters, digits and underscores")

        # SPICE and netgen fold case, so g would short the drain to the gate
        folded = [drain.upper() for drain in drains]
        if len(drains) != len(ratio) or len(set(folded)) != len(folded) or set(folded) & {"G", "S", "B"}:
            raise RuleError(f"drains: {drains!r} must name each device once, other than G, S and B in any case")
        self.device, self.w, self.l = device, w, l
        self.unit_fingers, self.ratio, self.dummies, self.drains = unit_fingers, tuple(ratio), dummies, drains
        self.pattern = centroid_pattern(list(ratio))
        self.ports = tuple(drains) + ("G", "S", "B")
        self.cellname = cell_name("ccm", device_code(device), f"w{dimension(w)}", f"l{dimension(l)}",
                                  f"u{unit_fingers}", "r" + "x".join(map(str, ratio)), f"d{dummies}", *drains,
                                  hashed=not all(drain.isupper() for drain in drains))

    def units(self):
        """drain net of every unit from left to right, dummies as None"""
        middle = [self.drains[k] for k in self.pattern]
        return [None] * self.dummies + middle + [None] * self.dummies

    def intent(self):
        """drain net of every finger from left to right, dummies as None, for the geometry check"""
        fingers = [drain for drain in self.units() for _ in range(self.unit_fingers)]
        return {"primitive": "ccm", "source": "S", "rows": [fingers]}

    def draw(self):
        columns, gates = ["S"], []
        for drain in self.units():
            for finger in range(self.unit_fingers):
                gates.append("G" if drain else "S")
                columns.append((drain or "S") if finger % 2 == 0 else "S")
        row = Row(self.device, self.w, self.l, columns, gates, up=tuple(["G"] + self.drains),
                  order=["S", "G"] + self.drains)
        return draw(row)

    def devices(self):
        lines = [device_line(f"XM{k}", f"{drain} G S B", self.device, self.w, self.l, self.ratio[k] * self.unit_fingers)
                 for k, drain in enumerate(self.drains)]
        lines.append(device_line("XDUMMY", "S S S B", self.device, self.w, self.l, 2 * self.dummies * self.unit_fingers))
        return lines
