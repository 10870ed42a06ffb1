"""saturation margins of the charge pump's mirrors, cascodes and trim units with the bias's own cascode gates"""

import argparse
import math
import re
import sys
from pathlib import Path

from kaot import spice
from kaot.chargepump.sizing import MARGIN_V, NFET, PFET, SizingError, deck, parallel, read_limits
from kaot.sizes import SIZES, load_sizes

CELLS = ("kaot_cp_bias", "kaot_cp_sink", "kaot_cp_source", "kaot_cp_trim")
VCTRL = (0.8, 1.65, 2.5)
CODES = (0, 16, 31)
BITS = 5

GROUPS = ("sink mirror", "sink cascodes", "source mirror", "source cascodes", "trim units")

# name: group, instance path of the model device, device, trim bit (None: carries current at every code)
DEVICES = {
    "sink_xa": ("sink mirror", "xsink.xmirror.xm0", NFET, None),
    "sink_xb": ("sink mirror", "xsink.xmirror.xm1", NFET, None),
    "sink_xc": ("sink mirror", "xsink.xmirror.xm2", NFET, None),
    "sink_casa": ("sink cascodes", "xsink.xcasa.xm0", NFET, None),
    "sink_casb": ("sink cascodes", "xsink.xcasb.xm0", NFET, None),
    "sink_casc": ("sink cascodes", "xsink.xcasc.xm0", NFET, None),
    "source_xa": ("source mirror", "xsource.xmirror.xm0", PFET, None),
    "source_xb": ("source mirror", "xsource.xmirror.xm1", PFET, None),
    "source_casa": ("source cascodes", "xsource.xcasa.xm0", PFET, None),
    "source_casb": ("source cascodes", "xsource.xcasb.xm0", PFET, None),
    **{f"trim_bit{bit}": ("trim units", f"xtrim.xarray.xm{bit}", PFET, bit) for bit in range(BITS)},
    "trim_off": ("trim units", f"xtrim.xarray.xm{BITS}", PFET, None),
}


class RefsError(ValueError):
    """a run that cannot be judged: a missing netlist, window or figure"""


# the sign-off bench benches/refs.sp: sys_pct once, then iup_ua, idn_ua and vctrl_pct at each point
BENCH_CODES = (16, 31)
BENCH_SWEEP = tuple(round(0.8 + 0.1 * step, 1) for step in range(18))
BENCH_FIGURES = ("iup_ua", "idn_ua", "vctrl_pct")
BENCH_LINE = re.compile(r"^(sys_pct|iup_ua|idn_ua|vctrl_pct)\b")


def read_bench(text):
    """the figures of one run of the refs bench as {"sys_pct": value, "points": [(code, vctrl, figures)]}"""
    error = spice.ERRORS.search(text)
    if error:
        line = text[text.rfind("\n", 0, error.start()) + 1:].splitlines()[0]
        raise RefsError(f"ngspice reported an error: {line.strip()}")
    values = {name: [] for name in ("sys_pct",) + BENCH_FIGURES}
    for line in text.splitlines():
        if not BENCH_LINE.match(line):
            continue
        match = spice.FIGURE.match(line)
        if not match:
            raise RefsError(f"garbled figure line: {line.strip()!r}")
        values[match.group(1)].append(float(match.group(2)))
    if len(values["sys_pct"]) != 1:
        raise RefsError(f"sys_pct is printed {len(values['sys_pct'])} times, not once")
    count = len(BENCH_CODES) * len(BENCH_SWEEP)
    for name in BENCH_FIGURES:
        if len(values[name]) != count:
            raise RefsError(f"{name} is printed {len(values[name])} times, not once at each of {count} points")
    points = [(code, vctrl) for code in BENCH_CODES for vctrl in BENCH_SWEEP]
    return {"sys_pct": values["sys_pct"][0],
            "points": [(code, vctrl, {name: values[name][index] for name in BENCH_FIGURES})
                       for index, (code, vctrl) in enumerate(points)]}


def tag(volts):
    return f"{volts:g}".replace(".", "p")


def figure(device, code, vctrl):
    return f"margin_{device}_c{code}_{tag(vctrl)}_v"


