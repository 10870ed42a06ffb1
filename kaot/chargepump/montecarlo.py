import argparse
import math
import re
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from kaot import spice
from kaot.chargepump import pelgrom, sizing
from kaot.chargepump.sizing import BALANCED, BITS, PFET, VCTRL_MID, Device, Run
from kaot.sizes import SIZES, load_sizes

PROGRAM = "python -m kaot.chargepump.montecarlo"
CORNER = "tt_mm"
NOMINAL, COLD = "tt_27", "tt_-40"
TAGS = {NOMINAL: "t27", COLD: "tm40"}

# ngspice's parse time grows faster than the instance count, so the core samples are split over
# several decks of 23 devices a sample, each deck with its own seed
CORE_SEEDS = (5101, 5102, 5103, 5104, 5105, 5106, 5107, 5108)
SAMPLES_PER_DECK = 25
UNIT_SEED = 5201
UNIT_PAIRS = 200
MIN_SAMPLES = 100
JOBS = 2

SIGMA_AGREEMENT = 0.2
MEAN_ERRORS = 3

# a hung run of the refs deck is a failed run
REFS_TIMEOUT = 3600

# the built cells wired as in kaot_cp, one deck of REFS_COPIES copies with its own seed
REFS_CELLS = ("kaot_cp_bias", "kaot_cp_sink", "kaot_cp_source", "kaot_cp_trim")
REFS_SEED = 5301
REFS_COPIES = 100
# until kaot_cp_opamp exists, the bias's op-amp current is sunk by an ideal source this far below VDD
IOPAMP_BELOW_VDD = 1.0

SAMPLE = re.compile(r"^(iup|idn|ia|ib)_(s|p|r)(\d+)_(\w+)$")


class MonteCarloError(ValueError):
    """a sample, a run or an input that the Monte Carlo cannot use"""


# decks

def header(title, run, seed, models):
    return [title, f".lib {models} {run.corner}", f".option seed={seed}", f".temp {run.temp:g}",
            ".option wnflag=1", ".option reltol=1e-6", f"vsupply vdd 0 {run.vdd:g}"]


def printed(name, expression):
    return [f"let {name} = {expression}", f"print {name}"]


def core_names(indices):
    return [f"{side}_s{index:03d}_{tag}" for tag in TAGS.values() for index in indices for side in ("iup", "idn")]


def core_deck(design, vdd, seed, indices, bias, icp_ua, models=None):
    """one sample of the sized core for each index, read at 27 C and again at -40 C

    bias maps each run key to its (VCASN, VCASP).
    """
    models = models or spice.models()
    run = Run(CORNER, vdd, 27)
    levels = {bit: vdd * (1 - (BALANCED >> bit & 1)) for bit in range(BITS)}
    gates = " ".join(f"g{bit}" for bit in reversed(range(BITS)))
    vcasn, vcasp = bias[NOMINAL]
    lines = header(f"charge-pump core Monte Carlo, written by {PROGRAM}", run, seed, models)
    lines += [sizing.core_subckt(design), f"vcasn vcasn 0 {vcasn:g}", f"vcasp vcasp 0 {vcasp:g}"]
    lines += [f"vg{bit} g{bit} 0 {levels[bit]:g}" for bit in reversed(range(BITS))]

    for index in indices:
        name = f"{index:03d}"
        lines += [f"xcore{name} vdd 0 ibias{name} vcasn vcasp up{name} dn{name} {gates} kaot_cp_core",
                  f"ibias{name} vdd ibias{name} {icp_ua:g}u",
                  f"vup{name} up{name} 0 {VCTRL_MID:g}", f"vdn{name} dn{name} 0 {VCTRL_MID:g}"]

    # the cold point keeps the same draws, because only alter and option temp change the circuit
    control = ["set num_threads=1"]
    for key, tag in TAGS.items():
        if key == COLD:
            vcasn, vcasp = bias[COLD]
            control += [f"option temp={temperature(COLD):g}", f"alter vcasn dc = {vcasn:g}",
                        f"alter vcasp dc = {vcasp:g}"]
        control.append("op")
        for index in indices:
            name = f"{index:03d}"
            control += printed(f"iup_s{name}_{tag}", f"abs(i(vup{name}))")
            control += printed(f"idn_s{name}_{tag}", f"abs(i(vdn{name}))")
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def unit_names(pairs):
    return [f"{side}_p{pair:03d}_{TAGS[COLD]}" for pair in range(pairs) for side in ("ia", "ib")]


