import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kaot import spice
from kaot.chargepump.sizing import LIMITS, SizingError, deck, parallel, read_limits
from kaot.primitives.mos import Mos
from kaot.sizes import SIZES, load_sizes

CELLS = ("kaot_cp_bias", "kaot_cp_sink", "kaot_cp_source", "kaot_cp_trim", "kaot_cp_opamp")
BITS = 5
JOBS = 2

SWEEP = tuple(round(0.8 + 0.1 * step, 1) for step in range(18))
CODES = (16, 31)

# state: UP and DN levels
STATES = {"up0_dn0": (0, 0), "up0_dn1": (0, 1), "up1_dn0": (1, 0), "up1_dn1": (1, 1)}

# the DC duty at the top of the icp row, where IUP at code 31 reaches about 23 uA (design review R23)
DUTY_STATES = ("up0_dn1", "up1_dn0")
DUTY_CODE = 31

PM_MIN_DEG = 45.0
DUMMY_MAX_MV = 5.0

# ten points a decade from 1 Hz to 10 GHz
AC = "ac dec 10 1 1e10"

# Tian's probe: the source's positive node is DUMMY, which vout joins to OUT, and the current source
# drives into INN
PROBE = ["vprobe dummy inn dc 0 ac 0", "iprobe 0 inn dc 0 ac 0"]
CONTROL = ["set wr_vecnames", "set wr_singlescale"]


class OpampAcError(ValueError):
    """a run or a point that cannot be judged"""


@dataclass(frozen=True)
class Point:
    code: int
    state: str
    vctrl: float

    @property
    def tag(self):
        return f"c{self.code}_{self.state}_{self.vctrl:g}".replace(".", "p")

    def __str__(self):
        return f"VCTRL {self.vctrl:g} V, {self.state}, code {self.code}"


def points():
    return [Point(code, state, vctrl) for code in CODES for state in STATES for vctrl in SWEEP]


def duty_points():
    return [Point(DUTY_CODE, state, vctrl) for state in DUTY_STATES for vctrl in SWEEP]


# loop gain from Tian's probe

def read_probe(path):
    """frequency, V(INN) and the probe source's current from a wrdata file of one injection"""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise OpampAcError(f"{path}: cannot read the probe data: {error}") from None
    if len(lines) < 3:
        raise OpampAcError(f"{path}: fewer than two frequencies")
    header = [name.lower() for name in lines[0]]
    if header != ["frequency", "v(inn)", "v(inn)", "i(vprobe)", "i(vprobe)"]:
        raise OpampAcError(f"{path}: the header {' '.join(lines[0])!r} is not frequency, v(inn) and i(vprobe)")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise OpampAcError(f"{path}:{number}: {len(fields)} fields, the header names {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise OpampAcError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise OpampAcError(f"{path}:{number}: a field is not finite")
        rows.append(row)
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise OpampAcError(f"{path}: the frequencies do not rise from above zero")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def loop_gain(voltage_run, current_run):
    """the loop gain T from the voltage and the current injection, each as (frequency, V, I)

    The probe source has its positive node on the driving side (DUMMY) and its negative node on INN,
    and the current source drives into INN. T is positive at DC for negative feedback.
    """
    frequency, v1, i1 = voltage_run
    other, v2, i2 = current_run
    if len(frequency) != len(other) or np.any(np.abs(frequency - other) > 1e-6 * frequency):
        raise OpampAcError("the two injections were run at different frequencies")
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) - v1 - i2))
    if not np.all(np.isfinite(gain)):
        raise OpampAcError("the loop gain is not finite at every frequency")
    return frequency, gain


