from kaot.primitives.mos import Mos
from kaot.sizes import load_sizes
from kaot.tech.rules import RuleError

NAME = "kaot_cp_bias"
PORTS = ("VDD", "VSS", "IREF", "VCASN", "VCASP", "IOPAMP")

# part: device, and whether it is a copy of the sink's mirror device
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


class Bias:
    """VCASN, VCASP and the op-amp's current, all from copies of IBIAS on the sink's mirror gate (IREF)

    VCASP is the gate of a pfet stack that carries one copy: a replica of the source's cascode at
    its current density, diode connected, over a level device in triode with its gate on the same
    node. The replica gives the cascode's VSG with its body effect, and the level device sets the
    mirror's VSD. A second pfet stack on VCASP feeds the nfet stack that makes VCASN in the same
    way. The copies are not cascoded, so no loop in the cell has a state without current while
    IBIAS flows.
    """

    name = NAME
    ports = PORTS
    sizes_key = "bias"
    checked_subcells = {"ring_": 2}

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
            try:
                self.parts[part] = Mos(device, entry["w"], entry["l"], entry["fingers"])
            except RuleError as error:
                raise RuleError(f"{part}.{error}") from None

    def spice(self):
        p = {part: mos.cellname for part, mos in self.parts.items()}
        body = [
            f".subckt {self.name} {' '.join(self.ports)}",
            f"XCOPY VCASP IREF VSS VSS {p['copy']}",
            f"XLEVELP XP VCASP VDD VDD {p['p_level']}",
            f"XREPLICAP VCASP VCASP XP VDD {p['p_replica']}",
            f"XLEVELPN XPN VCASP VDD VDD {p['p_level']}",
            f"XREPLICAPN VCASN VCASP XPN VDD {p['p_replica']}",
            f"XREPLICAN VCASN VCASN XN VSS {p['n_replica']}",
            f"XLEVELN XN VCASN VSS VSS {p['n_level']}",
            f"XOPAMP XO IREF VSS VSS {p['opamp_copy']}",
            f"XOPAMPCAS IOPAMP VCASN XO VSS {p['opamp_cascode']}",
            f".ends {self.name}",
        ]
        parts = {}
        for mos in self.parts.values():
            parts.setdefault(mos.cellname, mos.spice())
        return "".join(parts.values()) + "\n".join(body) + "\n"