def unit_deck(unit, vdd, seed, pairs, vbp, vdrain, models=None):
    """pairs of one trim unit at -40 C, every gate on one VBP and every drain on its own source"""
    models = models or spice.models()
    run = Run(CORNER, vdd, temperature(COLD))
    device = Device(PFET, unit.w, unit.l, unit.fingers)
    lines = header(f"trim-unit pairs Monte Carlo, written by {PROGRAM}", run, seed, models)
    lines.append(f"vbp vbp 0 {vbp:.7g}")
    control = ["set num_threads=1", "op"]
    for pair in range(pairs):
        for side in "ab":
            name = f"{side}{pair:03d}"
            lines += [device.line(f"x{name}", f"d{name} vbp vdd vdd"), f"v{name} d{name} 0 {vdrain:.7g}"]
            control += printed(f"i{side}_p{pair:03d}_{TAGS[COLD]}", f"abs(i(v{name}))")
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def refs_names(copies):
    return [f"{side}_r{index:03d}_{tag}" for tag in TAGS.values() for index in range(copies) for side in ("iup", "idn")]


def refs_deck(netlists, vdd, seed, copies, icp_ua, models=None):
    """copies of the built bias, sink, source and trim at code 16, read at 27 C and again at -40 C

    netlists maps each cell of REFS_CELLS to its netlist file. Each copy has its own IBIAS and its
    own 1.65 V sources on the source's and the sink's OUT, and the bias makes its cascode gates.
    """
    models = models or spice.models()
    missing = [cell for cell in REFS_CELLS if cell not in netlists]
    if missing:
        raise MonteCarloError(f"no netlist of {', '.join(missing)}")
    run = Run(CORNER, vdd, 27)
    # a TRIM input is a node, so a set bit goes to vdd and a clear one to ground
    code = " ".join("vdd" if BALANCED >> bit & 1 else "0" for bit in reversed(range(BITS)))
    lines = header(f"charge-pump references Monte Carlo, written by {PROGRAM}", run, seed, models)
    lines += [f".include {Path(netlists[cell]).resolve()}" for cell in REFS_CELLS]
    for index in range(copies):
        name = f"{index:03d}"
        lines += [f"xbias{name} vdd 0 iref{name} vcasn{name} vcasp{name} iop{name} kaot_cp_bias",
                  f"xsink{name} iref{name} vcasn{name} dn{name} vbp{name} 0 kaot_cp_sink",
                  f"xsource{name} vbp{name} vcasp{name} up{name} trim{name} vdd kaot_cp_source",
                  f"xtrim{name} vdd 0 vbp{name} {code} trim{name} kaot_cp_trim",
                  f"ibias{name} vdd iref{name} {icp_ua:g}u", f"viop{name} iop{name} 0 {vdd - IOPAMP_BELOW_VDD:g}",
                  f"vup{name} up{name} 0 {VCTRL_MID:g}", f"vdn{name} dn{name} 0 {VCTRL_MID:g}"]

    # only option temp changes the circuit, so the cold point keeps the same draws
    control = ["set num_threads=1"]
    for key, tag in TAGS.items():
        if key == COLD:
            control.append(f"option temp={temperature(COLD):g}")
        control.append("op")
        for index in range(copies):
            name = f"{index:03d}"
            control += printed(f"iup_r{name}_{tag}", f"abs(i(vup{name}))")
            control += printed(f"idn_r{name}_{tag}", f"abs(i(vdn{name}))")
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def temperature(key):
    return float(key.rsplit("_", 1)[1])


# samples

def figures_of(text, names):
    """the named figures of one run; an error line, a missing or garbled figure or a sample that was
    not written fails"""
    figures = spice.parse(text, names)
    written = set(names)
    extra = sorted(name for name in figures if SAMPLE.match(name) and name not in written)
    if extra:
        raise MonteCarloError(f"the output holds {len(extra)} samples that the deck did not write, "
                              f"first {extra[0]}")
    for name in names:
        if figures[name] <= 0:
            raise MonteCarloError(f"{name} = {figures[name]:g}, and a sample must carry current")
    return figures