def margin(frequency, gain):
    """(unity-gain frequency in Hz, phase margin in degrees, DC loop gain in dB)

    The margin is the least over every crossing of unity from above, and the unity-gain frequency is
    the first of them, interpolated on log frequency.
    """
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 0:
        raise OpampAcError(f"the loop gain is {magnitude[0]:.1f} dB at {frequency[0]:g} Hz, below unity")
    if abs(phase[0]) > 45:
        raise OpampAcError(f"the loop gain has {phase[0]:.0f} degrees at {frequency[0]:g} Hz, so the "
                           "feedback is not negative there")
    crossings = [k for k in range(len(magnitude) - 1) if magnitude[k] > 0 >= magnitude[k + 1]]
    if not crossings:
        raise OpampAcError(f"the loop gain never falls to unity up to {frequency[-1]:g} Hz")
    if magnitude[-1] > 0:
        raise OpampAcError(f"the loop gain is above unity again at {frequency[-1]:g} Hz")
    found = []
    for k in crossings:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        log_f = math.log10(frequency[k]) + share * (math.log10(frequency[k + 1]) - math.log10(frequency[k]))
        found.append((10 ** log_f, 180 + phase[k] + share * (phase[k + 1] - phase[k])))
    return found[0][0], min(pm for _, pm in found), float(magnitude[0])


# the bench

def switch_lines(sizes):
    try:
        up, dn = (Mos(sizes["switch"][side]["device"], sizes["switch"][side]["w"], sizes["switch"][side]["l"],
                      sizes["switch"][side]["fingers"]) for side in ("up", "dn"))
    except (KeyError, TypeError) as error:
        raise OpampAcError(f"the sizes file holds no whole switch entry: {error}") from None
    subcircuits = up.spice() + dn.spice()
    lines = [f"xupv srcout gupv vctrl vdd {up.cellname}", f"xupd srcout gupd dummy vdd {up.cellname}",
             f"xdnv vctrl gdnv sinkout 0 {dn.cellname}", f"xdnd dummy gdnd sinkout 0 {dn.cellname}"]
    return subcircuits.splitlines() + lines


def state_lines(state, vdd):
    """UP high steers the source into VCTRL and DN high pulls the sink from VCTRL"""
    up, dn = STATES[state]
    return [f"alter vgupv dc = {0 if up else vdd:g}", f"alter vgupd dc = {vdd if up else 0:g}",
            f"alter vgdnv dc = {vdd if dn else 0:g}", f"alter vgdnd dc = {0 if dn else vdd:g}"]


def code_lines(code, vdd):
    return [f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0:g}" for bit in range(BITS)]


def probe_lines(point):
    """the operating point and both injections of one point, each injection written to its own file"""
    return ["op", f"let dummy_mv_{point.tag} = 1000 * (v(dummy) - v(vctrl))",
            f"let iq_ua_{point.tag} = -1e6 * i(vddopamp)",
            "alter vprobe acmag = 1", "alter iprobe acmag = 0", AC, f"wrdata {point.tag}_v.txt v(inn) i(vprobe)",
            "alter vprobe acmag = 0", "alter iprobe acmag = 1", AC, f"wrdata {point.tag}_i.txt v(inn) i(vprobe)",
            "destroy all"]


def duty_lines(point):
    return ["op", f"let duty_mv_{point.tag} = 1000 * (v(dummy) - v(vctrl))",
            f"let duty_ua_{point.tag} = 1e6 * i(vout)"]


def bench(run, netlists, sizes, icp_ua):
    """the cells wired as in kaot_cp, with plain switches and the probe between DUMMY and INN"""
    netlists = Path(netlists).resolve()
    missing = [cell for cell in CELLS if not (netlists / f"{cell}.spice").is_file()]
    if missing:
        raise OpampAcError(f"no netlist of {', '.join(missing)} in {netlists}")
    body = [f".include {netlists / cell}.spice" for cell in CELLS] + switch_lines(sizes) + [
        "xbias vdd 0 iref vcasn vcasp iopamp kaot_cp_bias",
        "xsink iref vcasn sinkout irefp 0 kaot_cp_sink",
        "xsource irefp vcasp srcout trim vdd kaot_cp_source",
        "xtrim vdd 0 irefp trim4 trim3 trim2 trim1 trim0 trim kaot_cp_trim",
        "xopamp vddopamp 0 iopamp vctrl inn opout kaot_cp_opamp",
        "vout opout dummy 0",
        f"vddopamp vddopamp 0 {run.vdd:g}",
        f"ibias vdd iref {icp_ua:g}u",
        f"vctrl vctrl 0 {SWEEP[0]:g}",
        *PROBE,
        *[f"v{gate} {gate} 0 0" for gate in ("gupv", "gupd", "gdnv", "gdnd")],
        *[f"vtrim{bit} trim{bit} 0 0" for bit in range(BITS)],
    ]
    return body


