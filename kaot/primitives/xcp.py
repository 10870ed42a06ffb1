from numbers import Integral

from kaot.primitives.array import stack
from kaot.primitives.base import Primitive, cell_name, device_code, device_line, dimension
from kaot.primitives.row import Row, check_device
from kaot.tech.grids import TRACK
from kaot.tech.rules import RuleError

# bar keys of the right half carry this suffix, so that a net has one bar in each half
RIGHT = ".right"


class CrossPair(Primitive):
    """two devices A and B in two rows, A B above B A, with dummy units at both ends of each row

    The gates are either cross-coupled inside the cell (A on DB, B on DA) or brought out as
    GA and GB, and the sources are either one net S or SA and SB. Separate sources put each
    half of a row on its own diffusion, and the dummies of a half take the source of the
    device beside them. Every unit has an even number of fingers, so it starts and ends on
    a source column.

    The drawing is its own mirror image about the vertical centre line with A and B
    exchanged. Each half of a row has its own bars: the drain track holds the left device's
    drain on the left and the right device's on the right, and likewise the gate and source
    tracks. The left halves are joined by met3 columns on the left and the right halves by
    the mirrored columns on the right, so every net of A or B has a column on each side. S
    and B have full-length bars and a column on each side as well, which keeps the mirror.

    Two nets cannot cross the centre line at one place in a mirrored drawing, so each pair
    of A and B nets is joined across it twice, in a crossing band above the rows and in
    another below them. In each crossing one net steps over on met3 and the other passes
    over it on met4, and the two bands swap the roles, so the twists, the only parts that do
    not mirror, balance each other.
    """

    def __init__(self, device, w, l, unit_fingers, units, cross=True, common=True, dummies=1):
        if not isinstance(unit_fingers, Integral) or isinstance(unit_fingers, bool) or unit_fingers < 2 \
                or unit_fingers % 2:
            raise RuleError(f"unit_fingers: {unit_fingers!r} must be an even whole number, so that units share "
                            "source columns")
        check_device(device, w, l, unit_fingers)
        if not isinstance(units, Integral) or isinstance(units, bool) or units < 1:
            raise RuleError(f"units: {units!r} must be a whole number of at least 1 unit a device and row")
        if not isinstance(dummies, Integral) or isinstance(dummies, bool) or dummies < 1:
            raise RuleError(f"dummies: {dummies!r} must be a whole number of at least 1 unit at each row end")
        for name, value in (("cross", cross), ("common", common)):
            if not isinstance(value, bool):
                raise RuleError(f"{name}: {value!r} must be True or False")
        self.device, self.w, self.l = device, w, l
        self.unit_fingers, self.units, self.dummies = int(unit_fingers), int(units), int(dummies)
        self.cross, self.common = cross, common
        self.drains = ("DA", "DB")
        self.gates = ("DB", "DA") if cross else ("GA", "GB")
        self.sources = ("S", "S") if common else ("SA", "SB")
        self.ports = self.drains + (() if cross else self.gates) + self.sources[:1 if common else 2] + ("B",)
        self.cellname = cell_name("xcp", device_code(device), f"w{dimension(w)}", f"l{dimension(l)}",
                                  f"u{unit_fingers}", f"n{units}", ("x" if cross else "g") + ("c" if common else "s"),
                                  f"d{dummies}")

    def _key(self, net, right):
        return net + RIGHT if right and net not in ("S", "B") else net

    def units_of(self, row):
        """device (0 for A, 1 for B) of every unit of a row, bottom row 0, dummies as None"""
        left, right = (1, 0) if row == 0 else (0, 1)
        edge = [None] * self.dummies
        return edge + [left] * self.units + [right] * self.units + edge

    def intent(self):
        """drain net of every finger, rows bottom first, for the geometry check"""
        rows = [[None if unit is None else self.drains[unit] for unit in self.units_of(r)
                 for _ in range(self.unit_fingers)] for r in (0, 1)]
        return {"primitive": "xcp", "drains": list(self.drains), "sources": list(self.sources), "rows": rows}

    def _row(self, row):
        units = self.units_of(row)
        half = len(units) // 2
        columns, gates = [], []
        tracks = {"drain": [], "gate": [], "source": []}
        for position, unit in enumerate(units):
            right = position >= half
            device = unit if unit is not None else units[self.dummies if not right else -self.dummies - 1]
            source = self._key(self.sources[device], right)
            drain = self._key(self.drains[device], right) if unit is not None else source
            gate = self._key(self.gates[device], right) if unit is not None else source
            if not columns:
                columns.append(source)
            elif position == half and not self.common:
                # a diffusion cut between the halves, so that SA and SB never share a column
                gates.append(None)
                columns.append(source)
            for finger in range(self.unit_fingers):
                gates.append(gate)
                columns.append(drain if finger % 2 == 0 else source)
            if unit is not None:
                for track, key in (("drain", drain), ("gate", gate), ("source", source)):
                    if key not in tracks[track]:
                        tracks[track].append(key)
        order = [tuple(tracks["source"]), tuple(tracks["gate"]), tuple(tracks["drain"])]
        names = {key: key[:-len(RIGHT)] for key in set(columns) | set(gates) if key and key.endswith(RIGHT)}
        return Row(self.device, self.w, self.l, columns, gates, up=tuple(tracks["gate"] + tracks["drain"]),
                   order=order, names=names, mirrored=True)

    def sides(self):
        """keys of the left columns, inner first, and of the right columns at their mirror positions"""
        left = list(self.drains) + ([] if self.cross else list(self.gates))
        left += ["S"] if self.common else list(self.sources)
        left += ["B"]
        swap = {"DA": "DB", "DB": "DA", "GA": "GB", "GB": "GA", "SA": "SB", "SB": "SA"}
        right = [self._key(swap.get(net, net), True) for net in left]
        return left, right

    def crossings(self):
        """the pairs of A and B nets that cross the centre line, each net as (left key, right key)"""
        pairs = [self.drains] + ([] if self.cross else [self.gates]) + ([] if self.common else [self.sources])
        return [tuple((net, self._key(net, True)) for net in pair) for pair in pairs]

    def bands(self):
        """crossings above and below the rows, each given as (net that steps over, net that passes over)"""
        pairs = self.crossings()
        above = [(a, b) if k % 2 == 0 else (b, a) for k, (a, b) in enumerate(pairs)]
        return above, [(b, a) for a, b in above]

    def draw(self):
        left, right = self.sides()
        above, below = self.bands()
        return stack([self._row(0), self._row(1)], left=left, right=right, above=above, below=below,
                      symmetric=True)

    def twists(self):
        """boxes (x0, y0, x1, y1) in the cell's own frame around the twists, the only parts that do not mirror"""
        width, height = (int(value) for value in self.size)
        count = len(self.crossings())
        middle, reach = width // 2, 5 * TRACK // 2
        bases = [3 * k * TRACK for k in range(count)]
        bases += [height - (3 * count - 1 - 3 * k) * TRACK for k in range(count)]
        return [(middle - reach, base, middle + reach, base + 2 * TRACK) for base in bases]

    def devices(self):
        fingers = 2 * self.units * self.unit_fingers
        edge = 2 * self.dummies * self.unit_fingers
        lines = [device_line(f"XM{name}", f"{self.drains[k]} {self.gates[k]} {self.sources[k]} B",
                             self.device, self.w, self.l, fingers) for k, name in enumerate("AB")]
        if self.common:
            lines.append(device_line("XDUMMY", "S S S B", self.device, self.w, self.l, 2 * edge))
        else:
            lines += [device_line(f"XDUMMY{name}", f"{source} {source} {source} B", self.device, self.w, self.l, edge)
                      for name, source in zip("AB", self.sources)]
        return lines