def core_samples(figures, indices, kind="s"):
    """100 (IUP - IDN) / ICP of each sample in %, by run key"""
    return {key: [mismatch_pct(figures[f"iup_{kind}{index:03d}_{tag}"], figures[f"idn_{kind}{index:03d}_{tag}"])
                  for index in indices] for key, tag in TAGS.items()}


def refs_samples(figures, copies):
    return core_samples(figures, range(copies), "r")


def unit_samples(figures, pairs):
    """dI / I of each pair's difference in %"""
    tag = TAGS[COLD]
    return [mismatch_pct(figures[f"ia_p{pair:03d}_{tag}"], figures[f"ib_p{pair:03d}_{tag}"]) for pair in range(pairs)]


# statistics

def mismatch_pct(first, second):
    middle = (first + second) / 2
    if not middle > 0:
        raise MonteCarloError(f"currents {first:g} and {second:g} A have no positive mean")
    return 100 * (first - second) / middle


@dataclass(frozen=True)
class Summary:
    count: int
    mean: float
    sigma: float

    @property
    def error(self):
        return self.sigma / math.sqrt(self.count)


def summarize(values, least=2):
    values = list(values)
    if len(values) < least:
        raise MonteCarloError(f"{len(values)} samples, and the statistics need {least}")
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MonteCarloError("a sample is not a finite number")
    return Summary(len(values), statistics.fmean(values), statistics.stdev(values))


@dataclass(frozen=True)
class Comparison:
    name: str
    predicted: float
    measured: float
    bound: float
    holds: bool

    def line(self):
        return (f"{self.name}: Monte Carlo {self.measured:.4g}, predicted {self.predicted:.4g}, "
                f"allowed {self.bound:.4g}")


def compare_sigma(name, measured, predicted, limit=SIGMA_AGREEMENT):
    if not predicted > 0:
        raise MonteCarloError(f"{name}: predicted sigma {predicted:g} is not positive")
    return Comparison(name, predicted, measured, limit * predicted, abs(measured / predicted - 1) <= limit)


def compare_mean(name, summary, predicted, errors=MEAN_ERRORS):
    bound = errors * summary.error
    return Comparison(name, predicted, summary.mean, bound, abs(summary.mean - predicted) <= bound)


# runs

@dataclass(frozen=True)
class Plan:
    seeds: tuple = CORE_SEEDS
    samples_per_deck: int = SAMPLES_PER_DECK
    unit_seed: int = UNIT_SEED
    unit_pairs: int = UNIT_PAIRS

    def decks(self):
        return [(seed, range(number * self.samples_per_deck, (number + 1) * self.samples_per_deck))
                for number, seed in enumerate(self.seeds)]

    def check(self):
        seeds = list(self.seeds) + [self.unit_seed]
        if len(set(seeds)) != len(seeds):
            raise MonteCarloError(f"the seeds {seeds} repeat, and a repeated seed repeats its draws")
        if len(self.seeds) * self.samples_per_deck < MIN_SAMPLES:
            raise MonteCarloError(f"{len(self.seeds) * self.samples_per_deck} core samples, under {MIN_SAMPLES}")
        if self.unit_pairs < MIN_SAMPLES:
            raise MonteCarloError(f"{self.unit_pairs} trim-unit pairs, under {MIN_SAMPLES}")


def predictions(sizes, design, limits, avt, build, runs, models=None):
    def operate(run):
        vcasn, vcasp = sizing.bias_targets(sizes, run.key)
        deck = sizing.operating_deck(run, design, limits.icp_ua, vcasn, vcasp, models)
        figures = spice.run(deck, Path(build) / "operating" / run.key, sizing.OPERATING_FIGURES)
        return sizing.run_figures(run, figures, design, avt)

    return dict(zip((run.key for run in runs), sizing.parallel(JOBS, operate, runs)))


