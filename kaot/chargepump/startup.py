import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kaot import spice
from kaot.chargepump.bias import Bias
from kaot.chargepump.sizing import read_limits

PROGRAM = "python -m kaot.chargepump.startup"
ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
CELLS = ("kaot_cp_sink", "kaot_cp_source", "kaot_cp_trim")
JOBS = 2

RAMPS_US = (1, 100)
DELAY_US = 10
DEADLINE_US = 50
BAND = 0.01
# a case is settled only when it stays in its band this long before the end, and its end agrees
# with the operating point to a tenth of the band
HOLD_US = 100
TAIL_US = 250
DC_AGREEMENT = 0.1 * BAND
MAX_STEP_NS = 100

# signal: column of the waveform file, operating-point figure, unit
SIGNALS = {
    "vcasn": ("vcasn_v", "op_vcasn_v", "V"),
    "vcasp": ("vcasp_v", "op_vcasp_v", "V"),
    "iref": ("iref_v", "op_iref_v", "V"),
    "iup": ("iup_ua", "op_iup_ua", "uA"),
    "idn": ("idn_ua", "op_idn_ua", "uA"),
    "iopamp": ("iopamp_ua", "op_iopamp_ua", "uA"),
}
WAVE = "wave.txt"
LOOP = "loop.txt"
LOOP_COLUMNS = ("forced_v", "returned_v", "returned_limited_v", "iref_v", "iref_limited_v", "ibias_limited_ua")

# start: name, node voltages as fractions of VDD, given to .nodeset and .ic
BIAS_NODES = ("iref", "vcasn", "vcasp", "xbias.xp", "xbias.xpn", "xbias.xn", "xbias.xo", "irefp")
STARTS = {
    "zero": {node: 0.0 for node in BIAS_NODES},
    "off_rails": {"vcasn": 0.02, "vcasp": 0.98},
    "on_rails": {"vcasn": 0.98, "vcasp": 0.02},
}
STATE_FIGURES = ["op_vcasn_v", "op_vcasp_v", "op_iref_v", "op_iup_ua", "op_idn_ua", "op_iopamp_ua",
                 "end_vcasn_v", "end_vcasp_v", "end_iref_v", "end_iup_ua", "end_idn_ua", "end_iopamp_ua",
                 "peak_iref_v"]


class StartupError(ValueError):
    """a waveform or a run that the start-up analysis cannot use"""


@dataclass(frozen=True)
class Case:
    ramp_us: float
    delayed: bool

    @property
    def name(self):
        return f"ramp{self.ramp_us:g}u_" + ("late" if self.delayed else "early")

    @property
    def arrival_us(self):
        return self.ramp_us + DELAY_US if self.delayed else 0.0

    @property
    def ready_us(self):
        """when the supply is at its final value and IBIAS flows"""
        return max(self.ramp_us, self.arrival_us)

    @property
    def stop_us(self):
        return self.ready_us + TAIL_US


CASES = tuple(Case(ramp, delayed) for ramp in RAMPS_US for delayed in (False, True))


# waveforms

