"""charge-pump sizing from the offset equations, the specification and the measured Pelgrom constants

The equations are those of A Static Phase Offset Reduction Technique for Multiplying Delay-Locked
Loop, section 2.2. Device figures come from ngspice operating points of the kit's models at every
corner at -40 C and 85 C, and at tt 27 C, in three passes: candidate devices, cascode-gate sweeps of
the sized current path, and its operating points at the middle of each cascode-gate window.
"""

import argparse
import functools
import json
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from kaot import spice
from kaot.chargepump import pelgrom
from kaot.primitives.base import um
from kaot.sizes import SIZES, load_sizes
from kaot.tech import rules

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "chargepump.limits.toml"
GENERATOR = "python -m kaot.chargepump.sizing (make sizing)"

NFET, PFET = "nfet_g5v0d10v5", "pfet_g5v0d10v5"

# budget of the trimmed mismatch in % of ICP (design review R17)
BUDGET = {"quantisation": 0.5, "vctrl": 0.3, "drift": 0.8, "comparator": 0.26, "margin": 0.14}

# the reference's loop: 10 ns reference period and a 200 ps PFD reset
TREF_NS = 10.0
DT_ON_PS = 200.0

# VCTRL range and the share of the VCTRL line that each output may change by towards its far end
VCTRL_LOW, VCTRL_MID, VCTRL_HIGH = 0.8, 1.65, 2.5
VCTRL_SHARE = {"sink": 0.15, "source": 0.15}

# least margin above saturation of every mirror device and trim unit (design review R19, R22)
MARGIN_V = 0.1

# least margin above saturation of every cascode: the long mirror devices keep the output change within
# its share even with a cascode well in triode, so the change alone does not hold the cascodes saturated
CASCODE_MARGIN_V = 0.0

# narrowest cascode-gate window, so that the bias, which tracks the thresholds but not exactly, can
# land inside it
MIN_WINDOW_V = 0.02

BITS = 5
CODES = (0, 15, 16, 31)
BALANCED = 16
SQRT31 = math.sqrt(31)

# the largest current that a steering switch carries (1.05 ICP at the top of the icp row, review R23)
# and the drop that its size allows there
SWITCH_CURRENT_UA = 23.0
SWITCH_DROP_MV = 20.0

# off-switch bias: V(DUMMY) - VCTRL is held within 5 mV by the op-amp
DUMMY_MV = 5.0

# layout of the sized devices: the sink and source mirror as 2 units of 2 fingers a device
MIRROR_UNIT_FINGERS, MIRROR_DUMMIES = 2, 1
TRIM_UNIT = {"unit_fingers": 2, "dummies": 1}
TRIM_ROWS = (1, 3, 5, 7, 9, 11)

# longest side of the trim's array over its shortest, so that kaot_cp can place it beside the others
TRIM_ASPECT = 10

# the trim's switches, inverters and rings beside its array: the outline of the drawn cell at the
# committed sizes less that of its array
TRIM_PERIPHERY_UM2 = 1784.0
TRIM_FIXED = {
    "switch": {"w": 1000, "l": 1000, "fingers": 2},
    "inverter_p": {"w": 1000, "l": 1000, "fingers": 1},
    "inverter_n": {"w": 1000, "l": 500, "fingers": 1},
}

# candidate sizes in nm: width per finger, length and units of 2 fingers a device. The widths stay
# within the widest finger that the row's body tap reaches (LU.2, LU.3), and the unit counts are even,
# because a 1-D common-centroid row holds at most one device of odd count.
SINK_MIRRORS = [(w, l, units) for l in (4000, 6000, 8000, 10000) for w in (2500, 5000, 10000, 14000) for units in (2, 4)]
SOURCE_MIRRORS = [(w, l, units) for l in (4000, 6000, 8000, 10000) for w in (7000, 14000) for units in (2, 4, 8, 12, 16)]
UNITS = [(w, l) for l in (10000, 20000) for w in (420, 600, 1000)]
SINK_CASCODES = [(5000, 1000, 4), (10000, 1000, 4), (14000, 1000, 4), (14000, 1000, 8)]
SOURCE_CASCODES = [(10000, 1000, 4), (14000, 1000, 4), (14000, 1000, 8), (14000, 1000, 12)]
UP_SWITCHES = [(2000, 1000, 2), (5000, 1000, 2), (10000, 1000, 2), (10000, 1000, 4)]
DN_SWITCHES = [(1000, 500, 2), (2000, 500, 2), (5000, 500, 2), (10000, 500, 2)]

# least cascode margin above saturation counted when a mirror candidate's headroom is estimated
CASCODE_HEADROOM_V = 0.02

# estimates of the cells not drawn yet (bias, switches, op-amp), and of placing and routing six cells,
# from the outlines of the drawn cells of similar device count
UNDRAWN_UM2 = {"kaot_cp_bias": 3000.0, "kaot_cp_switch": 1500.0, "kaot_cp_opamp": 4000.0}
ROUTING_FACTOR = 1.25


class SizingError(ValueError):
    """a condition of the sizing that does not hold, or an input that cannot be read"""


@dataclass(frozen=True)
class Run:
    corner: str
    vdd: float
    temp: float

    @property
    def key(self):
        return f"{self.corner}_{self.temp:g}"


@dataclass(frozen=True)
class Limits:
    icp_ua: float
    mismatch_pct: float
    lsb_pct: float
    leakage_na: float
    area_um2: float
    corners: tuple
    temps: tuple

    def nominal(self):
        """tt at its own temperature"""
        return next(Run(name, vdd, temp) for name, vdd, temp in self.corners if name == "tt")

    def runs(self):
        """every corner at each temperature of the rows, then tt at its own temperature"""
        runs = [Run(name, vdd, temp) for name, vdd, _ in self.corners for temp in self.temps]
        return runs + [run for run in [self.nominal()] if run not in runs]


def read_limits(path=LIMITS):
    """the specification's limits that the sizing takes as its inputs"""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: cannot read the limits: {error}") from None
    rows = data.get("spec", [])
    specs = {spec.get("name"): spec for spec in rows if isinstance(spec, dict)} if isinstance(rows, list) else {}

    def number(value):
        return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)

    def bound(name, key):
        value = specs.get(name, {}).get(key)
        if not number(value):
            raise SizingError(f"{path}: spec {name} has no numeric {key}")
        return float(value)

    corners = []
    entries = data.get("corner", [])
    for corner in entries if isinstance(entries, list) else [entries]:
        if not (isinstance(corner, dict) and isinstance(corner.get("name"), str)
                and number(corner.get("vdd")) and number(corner.get("temp"))):
            raise SizingError(f"{path}: a corner lacks a name or a numeric vdd or temp: {corner!r}")
        corners.append((corner["name"], float(corner["vdd"]), float(corner["temp"])))
    if not corners:
        raise SizingError(f"{path}: no corner")
    if "tt" not in [name for name, _, _ in corners]:
        raise SizingError(f"{path}: no tt corner, which sets the nominal run")
    at = specs.get("mismatch", {}).get("at")
    temps = at.get("temp") if isinstance(at, dict) else None
    if not isinstance(temps, list) or not all(number(temp) for temp in temps) or len(set(temps)) < 2:
        raise SizingError(f"{path}: spec mismatch names no two distinct temperatures")
    limits = Limits(
        icp_ua=(bound("icp", "min") + bound("icp", "max")) / 2,
        mismatch_pct=bound("mismatch", "max"),
        lsb_pct=bound("trim_lsb", "max"),
        leakage_na=bound("leakage", "max"),
        area_um2=bound("area", "max"),
        corners=tuple(corners),
        temps=(float(min(temps)), float(max(temps))),
    )
    total = sum(BUDGET.values())
    if abs(total - limits.mismatch_pct) > 1e-9:
        raise SizingError(f"the budget adds up to {total:g}% of ICP, not to the mismatch limit "
                          f"{limits.mismatch_pct:g}%")
    if abs(BUDGET["quantisation"] - limits.lsb_pct) > 1e-9:
        raise SizingError(f"the quantisation line {BUDGET['quantisation']:g}% differs from the trim_lsb limit "
                          f"{limits.lsb_pct:g}%")
    return limits