def setup(sizes, limits, avt, build):
    """the models, the runs of both temperatures and the sizing's predictions there"""
    models = spice.models()
    pelgrom.check_mismatch_section(models.read_text(), CORNER)
    design = sizing.design_from_sizes(sizes)
    runs = {run.key: run for run in limits.runs()}
    missing = [key for key in TAGS if key not in runs]
    if missing:
        raise MonteCarloError(f"the limits name no run {', '.join(missing)}")
    if runs[NOMINAL].vdd != runs[COLD].vdd:
        raise MonteCarloError(f"{NOMINAL} and {COLD} differ in supply, and one deck holds both")
    predicted = predictions(sizes, design, limits, avt, build, [runs[key] for key in TAGS], models)
    return models, design, runs, predicted


def measure(sizes, limits, avt, build, plan=Plan()):
    plan.check()
    models, design, runs, predicted = setup(sizes, limits, avt, build)
    bias = {key: sizing.bias_targets(sizes, key) for key in TAGS}

    # the unit's drain sits one bit-switch drop above TRIM, at the current of a single unit
    cold = predicted[COLD].figures
    vbp, vdrain = cold["vbp_v"], cold["vtrim_v"] + cold["drop_b0_mv"] / 1000
    vdd = runs[NOMINAL].vdd

    def simulate(job):
        if job == "unit":
            names = unit_names(plan.unit_pairs)
            deck = unit_deck(design.unit, vdd, plan.unit_seed, plan.unit_pairs, vbp, vdrain, models)
            folder = Path(build) / f"unit_seed{plan.unit_seed}"
        else:
            seed, indices = job
            names = core_names(indices)
            deck = core_deck(design, vdd, seed, indices, bias, limits.icp_ua, models)
            folder = Path(build) / f"core_seed{seed}"
        spice.run(deck, folder)
        try:
            return figures_of((folder / "run.out").read_text(), names)
        except (spice.SpiceError, MonteCarloError) as error:
            raise MonteCarloError(f"{error} (in {folder / 'run.out'})") from None

    unit_figures, *outputs = sizing.parallel(JOBS, simulate, ["unit", *plan.decks()])
    core = {key: [] for key in TAGS}
    for (_, indices), figures in zip(plan.decks(), outputs):
        for key, values in core_samples(figures, indices).items():
            core[key] += values
    unit = unit_samples(unit_figures, plan.unit_pairs)
    currents = [unit_figures[name] for name in unit_names(plan.unit_pairs)]
    bench = {"unit_vbp_v": vbp, "unit_vdrain_v": vdrain, "unit_current_na": 1e9 * statistics.fmean(currents)}
    return predicted, core, unit, bench


def judge_spread(predicted, samples, prefix=""):
    """figures and comparisons of 100 (IUP - IDN) / ICP by run key against the sizing's sigma and
    systematic error"""
    figures, comparisons = {}, []
    missing = [key for key in TAGS if key not in samples]
    if missing:
        raise MonteCarloError(f"no samples at {', '.join(missing)}")
    summaries = {key: summarize(samples[key], MIN_SAMPLES) for key in TAGS}
    for key, summary in summaries.items():
        figures[f"{prefix}samples_{key}"] = summary.count
        figures[f"{prefix}mc_sigma_pct_{key}"] = summary.sigma
        figures[f"{prefix}mc_mean_pct_{key}"] = summary.mean
        figures[f"{prefix}mc_mean_error_pct_{key}"] = summary.error
        figures[f"{prefix}predicted_sigma_pct_{key}"] = predicted[key].sigma_pct
        figures[f"{prefix}predicted_sys_pct_{key}"] = predicted[key].sys_pct
        comparisons.append(compare_sigma(f"{prefix}sigma at {key}", summary.sigma, predicted[key].sigma_pct))
        comparisons.append(compare_mean(f"{prefix}mean at {key}", summary, predicted[key].sys_pct))
    figures[f"{prefix}mc_sigma_ratio_cold_over_nominal"] = summaries[COLD].sigma / summaries[NOMINAL].sigma
    return figures, comparisons


