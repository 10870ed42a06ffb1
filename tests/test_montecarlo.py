import math
import re
from types import SimpleNamespace

import pytest

from kaot import spice
from kaot.chargepump import montecarlo as mc
from kaot.chargepump.sizing import NFET, PFET, Design, Device

MODELS = "/kit/sky130.lib.spice"
DESIGN = Design(sink=Device(NFET, 5000, 8000, 4), source=Device(PFET, 14000, 4000, 16),
                unit=Device(PFET, 600, 20000, 2), sink_cascode=Device(NFET, 5000, 1000, 4),
                source_cascode=Device(PFET, 14000, 1000, 12), up_switch=Device(PFET, 10000, 1000, 4),
                dn_switch=Device(NFET, 5000, 500, 2))
BIAS = {mc.NOMINAL: (1.76, 1.542), mc.COLD: (1.818, 1.433)}


def core_output(indices=range(3), drop=None, swap=None, extra=()):
    lines = ["Circuit: charge-pump core Monte Carlo", "No. of Data Rows : 1"]
    for name in mc.core_names(indices):
        if name == drop:
            continue
        value = "2.010000e-05" if name.startswith("iup") else "1.990000e-05"
        lines.append(swap if name == (swap and swap.split()[0]) else f"{name} = {value}")
    lines += list(extra)
    return "\n".join(lines) + "\n"


def core_deck(seed=5101, indices=range(4)):
    return mc.core_deck(DESIGN, 3.3, seed, indices, BIAS, 20.0, MODELS)


# statistics

def test_mismatch_by_hand():
    assert mc.mismatch_pct(20.2e-6, 19.8e-6) == pytest.approx(2.0)
    assert mc.mismatch_pct(19.8e-6, 20.2e-6) == pytest.approx(-2.0)


def test_mismatch_without_current_fails():
    with pytest.raises(mc.MonteCarloError):
        mc.mismatch_pct(0.0, 0.0)


def test_summary_by_hand():
    summary = mc.summarize([1.0, 2.0, 3.0, 4.0])
    assert summary.count == 4
    assert summary.mean == pytest.approx(2.5)
    assert summary.sigma == pytest.approx(math.sqrt(5 / 3))
    assert summary.error == pytest.approx(math.sqrt(5 / 3) / 2)


def test_summary_of_too_few_or_garbled_samples_fails():
    with pytest.raises(mc.MonteCarloError):
        mc.summarize([1.0, 2.0], least=3)
    with pytest.raises(mc.MonteCarloError):
        mc.summarize([1.0, float("nan"), 2.0])