# the offset equations (section 2.2 of the reference)

def spo_leakage_ps(ileak_na, icp_ua, tref_ns=TREF_NS):
    """tau = Tref Ileak / ICP, equation (1)"""
    if icp_ua <= 0:
        raise SizingError(f"ICP of {icp_ua} uA leaves the leakage offset undefined")
    return 1e3 * tref_ns * (ileak_na * 1e-3) / icp_ua


def spo_mismatch_ps(iup_ua, idn_ua, dt_on_ps=DT_ON_PS):
    """tau = dt_on (IUP - IDN) / IDN, or / IUP when IDN is the larger, equations (2) and (3)"""
    smaller = min(iup_ua, idn_ua)
    if smaller <= 0:
        raise SizingError(f"IUP = {iup_ua} uA and IDN = {idn_ua} uA leave the mismatch offset undefined")
    return dt_on_ps * (iup_ua - idn_ua) / smaller


# devices and decks

@dataclass(frozen=True)
class Device:
    device: str
    w: int
    l: int
    fingers: int

    def line(self, name, nodes):
        return (f"{name} {nodes} sky130_fd_pr__{self.device} W={um(self.w)} L={um(self.l)} "
                f"mult={self.fingers} m={self.fingers}")

    @property
    def area_um2(self):
        return self.w * self.l * self.fingers * 1e-6


def op_lets(prefix, instance, device):
    """control lines that read one device's operating point as prefix_vgs, _vth, _vds, _vdsat, _gmid, _id"""
    model = f"@m.{instance}.msky130_fd_pr__{device}"
    return [f"let {prefix}_vgs = abs({model}[vgs])", f"let {prefix}_vth = abs({model}[vth])",
            f"let {prefix}_vds = abs({model}[vds])", f"let {prefix}_vdsat = abs({model}[vdsat])",
            f"let {prefix}_id = abs({model}[id])", f"let {prefix}_gmid = {model}[gm] / abs({model}[id])"]


OP_FIGURES = ("vgs", "vth", "vds", "vdsat", "id", "gmid")


def deck(title, run, body, control, models=None):
    models = models or spice.models()
    # a vector lives in the plot of its analysis, so each is printed where it is made
    steps = []
    for line in control:
        steps.append(line)
        if line.startswith("let "):
            steps.append(f"print {line.split()[1]}")
    lines = [title, f".lib {models} {run.corner}", f".temp {run.temp:g}", ".option wnflag=1", ".option reltol=1e-6",
             f"vsupply vdd 0 {run.vdd:g}", *body, ".control", "set num_threads=1", *steps, ".endc", ".end", ""]
    return "\n".join(lines)


def candidates():
    sink = {f"n{k}": Device(NFET, w, l, units * MIRROR_UNIT_FINGERS) for k, (w, l, units) in enumerate(SINK_MIRRORS)}
    source = {f"p{k}": Device(PFET, w, l, units * MIRROR_UNIT_FINGERS)
              for k, (w, l, units) in enumerate(SOURCE_MIRRORS)}
    units = {f"u{k}": Device(PFET, w, l, TRIM_UNIT["unit_fingers"]) for k, (w, l) in enumerate(UNITS)}
    ncas = {f"cn{k}": Device(NFET, *size) for k, size in enumerate(SINK_CASCODES)}
    pcas = {f"cp{k}": Device(PFET, *size) for k, size in enumerate(SOURCE_CASCODES)}
    up = {f"su{k}": Device(PFET, *size) for k, size in enumerate(UP_SWITCHES)}
    dn = {f"sd{k}": Device(NFET, *size) for k, size in enumerate(DN_SWITCHES)}
    return {"sink": sink, "source": source, "unit": units, "sink_cascode": ncas, "source_cascode": pcas,
            "up_switch": up, "dn_switch": dn}


def characterisation_deck(run, icp_ua, models=None):
    """every candidate alone at its current: mirror and cascode diodes, units on each source diode's gate,
    switches passing the largest branch current at the far end of VCTRL"""
    body, control = [], []
    groups = candidates()

    def diode(name, device):
        if device.device == NFET:
            return [device.line(f"x{name}", f"g{name} g{name} 0 0"), f"i{name} vdd g{name} {icp_ua:g}u"]
        return [device.line(f"x{name}", f"g{name} g{name} vdd vdd"), f"i{name} g{name} 0 {icp_ua:g}u"]

    for group in ("sink", "source", "sink_cascode", "source_cascode"):
        for name, device in groups[group].items():
            body += diode(name, device)
            control += op_lets(name, f"x{name}", device.device)
    for name in groups["source"]:
        for unit, cell in groups["unit"].items():
            body += [cell.line(f"x{name}{unit}", f"d{name}{unit} g{name} vdd vdd"),
                     f"v{name}{unit} d{name}{unit} 0 {run.vdd - 0.4:g}"]
            control += op_lets(f"{name}{unit}", f"x{name}{unit}", PFET)
    for name, device in groups["up_switch"].items():
        body += [device.line(f"x{name}", f"o{name} 0 s{name} vdd"), f"v{name} o{name} 0 {VCTRL_HIGH:g}",
                 f"i{name} vdd s{name} {SWITCH_CURRENT_UA:g}u"]
        control += [f"let {name}_drop_mv = 1e3 * (v(s{name}) - v(o{name}))"]
    for name, device in groups["dn_switch"].items():
        body += [device.line(f"x{name}", f"o{name} vdd s{name} 0"), f"v{name} o{name} 0 {VCTRL_LOW:g}",
                 f"i{name} s{name} 0 {SWITCH_CURRENT_UA:g}u"]
        control += [f"let {name}_drop_mv = 1e3 * (v(o{name}) - v(s{name}))"]
    return deck("charge-pump sizing, candidate devices", run, body, ["op", *control], models)


# the sized current path: the sink's reference XA on IBIAS with outputs XB (DN) and XC (the UP reference
# current), the source's reference and output XB, the trim units with their bit switches at the UP
# cascode's source, the offset units on the source's reference diode, and the steering switches that are on

CORE_PORTS = ("vdd", "vss", "ibias", "vcasn", "vcasp", "up", "dn", "t4", "t3", "t2", "t1", "t0")


@dataclass(frozen=True)
class Design:
    sink: Device
    source: Device
    unit: Device
    sink_cascode: Device
    source_cascode: Device
    up_switch: Device
    dn_switch: Device
    bit_switch: Device = Device(PFET, TRIM_FIXED["switch"]["w"], TRIM_FIXED["switch"]["l"],
                                TRIM_FIXED["switch"]["fingers"])
    offset_units: int = BALANCED
    trim_rows: int = 7


def core_subckt(design, name="kaot_cp_core"):
    """the sized current path as one subcircuit; t4..t0 drive the bit switches' gates (low adds the bit)

    up and dn are the steering switches' VCTRL ends. Every device has its own instance, so that a
    Monte Carlo deck that places the subcircuit many times draws independent mismatch for each.
    """
    d = design
    lines = [f".subckt {name} {' '.join(CORE_PORTS)}",
             d.sink.line("xna", "na ibias vss vss"), d.sink_cascode.line("xcna", "ibias vcasn na vss"),
             d.sink.line("xnb", "nb ibias vss vss"), d.sink_cascode.line("xcnb", "dnin vcasn nb vss"),
             d.sink.line("xnc", "nc ibias vss vss"), d.sink_cascode.line("xcnc", "vbp vcasn nc vss"),
             d.source.line("xpa", "pa vbp vdd vdd"), d.source_cascode.line("xcpa", "vbp vcasp pa vdd"),
             d.source.line("xpb", "trim vbp vdd vdd"), d.source_cascode.line("xcpb", "upin vcasp trim vdd"),
             Device(PFET, d.unit.w, d.unit.l, d.unit.fingers * d.offset_units).line("xoff", "vbp vbp vdd vdd"),
             d.up_switch.line("xsup", "up vss upin vdd"), d.dn_switch.line("xsdn", "dn vdd dnin vss")]
    for bit in range(BITS):
        unit = Device(PFET, d.unit.w, d.unit.l, d.unit.fingers * 2 ** bit)
        lines += [unit.line(f"xu{bit}", f"bit{bit} vbp vdd vdd"),
                  d.bit_switch.line(f"xs{bit}", f"trim t{bit} bit{bit} vdd")]
    lines.append(f".ends {name}")
    return "\n".join(lines)