def run_deck(run, netlists, sizes, icp_ua, top_ua, models=None):
    body = bench(run, netlists, sizes, icp_ua)
    control = list(CONTROL)
    for code in CODES:
        control += code_lines(code, run.vdd)
        for state in STATES:
            control += state_lines(state, run.vdd)
            for vctrl in SWEEP:
                control += [f"alter vctrl dc = {vctrl:g}"] + probe_lines(Point(code, state, vctrl))
    control += [f"alter ibias dc = {top_ua:g}u"] + code_lines(DUTY_CODE, run.vdd)
    for state in DUTY_STATES:
        control += state_lines(state, run.vdd)
        for vctrl in SWEEP:
            control += [f"alter vctrl dc = {vctrl:g}"] + duty_lines(Point(DUTY_CODE, state, vctrl))
    return deck(f"kaot op-amp loop gain at {run.key}", run, body, control, models)


def figure_names():
    names = []
    for point in points():
        names += [f"dummy_mv_{point.tag}", f"iq_ua_{point.tag}"]
    for point in duty_points():
        names += [f"duty_mv_{point.tag}", f"duty_ua_{point.tag}"]
    return names


def read_run(folder, text):
    """every point of one run: pm_deg, ugf_hz, dc_db, dummy_mv, iq_ua, and the duty points"""
    try:
        figures = spice.parse(text, figure_names())
    except spice.SpiceError as error:
        raise OpampAcError(str(error)) from None
    garbled = [name for name in figure_names() if not math.isfinite(figures[name.lower()])]
    if garbled:
        raise OpampAcError(f"figures not finite: {', '.join(garbled[:4])}")
    results = {}
    for point in points():
        try:
            frequency, gain = loop_gain(read_probe(Path(folder) / f"{point.tag}_v.txt"),
                                        read_probe(Path(folder) / f"{point.tag}_i.txt"))
            ugf, pm, dc = margin(frequency, gain)
        except OpampAcError as error:
            raise OpampAcError(f"{folder}, {point}: {error}") from None
        results[point] = {"pm_deg": pm, "ugf_hz": ugf, "dc_db": dc,
                          "dummy_mv": figures[f"dummy_mv_{point.tag}".lower()],
                          "iq_ua": figures[f"iq_ua_{point.tag}".lower()]}
    duty = {point: {"dummy_mv": figures[f"duty_mv_{point.tag}".lower()],
                    "iout_ua": figures[f"duty_ua_{point.tag}".lower()]} for point in duty_points()}
    return {"points": results, "duty": duty}


def worst(results, key, pick):
    """(point, value) of the worst value of key, pick chooses between two values"""
    found = None
    for point, figures in results.items():
        value = figures[key]
        if found is None or pick(value, found[1]) != found[1]:
            found = (point, value)
    if found is None:
        raise OpampAcError(f"no point holds {key}")
    return found


def least(a, b):
    return min(a, b)


def greatest_magnitude(a, b):
    return a if abs(a) > abs(b) else b


def table(results, key, form):
    columns = [(code, state) for code in CODES for state in STATES]
    lines = [f"{'VCTRL':>6}" + "".join(f"{f'{state} c{code}':>16}" for code, state in columns)]
    for vctrl in SWEEP:
        lines.append(f"{vctrl:6.2f}" + "".join(format(results[Point(code, state, vctrl)][key], form).rjust(16)
                                              for code, state in columns))
    return lines


