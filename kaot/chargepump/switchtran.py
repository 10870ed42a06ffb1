import argparse
import math
import sys
from pathlib import Path

from kaot import spice
from kaot.chargepump.sizing import parallel, read_limits
from kaot.chargepump.startup import StartupError, read_waves

PROGRAM = "python -m kaot.chargepump.switchtran"
ROOT = Path(__file__).resolve().parents[2]
CELL = "kaot_cp_switch"
JOBS = 2

ICP_UA = 20.0
VCTRL = 1.65
# VCTRL and DUMMY of the operating points before the transient, with both inputs low
DROP_VCTRL = (0.8, 1.65, 2.5)
EDGE_PS = 100
# the VCTRL switch has switched when it carries half of the pair's current
HALF = 0.5
# the on switch must carry ICP to this share at the end of each edge's window
SETTLED = 0.02

# input edges: name, input, direction, start in ns. Each window lasts until the next edge, long
# enough for the weak pull-ups and pull-downs to bring the gates to the rails.
WINDOW_NS = 40.0
EDGES = (
    ("up_rise", "up", "rise", 2.0),
    ("up_fall", "up", "fall", 2.0 + WINDOW_NS),
    ("dn_rise", "dn", "rise", 2.0 + 2 * WINDOW_NS),
    ("dn_fall", "dn", "fall", 2.0 + 3 * WINDOW_NS),
)
STOP_NS = 2.0 + 4 * WINDOW_NS
STEP_PS = 5

# pair: switch on VCTRL, switch on DUMMY (instances of the cell), and the pair's source node
PAIRS = {"up": ("xup", "xupdummy"), "dn": ("xdn", "xdndummy")}
SOURCES = {"up": "upin", "dn": "dnin"}
MODELS = {"up": "pfet_g5v0d10v5", "dn": "nfet_g5v0d10v5"}
SWITCHES = tuple(instance[1:] for pair in PAIRS.values() for instance in pair)
WAVE = "wave.txt"
DROPS = tuple(f"drop_{pair}_{volts:g}_mv".replace(".", "p") for volts in DROP_VCTRL for pair in PAIRS)
COLUMNS = ("v(up)", "v(dn)") + tuple(f"{kind}_{switch}" for switch in SWITCHES for kind in ("i", "od"))


class SwitchTranError(ValueError):
    """a waveform or a run from which the switching figures cannot be taken"""


def switch_devices(text):
    """each switch's kit devices in the cell's netlist, as instance paths under xsw

    A schematic switch is one Mos subcell with its device XM0, and an extracted switch is one
    kit device a finger, either way round. The model gives the drain current of a finger with
    the same sign whichever way round it is drawn, so the fingers' currents simply add up.
    """
    top = None
    found = {switch: [] for switch in SWITCHES}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            top = fields[1] == CELL
            continue
        if fields[0].lower().startswith(".ends"):
            top = False
            continue
        if not top or not fields[0].upper().startswith("X") or len(fields) < 6:
            continue
        name, drain, gate, source, _, model = fields[:6]
        switch = gate.lower()[1:] if gate.lower().startswith("g") else None
        if switch not in found:
            continue
        pair = "up" if switch.startswith("up") else "dn"
        outer = "VCTRL" if switch in ("up", "dn") else "DUMMY"
        ends = {drain.upper(), source.upper()}
        if ends != {outer, SOURCES[pair].upper()}:
            raise SwitchTranError(f"{name} on gate {gate} joins {drain} and {source}, not {outer} and "
                                  f"{SOURCES[pair].upper()}")
        path = f"xsw.{name.lower()}" if model.startswith("sky130_fd_pr__") else f"xsw.{name.lower()}.xm0"
        found[switch].append(path)
    missing = [switch for switch, devices in found.items() if not devices]
    if missing:
        raise SwitchTranError(f"no device of the switch {', '.join(missing)} in the netlist of {CELL}")
    return found


