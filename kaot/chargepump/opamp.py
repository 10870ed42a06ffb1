from numbers import Integral

from kaot.primitives.base import cell_netlist, named_part
from kaot.primitives.mim import Mim
from kaot.primitives.mirror import Mirror
from kaot.primitives.mos import Mos
from kaot.primitives.xcp import CrossPair
from kaot.sizes import load_sizes
from kaot.tech.rules import RuleError

NAME = "kaot_cp_opamp"
PORTS = ("VDD", "VSS", "IBIAS", "INP", "INN", "OUT")

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"

# part: primitive, device and the keys of its entry
PARTS = {
    "n_pair": ("pair", NFET, ("w", "l", "unit_fingers", "units")),
    "p_pair": ("pair", PFET, ("w", "l", "unit_fingers", "units")),
    "p_bias": ("mirror", PFET, ("w", "l", "unit_fingers", "ratio")),
    "n_bias": ("mirror", NFET, ("w", "l", "unit_fingers", "ratio")),
    "load": ("mirror", PFET, ("w", "l", "unit_fingers", "ratio")),
    "fold": ("mirror", NFET, ("w", "l", "unit_fingers", "ratio")),
    "output": ("mos", PFET, ("w", "l", "fingers")),
    "zero": ("mos", PFET, ("w", "l", "fingers")),
    "miller": ("mim", None, ("w", "l", "rows", "columns")),
}

# the drains of each mirror, diode first
MIRRORS = {"p_bias": 3, "n_bias": 3, "load": 2, "fold": 2}

# instance, part and nodes in the order of the part's ports. The n pair's A side (gate INN) and the
# p pair's B side (gate INN) both raise X1, so the two transconductances add at X1, which drives the
# pfet output stage. The p pair's body is its own tail node, which gives it the lower threshold
# that it needs to reach the middle of the input range at the low supply.
DEVICES = (
    ("XBIASP", "p_bias", ("IBIAS", "PT", "PC", "IBIAS", "VDD", "VDD")),
    ("XBIASN", "n_bias", ("PC", "NT", "OUT", "PC", "VSS", "VSS")),
    ("XPAIRN", "n_pair", ("LD", "X1", "INN", "INP", "NT", "VSS")),
    ("XPAIRP", "p_pair", ("FA", "FB", "INP", "INN", "PT", "PT")),
    ("XLOAD", "load", ("LD", "X1", "LD", "VDD", "VDD")),
    ("XFOLDA", "fold", ("FA", "LD", "FA", "VSS", "VSS")),
    ("XFOLDB", "fold", ("FB", "X1", "FB", "VSS", "VSS")),
    ("XOUT", "output", ("OUT", "X1", "VDD", "VDD")),
    ("XZERO", "zero", ("XZ", "VSS", "X1", "X1")),
    ("XMILLER", "miller", ("XZ", "OUT")),
)


class Opamp:
    """the unity-gain buffer that holds the dummy node at VCTRL, with its feedback closed outside

    Complementary input pairs cover the input range at the low supply. Their drain currents are
    summed at X1 through the pfet load mirror and two nfet mirrors that fold the p pair's
    currents up, and X1 drives a pfet common-source output against an nfet sink. The bias current
    is drawn out of IBIAS through a pfet diode. A MIM capacitor in series with a pfet in triode
    splits the poles of X1 and OUT, and the pfet moves the right-half-plane zero out of the way.
    """

    name = NAME
    ports = PORTS
    sizes_key = "opamp"

    def __init__(self, sizes=None):
        sizes = load_sizes()[self.sizes_key] if sizes is None else sizes
        missing = [part for part, (_, _, keys) in PARTS.items()
                   if not isinstance(sizes.get(part), dict) or not all(key in sizes[part] for key in keys)]
        if missing:
            raise RuleError(f"sizes: {self.name} needs "
                            + ", ".join(f"{part} with {', '.join(PARTS[part][2])}" for part in missing))
        self.sizes = sizes
        self.parts = {}
        for part, (kind, device, _) in PARTS.items():
            self.parts[part] = named_part(part, lambda: _build(kind, device, sizes[part], MIRRORS.get(part)))

    def spice(self):
        return cell_netlist(self.name, self.ports, DEVICES, self.parts)


def _build(kind, device, entry, drains):
    if kind == "pair":
        return CrossPair(device, entry["w"], entry["l"], entry["unit_fingers"], entry["units"], cross=False,
                         common=True)
    if kind == "mirror":
        ratio = entry["ratio"]
        if not isinstance(ratio, list) or len(ratio) != drains or \
                not all(isinstance(n, Integral) and not isinstance(n, bool) for n in ratio):
            raise RuleError(f"ratio: {ratio!r} must list {drains} whole unit counts, the diode first")
        return Mirror(device, entry["w"], entry["l"], entry["unit_fingers"], ratio)
    if kind == "mos":
        return Mos(device, entry["w"], entry["l"], entry["fingers"])
    return Mim(entry["w"], entry["l"], entry["rows"], entry["columns"])