def judge(predicted, core, unit):
    """figures and comparisons of the Monte Carlo against the sizing's predictions"""
    figures, comparisons = judge_spread(predicted, core)
    pairs = summarize(unit, MIN_SAMPLES)
    sigma_u = pairs.sigma / math.sqrt(2)
    figures["unit_pairs"] = pairs.count
    figures[f"mc_sigma_u_pct_{COLD}"] = sigma_u
    figures[f"predicted_sigma_u_pct_{COLD}"] = predicted[COLD].sigma_u_pct
    comparisons.append(compare_sigma(f"sigma_u at {COLD}", sigma_u, predicted[COLD].sigma_u_pct))
    return figures, comparisons


def measure_refs(sizes, limits, avt, build, netlists, seed=REFS_SEED, copies=REFS_COPIES):
    """the sizing's predictions and the samples of the built cells' deck"""
    if copies < MIN_SAMPLES:
        raise MonteCarloError(f"{copies} copies, under {MIN_SAMPLES}")
    files = {cell: Path(netlists) / f"{cell}.spice" for cell in REFS_CELLS}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise MonteCarloError(f"no netlist {', '.join(missing)}")
    models, _, runs, predicted = setup(sizes, limits, avt, build)

    folder = Path(build) / f"refs_seed{seed}"
    # the deck of 100 copies took 9 minutes alone, too near the runner's usual limit on a loaded machine
    spice.run(refs_deck(files, runs[NOMINAL].vdd, seed, copies, limits.icp_ua, models), folder,
              timeout=REFS_TIMEOUT)
    try:
        figures = figures_of((folder / "run.out").read_text(), refs_names(copies))
    except (spice.SpiceError, MonteCarloError) as error:
        raise MonteCarloError(f"{error} (in {folder / 'run.out'})") from None
    return predicted, refs_samples(figures, copies)


def table(comparisons):
    lines = [f"{'comparison':23s} {'predicted':>10s} {'Monte Carlo':>12s} {'allowed':>9s}  held"]
    for item in comparisons:
        lines.append(f"{item.name:23s} {item.predicted:10.4f} {item.measured:12.4f} {item.bound:9.4f}  "
                     f"{'yes' if item.holds else 'no'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Monte Carlo of the sized charge-pump core and "
                                     "trim unit under tt_mm, against the sizing's predictions")
    parser.add_argument("--sizes", default=str(SIZES), help="sizes file (default: the committed one)")
    parser.add_argument("--limits", default=str(sizing.LIMITS))
    parser.add_argument("--pelgrom", default=str(pelgrom.DEFAULT), help="Pelgrom data file")
    parser.add_argument("--build", default="build/montecarlo", help="run folders")
    parser.add_argument("--refs", action="store_true", help="run the built bias, sink, source and trim "
                        "instead of the sized core and trim unit")
    parser.add_argument("--netlists", default="build/netlist", help="built netlists, for --refs")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        try:
            sizes = load_sizes(args.sizes)
        except (OSError, ValueError) as error:
            raise MonteCarloError(f"{args.sizes}: cannot read the sizes: {error}") from None
        limits = sizing.read_limits(args.limits)
        avt = pelgrom.load(args.pelgrom)
        if args.refs:
            predicted, samples = measure_refs(sizes, limits, avt, args.build, args.netlists)
            figures, comparisons = judge_spread(predicted, samples, "refs_")
            figures = {"refs_seed": REFS_SEED, "refs_copies": REFS_COPIES, **figures}
        else:
            plan = Plan()
            predicted, core, unit, bench = measure(sizes, limits, avt, args.build, plan)
            figures, comparisons = judge(predicted, core, unit)
            figures = {"core_seeds": " ".join(str(seed) for seed in plan.seeds), "unit_seed": plan.unit_seed,
                       **figures, **bench,
                       f"predicted_unit_current_na_{COLD}": 1e9 * predicted[COLD].figures["u0_c31_id"]}
    except (MonteCarloError, sizing.SizingError, spice.SpiceError, ValueError) as error:
        print(f"montecarlo failed: {error}", file=sys.stderr)
        return 1

    figures["seconds"] = round(time.monotonic() - start)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print()
    print(table(comparisons))
    failed = [item for item in comparisons if not item.holds]
    for item in failed:
        print(f"montecarlo: {item.line()}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