def deck(run, netlist, models):
    """the cell with ideal 20 uA sources on UPIN and DNIN, VCTRL and DUMMY held, and both inputs pulsed"""
    try:
        devices = switch_devices(Path(netlist).read_text())
    except OSError as error:
        raise SwitchTranError(f"cannot read the netlist: {error}") from None
    rise = f"{EDGE_PS}p"
    width = WINDOW_NS - EDGE_PS / 1000

    def pulse(start):
        return f"pulse(0 {run.vdd:g} {start:g}n {rise} {rise} {width:g}n {STOP_NS * 2:g}n)"

    lines = [f"kaot_cp_switch make-before-break transient at {run.key}",
             f".lib {models} {run.corner}", f".temp {run.temp:g}", f".include {netlist}",
             f"vsupply vdd 0 {run.vdd:g}",
             "xsw vdd 0 up dn upin dnin vctrl dummy kaot_cp_switch",
             f"iupin vdd upin {ICP_UA:g}u", f"idnin dnin 0 {ICP_UA:g}u",
             f"vctrl vctrl 0 {VCTRL:g}", f"vdummy dummy 0 {VCTRL:g}",
             f"vup up 0 {pulse(EDGES[0][3])}", f"vdn dn 0 {pulse(EDGES[2][3])}",
             ".control", "set num_threads=1"]

    # drop across each on dummy switch at three levels, which the off VCTRL switch sees as well
    for volts in DROP_VCTRL:
        tag = f"{volts:g}".replace(".", "p")
        lines += [f"alter vctrl dc = {volts:g}", f"alter vdummy dc = {volts:g}", "op",
                  f"let drop_up_{tag}_mv = 1e3 * (v(upin) - v(dummy))", f"print drop_up_{tag}_mv",
                  f"let drop_dn_{tag}_mv = 1e3 * (v(dummy) - v(dnin))", f"print drop_dn_{tag}_mv"]
    lines += [f"alter vctrl dc = {VCTRL:g}", f"alter vdummy dc = {VCTRL:g}"]
    saved, derived = ["v(up)", "v(dn)", "v(upin)", "v(dnin)"], []
    for pair, instances in PAIRS.items():
        for instance in instances:
            fingers = [f"@m.{path}.msky130_fd_pr__{MODELS[pair]}" for path in devices[instance[1:]]]
            gate = f"v(xsw.g{instance[1:]})"
            saved += [f"{device}[id]" for device in fingers] + [f"{fingers[0]}[vth]", gate]
            current = " + ".join(f"{device}[id]" for device in fingers)

            # channel current in uA, without the gate coupling that the terminal current carries,
            # and the gate overdrive |VGS| - |VTH|, above zero while the switch conducts. Gate
            # coupling can pull UPIN below or DNIN above VCTRL for a moment, and the switch then
            # conducts the other way, so its source is taken at the end further from its gate.
            ends = f"v({SOURCES[pair]}) + {VCTRL:g}", f"abs(v({SOURCES[pair]}) - {VCTRL:g})"
            if pair == "up":
                drive = f"({ends[0]} + {ends[1]}) / 2 - {gate}"
            else:
                drive = f"{gate} - ({ends[0]} - {ends[1]}) / 2"
            derived += [f"let i_{instance[1:]} = 1e6 * abs({current})",
                        f"let od_{instance[1:]} = {drive} - abs({fingers[0]}[vth])"]
    lines += [f"save {' '.join(saved)}", f"tran {STEP_PS}p {STOP_NS:g}n 0 {STEP_PS}p", *derived]
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"wrdata {WAVE} v(up) v(dn) {' '.join(COLUMNS[2:])}",
              "let tran_done = 1", "print tran_done", ".endc", ".end", ""]
    return "\n".join(lines)