def read_waves(path, columns, scale="time"):
    """the scale and the named columns of a wrdata file written with wr_singlescale and wr_vecnames"""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise StartupError(f"{path}: cannot read the waveforms: {error}") from None
    if len(lines) < 3:
        raise StartupError(f"{path}: fewer than two points")
    header = [name.lower() for name in lines[0]]
    if header[0] != scale:
        raise StartupError(f"{path}: the first column is {header[0]!r}, not {scale}")
    missing = [name for name in columns if name not in header]
    if missing:
        raise StartupError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise StartupError(f"{path}:{number}: {len(fields)} fields, the header names {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise StartupError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise StartupError(f"{path}:{number}: a field is not finite")
        rows.append(row)
    # wrdata prints 9 digits, so points closer than that repeat a time and only the last is kept
    if any(later[0] < earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise StartupError(f"{path}: {scale} does not increase")
    rows = [row for row, following in zip(rows, rows[1:] + [None]) if following is None or following[0] != row[0]]
    if len(rows) < 2:
        raise StartupError(f"{path}: fewer than two points")
    times = [row[0] for row in rows]
    return times, {name: [row[header.index(name)] for row in rows] for name in columns}


def settling_time(times, values, final, band=BAND):
    """the last time the waveform leaves final ± band·|final|, interpolated; inf when it ends outside"""
    if len(times) != len(values) or len(times) < 2:
        raise StartupError("a waveform needs at least two points and one time for each")
    limit = band * abs(final)
    outside = [index for index, value in enumerate(values) if abs(value - final) > limit]
    if not outside:
        return times[0]
    last = outside[-1]
    if last == len(values) - 1:
        return math.inf
    before, after = values[last], values[last + 1]
    edge = final + limit if before > final else final - limit
    if after == before:
        return times[last + 1]
    return times[last] + (times[last + 1] - times[last]) * (edge - before) / (after - before)


def settled(time, stop, final, operating, hold=HOLD_US * 1e-6, agreement=DC_AGREEMENT):
    """the settling time when the waveform held its band to the end and agrees with the operating point"""
    if not math.isfinite(time) or time > stop - hold:
        return None
    if operating == 0 or abs(final - operating) > agreement * abs(operating):
        return None
    return time


def worst(times):
    """the signal that settles last, an unsettled one (None) before any other"""
    if not times:
        raise StartupError("no settling times to compare")
    return max(times.items(), key=lambda item: math.inf if item[1] is None else item[1])


def judge(case, times, deadline=DEADLINE_US * 1e-6):
    """pass or fail under both readings: settled by the deadline from time 0, and from when the case is ready"""
    name, time = worst(times)
    if time is None:
        return name, None, False, False
    return name, time, time <= deadline, time - case.ready_us * 1e-6 <= deadline


def analyse(folder, case, figures):
    times, waves = read_waves(Path(folder) / WAVE, [column for column, _, _ in SIGNALS.values()])
    stop = times[-1]
    if stop < case.stop_us * 1e-6 * (1 - 1e-6):
        raise StartupError(f"{folder}: the transient ends at {stop * 1e6:g} us, before {case.stop_us:g} us")
    results = {}
    for signal, (column, figure, _) in SIGNALS.items():
        values = waves[column]
        final = values[-1]
        time = settling_time(times, values, final)
        results[signal] = {"final": final, "operating": figures[figure], "raw": time,
                           "time": settled(time, stop, final, figures[figure])}
    return results


# decks

def conditions(run, models, netlists, lines=()):
    text = [f".lib {models} {run.corner}", f".temp {run.temp:g}", f".param vdd={run.vdd:g}",
            f".csparam supply={run.vdd:g}"]
    text += [f'.include "{path}"' for path in netlists]
    return "\n".join(text + list(lines)) + "\n"


def case_lines(case):
    # the early case still needs increasing PWL times, so its arrival is a flat step at 1 ns
    before = "0" if case.delayed else "1"
    return [f".param ramp={case.ramp_us:g}u arrival={max(case.arrival_us, 1e-3):g}u before={before}",
            f".csparam tstop={case.stop_us:g}u tmax={MAX_STEP_NS:g}n"]


def start_lines(start, vdd):
    voltages = " ".join(f"v({node})={fraction * vdd:g}" for node, fraction in STARTS[start].items())
    return [f".nodeset {voltages}", f".ic {voltages}"]


def netlists(build, cells_folder):
    """the cells' netlists, with the bias written afresh from the sizes file"""
    # the decks run in folders of their own, so they include by absolute path
    folder = Path(build).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bias = folder / "kaot_cp_bias.spice"
    bias.write_text(Bias().spice())
    cells = [Path(cells_folder).resolve() / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in cells if not path.is_file()]
    if missing:
        raise StartupError(f"no netlist at {', '.join(missing)}; make netlists writes them")
    return cells + [bias]


def runner(bench, folder, text, names):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "conditions.spice").write_text(text)
    for stale in (WAVE, LOOP):
        (folder / stale).unlink(missing_ok=True)
    return spice.run(bench.read_text(), folder, names)


def parallel(jobs, work, items):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(work, items))


def crossings(forced, returned):
    """forced values where the returned VCASN crosses the forced one, each a DC solution of the loop"""
    found = []
    for index in range(len(forced) - 1):
        low, high = returned[index] - forced[index], returned[index + 1] - forced[index + 1]
        if low == 0:
            found.append(forced[index])
        elif low * high < 0:
            found.append(forced[index] + (forced[index + 1] - forced[index]) * low / (low - high))
    if returned[-1] == forced[-1]:
        found.append(forced[-1])
    return found


# report

def microseconds(time):
    return "not settled" if time is None else f"{time * 1e6:.2f}"