def report(by_run):
    lines, misses = [], []
    for key, result in by_run.items():
        found = result["points"]
        lines += ["", f"{key}: phase margin, degrees"] + table(found, "pm_deg", ".1f")
        lines += [f"{key}: unity-gain frequency, MHz"]
        lines += table({point: {"ugf": figures["ugf_hz"] / 1e6} for point, figures in found.items()}, "ugf", ".2f")
        lines += [f"{key}: V(DUMMY) - VCTRL, mV"] + table(found, "dummy_mv", ".3f")
    lines += ["", f"{'run':<8}{'worst pm_deg':>14}  {'where':<34}{'worst dummy_mv':>16}  {'where':<34}"
              f"{'duty dummy_mv':>15}  {'where':<34}{'sunk_ua':>9}{'sourced_ua':>12}{'iq_ua':>8}"]
    for key, result in by_run.items():
        pm_point, pm = worst(result["points"], "pm_deg", least)
        mv_point, mv = worst(result["points"], "dummy_mv", greatest_magnitude)
        duty_point, duty = worst(result["duty"], "dummy_mv", greatest_magnitude)
        iq = max(figures["iq_ua"] for point, figures in result["points"].items() if point.state == "up1_dn1")
        currents = [figures["iout_ua"] for figures in result["duty"].values()]
        lines.append(f"{key:<8}{pm:14.1f}  {str(pm_point):<34}{mv:16.3f}  {str(mv_point):<34}"
                     f"{duty:15.3f}  {str(duty_point):<34}{-min(currents):9.2f}{max(currents):12.2f}{iq:8.1f}")
        misses += [f"  pm_deg {figures['pm_deg']:.1f} at {key}, {point}" for point, figures in result["points"].items()
                   if not figures["pm_deg"] >= PM_MIN_DEG]
        misses += [f"  dummy_mv {figures['dummy_mv']:.3f} at {key}, {point}"
                   for point, figures in result["points"].items() if not abs(figures["dummy_mv"]) <= DUMMY_MAX_MV]
        misses += [f"  duty dummy_mv {figures['dummy_mv']:.3f} at {key}, {point}"
                   for point, figures in result["duty"].items() if not abs(figures["dummy_mv"]) <= DUMMY_MAX_MV]
    lines.append("")
    if misses:
        lines.append(f"points outside {PM_MIN_DEG:g} degrees or {DUMMY_MAX_MV:g} mV ({len(misses)}):")
        lines += misses
    else:
        lines.append(f"every point holds {PM_MIN_DEG:g} degrees and {DUMMY_MAX_MV:g} mV")
    return "\n".join(lines), not misses


def write_csv(path, by_run):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "code", "state", "vctrl_v", "pm_deg", "ugf_hz", "dc_db", "dummy_mv", "iq_ua"])
        for key, result in by_run.items():
            for point, figures in result["points"].items():
                writer.writerow([key, point.code, point.state, f"{point.vctrl:g}", f"{figures['pm_deg']:.3f}",
                                 f"{figures['ugf_hz']:.6g}", f"{figures['dc_db']:.3f}", f"{figures['dummy_mv']:.5f}",
                                 f"{figures['iq_ua']:.4f}"])