def crossing(times, values, level, direction, start, end, last=False):
    """the first (or last) time in [start, end] at which the waveform crosses level going up or down,
    interpolated, or None"""
    found = None
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 < start or t0 > end:
            continue
        v0, v1 = values[index - 1], values[index]
        if direction == "rise" and v0 < level <= v1 or direction == "fall" and v0 > level >= v1:
            found = t0 + (t1 - t0) * (level - v0) / (v1 - v0)
            if not last:
                return found
    return found


def _value_at(times, values, when):
    for index in range(1, len(times)):
        if times[index] >= when:
            return values[index]
    return values[-1]


def edge_figures(times, waves, vdd, edge, start, end):
    """overlap and delay of one input edge in ps

    The overlap is the time during which both switches of the pair have a gate overdrive above
    zero, from the last time the switch turning on rises through zero to the first time the other
    falls through it, so a negative overlap is a break before make. Gate coupling moves both
    switch currents by more than ICP for a while after each edge, which is why the overlap is not
    taken from the currents. The delay runs from the input at VDD/2 to the first time the VCTRL
    switch carries half of the pair's current, a share that the coupled current does not move.
    """
    name, signal, direction, _ = edge
    vctrl_switch, dummy_switch = (instance[1:] for instance in PAIRS[signal])
    if direction == "rise":
        turning_on, turning_off = vctrl_switch, dummy_switch
    else:
        turning_on, turning_off = dummy_switch, vctrl_switch

    edge_time = crossing(times, waves[f"v({signal})"], vdd / 2, direction, start, end)
    made = crossing(times, waves[f"od_{turning_on}"], 0.0, "rise", start, end, last=True)
    broken = crossing(times, waves[f"od_{turning_off}"], 0.0, "fall", start, end)
    share = [ours / (ours + other) if ours + other > 0 else 0.0
             for ours, other in zip(waves[f"i_{vctrl_switch}"], waves[f"i_{dummy_switch}"])]
    half = crossing(times, share, HALF, direction, start, end)
    for what, value in (("input crossing VDD/2", edge_time), (f"overdrive of {turning_on} rising through 0", made),
                        (f"overdrive of {turning_off} falling through 0", broken),
                        (f"share of {vctrl_switch} in the pair's current crossing {HALF:g}", half)):
        if value is None:
            raise SwitchTranError(f"{name}: no {what} between {start * 1e9:g} and {end * 1e9:g} ns")

    # the pair must have switched over by the end of the window
    final_on = _value_at(times, waves[f"i_{turning_on}"], end)
    final_off = _value_at(times, waves[f"i_{turning_off}"], end)
    if abs(final_on - ICP_UA) > SETTLED * ICP_UA or final_off > SETTLED * ICP_UA:
        raise SwitchTranError(f"{name}: at {end * 1e9:g} ns {turning_on} carries {final_on:.3g} uA and "
                              f"{turning_off} {final_off:.3g} uA, not {ICP_UA:g} and 0 uA")
    if _value_at(times, waves[f"od_{turning_on}"], end) <= 0 or _value_at(times, waves[f"od_{turning_off}"], end) >= 0:
        raise SwitchTranError(f"{name}: at {end * 1e9:g} ns the gate overdrives do not show {turning_on} on "
                              f"and {turning_off} off")
    return {"overlap_ps": (broken - made) * 1e12, "delay_ps": (half - edge_time) * 1e12}


def figures(path, vdd):
    """the figures of every edge of one run from its waveform file"""
    try:
        times, waves = read_waves(path, COLUMNS)
    except StartupError as error:
        raise SwitchTranError(str(error)) from None
    found = {}
    for number, edge in enumerate(EDGES):
        start = edge[3] * 1e-9
        end = (EDGES[number + 1][3] if number + 1 < len(EDGES) else STOP_NS) * 1e-9
        # wrdata rounds the times, so the span may fall short of a window by a fraction of a step
        if times[0] > start or times[-1] < end - STEP_PS * 1e-12:
            raise SwitchTranError(f"{path}: the waveforms span {times[0] * 1e9:g} to {times[-1] * 1e9:g} ns, "
                                  f"not the window of {edge[0]}")
        found[edge[0]] = edge_figures(times, waves, vdd, edge, start, end)
    for direction in ("rise", "fall"):
        found[f"skew_{direction}"] = {"skew_ps": found[f"up_{direction}"]["delay_ps"]
                                      - found[f"dn_{direction}"]["delay_ps"]}
    for values in found.values():
        for key, value in values.items():
            if not math.isfinite(value):
                raise SwitchTranError(f"{path}: {key} is not finite")
    return found