def point(code, vctrl):
    return f"{vctrl:g} V code {code}"


def figure_names():
    names = ["vcasn_v", "vcasp_v"]
    for code in CODES:
        for vctrl in VCTRL:
            names += [figure(device, code, vctrl) for device in DEVICES]
    return names


def is_on(device, code):
    bit = DEVICES[device][3]
    return bit is None or bool(code >> bit & 1)


def run_deck(run, netlists, icp_ua, models=None):
    """the four cells wired as in kaot_cp with both outputs held at VCTRL, op at every code and VCTRL"""
    netlists = Path(netlists).resolve()
    missing = [cell for cell in CELLS if not (netlists / f"{cell}.spice").is_file()]
    if missing:
        raise RefsError(f"no netlist of {', '.join(missing)} in {netlists}")
    body = [f".include {netlists / cell}.spice" for cell in CELLS] + [
        "xbias vdd 0 iref vcasn vcasp iopamp kaot_cp_bias",
        "xsink iref vcasn vctrl irefp 0 kaot_cp_sink",
        "xsource irefp vcasp vctrl trim vdd kaot_cp_source",
        "xtrim vdd 0 irefp trim4 trim3 trim2 trim1 trim0 trim kaot_cp_trim",
        f"ibias vdd iref {icp_ua:g}u",
        f"viopamp iopamp 0 {run.vdd - 1:g}",
        f"vctrl vctrl 0 {VCTRL[1]:g}",
        *[f"vtrim{bit} trim{bit} 0 0" for bit in range(BITS)],
    ]
    control = []
    for code in CODES:
        control += [f"alter vtrim{bit} dc = {run.vdd if code >> bit & 1 else 0:g}" for bit in range(BITS)]
        for vctrl in VCTRL:
            control += [f"alter vctrl dc = {vctrl:g}", "op"]
            if code == 16 and vctrl == VCTRL[1]:
                control += ["let vcasn_v = v(vcasn)", "let vcasp_v = v(vcasp)"]
            # the model gives vds and vdsat of a pfet with the sign of an nfet
            for device, (_, instance, model, _) in DEVICES.items():
                path = f"@m.{instance}.msky130_fd_pr__{model}"
                control.append(f"let {figure(device, code, vctrl)} = abs({path}[vds]) - abs({path}[vdsat])")
    return deck(f"kaot charge-pump references, saturation margins at {run.key}", run, body, control, models)


def windows(sizes, key):
    """the sizing's cascode-gate windows of one run as {"vcasn": (low, high), "vcasp": (low, high)}"""
    found = {}
    for gate, side in (("vcasn", "sink"), ("vcasp", "source")):
        try:
            entry = sizes[side][gate][key]
            low, high = float(entry["low"]), float(entry["high"])
        except (KeyError, TypeError, ValueError):
            raise RefsError(f"the sizes file holds no {gate} window for run {key}") from None
        if not (math.isfinite(low) and math.isfinite(high) and low <= high):
            raise RefsError(f"the {gate} window for run {key} is not a range: {low:g} to {high:g}")
        found[gate] = (low, high)
    return found


