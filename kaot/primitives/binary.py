import math
from numbers import Integral

from kaot.primitives.array import stack
from kaot.primitives.base import Primitive, cell_name, device_code, device_line, dimension
from kaot.primitives.mirror import NET
from kaot.primitives.row import Row, check_device
from kaot.tech.rules import RuleError

SPARE = None


def _orbits(rows, columns):
    """slots grouped by the array's mirror symmetries, nearest the centre first"""
    centre_r, centre_c = rows // 2, columns // 2
    found = []
    for r in range(centre_r + 1):
        for c in range(centre_c + 1):
            members = sorted({(r, c), (r, columns - 1 - c), (rows - 1 - r, c), (rows - 1 - r, columns - 1 - c)})
            found.append(((centre_r - r) ** 2 + (centre_c - c) ** 2, members))
    return [members for _, members in sorted(found)]


def binary_pattern(counts, rows):
    """device of every slot (SPARE where none) of a rows by columns array, bottom row first

    The array is as narrow as its rows allow with an odd column count. Every device takes
    whole orbits of the array's two mirror lines, so every centroid sits on the centre and
    every row reads the same from either end. The one device with an odd count takes the
    centre slot. Each device's orbits are spread evenly from the centre outwards, and spare
    slots are left on the outermost orbits.
    """
    if not isinstance(rows, Integral) or rows < 1 or rows % 2 == 0:
        raise RuleError(f"rows: {rows!r} must be an odd whole number, so that the array has a centre row")
    odd = [k for k, n in enumerate(counts) if n % 2]
    if len(odd) != 1:
        raise RuleError(f"counts: {list(counts)} must hold exactly one odd unit count, for the one centre slot "
                        f"(devices {odd} are odd)")
    total = sum(counts)
    columns = math.ceil(total / rows)
    columns += 1 - columns % 2
    orbits = _orbits(rows, columns)
    pairs = [orbit for orbit in orbits if len(orbit) == 2]
    quads = [orbit for orbit in orbits if len(orbit) == 4]

    # orbits of two and of four that each device takes, spares counted as one more device
    need = [n - (1 if k == odd[0] else 0) for k, n in enumerate(counts)] + [rows * columns - total]
    two = [(n // 2) % 2 for n in need]
    four = [(n - 2 * t) // 4 for n, t in zip(need, two)]
    if sum(two) > len(pairs):
        raise RuleError(f"counts: {list(counts)} need {sum(two)} slot pairs on the centre row and column of a "
                        f"{rows} by {columns} array, which has {len(pairs)}; no common-centroid pattern exists")
    spare = len(pairs) - sum(two)
    # every further pair of pairs comes from a device's orbit of four, the spares' first
    for k in [len(need) - 1] + sorted(range(len(need) - 1), key=lambda k: -four[k]):
        while spare and four[k]:
            two[k] += 2
            four[k] -= 1
            spare -= 2
    if spare:
        raise RuleError(f"counts: {list(counts)} leave {spare} slot pairs of a {rows} by {columns} array unfilled; "
                        "no common-centroid pattern exists")

    slots = {orbits[0][0]: odd[0]}
    for group, taken in ((pairs, two), (quads, four)):
        ranked = []
        for k, count in enumerate(taken):
            # spares rank after every device, so that they stay on the outermost orbits
            ranked += [((i + 0.5) / count + (1 if k == len(need) - 1 else 0), k) for i in range(count)]
        for orbit, (_, k) in zip(group, sorted(ranked)):
            for slot in orbit:
                slots[slot] = SPARE if k == len(need) - 1 else k
    return [[slots[(r, c)] for c in range(columns)] for r in range(rows)]


class Binary(Primitive):
    """binary-weighted mirror array: bits of 1, 2, 4 ... units, and named devices, on one gate and source

    Bit 0 takes the centre slot. rows = 1 gives one row; an odd rows above 1 gives an odd
    by odd array with a row of dummy units above and below. Every row ends in dummy units.
    Edge and spare dummies have gate, drain and source on S; the dummy rows have their
    gates on G, so that their body tap reaches its bar through a gate column. Each net is
    joined across rows by a met3 column at the side: B, S and G on the left, the drains
    on the right.
    """

    def __init__(self, device, w, l, unit_fingers, bits, named=(), rows=1, dummies=1):
        check_device(device, w, l, unit_fingers)
        if unit_fingers % 2:
            raise RuleError(f"unit_fingers: {unit_fingers} must be even, so that units share source columns")
        if not isinstance(bits, Integral) or bits < 1:
            raise RuleError(f"bits: {bits!r} must be a whole number of at least 1")
        if not isinstance(dummies, Integral) or dummies < 1:
            raise RuleError(f"dummies: {dummies!r} must be a whole number of at least 1 unit at each end")
        named = [(str(name), count) for name, count in named]
        for name, count in named:
            if not NET.fullmatch(name) or not isinstance(count, Integral) or count < 1:
                raise RuleError(f"named: ({name!r}, {count!r}) must be a net name and a whole unit count of 1 or more")
        drains = [f"D{k}" for k in range(bits)] + [name for name, _ in named]
        folded = [drain.upper() for drain in drains]
        if len(set(folded)) != len(folded) or set(folded) & {"G", "S", "B"}:
            raise RuleError(f"named: {[name for name, _ in named]} must differ from each other, from the bit "
                            "drains and from G, S and B in any case")
        counts = [2 ** k for k in range(bits)] + [count for _, count in named]
        self.pattern = binary_pattern(counts, rows)
        self.device, self.w, self.l, self.unit_fingers = device, w, l, unit_fingers
        self.bits, self.named, self.rows, self.dummies = bits, named, rows, int(dummies)
        self.drains, self.counts = drains, counts
        self.ports = tuple(drains) + ("G", "S", "B")
        parts = [f"{name}{count}" for name, count in named]
        self.cellname = cell_name("bin", device_code(device), f"w{dimension(w)}", f"l{dimension(l)}",
                                  f"u{unit_fingers}", f"b{bits}", *parts, f"r{rows}", f"d{dummies}",
                                  hashed=not all(name.isupper() for name, _ in named))

    def units(self):
        """drain net of every unit, rows bottom first, dummies as None"""
        edge = [None] * self.dummies
        middle = [edge + [None if k is SPARE else self.drains[k] for k in row] + edge for row in self.pattern]
        if self.rows == 1:
            return middle
        blank = [None] * len(middle[0])
        return [blank] + middle + [blank]

    def intent(self):
        """drain net of every finger, rows bottom first, for the geometry check"""
        rows = [[drain for drain in row for _ in range(self.unit_fingers)] for row in self.units()]
        return {"primitive": "bin", "source": "S", "centre": self.drains[0], "rows": rows}

    def _row(self, units, dummy_gate):
        columns, gates = ["S"], []
        for drain in units:
            for finger in range(self.unit_fingers):
                gates.append("G" if drain else dummy_gate)
                columns.append((drain or "S") if finger % 2 == 0 else "S")
        return Row(self.device, self.w, self.l, columns, gates, up=tuple(["G"] + self.drains),
                   order=["S", "G"] + self.drains)

    def draw(self):
        units = self.units()
        rows = []
        for r, row in enumerate(units):
            blank = self.rows > 1 and r in (0, len(units) - 1)
            rows.append(self._row(row, "G" if blank else "S"))
        return stack(rows, left=("B", "S", "G"), right=tuple(self.drains))

    def devices(self):
        fingers = self.unit_fingers
        lines = [device_line(f"XM{k}", f"{drain} G S B", self.device, self.w, self.l, count * fingers)
                 for k, (drain, count) in enumerate(zip(self.drains, self.counts))]
        units = self.units()
        spares = sum(row.count(None) for row in (units[1:-1] if self.rows > 1 else units))
        lines.append(device_line("XDUMMY", "S S S B", self.device, self.w, self.l, spares * fingers))
        if self.rows > 1:
            blank = 2 * len(units[0])
            lines.append(device_line("XDUMMYROW", "S G S B", self.device, self.w, self.l, blank * fingers))
        return lines