def least_overlap(results):
    """(overlap in ps, run, edge) of the smallest overlap over every run and edge"""
    found = None
    for key, result in results.items():
        for edge, *_ in EDGES:
            value = result[edge]["overlap_ps"]
            if found is None or value < found[0]:
                found = (value, key, edge)
    return found


def largest_skew(results, direction):
    """(skew in ps, run) of the largest skew in magnitude over every run, for rising or falling edges"""
    found = None
    for key, result in results.items():
        value = result[f"skew_{direction}"]["skew_ps"]
        if found is None or abs(value) > abs(found[0]):
            found = (value, key)
    return found


def broken_edges(results):
    return [(key, edge, result[edge]["overlap_ps"]) for key, result in results.items()
            for edge, *_ in EDGES if result[edge]["overlap_ps"] <= 0]


def report(results):
    keys = list(results)
    lines = [f"both switches of a pair with gate overdrive above 0 (overlap), input at VDD/2 to the VCTRL "
             f"switch at half the pair's current (delay), UP delay less DN delay (skew), in ps",
             f"{'figure':<18}" + "".join(f"{key:>9}" for key in keys)]
    for edge, *_ in EDGES:
        for figure in ("overlap_ps", "delay_ps"):
            name = f"{edge}_{figure.split('_')[0]}"
            lines.append(f"{name:<18}" + "".join(f"{results[key][edge][figure]:9.1f}" for key in keys))
    for direction in ("rise", "fall"):
        lines.append(f"{'skew_' + direction:<18}"
                     + "".join(f"{results[key]['skew_' + direction]['skew_ps']:9.1f}" for key in keys))
    if all("drops" in result for result in results.values()):
        lines += ["", "drop across the on switch with UP and DN low, VCTRL and DUMMY at the level named, in mV",
                  f"{'figure':<18}" + "".join(f"{key:>9}" for key in keys)]
        for name in DROPS:
            lines.append(f"{name[5:-3]:<18}" + "".join(f"{results[key]['drops'][name]:9.1f}" for key in keys))
    value, key, edge = least_overlap(results)
    lines += ["", f"least overlap {value:.1f} ps at {key}, {edge}"]
    for direction in ("rise", "fall"):
        value, key = largest_skew(results, direction)
        lines.append(f"largest {direction} skew {value:+.1f} ps at {key}")
    for key, edge, value in broken_edges(results):
        lines.append(f"BREAK BEFORE MAKE: {edge} at {key}, overlap {value:.1f} ps")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description=f"switching transient of {CELL} at every run")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "switch-tran")
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "netlist")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)

    try:
        netlist = (args.netlists / f"{CELL}.spice").resolve()
        if not netlist.is_file():
            raise SwitchTranError(f"no netlist {netlist}; make netlists writes it")
        models = spice.models()
        runs = read_limits().runs()

        def transient(run):
            folder = args.build / run.key
            (folder / WAVE).unlink(missing_ok=True)
            drops = spice.run(deck(run, netlist, models), folder, ["tran_done", *DROPS])
            found = figures(folder / WAVE, run.vdd)
            found["drops"] = {name: drops[name] for name in DROPS}
            return found

        results = dict(zip((run.key for run in runs), parallel(args.jobs, transient, runs)))
    except (spice.SpiceError, SwitchTranError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1

    print(report(results))
    return 1 if broken_edges(results) else 0


if __name__ == "__main__":
    sys.exit(main())