def print_table(results):
    signals = list(SIGNALS)
    print("settling time into 1% of the final value, us from time 0")
    print(f"{'run':<8}{'case':<17}" + "".join(f"{signal:>12}" for signal in signals)
          + f"{'worst':>22}{'ready':>8}{'by 50 us':>10}{'ready+50':>10}")
    for (run, case), entry in results.items():
        name, time, literal, lead = judge(case, {signal: entry[signal]["time"] for signal in signals})
        cells = "".join(f"{microseconds(entry[signal]['time']):>12}" for signal in signals)
        print(f"{run:<8}{case.name:<17}{cells}{name + ' ' + microseconds(time):>22}{case.ready_us:>8g}"
              f"{'pass' if literal else 'FAIL':>10}{'pass' if lead else 'FAIL':>10}")
    print()
    print("final value (end of transient) and operating point")
    print(f"{'run':<8}{'case':<17}" + "".join(f"{signal + ' ' + SIGNALS[signal][2]:>20}" for signal in signals)
          + f"{'peak IREF V':>13}")
    for (run, case), entry in results.items():
        cells = "".join(f"{entry[signal]['final']:>10.4f}/{entry[signal]['operating']:<9.4f}" for signal in signals)
        print(f"{run:<8}{case.name:<17}{cells}{entry['peak_iref_v']:>13.4g}")


def print_states(states, loops):
    print()
    print("operating points (op) and 100 us transients (end) from forced starts")
    print(f"{'run':<8}{'start':<11}" + "".join(f"{name:>15}" for name in STATE_FIGURES))
    for (run, start), figures in states.items():
        print(f"{run:<8}{start:<11}" + "".join(f"{figures[name]:>15.5g}" for name in STATE_FIGURES))
    print()
    print("loop broken at VCASN, forced from 0 to VDD: solutions (forced = returned), V")
    print(f"{'run':<8}{'ideal IBIAS':>24}{'limited IBIAS':>24}{'returned at 0':>15}{'limited':>10}{'IREF at 0':>12}")
    for run, loop in loops.items():
        print(f"{run:<8}{' '.join(f'{value:.4f}' for value in loop['ideal']):>24}"
              f"{' '.join(f'{value:.4f}' for value in loop['limited']):>24}"
              f"{loop['low_returned_v']:>15.4f}{loop['low_returned_limited_v']:>10.4f}{loop['low_iref_v']:>12.4g}")


# flow

def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="power-up transient and start-up states of kaot_cp_bias")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "bias-startup")
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "netlist",
                        help="folder of the sink, source and trim netlists")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once, one thread each")
    parser.add_argument("--runs", nargs="*", help="run keys, every run of the limits by default")
    args = parser.parse_args(argv)

    try:
        runs = read_limits().runs()
        if args.runs:
            unknown = sorted(set(args.runs) - {run.key for run in runs})
            if unknown:
                raise StartupError(f"no run {', '.join(unknown)} in the limits")
            runs = [run for run in runs if run.key in args.runs]
        models = spice.models()
        paths = netlists(args.build, args.netlists)
        names = [figure for _, figure, _ in SIGNALS.values()] + ["peak_iref_v", "start_iref_v"]

        def transient(item):
            run, case = item
            folder = args.build / run.key / case.name
            figures = runner(BENCHES / "bias_startup.sp", folder,
                             conditions(run, models, paths, case_lines(case)), names)
            entry = analyse(folder, case, figures)
            entry["peak_iref_v"] = figures["peak_iref_v"]
            return entry

        def state(item):
            run, start = item
            folder = args.build / run.key / f"start_{start}"
            return runner(BENCHES / "bias_states.sp", folder,
                          conditions(run, models, paths, start_lines(start, run.vdd)), STATE_FIGURES)

        def loop(run):
            folder = args.build / run.key / "loop"
            figures = runner(BENCHES / "bias_loop.sp", folder, conditions(run, models, paths),
                             ["low_returned_v", "low_returned_limited_v", "low_iref_v"])
            _, waves = read_waves(folder / LOOP, LOOP_COLUMNS, scale="v-sweep")
            forced = waves["forced_v"]
            return {"ideal": crossings(forced, waves["returned_v"]),
                    "limited": crossings(forced, waves["returned_limited_v"]), **figures}

        items = [(run, case) for run in runs for case in CASES]
        results = dict(zip(((run.key, case) for run, case in items), parallel(args.jobs, transient, items)))
        starts = [(run, start) for run in runs for start in STARTS]
        states = dict(zip(((run.key, start) for run, start in starts), parallel(args.jobs, state, starts)))
        loops = dict(zip((run.key for run in runs), parallel(args.jobs, loop, runs)))
    except (spice.SpiceError, StartupError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1

    print_table(results)
    print_states(states, loops)

    failed = [f"{run} {case.name}" for (run, case), entry in results.items()
              if not judge(case, {signal: entry[signal]["time"] for signal in SIGNALS})[3]]
    several = [run for run, entry in loops.items() if len(entry["ideal"]) != 1 or len(entry["limited"]) != 1]
    if several:
        print(f"loop with other than one solution at {', '.join(several)}")
    if failed:
        print(f"not settled within {DEADLINE_US} us of the supply and IBIAS: {', '.join(failed)}")
    return 1 if failed or several else 0


if __name__ == "__main__":
    sys.exit(main())