CORE_MIRRORS = {"na": NFET, "nb": NFET, "nc": NFET, "pa": PFET, "pb": PFET}
CORE_CASCODES = {"cna": NFET, "cnb": NFET, "cnc": NFET, "cpa": PFET, "cpb": PFET}


def core_bench(run, design, icp_ua, code, vcasn, vcasp, vctrl):
    """the core between two VCTRL sources, so that each output reads its own current"""
    levels = " ".join(f"{run.vdd * (1 - (code >> bit & 1)):g}" for bit in reversed(range(BITS)))
    return [core_subckt(design), f"xcore vdd 0 ibias vcasn vcasp vup vdn {' '.join(f'g{b}' for b in reversed(range(BITS)))} kaot_cp_core",
            f"ibias vdd ibias {icp_ua:g}u", f"vcasn vcasn 0 {vcasn:g}", f"vcasp vcasp 0 {vcasp:g}",
            f"vup vup 0 {vctrl:g}", f"vdn vdn 0 {vctrl:g}",
            *[f"vg{bit} g{bit} 0 {level}" for bit, level in zip(reversed(range(BITS)), levels.split())]]


def set_code(code, vdd):
    return [f"alter vg{bit} dc = {vdd * (1 - (code >> bit & 1)):g}" for bit in range(BITS)]


SINK_CASCODE_NAMES = ("cna", "cnb", "cnc")
SOURCE_CASCODE_NAMES = ("cpa", "cpb")


def margin_vectors(side):
    if side == "sink":
        names = ("na", "nb", "nc") + SINK_CASCODE_NAMES
    else:
        names = ("pa", "pb") + tuple(f"u{bit}" for bit in range(BITS)) + ("off",) + SOURCE_CASCODE_NAMES
    vectors = []
    for name in names:
        device = NFET if name.startswith(("n", "cn")) else PFET
        model = f"@m.xcore.x{name}.msky130_fd_pr__{device}"
        vectors.append((f"m_{name}", f"abs({model}[vds]) - abs({model}[vdsat])", f"{model}[vds] {model}[vdsat]"))
    return vectors


# the cascode-gate sweeps: the sink at VCTRL 0.8 and 1.65 V, the source at 1.65 and 2.5 V at codes 0 and 31
SWEEP_STEP = 0.005
SINK_SWEEPS = (("sink_low", 0, VCTRL_LOW), ("sink_mid", 0, VCTRL_MID))
SOURCE_SWEEPS = (("source_mid_c0", 0, VCTRL_MID), ("source_high_c0", 0, VCTRL_HIGH),
                 ("source_mid_c31", 31, VCTRL_MID), ("source_high_c31", 31, VCTRL_HIGH))


def sweep_range(run, side):
    if side == "sink":
        return 0.5, 2.6
    return run.vdd - 2.6, run.vdd - 0.5


def window_deck(run, design, icp_ua, vcasn, vcasp, models=None):
    """cascode-gate sweeps of the core, each written as a table by wrdata

    vcasn and vcasp hold the other side's gate while one side is swept.
    """
    body = core_bench(run, design, icp_ua, BALANCED, vcasn, vcasp, VCTRL_MID)
    saves = [vector for side in ("sink", "source") for _, _, raw in margin_vectors(side) for vector in raw.split()]
    body.append(".save all " + " ".join(saves))
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    for name, code, vctrl in SINK_SWEEPS + SOURCE_SWEEPS:
        side = "sink" if name.startswith("sink") else "source"
        low, high = sweep_range(run, side)
        source = "vcasn" if side == "sink" else "vcasp"
        control += set_code(code, run.vdd)
        control += [f"alter vup dc = {vctrl:g}", f"alter vdn dc = {vctrl:g}",
                    f"dc {source} {low:g} {high:g} {SWEEP_STEP:g}"]
        margins = margin_vectors(side)
        control += [f"let {vector} = {expression}" for vector, expression, _ in margins]
        control += [f"wrdata {name}.txt i(vup) i(vdn) {' '.join(vector for vector, _, _ in margins)}"]
    control.append("echo sweeps_done")
    return deck("charge-pump sizing, cascode-gate windows", run, body, control, models)


