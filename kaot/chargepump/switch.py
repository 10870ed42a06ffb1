from kaot.chargepump.bias import Bias
from kaot.primitives.base import cell_name
from kaot.primitives.mos import Mos
from kaot.sizes import load_sizes
from kaot.tech.rules import RuleError

NAME = "kaot_cp_switch"
PORTS = ("VDD", "VSS", "UP", "DN", "UPIN", "DNIN", "VCTRL", "DUMMY")
NFET, PFET = "nfet_g5v0d10v5", "pfet_g5v0d10v5"

# part: entry of the sizes file and device
PARTS = {
    "up": ("switch", PFET),
    "dn": ("switch", NFET),
    "inverter_p": ("switch_drivers", PFET),
    "inverter_n": ("switch_drivers", NFET),
    "pass_p": ("switch_drivers", PFET),
    "pass_n": ("switch_drivers", NFET),
    "up_gate_p": ("switch_drivers", PFET),
    "up_gate_n": ("switch_drivers", NFET),
    "dn_gate_p": ("switch_drivers", PFET),
    "dn_gate_n": ("switch_drivers", NFET),
}
ENTRIES = ("switch", "switch_drivers")
KEYS = ("w", "l", "fingers")

# instance, part and nodes (drain, gate, source, body) in netlist order
DEVICES = (
    ("XUP", "up", ("VCTRL", "GUP", "UPIN", "VDD")),
    ("XUPDUMMY", "up", ("DUMMY", "GUPDUMMY", "UPIN", "VDD")),
    ("XDN", "dn", ("VCTRL", "GDN", "DNIN", "VSS")),
    ("XDNDUMMY", "dn", ("DUMMY", "GDNDUMMY", "DNIN", "VSS")),

    # first stage, each input inverted and passed on through an always-on pass gate
    ("XUPINVP", "inverter_p", ("UPB", "UP", "VDD", "VDD")),
    ("XUPINVN", "inverter_n", ("UPB", "UP", "VSS", "VSS")),
    ("XUPPASSP", "pass_p", ("UPD", "VSS", "UP", "VDD")),
    ("XUPPASSN", "pass_n", ("UPD", "VDD", "UP", "VSS")),
    ("XDNINVP", "inverter_p", ("DNB", "DN", "VDD", "VDD")),
    ("XDNINVN", "inverter_n", ("DNB", "DN", "VSS", "VSS")),
    ("XDNPASSP", "pass_p", ("DND", "VSS", "DN", "VDD")),
    ("XDNPASSN", "pass_n", ("DND", "VDD", "DN", "VSS")),

    # second stage, skewed inverters on the switch gates
    ("XGUPP", "up_gate_p", ("GUP", "UPD", "VDD", "VDD")),
    ("XGUPN", "up_gate_n", ("GUP", "UPD", "VSS", "VSS")),
    ("XGUPDUMMYP", "up_gate_p", ("GUPDUMMY", "UPB", "VDD", "VDD")),
    ("XGUPDUMMYN", "up_gate_n", ("GUPDUMMY", "UPB", "VSS", "VSS")),
    ("XGDNP", "dn_gate_p", ("GDN", "DNB", "VDD", "VDD")),
    ("XGDNN", "dn_gate_n", ("GDN", "DNB", "VSS", "VSS")),
    ("XGDNDUMMYP", "dn_gate_p", ("GDNDUMMY", "DND", "VDD", "VDD")),
    ("XGDNDUMMYN", "dn_gate_n", ("GDNDUMMY", "DND", "VSS", "VSS")),
)

# each ring with its supply and its devices from the bottom up, the switches next to the gap
RINGS = {
    "psub": ("VSS", ("XGDNDUMMYN", "XGDNN", "XGUPDUMMYN", "XGUPN", "XDNPASSN", "XDNINVN", "XUPPASSN", "XUPINVN",
                     "XDNDUMMY", "XDN")),
    "nwell": ("VDD", ("XUP", "XUPDUMMY", "XUPINVP", "XUPPASSP", "XDNINVP", "XDNPASSP", "XGUPP", "XGUPDUMMYP",
                      "XGDNP", "XGDNDUMMYP")),
}


class Switch(Bias):
    """the UP and DN steering switches with their 3.3 V drivers

    The UP pfets pass UPIN to VCTRL while UP is high and to DUMMY while it is low, and the DN
    nfets pass VCTRL or DUMMY to DNIN in the same way. Each input is inverted by one stage and
    passed on by an always-on pass gate of about the same delay, so that the paths from UP and
    from DN to their VCTRL switches have two stages each. The second stage drives the switch
    gates with skewed inverters. Those on the pfet gates pull down hard and up through a weak
    long pfet, and those on the nfet gates the opposite, so the switch that turns on does so
    before the other of its pair turns off.

    The cell is drawn as the bias is, with the pfets in an nwell ring above a psub ring of
    nfets, each ring a subcell with its own devices. The pass gates' gates sit on the other
    ring's supply, whose column runs across the gap like every other net the rings share.
    """

    name = NAME
    ports = PORTS
    sizes_key = ENTRIES
    checked_subcells = {"ring_": 2}
    instances = DEVICES
    ring_rows = RINGS

    def __init__(self, sizes=None):
        if sizes is None:
            committed = load_sizes()
            sizes = {entry: committed.get(entry) for entry in ENTRIES}
        missing = []
        for part, (entry, _) in PARTS.items():
            size = sizes.get(entry).get(part) if isinstance(sizes.get(entry), dict) else None
            if not isinstance(size, dict) or not all(key in size for key in KEYS):
                missing.append(f"{entry}.{part}")
        if missing:
            raise RuleError(f"sizes: {self.name} needs {', '.join(missing)}, each with {', '.join(KEYS)}")
        self.sizes = sizes
        self.parts = {}
        for part, (entry, device) in PARTS.items():
            size = sizes[entry][part]
            if size.get("device", device) != device:
                raise RuleError(f"{entry}.{part}.device: {size['device']!r} must be {device}")
            try:
                self.parts[part] = Mos(device, size["w"], size["l"], size["fingers"])
            except RuleError as error:
                raise RuleError(f"{entry}.{part}.{error}") from None
        self._plan()

    def _block_name(self, kind):
        parts = [f"{part}{key}{self.sizes[entry][part][key]}" for part, (entry, _) in PARTS.items() for key in KEYS]
        return cell_name(f"{self.name}_{kind}", *parts, hashed=True)