def icp_top_ua(path=LIMITS):
    try:
        specs = tomllib.loads(Path(path).read_text()).get("spec", [])
        value = next(spec["max"] for spec in specs if isinstance(spec, dict) and spec.get("name") == "icp")
    except (OSError, tomllib.TOMLDecodeError, StopIteration, KeyError) as error:
        raise OpampAcError(f"{path}: no icp row with a max: {error!r}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise OpampAcError(f"{path}: the icp row's max is not a number")
    return float(value)


def characterise(folder, netlists, sizes, jobs=JOBS, models=None, runs=None):
    limits = read_limits()
    runs = limits.runs() if runs is None else runs
    top = icp_top_ua()
    decks = {run.key: run_deck(run, netlists, sizes, limits.icp_ua, top, models) for run in runs}

    def simulate(run):
        where = Path(folder) / run.key
        for old in where.glob("c*_*.txt"):
            old.unlink()
        try:
            spice.run(decks[run.key], where)
        except spice.SpiceError as error:
            raise OpampAcError(f"{run.key}: {error}") from None
        return read_run(where, (where / "run.out").read_text())

    return dict(zip((run.key for run in runs), parallel(jobs, simulate, runs)))


# second calculation at one point, from the operating point

HAND_RUN = "tt_27"
HAND_POINT = Point(16, "up0_dn0", 1.65)
HAND_DUMMY_POINT = Point(31, "up0_dn1", 1.65)

# name: instance path and device of the model
HAND_DEVICES = {
    "pair_n_a": ("xopamp.xpairn.xma", "nfet"), "pair_n_b": ("xopamp.xpairn.xmb", "nfet"),
    "pair_p_a": ("xopamp.xpairp.xma", "pfet"), "pair_p_b": ("xopamp.xpairp.xmb", "pfet"),
    "load_d": ("xopamp.xload.xm0", "pfet"), "load_o": ("xopamp.xload.xm1", "pfet"),
    "fold_a_d": ("xopamp.xfolda.xm0", "nfet"), "fold_a_o": ("xopamp.xfolda.xm1", "nfet"),
    "fold_b_d": ("xopamp.xfoldb.xm0", "nfet"), "fold_b_o": ("xopamp.xfoldb.xm1", "nfet"),
    "output": ("xopamp.xout.xm0", "pfet"), "sink": ("xopamp.xbiasn.xm2", "nfet"),
    "zero": ("xopamp.xzero.xm0", "pfet"),
    "source_cascode": ("xsource.xcasb.xm0", "pfet"), "sink_cascode": ("xsink.xcasb.xm0", "nfet"),
    "up_vctrl": ("xupv.xm0", "pfet"), "up_dummy": ("xupd.xm0", "pfet"),
    "dn_vctrl": ("xdnv.xm0", "nfet"), "dn_dummy": ("xdnd.xm0", "nfet"),
}
HAND_PARAMETERS = ("gm", "gds", "cgg", "capbd", "capbs", "cgdo")
HAND_NODES = ("x1", "ld", "dummy", "vctrl")


def hand_lines(prefix):
    lines = ["op"]
    for name, (path, device) in HAND_DEVICES.items():
        for parameter in HAND_PARAMETERS:
            lines.append(f"let {prefix}_{name}_{parameter} = @m.{path}.msky130_fd_pr__{device}_g5v0d10v5[{parameter}]")
    lines += [f"let {prefix}_v_{node} = v({'xopamp.' + node if node in ('x1', 'ld') else node})"
              for node in HAND_NODES]
    lines.append(f"let {prefix}_cc = @c.xopamp.xmiller.xc0.c1[capacitance]")
    return lines


def hand_names(prefix):
    names = [f"{prefix}_{name}_{parameter}" for name in HAND_DEVICES for parameter in HAND_PARAMETERS]
    return names + [f"{prefix}_v_{node}" for node in HAND_NODES] + [f"{prefix}_cc"]


def hand_deck(run, netlists, sizes, icp_ua, models=None):
    control = list(CONTROL)
    for point, prefix in ((HAND_POINT, "ac"), (HAND_DUMMY_POINT, "dc")):
        control += code_lines(point.code, run.vdd) + state_lines(point.state, run.vdd)
        control += [f"alter vctrl dc = {point.vctrl:g}"] + hand_lines(prefix)
        if prefix == "ac":
            control += probe_lines(point)
    return deck(f"kaot op-amp second calculation at {run.key}", run, bench(run, netlists, sizes, icp_ua), control,
                models)


def hand_estimate(values, prefix="ac"):
    """phase margin from the poles and zero of the operating point, and the figures it is made of"""
    def get(name, parameter):
        return abs(values[f"{prefix}_{name}_{parameter}"])

    def drain(name):
        return get(name, "capbd") + get(name, "cgdo")

    gm_n, gm_p = get("pair_n_a", "gm"), get("pair_p_b", "gm")
    gm1 = gm_n + gm_p
    cc = values[f"{prefix}_cc"] + get("output", "cgdo")
    c1 = get("output", "cgg") + drain("load_o") + drain("pair_n_b") + drain("fold_b_o")
    c2 = (get("output", "capbd") + drain("sink") + drain("source_cascode") + drain("sink_cascode")
          + drain("up_vctrl") + drain("dn_vctrl") + get("up_dummy", "cgg") + get("up_dummy", "capbd")
          + get("up_dummy", "capbs") + get("dn_dummy", "cgg") + get("dn_dummy", "capbd") + get("dn_dummy", "capbs"))
    c_ld = get("load_d", "cgg") + get("load_o", "cgg") + drain("pair_n_a") + drain("fold_a_o")
    c_fa = get("fold_a_d", "cgg") + get("fold_a_o", "cgg") + drain("pair_p_a")
    c_fb = get("fold_b_d", "cgg") + get("fold_b_o", "cgg") + drain("pair_p_b")
    p_ld, p_fa, p_fb = get("load_d", "gm") / c_ld, get("fold_a_d", "gm") / c_fa, get("fold_b_d", "gm") / c_fb
    gm2 = get("output", "gm")
    rz = 1 / get("zero", "gds")
    wu = gm1 / cc
    p2 = gm2 * cc / (c1 * c2 + cc * (c1 + c2))
    p3 = 1 / (rz * c1)
    zero = 1 / (cc * (rz - 1 / gm2))
    s = 1j * wu
    mirrors = (gm_n * (0.5 + 0.5 / (1 + s / p_ld))
               + gm_p * (0.5 / (1 + s / p_fb) + 0.5 / ((1 + s / p_fa) * (1 + s / p_ld)))) / gm1
    terms = {"second pole": -math.degrees(math.atan(wu / p2)),
             "nulling-resistor pole": -math.degrees(math.atan(wu / p3)),
             "zero": math.degrees(math.atan(wu / zero)), "mirrors": math.degrees(np.angle(mirrors))}
    return {"gm_n_us": gm_n * 1e6, "gm_p_us": gm_p * 1e6, "gm2_us": gm2 * 1e6, "rz_kohm": rz / 1e3,
            "cc_pf": cc * 1e12, "c1_ff": c1 * 1e15, "c2_ff": c2 * 1e15,
            "fu_mhz": wu / 2 / math.pi / 1e6, "p2_mhz": p2 / 2 / math.pi / 1e6, "p3_mhz": p3 / 2 / math.pi / 1e6,
            "zero_mhz": zero / 2 / math.pi / 1e6, "ld_mhz": p_ld / 2 / math.pi / 1e6,
            "fa_mhz": p_fa / 2 / math.pi / 1e6, "fb_mhz": p_fb / 2 / math.pi / 1e6,
            "terms": terms, "pm_deg": 90 + sum(terms.values())}


def dummy_estimate(values, prefix="dc"):
    """V(DUMMY) - VCTRL in mV: the imbalance V(X1) - V(LD) that the output stage asks for, over the first
    stage's gain. VCTRL over the DC loop gain is printed beside it for scale."""
    def get(name, parameter):
        return abs(values[f"{prefix}_{name}_{parameter}"])

    gm1 = get("pair_n_a", "gm") + get("pair_p_b", "gm")
    r1 = 1 / (get("load_o", "gds") + get("pair_n_b", "gds") + get("fold_b_o", "gds"))
    r2 = 1 / (get("output", "gds") + get("sink", "gds"))
    gain = gm1 * r1 * get("output", "gm") * r2
    imbalance = values[f"{prefix}_v_x1"] - values[f"{prefix}_v_ld"]
    return {"x1_minus_ld_mv": 1000 * imbalance, "first_stage_gain": gm1 * r1, "loop_gain_db": 20 * math.log10(gain),
            "vctrl_over_loop_gain_mv": 1000 * values[f"{prefix}_v_vctrl"] / gain,
            "dummy_hand_mv": 1000 * imbalance / (gm1 * r1),
            "dummy_mv": 1000 * (values[f"{prefix}_v_dummy"] - values[f"{prefix}_v_vctrl"])}


def second_calculation(folder, netlists, sizes, models=None):
    limits = read_limits()
    run = next(run for run in limits.runs() if run.key == HAND_RUN)
    text = hand_deck(run, netlists, sizes, limits.icp_ua, models)
    names = hand_names("ac") + hand_names("dc") + [f"dummy_mv_{HAND_POINT.tag}", f"iq_ua_{HAND_POINT.tag}"]
    try:
        values = spice.run(text, folder, names)
    except spice.SpiceError as error:
        raise OpampAcError(str(error)) from None
    frequency, gain = loop_gain(read_probe(Path(folder) / f"{HAND_POINT.tag}_v.txt"),
                                read_probe(Path(folder) / f"{HAND_POINT.tag}_i.txt"))
    ugf, pm, _ = margin(frequency, gain)
    hand = hand_estimate(values)
    dummy = dummy_estimate(values)
    lines = [f"phase margin at {run.key}, {HAND_POINT}",
             *[f"  {key:<10} {value:10.3f}" for key, value in hand.items() if key not in ("terms", "pm_deg")],
             *[f"  {term:<22} {value:8.2f} degrees" for term, value in hand["terms"].items()],
             f"  by hand {hand['pm_deg']:.1f} degrees at {hand['fu_mhz']:.2f} MHz, simulated {pm:.1f} degrees "
             f"at {ugf / 1e6:.2f} MHz",
             f"dummy node at {run.key}, {HAND_DUMMY_POINT}",
             *[f"  {key:<18} {value:10.4f}" for key, value in dummy.items()]]
    return "\n".join(lines), abs(hand["pm_deg"] - pm) <= 10


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kaot.chargepump.opampac",
                                     description="loop gain and dummy-node error of kaot_cp_opamp on schematics")
    parser.add_argument("--netlists", default="build/netlist", help="folder of the cells' schematics")
    parser.add_argument("--sizes", default=str(SIZES), help="sizes file with the switch entry")
    parser.add_argument("--build", default="build/opamp-ac", help="run folders")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once, one thread each")
    parser.add_argument("--run", action="append", help="only this run, as corner_temperature (repeatable)")
    parser.add_argument("--second", action="store_true",
                        help=f"only the hand estimates at {HAND_RUN}, {HAND_POINT} and {HAND_DUMMY_POINT}")
    args = parser.parse_args(argv)
    try:
        try:
            sizes = load_sizes(args.sizes)
        except (OSError, ValueError) as error:
            raise OpampAcError(f"{args.sizes}: cannot read the sizes: {error}") from None
        if args.second:
            text, agrees = second_calculation(Path(args.build) / "second", args.netlists, sizes)
            print(text)
            return 0 if agrees else 1
        runs = read_limits().runs()
        if args.run:
            unknown = sorted(set(args.run) - {run.key for run in runs})
            if unknown:
                raise OpampAcError(f"no run {', '.join(unknown)}")
            runs = [run for run in runs if run.key in args.run]
        by_run = characterise(args.build, args.netlists, sizes, min(args.jobs, JOBS), runs=runs)
        write_csv(Path(args.build) / "points.csv", by_run)
        text, passed = report(by_run)
    except (OpampAcError, SizingError) as error:
        print(f"opamp-ac failed: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