def read_table(path, columns):
    """a wrdata table with a header line of vector names; every row must hold a number in every column"""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SizingError(f"cannot read the sweep table {path}: {error}") from None
    if len(lines) < 3:
        raise SizingError(f"{path}: fewer than two sweep points")
    header = lines[0].split()
    if len(header) != len(columns) + 1:
        raise SizingError(f"{path}: header {header} does not name the {len(columns)} columns {list(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(v) for v in fields]
        except ValueError:
            raise SizingError(f"{path}, line {number}: not a number in {line!r}") from None
        if len(values) != len(columns) + 1 or not all(math.isfinite(v) for v in values):
            raise SizingError(f"{path}, line {number}: expected {len(columns) + 1} finite numbers")
        rows.append(values)
    return [dict(zip(("x",) + tuple(columns), row)) for row in rows]


def window(points, margin_names, current, share_pct, icp_ua, reference, cascode_names=()):
    """the cascode-gate values at which every named margin is at least MARGIN_V, every named cascode is
    at least CASCODE_MARGIN_V above saturation, and the current differs from reference (the current at
    VCTRL 1.65 V, by gate value) by at most share_pct of ICP

    points holds the sweep rows at the far end of VCTRL, each a dict with "x", the margins and the current
    column; reference maps the gate value to the 1.65 V row. Returns (low, high) of the longest run of
    passing gate values, or None.
    """
    best, start, previous = None, None, None
    for point in points:
        middle = reference.get(round(point["x"], 6))
        if middle is None:
            raise SizingError(f"no 1.65 V point at a cascode gate of {point['x']:g} V")
        change = 100 * abs(abs(point[current]) - abs(middle[current])) / (icp_ua * 1e-6)
        good = (change <= share_pct
                and all(row[name] >= MARGIN_V for row in (point, middle) for name in margin_names)
                and all(row[name] >= CASCODE_MARGIN_V for row in (point, middle) for name in cascode_names))
        if good and start is None:
            start = point["x"]
        if good:
            previous = point["x"]
        if (not good or point is points[-1]) and start is not None:
            if best is None or previous - start > best[1] - best[0]:
                best = (start, previous)
            start = None
    return best


def windows(folder, design, icp_ua):
    """the sink's VCASN and the source's VCASP windows from the sweep tables of one run"""
    tables = {}
    for name, _, _ in SINK_SWEEPS + SOURCE_SWEEPS:
        side = "sink" if name.startswith("sink") else "source"
        columns = ("iup", "idn") + tuple(vector for vector, _, _ in margin_vectors(side))
        tables[name] = read_table(Path(folder) / f"{name}.txt", columns)
    by_gate = {name: {round(row["x"], 6): row for row in rows} for name, rows in tables.items()}
    sink_cascodes = tuple(f"m_{name}" for name in SINK_CASCODE_NAMES)
    source_cascodes = tuple(f"m_{name}" for name in SOURCE_CASCODE_NAMES)
    sink = window(tables["sink_low"], ("m_na", "m_nb", "m_nc"), "idn", VCTRL_SHARE["sink"], icp_ua,
                  by_gate["sink_mid"], sink_cascodes)

    # at code 0 the bit switches are off and the units' drains rest at VDD, so only code 31 holds the units
    units = tuple(f"m_u{bit}" for bit in range(BITS))
    source_c0 = window(tables["source_high_c0"], ("m_pa", "m_pb", "m_off"), "iup", VCTRL_SHARE["source"], icp_ua,
                       by_gate["source_mid_c0"], source_cascodes)
    source_c31 = window(tables["source_high_c31"], ("m_pa", "m_pb", "m_off") + units, "iup",
                        VCTRL_SHARE["source"], icp_ua, by_gate["source_mid_c31"], source_cascodes)
    source = None
    if source_c0 and source_c31:
        low, high = max(source_c0[0], source_c31[0]), min(source_c0[1], source_c31[1])
        source = (low, high) if low <= high else None
    return sink, source


def operating_deck(run, design, icp_ua, vcasn, vcasp, models=None):
    """operating points of the core at the middle of both windows: currents at the codes of CODES at
    VCTRL 1.65 V, at code 16 at both ends of VCTRL, every device's gm/Id at code 16, and the off
    switches' leakage with DUMMY_MV across them"""
    body = core_bench(run, design, icp_ua, BALANCED, vcasn, vcasp, VCTRL_MID)
    offset = DUMMY_MV / 1000
    body += [design.up_switch.line("xleakup", "lua vdd lub vdd"), f"vleakua lua 0 {VCTRL_MID:g}",
             f"vleakub lub 0 {VCTRL_MID + offset:g}",
             design.dn_switch.line("xleakdn", "lda 0 ldb 0"), f"vleakda lda 0 {VCTRL_MID:g}",
             f"vleakdb ldb 0 {VCTRL_MID + offset:g}"]
    control = []
    for code in CODES:
        control += set_code(code, run.vdd) + ["op", f"let iup_c{code} = abs(i(vup))", f"let idn_c{code} = abs(i(vdn))"]
        if code == 31:
            control += [f"let drop_b{bit}_mv = 1e3 * abs(v(xcore.bit{bit}) - v(xcore.trim))" for bit in range(BITS)]
            for bit in range(BITS):
                control += op_lets(f"u{bit}_c31", f"xcore.xu{bit}", PFET)
    control += set_code(BALANCED, run.vdd) + ["op"]
    for name, device in {**CORE_MIRRORS, **CORE_CASCODES, "off": PFET, "u4": PFET, "sup": PFET, "sdn": NFET}.items():
        control += op_lets(name, f"xcore.x{name}", device)
    control += ["let up_drop_mv = 1e3 * abs(v(xcore.upin) - v(vup))", "let dn_drop_mv = 1e3 * abs(v(vdn) - v(xcore.dnin))",
                "let vbp_v = v(xcore.vbp)", "let vtrim_v = v(xcore.trim)",
                "let leak_up_na = 1e9 * abs(i(vleakua))", "let leak_dn_na = 1e9 * abs(i(vleakda))"]
    for vctrl, tag in ((VCTRL_LOW, "low"), (VCTRL_HIGH, "high")):
        control += [f"alter vup dc = {vctrl:g}", f"alter vdn dc = {vctrl:g}", "op",
                    f"let iup_{tag} = abs(i(vup))", f"let idn_{tag} = abs(i(vdn))"]
    return deck("charge-pump sizing, operating points at the window centres", run, body, control, models)


OPERATING_FIGURES = (
    [f"{side}_c{code}" for code in CODES for side in ("iup", "idn")]
    + [f"drop_b{bit}_mv" for bit in range(BITS)]
    + [f"u{bit}_c31_{figure}" for bit in range(BITS) for figure in OP_FIGURES]
    + [f"{name}_{figure}" for name in list(CORE_MIRRORS) + list(CORE_CASCODES) + ["off", "u4", "sup", "sdn"]
       for figure in OP_FIGURES]
    + ["up_drop_mv", "dn_drop_mv", "vbp_v", "vtrim_v", "leak_up_na", "leak_dn_na",
       "iup_low", "idn_low", "iup_high", "idn_high"]
)


# figures of one run

def sigma_vt_mv(avt_mv_um, device):
    return avt_mv_um / math.sqrt(device.area_um2)


def sensitivities(figures, design):
    """change of IUP - IDN in A per volt of threshold shift of each independent device, at code 16

    A threshold shift of the sink's reference moves XB and XC alike, so it nearly cancels. A shift of
    a device on the source's reference node moves VBP, which every device on VBP follows.
    """
    gm = {name: figures[f"{name}_gmid"] * figures[f"{name}_id"] for name in ("na", "nb", "nc", "pa", "pb", "off", "u4")}
    reference = gm["pa"] + gm["off"]
    outputs = gm["pb"] + gm["u4"]
    follow = outputs / reference
    return {
        "na": follow * gm["nc"] - gm["nb"],
        "nb": -gm["nb"],
        "nc": follow * gm["nc"],
        "pa": outputs * gm["pa"] / reference,
        "pb": gm["pb"],
        "off": outputs * gm["off"] / reference,
        "u4": gm["u4"],
    }


def core_devices(design):
    unit = design.unit
    return {"na": design.sink, "nb": design.sink, "nc": design.sink, "pa": design.source, "pb": design.source,
            "off": Device(PFET, unit.w, unit.l, unit.fingers * design.offset_units),
            "u4": Device(PFET, unit.w, unit.l, unit.fingers * 2 ** 4)}


@dataclass
class RunFigures:
    run: Run
    icp_ua: float
    lsb_pct: float
    step16_pct: float
    sys_pct: float
    sigma_pct: float
    sigma_u_pct: float
    change_sink_pct: float
    change_source_pct: float
    weights: dict = field(default_factory=dict)
    leakage_na: float = 0.0
    figures: dict = field(default_factory=dict)


def run_figures(run, figures, design, avt):
    icp = (figures["iup_c16"] + figures["idn_c16"]) / 2
    if icp <= 0:
        raise SizingError(f"{run.key}: no current at code {BALANCED}")
    devices = core_devices(design)
    weights = {}
    for name, slope in sensitivities(figures, design).items():
        device = devices[name]
        weights[name] = 100 * slope / icp
    sigma = math.sqrt(sum((weights[name] * sigma_vt_mv(avt[devices[name].device], devices[name]) / 1000) ** 2
                          for name in weights))
    unit = Device(PFET, design.unit.w, design.unit.l, design.unit.fingers)
    # bit 0 is off at code 16, so its gm/Id is read at code 31
    sigma_u = 100 * figures["u0_c31_gmid"] * sigma_vt_mv(avt[PFET], unit) / 1000
    return RunFigures(
        run=run, icp_ua=icp * 1e6,
        lsb_pct=100 * (figures["iup_c31"] - figures["iup_c0"]) / 31 / icp,
        step16_pct=100 * (figures["iup_c16"] - figures["iup_c15"]) / icp,
        sys_pct=100 * (figures["iup_c16"] - figures["idn_c16"]) / icp,
        sigma_pct=sigma, sigma_u_pct=sigma_u,
        change_sink_pct=100 * (figures["idn_low"] - figures["idn_c16"]) / icp,
        change_source_pct=100 * (figures["iup_high"] - figures["iup_c16"]) / icp,
        weights=weights, leakage_na=figures["leak_up_na"] + figures["leak_dn_na"], figures=figures)


# the conditions, each failing with a message that names it

def check_quantisation(lsb_pct, sigma_u_pct, step_error_pct, limit_pct, where=""):
    """design review R2: LSB (1 + 3 sqrt(31) sigma_u) plus the systematic step error within the
    quantisation line, and 3 sqrt(31) sigma_u below 1, so that every step stays positive"""
    spread = 3 * SQRT31 * sigma_u_pct / 100
    if spread >= 1:
        raise SizingError(f"R2 monotonic steps{where}: 3 sqrt(31) sigma_u = {spread:.3f} is not below 1 "
                          f"(sigma_u {sigma_u_pct:.3f}%)")
    total = lsb_pct * (1 + spread) + step_error_pct
    if total > limit_pct:
        raise SizingError(f"R2 step size{where}: LSB {lsb_pct:.4f}% x (1 + {spread:.3f}) + step error "
                          f"{step_error_pct:.4f}% = {total:.4f}% exceeds {limit_pct:g}% of ICP")
    return total


def check_range(lsb_pct, sigma_pct, sys_pct, where=""):
    """design review R14: the smaller side of the trim range, 15 LSB, covers 3 sigma plus the systematic
    error of either sign"""
    need = 3 * sigma_pct + abs(sys_pct)
    have = (BALANCED - 1) * lsb_pct
    if have < need:
        raise SizingError(f"R14 trim range{where}: 15 LSB = {have:.3f}% of ICP does not cover 3 sigma "
                          f"{3 * sigma_pct:.3f}% plus the systematic error {sys_pct:+.3f}%")
    return have - need


def drift(cold, hot, avt, design):
    """3-sigma change of the trimmed mismatch between the two temperatures of one corner, in % of ICP

    A fixed threshold offset gives a current error that follows each device's gm/Id. The code found at
    one temperature cancels the error there, and at the other the trim's correction scales with the
    LSB while each device's error follows its own weight, so each device leaves the difference of its
    weight and its scaled weight. The systematic error is treated alike. Both directions are taken.
    """
    devices = core_devices(design)
    worst = (0.0, 0.0)
    for found, used in ((cold, hot), (hot, cold)):
        ratio = used.lsb_pct / found.lsb_pct
        sigma = math.sqrt(sum(((used.weights[name] - ratio * found.weights[name])
                               * sigma_vt_mv(avt[devices[name].device], devices[name]) / 1000) ** 2
                              for name in found.weights))
        value = 3 * sigma + abs(used.sys_pct - ratio * found.sys_pct)
        worst = max(worst, (value, sigma))
    return worst


def check_drift(value_pct, limit_pct, where=""):
    """design review R3: the drift of the untrimmed mismatch within the drift line"""
    if value_pct > limit_pct:
        raise SizingError(f"R3 temperature drift{where}: {value_pct:.3f}% of ICP exceeds the drift line "
                          f"{limit_pct:g}%")
    return limit_pct - value_pct


def check_window(window_volts, where=""):
    """design review R19: both edges of the cascode-gate window, as a window at least MIN_WINDOW_V wide"""
    if window_volts is None:
        raise SizingError(f"R19 cascode window{where}: no cascode gate keeps every mirror device {MARGIN_V:g} V "
                          f"above saturation with the output change within its share of the VCTRL line")
    width = window_volts[1] - window_volts[0]
    if width < MIN_WINDOW_V - 1e-9:
        raise SizingError(f"R19 cascode window{where}: {window_volts[0]:.3f} V to {window_volts[1]:.3f} V is "
                          f"narrower than {MIN_WINDOW_V:g} V")
    return width


def check_vctrl(change_pct, share_pct, where=""):
    """design review R19: the output's change to the far end of VCTRL within its share of the line"""
    if abs(change_pct) > share_pct:
        raise SizingError(f"R19 VCTRL change{where}: {change_pct:+.4f}% of ICP exceeds its share {share_pct:g}%")
    return share_pct - abs(change_pct)


def check_area(area_um2, limit_um2):
    if area_um2 > limit_um2:
        raise SizingError(f"area: the estimated charge pump takes {area_um2:.0f} um2, over {limit_um2:g} um2")
    return limit_um2 - area_um2


# choosing the devices from the candidates

# what the candidate figures cannot see yet, held back from each line while choosing: the systematic
# UP/DN error, its change with temperature, and the systematic step error
SYSTEMATIC_ALLOWANCE_PCT = 0.3
SYSTEMATIC_DRIFT_ALLOWANCE_PCT = 0.1
STEP_ALLOWANCE_PCT = 0.05
BIT_SWITCH_DROP_V = 0.012


def mirror_area_um2(kind, mirror, cascode):
    """outline of the sink or source cell at these sizes"""
    from kaot.chargepump.sink import Sink
    from kaot.chargepump.source import Source

    cell = {"sink": Sink, "source": Source}[kind]
    sizes = {"device": mirror.device, "mirror": mirror_entry(mirror), "cascode": cascode_entry(cascode)}
    width, height = (int(value) for value in cell(sizes).ring.size)
    return width * height * 1e-6


def trim_array(unit, rows):
    from kaot.primitives.binary import Binary

    return Binary(PFET, unit.w, unit.l, unit.fingers, BITS, named=[("OFF", BALANCED)], rows=rows,
                  dummies=TRIM_UNIT["dummies"])


@functools.lru_cache(maxsize=None)
def trim_area_um2(unit):
    """least outline of the trim's array with its offset units over the legal row counts, and its rows,
    plus the switches, inverters and rings beside it"""
    best = None
    for rows in TRIM_ROWS:
        try:
            width, height = (int(v) * 1e-3 for v in trim_array(unit, rows).size)
        except ValueError:
            continue
        if max(width, height) > TRIM_ASPECT * min(width, height):
            continue
        if best is None or width * height < best[0]:
            best = (width * height, rows)
    if best is None:
        raise SizingError(f"no row count of {TRIM_ROWS} builds the trim array of {unit}")
    return best[0] + TRIM_PERIPHERY_UM2, best[1]


def trim_proxy_um2(unit):
    """the trim's area for ranking candidates without drawing them: 81 slots of 7 rows with the offset
    units, dummy rows and edge dummies, at the finger and row pitch of the drawn bin_ array"""
    pitch_x = unit.l * 1e-3 + 0.94
    pitch_y = unit.w * 1e-3 + 5.1
    return 81 * unit.fingers * pitch_x * pitch_y + TRIM_PERIPHERY_UM2


def smallest_switch(tables, runs, group):
    for name, device in group.items():
        if all(tables[run.key][f"{name}_drop_mv"] <= SWITCH_DROP_MV for run in runs):
            return name, device
    raise SizingError(f"no steering switch candidate drops {SWITCH_DROP_MV:g} mV or less at "
                      f"{SWITCH_CURRENT_UA:g} uA at every run")


def choose(tables, limits, avt, runs):
    """the candidate set of least estimated area whose candidate figures hold every condition with the
    allowances above"""
    groups = candidates()
    up_name, up = smallest_switch(tables, runs, groups["up_switch"])
    dn_name, dn = smallest_switch(tables, runs, groups["dn_switch"])
    icp = limits.icp_ua * 1e-6
    cold, hot = limits.temps
    by_corner = {}
    for run in runs:
        if run.temp in limits.temps:
            by_corner.setdefault(run.corner, {})[run.temp] = run
    failures = {}

    def fail(reason):
        failures[reason] = failures.get(reason, 0) + 1

    # each mirror with the cascode of least area that leaves it its headroom at every run
    sinks = {}
    for name, mirror in groups["sink"].items():
        for cascode_name, cascode in groups["sink_cascode"].items():
            if all(tables[run.key][f"{name}_vdsat"] + MARGIN_V + tables[run.key][f"{cascode_name}_vdsat"]
                   + CASCODE_HEADROOM_V + tables[run.key][f"{dn_name}_drop_mv"] / 1000 <= VCTRL_LOW for run in runs):
                sinks[name] = (mirror, cascode, mirror_area_um2("sink", mirror, cascode))
                break
        else:
            fail("sink headroom")
    # the source's headroom is shared by its mirror and the trim units, so its cascode is the candidate
    # of least saturation voltage
    cascode_name, cascode = min(groups["source_cascode"].items(),
                                key=lambda item: max(tables[run.key][f"{item[0]}_vdsat"] for run in runs))
    room = {run.key: run.vdd - VCTRL_HIGH - tables[run.key][f"{up_name}_drop_mv"] / 1000
            - tables[run.key][f"{cascode_name}_vdsat"] - CASCODE_HEADROOM_V for run in runs}
    rooms = {}
    for name, mirror in groups["source"].items():
        if all(tables[run.key][f"{name}_vdsat"] + MARGIN_V <= room[run.key] for run in runs):
            rooms[name] = (mirror, cascode, room, mirror_area_um2("source", mirror, cascode))
        else:
            fail("source headroom")
    trims = {name: trim_proxy_um2(unit) for name, unit in groups["unit"].items()}

    best = None
    for sink_name, (sink, ncas, sink_area) in sinks.items():
        sigma_n = sigma_vt_mv(avt[NFET], sink) / 1000
        for source_name, (source, pcas, room, source_area) in rooms.items():
            sigma_p = sigma_vt_mv(avt[PFET], source) / 1000
            for unit_name, unit in groups["unit"].items():
                area = sink_area + source_area + trims[unit_name]
                if best is not None and area >= best[0]:
                    continue
                failed = _candidate_fails(tables, runs, by_corner, cold, hot, limits, icp, sink_name, source_name,
                                          unit_name, room, sigma_n, sigma_p, sigma_vt_mv(avt[PFET], unit) / 1000)
                if failed:
                    fail(failed)
                else:
                    best = (area, Design(sink, source, unit, ncas, pcas, up, dn))
    if best is None:
        counts = ", ".join(f"{name} {count}" for name, count in sorted(failures.items(), key=lambda item: -item[1]))
        raise SizingError(f"no candidate set holds the conditions on its candidate figures (first failing "
                          f"condition of each set: {counts})")
    return best[1]


def _candidate_fails(tables, runs, by_corner, cold, hot, limits, icp, sink, source, unit, room,
                     sigma_n, sigma_p, sigma_unit):
    approx = {}
    for run in runs:
        t = tables[run.key]
        if t[f"{source}{unit}_vdsat"] + MARGIN_V + BIT_SWITCH_DROP_V > room[run.key]:
            return "unit headroom"
        sigma = 100 * math.sqrt(2 * (t[f"{sink}_gmid"] * sigma_n) ** 2 + 2 * (t[f"{source}_gmid"] * sigma_p) ** 2)
        lsb = 100 * t[f"{source}{unit}_id"] / icp
        sigma_u = 100 * t[f"{source}{unit}_gmid"] * sigma_unit
        if (BALANCED - 1) * lsb < 3 * sigma + SYSTEMATIC_ALLOWANCE_PCT:
            return "R14 trim range"
        approx[run.key] = (sigma, lsb, sigma_u)
    sigma_u = max(approx[run.key][2] for run in runs if run.temp == cold)
    spread = 3 * SQRT31 * sigma_u / 100
    if spread >= 1:
        return "R2 monotonic steps"
    if any(lsb * (1 + spread) > limits.lsb_pct - STEP_ALLOWANCE_PCT for _, lsb, _ in approx.values()):
        return "R2 step size"
    for corner, temps in by_corner.items():
        figures = {temp: (tables[run.key], approx[run.key]) for temp, run in temps.items()}
        for found, used in ((cold, hot), (hot, cold)):
            (f, (_, lsb_f, _)), (u, (_, lsb_u, _)) = figures[found], figures[used]
            ratio = lsb_u / lsb_f
            sigma = 100 * math.sqrt(2 * ((u[f"{sink}_gmid"] - ratio * f[f"{sink}_gmid"]) * sigma_n) ** 2
                                    + 2 * ((u[f"{source}_gmid"] - ratio * f[f"{source}_gmid"]) * sigma_p) ** 2)
            if 3 * sigma + SYSTEMATIC_DRIFT_ALLOWANCE_PCT > BUDGET["drift"]:
                return "R3 temperature drift"
    return None


def bias_guess(table, design, run):
    """cascode gates that hold both sides while the other side is swept: the cascode's gate-source
    voltage above the mirror's saturation voltage plus the margin and a little more"""
    groups = candidates()
    names = {kind: next(name for name, device in groups[kind].items() if device == getattr(design, kind))
             for kind in ("sink", "source", "sink_cascode", "source_cascode")}
    vcasn = table[f"{names['sink_cascode']}_vgs"] + table[f"{names['sink']}_vdsat"] + MARGIN_V + 0.1
    vcasp = run.vdd - table[f"{names['source_cascode']}_vgs"] - table[f"{names['source']}_vdsat"] - MARGIN_V - 0.05
    return vcasn, vcasp


# sizes, area and report

def mirror_entry(device):
    return {"w": device.w, "l": device.l, "unit_fingers": MIRROR_UNIT_FINGERS,
            "units": device.fingers // MIRROR_UNIT_FINGERS, "dummies": MIRROR_DUMMIES}


def cascode_entry(device):
    return {"w": device.w, "l": device.l, "fingers": device.fingers}


def sizes_entries(design, windows_by_run):
    def gates(side):
        return {key: {"low": round(pair[side][0], 3), "high": round(pair[side][1], 3),
                      "target": round((pair[side][0] + pair[side][1]) / 2, 3)}
                for key, pair in windows_by_run.items()}

    def switch(device):
        return {"device": device.device, "w": device.w, "l": device.l, "fingers": device.fingers}

    unit = design.unit
    return {
        "sink": {"device": NFET, "mirror": mirror_entry(design.sink), "cascode": cascode_entry(design.sink_cascode),
                 "vcasn": gates("sink")},
        "source": {"device": PFET, "mirror": mirror_entry(design.source),
                   "cascode": cascode_entry(design.source_cascode), "vcasp": gates("source")},
        "trim": {"unit": {"w": unit.w, "l": unit.l, "unit_fingers": unit.fingers, "rows": design.trim_rows,
                          "dummies": TRIM_UNIT["dummies"]},
                 "offset_units": design.offset_units, **{part: dict(values) for part, values in TRIM_FIXED.items()}},
        "switch": {"up": switch(design.up_switch), "dn": switch(design.dn_switch)},
    }


def write_sizes(entries, path=SIZES):
    """the sizes file with the sized entries replaced and every other entry kept as it stands"""
    sizes = load_sizes(path)
    sizes.pop("about", None)
    sizes.update(entries)
    about = f"written by {GENERATOR} for sink, source, trim and switch; every other entry is kept as it stands"
    lines = [f'{{"about": {json.dumps(about)},']
    for number, (key, value) in enumerate(sizes.items()):
        lines.append(f"  {json.dumps(key)}: {_nested(value, 1)}" + ("," if number < len(sizes) - 1 else ""))
    text = "\n".join(lines) + "\n}\n"
    if json.loads(text) != {"about": about, **sizes}:
        raise SizingError("the sizes file does not read back as written")
    Path(path).write_text(text)


def _nested(value, depth):
    # an entry's parts go one a line, and each part's values on that line
    if depth < 3 and isinstance(value, dict) and any(isinstance(item, dict) for item in value.values()):
        pad = "  " * (depth + 1)
        items = [f"{pad}{json.dumps(key)}: {_nested(item, depth + 1)}" for key, item in value.items()]
        return "{\n" + ",\n".join(items) + "\n" + "  " * depth + "}"
    return json.dumps(value)


def estimate_area(design):
    """the charge pump's area from the outlines of its cells at these sizes: the sink and the source as
    their generators place them, the trim's array with its offset
    units, and the estimates of the cells not drawn yet, all times the routing factor"""
    parts = {
        "kaot_cp_sink": mirror_area_um2("sink", design.sink, design.sink_cascode),
        "kaot_cp_source": mirror_area_um2("source", design.source, design.source_cascode),
        "kaot_cp_trim": trim_area_um2(design.unit)[0],
        **UNDRAWN_UM2,
    }
    return ROUTING_FACTOR * sum(parts.values()), parts


def report(limits, design, results, drifts, windows_by_run, area, parts, sigma_u, quantisation, avt):
    nominal = results[limits.nominal().key]
    extremes = [figures for figures in results.values() if figures.run.temp in limits.temps]
    worst_sigma = max(figures.sigma_pct for figures in extremes)
    worst_sys = max(extremes, key=lambda figures: abs(figures.sys_pct))
    worst_change = max(max(abs(f.change_sink_pct), abs(f.change_source_pct)) for f in results.values())
    worst_drift = max(value for value, _ in drifts.values())
    leakage = max(figures.leakage_na for figures in results.values())
    lines = ["charge-pump sizing", ""]
    lines += [f"constants A_VT (single device, {pelgrom.DEFAULT.name}): nfet {avt[NFET]:.3f} mV um, "
              f"pfet {avt[PFET]:.3f} mV um"]
    for label, device in (("sink mirror", design.sink), ("source mirror", design.source),
                          ("trim unit", design.unit), ("sink cascode", design.sink_cascode),
                          ("source cascode", design.source_cascode), ("UP switch", design.up_switch),
                          ("DN switch", design.dn_switch)):
        lines.append(f"{label:15s} {device.device} W {um(device.w)} um x {device.fingers} fingers, "
                     f"L {um(device.l)} um, {device.area_um2:.1f} um2")
    lines += ["", f"{'run':8s} {'ICP uA':>8s} {'LSB %':>7s} {'15-16 %':>8s} {'sys %':>7s} {'sigma %':>8s} "
              f"{'sigma_u %':>9s} {'sink %':>7s} {'source %':>8s} {'VCASN window V':>15s} {'VCASP window V':>15s}"]
    for key, figures in results.items():
        sink, source = windows_by_run[key]["sink"], windows_by_run[key]["source"]
        lines.append(f"{key:8s} {figures.icp_ua:8.3f} {figures.lsb_pct:7.4f} {figures.step16_pct:8.4f} "
                     f"{figures.sys_pct:+7.3f} {figures.sigma_pct:8.4f} {figures.sigma_u_pct:9.3f} "
                     f"{figures.change_sink_pct:+7.4f} {figures.change_source_pct:+8.4f} "
                     f"{sink[0]:7.3f}-{sink[1]:.3f} {source[0]:7.3f}-{source[1]:.3f}")
    lines += ["", "budget of the trimmed mismatch, % of ICP", f"{'line':12s} {'budget':>7s} {'design':>7s}  from"]
    design_lines = {
        "quantisation": (quantisation, "largest LSB x (1 + 3 sqrt(31) sigma_u) plus step error, design review R2"),
        "vctrl": (worst_change, "largest change of either output towards its far end of VCTRL"),
        "drift": (worst_drift, "largest 3-sigma drift between -40 C and 85 C, design review R3"),
        "comparator": (BUDGET["comparator"], "the budget's figure; the comparator is not sized yet"),
        "margin": (BUDGET["margin"], "the budget's figure"),
    }
    for line, budget in BUDGET.items():
        value, source = design_lines[line]
        lines.append(f"{line:12s} {budget:7.2f} {value:7.3f}  {source}")
    total = sum(value for value, _ in design_lines.values())
    lines.append(f"{'total':12s} {sum(BUDGET.values()):7.2f} {total:7.3f}  against the mismatch limit {limits.mismatch_pct:g}%")
    ratios = [sigma / results_sigma for (_, sigma), results_sigma in
              ((drifts[corner], max(f.sigma_pct for f in extremes if f.run.corner == corner)) for corner in drifts)]
    lines += ["",
              f"untrimmed mismatch sigma {worst_sigma:.3f}% of ICP (worst run), 3 sigma {3 * worst_sigma:.3f}%; "
              f"systematic {worst_sys.sys_pct:+.3f}% at {worst_sys.run.key}",
              f"drift sigma over untrimmed sigma {min(ratios):.2f} to {max(ratios):.2f}",
              f"LSB {nominal.lsb_pct:.4f}% of ICP at {nominal.run.key}, "
              f"{min(f.lsb_pct for f in results.values()):.4f}% to {max(f.lsb_pct for f in results.values()):.4f}% "
              f"over the runs; sigma_u {sigma_u:.3f}% at {limits.temps[0]:g} C, 3 sqrt(31) sigma_u "
              f"{3 * SQRT31 * sigma_u / 100:.3f}",
              f"estimated area {area:.0f} um2 against {limits.area_um2:g} um2 ("
              + ", ".join(f"{name} {value:.0f}" for name, value in parts.items()) + f", x {ROUTING_FACTOR:g} routing)",
              f"off-switch leakage {1e3 * leakage:.3f} pA with {DUMMY_MV:g} mV across (largest run)"]
    # the margin line is no error, so the predicted trimmed mismatch leaves it out
    trimmed = quantisation + worst_change + worst_drift + BUDGET["comparator"]
    icp = nominal.icp_ua
    lines += [f"static phase offset, Tref {TREF_NS:g} ns, dt_on {DT_ON_PS:g} ps (section 2.2 of the reference):",
              f"  trimmed mismatch {trimmed:.3f}% of ICP: tau = "
              f"{spo_mismatch_ps(icp * (1 + trimmed / 100), icp):.3f} ps "
              f"(the specification's {limits.mismatch_pct:g}%: "
              f"{spo_mismatch_ps(icp * (1 + limits.mismatch_pct / 100), icp):.3f} ps)",
              f"  leakage {leakage:.4f} nA: tau = {spo_leakage_ps(leakage, icp):.5f} ps "
              f"(the specification's {limits.leakage_na:g} nA: {spo_leakage_ps(limits.leakage_na, icp):.3f} ps)"]
    return "\n".join(lines)


def parallel(jobs, work, items):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(work, items))


def size(limits, avt, folder, jobs=2, models=None):
    folder = Path(folder)
    runs = limits.runs()
    icp = limits.icp_ua

    def characterise(run):
        return spice.run(characterisation_deck(run, icp, models), folder / "devices" / run.key)

    tables = dict(zip((run.key for run in runs), parallel(jobs, characterise, runs)))
    design = choose(tables, limits, avt, runs)
    design = replace(design, trim_rows=trim_area_um2(design.unit)[1])

    def sweep(run):
        vcasn, vcasp = bias_guess(tables[run.key], design, run)
        where = folder / "windows" / run.key
        output = spice.run(window_deck(run, design, icp, vcasn, vcasp, models), where)
        if "sweeps_done" not in (where / "run.out").read_text():
            raise SizingError(f"{where}: the sweeps did not finish")
        sink, source = windows(where, design, icp)
        return {"sink": sink, "source": source}

    windows_by_run = dict(zip((run.key for run in runs), parallel(jobs, sweep, runs)))
    for run in runs:
        check_window(windows_by_run[run.key]["sink"], f" of VCASN at {run.key}")
        check_window(windows_by_run[run.key]["source"], f" of VCASP at {run.key}")

    def operate(run):
        sink, source = windows_by_run[run.key]["sink"], windows_by_run[run.key]["source"]
        figures = spice.run(operating_deck(run, design, icp, sum(sink) / 2, sum(source) / 2, models),
                            folder / "operating" / run.key, OPERATING_FIGURES)
        return run_figures(run, figures, design, avt)

    results = dict(zip((run.key for run in runs), parallel(jobs, operate, runs)))
    return design, windows_by_run, results


# the conditions by the key that a kaot:miss: row of signoff/pending gives an unmet one
CONDITIONS = {
    "sizing_quantisation": "design review R2",
    "sizing_trim_range": "design review R14",
    "sizing_drift": "design review R3",
    "sizing_vctrl": "design review R19, output change",
    "sizing_margin": "design review R19 and R22, margins at the window centre",
    "sizing_area": "estimated charge-pump area",
}
PENDING = ROOT / "signoff" / "pending"


def listed_misses(path=PENDING):
    """the conditions that signoff/pending lists as kaot:miss:sizing_* rows"""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SizingError(f"cannot read the pending list {path}: {error}") from None
    misses = set()
    for line in lines:
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key.startswith("kaot:miss:sizing_"):
            name = key.removeprefix("kaot:miss:")
            if name not in CONDITIONS:
                raise SizingError(f"{path}: {key} names no condition of the sizing ({', '.join(CONDITIONS)})")
            misses.add(name)
    return misses


def judge(limits, design, windows_by_run, results, avt, misses=frozenset()):
    """every condition on the figures of every run; an unmet condition fails unless signoff/pending lists
    it, and a listed condition that holds fails too, because its row must then go"""
    failed = {}

    def hold(key, check, *args):
        try:
            return check(*args)
        except SizingError as error:
            failed.setdefault(key, str(error))
            return None

    extremes = [figures for figures in results.values() if figures.run.temp in limits.temps]
    cold, hot = limits.temps
    sigma_u = max(figures.sigma_u_pct for figures in extremes if figures.run.temp == cold)
    spread = 3 * SQRT31 * sigma_u / 100
    quantisation = max(f.lsb_pct * (1 + spread) + abs(f.step16_pct - f.lsb_pct) for f in results.values())
    for f in results.values():
        hold("sizing_quantisation", check_quantisation, f.lsb_pct, sigma_u, abs(f.step16_pct - f.lsb_pct),
             limits.lsb_pct, f" at {f.run.key}")
    for figures in extremes:
        hold("sizing_trim_range", check_range, figures.lsb_pct, figures.sigma_pct, figures.sys_pct,
             f" at {figures.run.key}")
    drifts = {}
    for corner in sorted({figures.run.corner for figures in extremes}):
        pair = {f.run.temp: f for f in extremes if f.run.corner == corner}
        drifts[corner] = drift(pair[cold], pair[hot], avt, design)
        hold("sizing_drift", check_drift, drifts[corner][0], BUDGET["drift"], f" at {corner}")
    for figures in results.values():
        hold("sizing_vctrl", check_vctrl, figures.change_sink_pct, VCTRL_SHARE["sink"],
             f" of the sink at {figures.run.key}")
        hold("sizing_vctrl", check_vctrl, figures.change_source_pct, VCTRL_SHARE["source"],
             f" of the source at {figures.run.key}")
        hold("sizing_margin", check_margins, figures)
    area, parts = estimate_area(design)
    hold("sizing_area", check_area, area, limits.area_um2)

    unlisted = [message for key, message in failed.items() if key not in misses]
    if unlisted:
        raise SizingError("; ".join(unlisted))
    stale = sorted(set(misses) - set(failed))
    if stale:
        raise SizingError(f"signoff/pending lists {', '.join('kaot:miss:' + key for key in stale)}, "
                          "but the condition holds, so the row must go")
    text = report(limits, design, results, drifts, windows_by_run, area, parts, sigma_u, quantisation, avt)
    if failed:
        text += "\n\nunmet, each listed in signoff/pending:\n" + "\n".join(
            f"  kaot:miss:{key} ({CONDITIONS[key]}): {message}" for key, message in failed.items())
    return sizes_entries(design, windows_by_run), text


def check_margins(figures):
    """design review R19 and R22: every mirror device, and every trim unit at code 31, at least MARGIN_V
    above saturation at the middle of the cascode windows"""
    for name in ("na", "nb", "nc", "pa", "pb", "off"):
        margin = figures.figures[f"{name}_vds"] - figures.figures[f"{name}_vdsat"]
        if margin < MARGIN_V:
            raise SizingError(f"R19 mirror margin at {figures.run.key}: {name} is {margin:.3f} V above "
                              f"saturation at the window centre, under {MARGIN_V:g} V")
    for name in SINK_CASCODE_NAMES + SOURCE_CASCODE_NAMES:
        margin = figures.figures[f"{name}_vds"] - figures.figures[f"{name}_vdsat"]
        if margin < CASCODE_MARGIN_V:
            raise SizingError(f"R19 cascode margin at {figures.run.key}: {name} is {margin:.3f} V above "
                              f"saturation at the window centre, under {CASCODE_MARGIN_V:g} V")
    for bit in range(BITS):
        margin = figures.figures[f"u{bit}_c31_vds"] - figures.figures[f"u{bit}_c31_vdsat"]
        if margin < MARGIN_V:
            raise SizingError(f"R22 unit margin at {figures.run.key}: bit {bit} is {margin:.3f} V above "
                              f"saturation at code 31, under {MARGIN_V:g} V")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kaot.chargepump.sizing",
                                     description="size the charge pump and write the sizes file")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--pending", default=str(PENDING), help="pending list whose kaot:miss:sizing_* rows are unmet")
    parser.add_argument("--pelgrom", default=None, help="Pelgrom data file (default: the committed one)")
    parser.add_argument("--sizes", default=str(SIZES), help="sizes file to write")
    parser.add_argument("--build", default="build/sizing", help="run folders")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--check", action="store_true", help="fail when the sizes file differs instead of writing it")
    args = parser.parse_args(argv)
    try:
        limits = read_limits(args.limits)
        try:
            avt = pelgrom.load(args.pelgrom) if args.pelgrom else pelgrom.load()
        except ValueError as error:
            raise SizingError(f"Pelgrom data: {error}") from None
        misses = listed_misses(args.pending)
        design, windows_by_run, results = size(limits, avt, args.build, args.jobs)
        entries, text = judge(limits, design, windows_by_run, results, avt, misses)
    except (SizingError, spice.SpiceError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1
    print(text)
    if args.check:
        current = {key: value for key, value in load_sizes(args.sizes).items() if key in entries}
        if current != entries:
            changed = sorted(key for key in entries if current.get(key) != entries[key])
            print(f"sizing: {args.sizes} differs from the sizing in {', '.join(changed)}; run make sizing",
                  file=sys.stderr)
            return 1
        print(f"sizes file {args.sizes} matches the sizing")
        return 0
    write_sizes(entries, args.sizes)
    print(f"sizes written to {args.sizes}")
    return 0



def design_from_sizes(sizes):
    """the sized current path from the sizes file, for the benches and Monte Carlo decks of the core"""
    try:
        sink, source, trim, switch = (sizes[key] for key in ("sink", "source", "trim", "switch"))

        def mirror(device, entry):
            return Device(device, entry["w"], entry["l"], entry["units"] * entry["unit_fingers"])

        def plain(device, entry):
            return Device(device, entry["w"], entry["l"], entry["fingers"])

        unit = trim["unit"]
        return Design(
            sink=mirror(NFET, sink["mirror"]), source=mirror(PFET, source["mirror"]),
            unit=Device(PFET, unit["w"], unit["l"], unit["unit_fingers"]),
            sink_cascode=plain(NFET, sink["cascode"]), source_cascode=plain(PFET, source["cascode"]),
            up_switch=plain(PFET, switch["up"]), dn_switch=plain(NFET, switch["dn"]),
            bit_switch=plain(PFET, trim["switch"]), offset_units=trim["offset_units"], trim_rows=unit["rows"])
    except (KeyError, TypeError) as error:
        raise SizingError(f"the sizes file lacks {error} for the sized current path") from None


def bias_targets(sizes, key):
    """the middle of the cascode-gate windows that the sizing wrote for one run, as (VCASN, VCASP)"""
    try:
        return sizes["sink"]["vcasn"][key]["target"], sizes["source"]["vcasp"][key]["target"]
    except (KeyError, TypeError):
        raise SizingError(f"the sizes file holds no cascode-gate window for run {key}") from None


if __name__ == "__main__":
    sys.exit(main())