@pytest.mark.parametrize("measured, holds", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_sigma_comparison_at_both_edges(measured, holds):
    assert mc.compare_sigma("sigma", measured, 1.0).holds is holds


def test_sigma_comparison_without_prediction_fails():
    with pytest.raises(mc.MonteCarloError):
        mc.compare_sigma("sigma", 1.0, 0.0)


@pytest.mark.parametrize("mean, holds", [(0.399, True), (0.401, False), (-0.199, True), (-0.201, False)])
def test_mean_comparison_at_both_edges(mean, holds):
    # 100 samples of sigma 1 give a standard error of 0.1 around the predicted 0.1
    comparison = mc.compare_mean("mean", mc.Summary(100, mean, 1.0), 0.1)
    assert comparison.bound == pytest.approx(0.3)
    assert comparison.holds is holds


def test_judge_by_hand():
    core = {mc.NOMINAL: [0.1 + 0.5, 0.1 - 0.5] * 50, mc.COLD: [0.2 + 0.6, 0.2 - 0.6] * 50}
    unit = [2.0, -2.0] * 50
    predicted = {mc.NOMINAL: SimpleNamespace(sigma_pct=0.5, sys_pct=0.1, sigma_u_pct=1.4),
                 mc.COLD: SimpleNamespace(sigma_pct=0.6, sys_pct=0.2, sigma_u_pct=1.1)}
    figures, comparisons = mc.judge(predicted, core, unit)
    spread = math.sqrt(100 / 99)
    assert figures["samples_tt_27"] == 100
    assert figures["mc_mean_pct_tt_27"] == pytest.approx(0.1)
    assert figures["mc_sigma_pct_tt_27"] == pytest.approx(0.5 * spread)
    assert figures["mc_sigma_pct_tt_-40"] == pytest.approx(0.6 * spread)
    assert figures["mc_sigma_ratio_cold_over_nominal"] == pytest.approx(1.2)
    assert figures["mc_sigma_u_pct_tt_-40"] == pytest.approx(2 * spread / math.sqrt(2))
    held = {item.name: item.holds for item in comparisons}
    assert held == {"sigma at tt_27": True, "mean at tt_27": True, "sigma at tt_-40": True,
                    "mean at tt_-40": True, "sigma_u at tt_-40": False}


def test_judge_fails_under_the_least_sample_count():
    predicted = {key: SimpleNamespace(sigma_pct=1.0, sys_pct=0.0, sigma_u_pct=1.0) for key in mc.TAGS}
    core = {key: [1.0, -1.0] * 49 for key in mc.TAGS}
    with pytest.raises(mc.MonteCarloError):
        mc.judge(predicted, core, [1.0, -1.0] * 50)


def test_main_names_the_failing_comparison(monkeypatch, capsys):
    predicted = {mc.NOMINAL: SimpleNamespace(sigma_pct=0.5, sys_pct=0.0, sigma_u_pct=1.0),
                 mc.COLD: SimpleNamespace(sigma_pct=0.5, sys_pct=0.0, sigma_u_pct=1.0,
                                          figures={"u0_c31_id": 5e-8})}
    core = {key: [0.5, -0.5] * 50 for key in mc.TAGS}
    unit = [3.0, -3.0] * 50
    monkeypatch.setattr(mc, "measure", lambda *args: (predicted, core, unit, {}))
    assert mc.main([]) == 1
    captured = capsys.readouterr()
    assert "sigma_u at tt_-40" in captured.err
    assert "sigma at tt_27" not in captured.err
    assert re.search(r"^mc_sigma_u_pct_tt_-40 = ", captured.out, re.M)


# output

def test_output_is_read_by_sample():
    figures = mc.figures_of(core_output(), mc.core_names(range(3)))
    samples = mc.core_samples(figures, range(3))
    assert samples[mc.NOMINAL] == pytest.approx([1.0, 1.0, 1.0])
    assert samples[mc.COLD] == pytest.approx([1.0, 1.0, 1.0])


def test_missing_sample_fails():
    with pytest.raises(spice.SpiceError, match="idn_s001_t27"):
        mc.figures_of(core_output(drop="idn_s001_t27"), mc.core_names(range(3)))


@pytest.mark.parametrize("line", ["iup_s002_tm40 = nan", "iup_s002_tm40 = 2.01e-05x", "iup_s002_tm40 ="])
def test_garbled_sample_fails(line):
    with pytest.raises(spice.SpiceError, match="iup_s002_tm40"):
        mc.figures_of(core_output(swap=line), mc.core_names(range(3)))


def test_fewer_samples_than_written_fails():
    with pytest.raises(spice.SpiceError):
        mc.figures_of(core_output(indices=range(2)), mc.core_names(range(3)))


def test_sample_that_was_not_written_fails():
    with pytest.raises(mc.MonteCarloError, match="iup_s007_t27"):
        mc.figures_of(core_output(extra=["iup_s007_t27 = 2.000000e-05"]), mc.core_names(range(3)))


def test_sample_without_current_fails():
    with pytest.raises(mc.MonteCarloError, match="idn_s000_t27"):
        mc.figures_of(core_output(swap="idn_s000_t27 = 0.000000e+00"), mc.core_names(range(3)))


def test_error_line_fails():
    with pytest.raises(spice.SpiceError, match="error"):
        mc.figures_of(core_output(extra=["Error: no such vector vup001"]), mc.core_names(range(3)))


def test_unit_pairs_by_hand():
    figures = {"ia_p000_tm40": 51e-9, "ib_p000_tm40": 49e-9, "ia_p001_tm40": 49e-9, "ib_p001_tm40": 51e-9}
    assert mc.unit_samples(figures, 2) == pytest.approx([4.0, -4.0])


# decks

def device_lines(deck):
    return [line for line in deck.splitlines() if "sky130_fd_pr__" in line]


def test_core_deck_holds_separate_instances():
    deck = core_deck(indices=range(10, 14))
    instances = [line.split()[0] for line in deck.splitlines() if line.startswith("xcore")]
    assert instances == ["xcore010", "xcore011", "xcore012", "xcore013"]
    for index in range(10, 14):
        for source in (f"ibias{index:03d} vdd ibias{index:03d} 20u", f"vup{index:03d} up{index:03d} 0 1.65",
                       f"vdn{index:03d} dn{index:03d} 0 1.65"):
            assert source in deck.splitlines()


def test_every_device_line_carries_equal_mult_and_m():
    for deck in (core_deck(), mc.unit_deck(DESIGN.unit, 3.3, 5201, 4, 2.06, 2.76, MODELS)):
        lines = device_lines(deck)
        assert lines
        for line in lines:
            match = re.search(r" mult=(\d+) m=(\d+)$", line)
            assert match and match.group(1) == match.group(2), line


def test_core_deck_conditions():
    deck = core_deck()
    lines = deck.splitlines()
    assert lines[1] == f".lib {MODELS} tt_mm"
    assert ".option seed=5101" in lines
    assert ".temp 27" in lines
    assert "set num_threads=1" in lines
    assert not re.search(r"\breset\b", deck, re.I)
    assert "vcasn vcasn 0 1.76" in lines and "vcasp vcasp 0 1.542" in lines
    assert [line for line in lines if line.startswith("vg")] == ["vg4 g4 0 0", "vg3 g3 0 3.3", "vg2 g2 0 3.3",
                                                                "vg1 g1 0 3.3", "vg0 g0 0 3.3"]
    first, second = [number for number, line in enumerate(lines) if line == "op"]
    cold = lines[first:second]
    assert "option temp=-40" in cold
    assert "alter vcasn dc = 1.818" in cold and "alter vcasp dc = 1.433" in cold
    for name in mc.core_names(range(4)):
        assert f"print {name}" in lines


def test_unit_deck_conditions():
    deck = mc.unit_deck(DESIGN.unit, 3.3, 5201, 3, 2.063116, 2.761651, MODELS)
    lines = deck.splitlines()
    assert lines[1] == f".lib {MODELS} tt_mm"
    assert ".option seed=5201" in lines and ".temp -40" in lines
    assert not re.search(r"\breset\b", deck, re.I)
    assert "vbp vbp 0 2.063116" in lines
    assert [line.split()[0] for line in device_lines(deck)] == ["xa000", "xb000", "xa001", "xb001", "xa002", "xb002"]
    assert all(" vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.6 L=20 " in line for line in device_lines(deck))
    assert "va001 da001 0 2.761651" in lines
    for name in mc.unit_names(3):
        assert f"print {name}" in lines


def test_decks_take_distinct_seeds_and_samples():
    plan = mc.Plan()
    plan.check()
    seeds = [seed for seed, _ in plan.decks()]
    assert len(set(seeds + [plan.unit_seed])) == len(seeds) + 1
    indices = [index for _, block in plan.decks() for index in block]
    assert len(indices) == len(set(indices)) >= mc.MIN_SAMPLES
    assert plan.unit_pairs >= mc.MIN_SAMPLES
    decks = [core_deck(seed, block) for seed, block in plan.decks()[:2]]
    assert [line for line in decks[0].splitlines() if line.startswith(".option seed")] == [f".option seed={seeds[0]}"]
    assert [line for line in decks[1].splitlines() if line.startswith(".option seed")] == [f".option seed={seeds[1]}"]


def test_plan_with_a_repeated_seed_or_too_few_samples_fails():
    with pytest.raises(mc.MonteCarloError, match="repeat"):
        mc.Plan(seeds=(1, 2, 1)).check()
    with pytest.raises(mc.MonteCarloError, match="repeat"):
        mc.Plan(seeds=(1, 2), unit_seed=2).check()
    with pytest.raises(mc.MonteCarloError, match="core samples"):
        mc.Plan(seeds=(1, 2, 3), samples_per_deck=33).check()
    with pytest.raises(mc.MonteCarloError, match="pairs"):
        mc.Plan(unit_pairs=99).check()
    mc.Plan(seeds=(1, 2, 3, 4), samples_per_deck=25, unit_pairs=100).check()


# the built cells' deck

NETLISTS = {cell: f"/build/netlist/{cell}.spice" for cell in mc.REFS_CELLS}


def refs_output(copies=3, drop=None, swap=None, up="2.010000e-05", dn="1.990000e-05"):
    lines = ["Circuit: charge-pump references Monte Carlo"]
    for name in mc.refs_names(copies):
        if name == drop:
            continue
        value = up if name.startswith("iup") else dn
        lines.append(swap if name == (swap and swap.split()[0]) else f"{name} = {value}")
    return "\n".join(lines) + "\n"


def test_refs_deck_conditions():
    deck = mc.refs_deck(NETLISTS, 3.3, 5301, 4, 20.0, MODELS)
    lines = deck.splitlines()
    assert lines[1] == f".lib {MODELS} tt_mm"
    assert ".option seed=5301" in lines and ".temp 27" in lines
    assert "set num_threads=1" in lines
    assert not re.search(r"\breset\b", deck, re.I)
    assert not re.search(r"\balter", deck, re.I)
    assert [line for line in lines if line.startswith(".include")] == [
        f".include {NETLISTS[cell]}" for cell in ("kaot_cp_bias", "kaot_cp_sink", "kaot_cp_source", "kaot_cp_trim")]
    first, second = [number for number, line in enumerate(lines) if line == "op"]
    assert "option temp=-40" in lines[first:second]
    for name in mc.refs_names(4):
        assert f"print {name}" in lines


def test_refs_deck_holds_separate_copies_at_code_16():
    lines = mc.refs_deck(NETLISTS, 3.3, 5301, 3, 20.0, MODELS).splitlines()
    for index in range(3):
        name = f"{index:03d}"
        for line in (f"xbias{name} vdd 0 iref{name} vcasn{name} vcasp{name} iop{name} kaot_cp_bias",
                     f"xsink{name} iref{name} vcasn{name} dn{name} vbp{name} 0 kaot_cp_sink",
                     f"xsource{name} vbp{name} vcasp{name} up{name} trim{name} vdd kaot_cp_source",
                     f"xtrim{name} vdd 0 vbp{name} vdd 0 0 0 0 trim{name} kaot_cp_trim",
                     f"ibias{name} vdd iref{name} 20u", f"viop{name} iop{name} 0 2.3",
                     f"vup{name} up{name} 0 1.65", f"vdn{name} dn{name} 0 1.65"):
            assert line in lines
    instances = [line.split()[0] for line in lines if line.startswith("x")]
    assert len(instances) == len(set(instances)) == 12


def test_refs_deck_without_a_netlist_fails():
    netlists = dict(NETLISTS)
    del netlists["kaot_cp_bias"]
    with pytest.raises(mc.MonteCarloError, match="kaot_cp_bias"):
        mc.refs_deck(netlists, 3.3, 5301, 3, 20.0, MODELS)


def test_refs_output_is_read_by_copy():
    figures = mc.figures_of(refs_output(), mc.refs_names(3))
    samples = mc.refs_samples(figures, 3)
    assert samples[mc.NOMINAL] == pytest.approx([1.0, 1.0, 1.0])
    assert samples[mc.COLD] == pytest.approx([1.0, 1.0, 1.0])


def test_refs_missing_copy_fails():
    with pytest.raises(spice.SpiceError, match="idn_r002_tm40"):
        mc.figures_of(refs_output(drop="idn_r002_tm40"), mc.refs_names(3))


@pytest.mark.parametrize("line", ["iup_r001_t27 = 2.01e-05 uA", "iup_r001_t27 = -", "iup_r001_t27 = 0.000000e+00"])
def test_refs_garbled_copy_fails(line):
    with pytest.raises((spice.SpiceError, mc.MonteCarloError), match="iup_r001_t27"):
        mc.figures_of(refs_output(swap=line), mc.refs_names(3))


def test_refs_empty_output_fails():
    with pytest.raises(spice.SpiceError):
        mc.figures_of("", mc.refs_names(3))


def spread(sigma, mean=0.0, count=100):
    # alternate signs give a standard deviation of half * sqrt(count / (count - 1))
    half = sigma / math.sqrt(count / (count - 1))
    return [mean + half, mean - half] * (count // 2)


@pytest.mark.parametrize("ratio, holds", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_refs_sigma_just_inside_and_past_20_pct(ratio, holds):
    predicted = {mc.NOMINAL: SimpleNamespace(sigma_pct=0.8, sys_pct=0.0),
                 mc.COLD: SimpleNamespace(sigma_pct=1.0, sys_pct=0.0)}
    samples = {mc.NOMINAL: spread(0.8 * ratio), mc.COLD: spread(1.0)}
    figures, comparisons = mc.judge_spread(predicted, samples, "refs_")
    held = {item.name: item.holds for item in comparisons}
    assert figures["refs_mc_sigma_pct_tt_27"] == pytest.approx(0.8 * ratio)
    assert held == {"refs_sigma at tt_27": holds, "refs_mean at tt_27": True,
                    "refs_sigma at tt_-40": True, "refs_mean at tt_-40": True}


@pytest.mark.parametrize("offset, holds", [(0.299, True), (0.301, False), (-0.299, True), (-0.301, False)])
def test_refs_mean_just_inside_and_past_3_errors(offset, holds):
    # a sigma of 1 over 100 copies gives a standard error of 0.1
    predicted = {key: SimpleNamespace(sigma_pct=1.0, sys_pct=-0.1) for key in mc.TAGS}
    samples = {mc.NOMINAL: spread(1.0), mc.COLD: spread(1.0, -0.1 + offset)}
    _, comparisons = mc.judge_spread(predicted, samples, "refs_")
    held = {item.name: item.holds for item in comparisons}
    assert held["refs_mean at tt_-40"] is holds
    assert held["refs_mean at tt_27"] is True
    assert held["refs_sigma at tt_-40"] is True


def test_refs_judge_without_a_run_or_with_too_few_copies_fails():
    predicted = {key: SimpleNamespace(sigma_pct=1.0, sys_pct=0.0) for key in mc.TAGS}
    with pytest.raises(mc.MonteCarloError, match="tt_-40"):
        mc.judge_spread(predicted, {mc.NOMINAL: spread(1.0)}, "refs_")
    with pytest.raises(mc.MonteCarloError):
        mc.judge_spread(predicted, {key: spread(1.0, count=98) for key in mc.TAGS}, "refs_")


def test_refs_without_netlists_fails(tmp_path):
    (tmp_path / "kaot_cp_sink.spice").write_text("* sink\n")
    with pytest.raises(mc.MonteCarloError, match="kaot_cp_bias"):
        mc.measure_refs({}, None, None, tmp_path / "build", tmp_path)
    with pytest.raises(mc.MonteCarloError, match="copies"):
        mc.measure_refs({}, None, None, tmp_path / "build", tmp_path, copies=99)


def test_main_refs_names_the_failing_comparison(monkeypatch, capsys):
    predicted = {key: SimpleNamespace(sigma_pct=1.0, sys_pct=0.0) for key in mc.TAGS}
    samples = {mc.NOMINAL: spread(1.0), mc.COLD: spread(1.3)}
    monkeypatch.setattr(mc, "measure_refs", lambda *args: (predicted, samples))
    assert mc.main(["--refs"]) == 1
    captured = capsys.readouterr()
    assert "refs_sigma at tt_-40" in captured.err
    assert "refs_sigma at tt_27" not in captured.err
    assert re.search(r"^refs_mc_sigma_pct_tt_-40 = 1\.3$", captured.out, re.M)