def margins(figures):
    """margin by device and (code, vctrl), None where a trim bit is off"""
    names = figure_names()
    missing = [name for name in names if name not in figures]
    if missing:
        raise RefsError(f"figures missing: {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    garbled = [name for name in names if not math.isfinite(figures[name])]
    if garbled:
        raise RefsError(f"figures not finite: {', '.join(garbled[:4])}")
    return {device: {(code, vctrl): figures[figure(device, code, vctrl)] if is_on(device, code) else None
                     for code in CODES for vctrl in VCTRL}
            for device in DEVICES}


def worst(by_run, devices):
    """least margin of the devices over every run and point as (margin, device, run, (code, vctrl))"""
    found = None
    for key, by_device in by_run.items():
        for device in devices:
            for where, value in by_device[device].items():
                if value is not None and (found is None or value < found[0]):
                    found = (value, device, key, where)
    return found


def report(results):
    """results: run key -> {"margins", "vcasn_v", "vcasp_v", "windows"}"""
    keys = list(results)
    by_run = {key: result["margins"] for key, result in results.items()}
    lines = ["least margin |VDS| - |VDSAT| over VCTRL = 0.8, 1.65 and 2.5 V and codes 0, 16 and 31, in V",
             f"{'device':<16}" + "".join(f"{key:>9}" for key in keys)]
    for device in DEVICES:
        cells = []
        for key in keys:
            least = worst({key: by_run[key]}, [device])
            cells.append(f"{least[0]:9.3f}" if least else f"{'off':>9}")
        lines.append(f"{device:<16}" + "".join(cells))

    lines.append("")
    lines.append("cascode gates from kaot_cp_bias at 1.65 V and code 16, against the sizing's windows, in V")
    lines.append(f"{'':<16}" + "".join(f"{key:>9}" for key in keys))
    outside = []
    for gate in ("vcasn", "vcasp"):
        lines.append(f"{gate:<16}" + "".join(f"{results[key][gate + '_v']:9.3f}" for key in keys))
        lines.append(f"{gate + ' low':<16}" + "".join(f"{results[key]['windows'][gate][0]:9.3f}" for key in keys))
        lines.append(f"{gate + ' high':<16}" + "".join(f"{results[key]['windows'][gate][1]:9.3f}" for key in keys))
        for key in keys:
            low, high = results[key]["windows"][gate]
            value = results[key][gate + "_v"]
            if not low <= value <= high:
                outside.append(f"  {gate} {value:.3f} V at {key}, window {low:.3f} to {high:.3f} V")

    lines.append("")
    lines.append("least margin of each group")
    for group in GROUPS:
        members = [device for device, entry in DEVICES.items() if entry[0] == group]
        least = worst(by_run, members)
        if least is None:
            raise RefsError(f"no device of the {group} carries current at any point")
        value, device, key, (code, vctrl) = least
        lines.append(f"  {group:<16} {value:7.3f} V  {device} at {key}, {point(code, vctrl)}")

    below = []
    for device in DEVICES:
        for key in keys:
            for (code, vctrl), value in by_run[key][device].items():
                if value is not None and value < MARGIN_V:
                    below.append(f"  {device} at {key}, {point(code, vctrl)}: {value:.3f} V")
    lines.append("")
    if below:
        lines.append(f"margins below {MARGIN_V:g} V ({len(below)} points):")
        lines += below
    else:
        lines.append(f"no margin below {MARGIN_V:g} V")
    if outside:
        lines.append("cascode gates outside their windows:")
        lines += outside
    else:
        lines.append("every cascode gate lies inside its window")
    return "\n".join(lines)


def read_run(text, window):
    """the margins and cascode gates of one run from its ngspice output"""
    figures = spice.parse(text, figure_names())
    return {"margins": margins(figures), "vcasn_v": figures["vcasn_v"], "vcasp_v": figures["vcasp_v"],
            "windows": window}


def characterise(folder, netlists, sizes, jobs=2, models=None):
    limits = read_limits()
    runs = limits.runs()
    found = {run.key: windows(sizes, run.key) for run in runs}
    decks = {run.key: run_deck(run, netlists, limits.icp_ua, models) for run in runs}

    def simulate(run):
        spice.run(decks[run.key], Path(folder) / run.key, figure_names())
        return read_run((Path(folder) / run.key / "run.out").read_text(), found[run.key])

    return dict(zip((run.key for run in runs), parallel(jobs, simulate, runs)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kaot.chargepump.refs",
                                     description="saturation margins of the sink, source and trim under kaot_cp_bias")
    parser.add_argument("--netlists", default="build/netlist", help="folder of the cells' schematics")
    parser.add_argument("--sizes", default=str(SIZES), help="sizes file with the cascode-gate windows")
    parser.add_argument("--build", default="build/refs-dc", help="run folders")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    try:
        try:
            sizes = load_sizes(args.sizes)
        except (OSError, ValueError) as error:
            raise RefsError(f"{args.sizes}: cannot read the sizes: {error}") from None
        results = characterise(args.build, args.netlists, sizes, args.jobs)
        text = report(results)
    except (RefsError, SizingError, spice.SpiceError) as error:
        print(f"refs-dc failed: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
