import json
import math
import re
from pathlib import Path

import pytest

from kaot.chargepump import sizing
from kaot.chargepump.sizing import NFET, PFET, Device, RunFigures, SizingError
from kaot.sizes import SIZES, load_sizes
from kaot.tech import rules

CASES = Path(__file__).parent / "cases"
LIMITS_TEXT = sizing.LIMITS.read_text()
ICP_A = 20e-6
MIRRORS = ("na", "nb", "nc", "pa", "pb", "off")
CASCODES = sizing.SINK_CASCODE_NAMES + sizing.SOURCE_CASCODE_NAMES
WEIGHTS = ("na", "nb", "nc", "pa", "pb", "off", "u4")


def limits_file(tmp_path, old, new=""):
    assert old in LIMITS_TEXT, old
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS_TEXT.replace(old, new, 1))
    return path


def margins(margin=0.3):
    figures = {}
    for name in MIRRORS + CASCODES + tuple(f"u{bit}_c31" for bit in range(sizing.BITS)):
        figures[f"{name}_vdsat"] = 0.2
        figures[f"{name}_vds"] = 0.2 + margin
    return figures


def run_figures(run, **changes):
    values = dict(run=run, icp_ua=20.0, lsb_pct=0.4, step16_pct=0.41, sys_pct=0.6 if run.temp == 85 else 0.5,
                  sigma_pct=1.0, sigma_u_pct=1.0, change_sink_pct=0.05, change_source_pct=-0.05,
                  weights={name: 50.0 if name == "pb" else 0.0 for name in WEIGHTS}, leakage_na=0.02,
                  figures=margins())
    values.update(changes)
    return RunFigures(**values)


# limits

def test_committed_limits():
    limits = sizing.read_limits()
    assert (limits.icp_ua, limits.mismatch_pct, limits.lsb_pct, limits.leakage_na, limits.area_um2) == \
        (20, 2, 0.5, 1, 40000)
    assert [name for name, _, _ in limits.corners] == ["tt", "ss", "ff", "sf", "fs"]
    assert limits.temps == (-40, 85)
    keys = [run.key for run in limits.runs()]
    assert len(keys) == len(set(keys)) == 11
    assert keys[-1] == "tt_27" and "fs_-40" in keys and "ss_85" in keys


def test_missing_limits_file(tmp_path):
    with pytest.raises(SizingError, match="nothing.toml: cannot read the limits"):
        sizing.read_limits(tmp_path / "nothing.toml")


def test_garbled_limits_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS_TEXT + "\n[[spec\nname = \"cut\"\n")
    with pytest.raises(SizingError, match="cannot read the limits"):
        sizing.read_limits(path)


@pytest.mark.parametrize("old, new, problem", [
    ("max = 40000\n", "", "spec area has no numeric max"),
    ("min = 18\n", "", "spec icp has no numeric min"),
    ("max = 2\n", "max = true\n", "spec mismatch has no numeric max"),
    ("max = 0.5\n", 'max = "0.5"\n', "spec trim_lsb has no numeric max"),
    ("max = 1\n", "max = nan\n", "spec leakage has no numeric max"),
    ('name = "area"\n', 'name = "areas"\n', "spec area has no numeric max"),
])
def test_spec_row_without_its_bound(tmp_path, old, new, problem):
    with pytest.raises(SizingError, match=problem):
        sizing.read_limits(limits_file(tmp_path, old, new))


@pytest.mark.parametrize("old", ["vdd = 3.6\n", 'name = "ss"\n', "temp = -40\n"])
def test_corner_without_a_key(tmp_path, old):
    with pytest.raises(SizingError, match="a corner lacks a name or a numeric vdd or temp"):
        sizing.read_limits(limits_file(tmp_path, old))


def test_no_tt_corner(tmp_path):
    path = limits_file(tmp_path, '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n\n')
    with pytest.raises(SizingError, match="no tt corner"):
        sizing.read_limits(path)


@pytest.mark.parametrize("new", ["", "at = {temp = [-40]}\n", "at = {temp = -40}\n", 'at = {temp = ["cold", 85]}\n'])
def test_mismatch_row_without_temperatures(tmp_path, new):
    with pytest.raises(SizingError, match="spec mismatch names no two distinct temperatures"):
        sizing.read_limits(limits_file(tmp_path, "at = {temp = [-40, 85]}\n", new))


def test_mismatch_row_with_one_distinct_temperature(tmp_path):
    with pytest.raises(SizingError, match="temperatures"):
        sizing.read_limits(limits_file(tmp_path, "at = {temp = [-40, 85]}\n", "at = {temp = [85, 85]}\n"))


def test_mismatch_row_with_a_garbled_at(tmp_path):
    with pytest.raises(SizingError):
        sizing.read_limits(limits_file(tmp_path, "at = {temp = [-40, 85]}\n", 'at = "cold"\n'))


def test_budget_must_add_up_to_the_mismatch_limit(tmp_path, monkeypatch):
    with pytest.raises(SizingError, match="budget adds up to 2% of ICP, not to the mismatch limit 2.01%"):
        sizing.read_limits(limits_file(tmp_path, "max = 2\n", "max = 2.01\n"))

    monkeypatch.setitem(sizing.BUDGET, "margin", 0.15)
    with pytest.raises(SizingError, match="budget adds up to 2.01% of ICP, not to the mismatch limit 2%"):
        sizing.read_limits()


def test_quantisation_line_must_match_the_lsb_limit(tmp_path):
    with pytest.raises(SizingError, match="quantisation line 0.5% differs from the trim_lsb limit 0.4%"):
        sizing.read_limits(limits_file(tmp_path, "max = 0.5\n", "max = 0.4\n"))


# offset equations

def test_leakage_offset():
    # Tref Ileak / ICP = 10 ns x 1 nA / 20 uA = 1e-17 / 2e-5 s = 0.5 ps
    assert sizing.spo_leakage_ps(1.0, 20.0) == pytest.approx(10e-9 * 1e-9 / 20e-6 * 1e12)
    assert sizing.spo_leakage_ps(1.0, 20.0) == pytest.approx(0.5)
    assert sizing.spo_leakage_ps(1.0, 20.0, tref_ns=20.0) == pytest.approx(1.0)


# dt_on (IUP - IDN) / IDN when IUP is the larger, dt_on (IUP - IDN) / IUP when IDN is
@pytest.mark.parametrize("iup, idn, expected", [
    (20.4, 20.0, 4.0),     # 200 x 0.4 / 20
    (20.0, 20.4, -4.0),    # -200 x 0.4 / 20
    (20.0, 20.0, 0.0),
    (10.0, 20.0, -200.0),  # -200 x 10 / 10
])
def test_mismatch_offset_divides_by_the_smaller_current(iup, idn, expected):
    assert sizing.spo_mismatch_ps(iup, idn) == pytest.approx(expected)


def test_mismatch_offset_with_a_larger_idn_is_not_divided_by_idn():
    assert sizing.spo_mismatch_ps(20.0, 20.4) != pytest.approx(-200 * 0.4 / 20.4)


@pytest.mark.parametrize("icp", [0.0, -20.0])
def test_leakage_offset_needs_a_current(icp):
    with pytest.raises(SizingError, match="leaves the leakage offset undefined"):
        sizing.spo_leakage_ps(1.0, icp)


@pytest.mark.parametrize("iup, idn", [(0.0, 20.0), (20.0, 0.0), (-1.0, 20.0), (20.0, -1.0)])
def test_mismatch_offset_needs_both_currents(iup, idn):
    with pytest.raises(SizingError, match="leave the mismatch offset undefined"):
        sizing.spo_mismatch_ps(iup, idn)


# quantisation, range, drift

def test_monotonic_steps_either_side_of_one():
    assert 100 / (3 * math.sqrt(31)) == pytest.approx(5.9868, abs=1e-4)
    sizing.check_quantisation(0.1, 5.98, 0.0, 0.5)
    with pytest.raises(SizingError, match=r"R2 monotonic steps at tt_27: 3 sqrt\(31\) sigma_u = 1.001"):
        sizing.check_quantisation(0.1, 5.99, 0.0, 0.5, " at tt_27")


@pytest.mark.parametrize("step_error, holds", [(0.033, True), (0.0335, False)])
def test_step_size_either_side_of_the_limit(step_error, holds):
    # sigma_u 1% gives 3 sqrt(31) x 0.01 = 0.16703, and 0.4 x 1.16703 = 0.46681
    total = 0.4 * (1 + 3 * math.sqrt(31) * 0.01) + step_error
    assert total == pytest.approx(0.49981 if holds else 0.50031, abs=1e-5)
    if holds:
        assert sizing.check_quantisation(0.4, 1.0, step_error, 0.5) == pytest.approx(total)
    else:
        with pytest.raises(SizingError, match=r"R2 step size: .* = 0.5003% exceeds 0.5% of ICP"):
            sizing.check_quantisation(0.4, 1.0, step_error, 0.5)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("sys, holds", [(0.29, True), (0.31, False)])
def test_trim_range_either_side(sign, sys, holds):
    # 15 x 0.2% = 3.0% against 3 x 0.9% + |sys|
    if holds:
        assert sizing.check_range(0.2, 0.9, sign * sys) == pytest.approx(3.0 - 2.99)
    else:
        with pytest.raises(SizingError, match="R14 trim range at ss_85: 15 LSB = 3.000% of ICP"):
            sizing.check_range(0.2, 0.9, sign * sys, " at ss_85")


def drift_design():
    # areas of 16 um2 for the sink, 100 um2 for the source and 64 um2 for the offset units
    return sizing.Design(sink=Device(NFET, 2000, 2000, 4), source=Device(PFET, 5000, 5000, 4),
                         unit=Device(PFET, 1000, 4000, 1), sink_cascode=Device(NFET, 5000, 1000, 4),
                         source_cascode=Device(PFET, 14000, 1000, 4), up_switch=Device(PFET, 10000, 1000, 4),
                         dn_switch=Device(NFET, 5000, 500, 2))


@pytest.mark.parametrize("name, sigma_vt_mv", [("nb", 8.0 / 4), ("pb", 10.0 / 10), ("off", 10.0 / 8)])
def test_drift_takes_the_worse_direction(name, sigma_vt_mv):
    design = drift_design()
    assert sizing.core_devices(design)[name].area_um2 == pytest.approx({"nb": 16, "pb": 100, "off": 64}[name])
    avt = {NFET: 8.0, PFET: 10.0}
    run = sizing.Run("tt", 3.3, -40.0)
    cold = run_figures(run, lsb_pct=0.4, sys_pct=0.1, weights={key: 50.0 if key == name else 0.0 for key in WEIGHTS})
    hot = run_figures(sizing.Run("tt", 3.3, 85.0), lsb_pct=0.5, sys_pct=0.3,
                      weights={key: 40.0 if key == name else 0.0 for key in WEIGHTS})

    # found cold, used hot: ratio 1.25, weight 40 - 1.25 x 50 = -22.5 %/V, systematic 0.3 - 1.25 x 0.1
    sigma_cold_hot = 22.5 * sigma_vt_mv / 1000
    cold_hot = 3 * sigma_cold_hot + 0.175
    # found hot, used cold: ratio 0.8, weight 50 - 0.8 x 40 = 18 %/V, systematic 0.1 - 0.8 x 0.3
    hot_cold = 3 * 18 * sigma_vt_mv / 1000 + 0.14
    assert cold_hot > hot_cold

    for first, second in ((cold, hot), (hot, cold)):
        value, sigma = sizing.drift(first, second, avt, design)
        assert value == pytest.approx(cold_hot)
        assert sigma == pytest.approx(sigma_cold_hot)


def test_drift_picks_the_reverse_direction_when_it_is_worse():
    design = drift_design()
    avt = {NFET: 8.0, PFET: 10.0}
    cold = run_figures(sizing.Run("ss", 3.0, -40.0), lsb_pct=0.5, sys_pct=0.3)
    hot = run_figures(sizing.Run("ss", 3.0, 85.0), lsb_pct=0.4, sys_pct=0.1)

    # pb weight 50 at both ends and 1 mV of threshold sigma: found hot gives |50 - 1.25 x 50| = 12.5 %/V
    # and 0.3 - 1.25 x 0.1 = 0.175, found cold gives 10 %/V and |0.1 - 0.8 x 0.3| = 0.14
    worse = 3 * 12.5 / 1000 + 0.175
    assert sizing.drift(cold, hot, avt, design) == pytest.approx((worse, 12.5 / 1000))
    assert sizing.drift(hot, cold, avt, design) == pytest.approx((worse, 12.5 / 1000))


def test_drift_either_side_of_its_line():
    assert sizing.check_drift(0.799, 0.8) == pytest.approx(0.001)
    with pytest.raises(SizingError, match="R3 temperature drift at ff: 0.801% of ICP exceeds the drift line 0.8%"):
        sizing.check_drift(0.801, 0.8, " at ff")


# vctrl, area, window, margins

@pytest.mark.parametrize("change", [0.149, -0.149])
def test_vctrl_change_inside_its_share(change):
    assert sizing.check_vctrl(change, 0.15) == pytest.approx(0.001)


@pytest.mark.parametrize("change", [0.151, -0.151])
def test_vctrl_change_past_its_share(change):
    with pytest.raises(SizingError, match="R19 VCTRL change of the sink at tt_27"):
        sizing.check_vctrl(change, 0.15, " of the sink at tt_27")


def test_area_either_side_of_the_limit():
    assert sizing.check_area(39999.0, 40000.0) == 1.0
    assert sizing.check_area(40000.0, 40000.0) == 0.0
    with pytest.raises(SizingError, match="area: the estimated charge pump takes 40001 um2, over 40000 um2"):
        sizing.check_area(40001.0, 40000.0)


def test_window_width_and_no_window():
    assert sizing.check_window((1.2, 1.5)) == pytest.approx(0.3)
    with pytest.raises(SizingError, match="R19 cascode window of VCASN at ss_85"):
        sizing.check_window(None, " of VCASN at ss_85")


def test_margins_that_hold():
    figures = margins(sizing.MARGIN_V + 0.001)
    sizing.check_margins(run_figures(sizing.Run("tt", 3.3, 27.0), figures=figures))


@pytest.mark.parametrize("name", MIRRORS)
def test_mirror_margin_under_its_limit(name):
    figures = margins()
    figures[f"{name}_vds"] = figures[f"{name}_vdsat"] + sizing.MARGIN_V - 0.001
    with pytest.raises(SizingError, match=f"R19 mirror margin at fs_85: {name} is 0.099 V above saturation"):
        sizing.check_margins(run_figures(sizing.Run("fs", 3.0, 85.0), figures=figures))


@pytest.mark.parametrize("bit", range(sizing.BITS))
def test_unit_margin_at_code_31_under_its_limit(bit):
    figures = margins()
    figures[f"u{bit}_c31_vds"] = figures[f"u{bit}_c31_vdsat"] + sizing.MARGIN_V - 0.001
    message = f"R22 unit margin at ff_-40: bit {bit} is 0.099 V above saturation at code 31"
    with pytest.raises(SizingError, match=message):
        sizing.check_margins(run_figures(sizing.Run("ff", 3.6, -40.0), figures=figures))


# sweep tables

def table(tmp_path, text):
    path = tmp_path / "sink_low.txt"
    path.write_text(text)
    return path


def test_table_reads_every_row(tmp_path):
    path = table(tmp_path, " v-sweep i(vup) i(vdn)\n 1.0e+00 -2.0e-05 2.0e-05\n 1.005e+00 -2.01e-05 2.0e-05\n")
    assert sizing.read_table(path, ("iup", "idn")) == [{"x": 1.0, "iup": -2e-05, "idn": 2e-05},
                                                      {"x": 1.005, "iup": -2.01e-05, "idn": 2e-05}]


def test_missing_table(tmp_path):
    with pytest.raises(SizingError, match="cannot read the sweep table"):
        sizing.read_table(tmp_path / "sink_low.txt", ("iup", "idn"))


@pytest.mark.parametrize("text, problem", [
    ("v-sweep i(vup)\n1 2\n3 4\n", "does not name the 2 columns"),
    ("v-sweep i(vup) i(vdn) m_na\n1 2 3 4\n5 6 7 8\n", "does not name the 2 columns"),
    ("v-sweep i(vup) i(vdn)\n1 2 3\n4 x 6\n", "line 3: not a number"),
    ("v-sweep i(vup) i(vdn)\n1 2 3\n4 5\n", "line 3: expected 3 finite numbers"),
    ("v-sweep i(vup) i(vdn)\n1 2 3\n4 5 6 7\n", "line 3: expected 3 finite numbers"),
    ("v-sweep i(vup) i(vdn)\n1 2 3\n4 nan 6\n", "line 3: expected 3 finite numbers"),
    ("v-sweep i(vup) i(vdn)\n1 2 3\n", "fewer than two sweep points"),
    ("", "fewer than two sweep points"),
])
def test_table_refuses_a_bad_file(tmp_path, text, problem):
    with pytest.raises(SizingError, match=problem):
        sizing.read_table(table(tmp_path, text), ("iup", "idn"))


GATES = [round(1.0 + 0.005 * step, 3) for step in range(8)]


def points(current=ICP_A, margin=0.3, gates=GATES):
    return [{"x": gate, "idn": current, "m_a": margin, "m_b": margin} for gate in gates]


def by_gate(rows):
    return {round(row["x"], 6): row for row in rows}


def find_window(rows, reference=None, share=0.15):
    reference = by_gate(points()) if reference is None else reference
    return sizing.window(rows, ("m_a", "m_b"), "idn", share, 20.0, reference)


def test_window_of_passing_points():
    assert find_window(points()) == (GATES[0], GATES[-1])


@pytest.mark.parametrize("index", [0, -1])
@pytest.mark.parametrize("offset, excluded", [(-0.001, True), (0.001, False)])
def test_margin_at_an_edge_point(index, offset, excluded):
    rows = points()
    rows[index]["m_b"] = sizing.MARGIN_V + offset
    expected = (GATES[1], GATES[-1]) if index == 0 else (GATES[0], GATES[-2])
    assert find_window(rows) == (expected if excluded else (GATES[0], GATES[-1]))


def test_margin_of_the_reference_point_counts():
    reference = points()
    reference[-1]["m_a"] = sizing.MARGIN_V - 0.001
    assert find_window(points(), by_gate(reference)) == (GATES[0], GATES[-2])


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("change_pct, share, holds", [(0.14, 0.15, True), (0.16, 0.15, False),
                                                      (0.149, 0.15, True), (0.151, 0.15, False)])
def test_current_change_against_the_share(sign, change_pct, share, holds):
    # currents in A against ICP in uA: 0.16% of 20 uA is 32 nA
    rows = points(current=sign * ICP_A * (1 + change_pct / 100))
    reference = by_gate(points(current=sign * ICP_A))
    assert find_window(rows, reference, share) == ((GATES[0], GATES[-1]) if holds else None)


def test_current_change_of_a_falling_current():
    rows = points(current=ICP_A * (1 - 0.0016))
    assert find_window(rows) is None


def test_missing_reference_point():
    reference = by_gate(points(gates=GATES[:-1]))
    with pytest.raises(SizingError, match="no 1.65 V point at a cascode gate of 1.035 V"):
        find_window(points(), reference)


@pytest.mark.parametrize("failing, expected", [(3, (GATES[4], GATES[7])), (4, (GATES[0], GATES[3]))])
def test_longer_of_two_passing_runs(failing, expected):
    rows = points()
    rows[failing]["m_a"] = sizing.MARGIN_V - 0.001
    assert find_window(rows) == expected


def test_no_passing_point():
    assert find_window(points(margin=sizing.MARGIN_V - 0.001)) is None


# pending list

def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("\n".join(rows) + "\n")
    return path


def test_listed_misses(tmp_path):
    path = pending(tmp_path, "chargepump:spec:area                the whole charge pump is not laid out yet",
                   "kaot:miss:sizing_area              the bias and op-amp cells are estimates", "",
                   "kaot:todo:sizing_comparator        the comparator sizing is not written yet",
                   "kaot:miss:other_thing              not a sizing row")
    assert sizing.listed_misses(path) == {"sizing_area"}


def test_listed_miss_of_no_condition(tmp_path):
    with pytest.raises(SizingError, match="kaot:miss:sizing_nosuch names no condition of the sizing"):
        sizing.listed_misses(pending(tmp_path, "kaot:miss:sizing_area  why", "kaot:miss:sizing_nosuch  why"))


def test_missing_pending_list(tmp_path):
    with pytest.raises(SizingError, match="cannot read the pending list"):
        sizing.listed_misses(tmp_path / "pending")


def test_committed_pending_list_names_known_conditions():
    assert sizing.listed_misses() <= set(sizing.CONDITIONS)


# judge, on figures made by hand for every run

WINDOWS = {"sink": (1.5, 1.9), "source": (1.2, 1.6)}


def judged(monkeypatch, results=None, area=30000.0, misses=frozenset()):
    limits = sizing.read_limits()
    monkeypatch.setattr(sizing, "estimate_area", lambda design: (area, {"kaot_cp_sink": area / 2}))
    results = results or {run.key: run_figures(run) for run in limits.runs()}
    design = sizing.design_from_sizes(load_sizes())
    windows_by_run = {key: dict(WINDOWS) for key in results}
    return sizing.judge(limits, design, windows_by_run, results, {NFET: 8.2, PFET: 12.0}, misses)


def all_runs():
    return {run.key: run_figures(run) for run in sizing.read_limits().runs()}


def test_judge_passes_figures_that_hold_every_condition(monkeypatch):
    entries, text = judged(monkeypatch)
    assert set(entries) == {"sink", "source", "trim", "switch"}
    assert entries["sink"]["vcasn"]["tt_27"] == {"low": 1.5, "high": 1.9, "target": 1.7}
    assert set(entries["source"]["vcasp"]) == {run.key for run in sizing.read_limits().runs()}
    assert text.startswith("charge-pump sizing")
    assert "unmet" not in text


def test_report_prints_the_offsets_of_the_equations(monkeypatch):
    results = all_runs()
    results["sf_85"].change_source_pct = -0.12
    results["ff_-40"].leakage_na = 0.05
    _, text = judged(monkeypatch, results)

    # quantisation 0.4 x (1 + 3 sqrt(31) 0.01) + |0.41 - 0.4| = 0.4768, comparator 0.26 from the budget,
    # worst change 0.12 and drift |0.6 - 0.5| = 0.1: 0.9568% of ICP, and 200 ps x 0.009568 = 1.914 ps;
    # the limit's 2% gives 200 x 0.02 = 4 ps
    assert "  trimmed mismatch 0.957% of ICP: tau = 1.914 ps (the specification's 2%: 4.000 ps)" in text
    # 10 ns x 0.05 nA / 20 uA = 0.025 ps, and 10 ns x 1 nA / 20 uA = 0.5 ps
    assert "  leakage 0.0500 nA: tau = 0.02500 ps (the specification's 1 nA: 0.500 ps)" in text
    assert "off-switch leakage 50.000 pA" in text


def unmet_quantisation(results):
    results["tt_27"].lsb_pct = 0.45


def unmet_range(results):
    results["ff_-40"].sigma_pct = 2.0


def unmet_drift(results):
    results["fs_85"].sys_pct = 1.4


def unmet_vctrl(results):
    results["sf_-40"].change_sink_pct = -0.16


def unmet_margin(results):
    results["tt_85"].figures["nc_vds"] = 0.2 + sizing.MARGIN_V - 0.001


UNMET = [
    ("sizing_quantisation", "R2 step size at tt_27", unmet_quantisation, 30000.0),
    ("sizing_trim_range", "R14 trim range at ff_-40", unmet_range, 30000.0),
    ("sizing_drift", "R3 temperature drift at fs: 0.900%", unmet_drift, 30000.0),
    ("sizing_vctrl", "R19 VCTRL change of the sink at sf_-40", unmet_vctrl, 30000.0),
    ("sizing_margin", "R19 mirror margin at tt_85: nc is 0.099 V", unmet_margin, 30000.0),
    ("sizing_area", "area: the estimated charge pump takes 40001 um2", None, 40001.0),
]


@pytest.mark.parametrize("key, message, change, area", UNMET, ids=[row[0] for row in UNMET])
def test_judge_fails_an_unlisted_unmet_condition(monkeypatch, key, message, change, area):
    results = all_runs()
    if change:
        change(results)
    with pytest.raises(SizingError, match=re.escape(message)):
        judged(monkeypatch, results, area)


@pytest.mark.parametrize("key, message, change, area", UNMET, ids=[row[0] for row in UNMET])
def test_judge_reports_a_listed_unmet_condition(monkeypatch, key, message, change, area):
    results = all_runs()
    if change:
        change(results)
    _, text = judged(monkeypatch, results, area, {key})
    unmet = text.split("unmet, each listed in signoff/pending:\n")[1]
    assert unmet.startswith(f"  kaot:miss:{key} ({sizing.CONDITIONS[key]}): ")
    assert message in unmet


@pytest.mark.parametrize("key", sorted(sizing.CONDITIONS))
def test_judge_fails_a_listed_condition_that_holds(monkeypatch, key):
    with pytest.raises(SizingError, match=f"lists kaot:miss:{key}, but the condition holds, so the row must go"):
        judged(monkeypatch, misses={key})


def test_judge_fails_an_unlisted_condition_beside_a_listed_one(monkeypatch):
    results = all_runs()
    unmet_vctrl(results)
    with pytest.raises(SizingError, match="R19 VCTRL change") as failure:
        judged(monkeypatch, results, 40001.0, {"sizing_area"})
    assert "area:" not in str(failure.value)


# sizes file

def committed_entries():
    sizes = load_sizes()
    return {key: sizes[key] for key in ("sink", "source", "trim", "switch")}


def test_sizes_file_keeps_the_entries_it_does_not_write(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text(SIZES.read_text())
    entries = committed_entries()
    entries["switch"]["up"]["fingers"] = 2
    sizing.write_sizes(entries, path)

    text = path.read_text()
    assert text.splitlines()[0].startswith('{"about": "written by python -m kaot.chargepump.sizing')
    written = json.loads(text)
    assert written["switch"]["up"]["fingers"] == 2
    for key in ("ctest", "latch"):
        assert written[key] == load_sizes()[key]
    assert list(written) == list(load_sizes())


def test_rewriting_the_sizes_file_leaves_it_as_it_stands(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text(SIZES.read_text())
    sizing.write_sizes(committed_entries(), path)
    assert path.read_text() == SIZES.read_text()


def test_design_from_the_sizes_file():
    sizes = load_sizes()
    design = sizing.design_from_sizes(sizes)
    mirror = sizes["sink"]["mirror"]
    assert design.sink == Device(NFET, mirror["w"], mirror["l"], mirror["units"] * mirror["unit_fingers"])
    assert design.up_switch.device == PFET and design.dn_switch.device == NFET
    assert design.trim_rows == sizes["trim"]["unit"]["rows"]

    # the entries written from this design are those it was read from
    windows_by_run = {key: {"sink": (sizes["sink"]["vcasn"][key]["low"], sizes["sink"]["vcasn"][key]["high"]),
                            "source": (sizes["source"]["vcasp"][key]["low"], sizes["source"]["vcasp"][key]["high"])}
                      for key in sizes["sink"]["vcasn"]}
    entries = sizing.sizes_entries(design, windows_by_run)
    assert entries["trim"] == sizes["trim"] and entries["switch"] == sizes["switch"]
    for side in ("sink", "source"):
        for part in ("device", "mirror", "cascode"):
            assert entries[side][part] == sizes[side][part]


def test_design_from_sizes_without_a_switch_entry():
    sizes = load_sizes()
    del sizes["switch"]
    with pytest.raises(SizingError, match="lacks 'switch'"):
        sizing.design_from_sizes(sizes)


# core subcircuit

def device_lines(design):
    return [line for line in sizing.core_subckt(design).splitlines() if line.startswith("x")]


def test_core_devices_carry_mult_and_m():
    lines = device_lines(sizing.design_from_sizes(load_sizes()))
    assert len(lines) == 13 + 2 * sizing.BITS
    for line in lines:
        assert re.search(r" sky130_fd_pr__[np]fet_g5v0d10v5 W=\S+ L=\S+ mult=(\d+) m=\1$", line), line


def test_core_pfets_keep_out_of_the_length_band():
    low, high = rules.PFET_L_BAND_LOW.nm / 1000, rules.PFET_L_BAND_HIGH.nm / 1000
    lines = device_lines(sizing.design_from_sizes(load_sizes()))
    lengths = [float(re.search(r" L=(\S+) ", line).group(1)) for line in lines if PFET in line]
    assert lengths and all(length <= low or length >= high for length in lengths)
    for group in sizing.candidates().values():
        for device in group.values():
            if device.device == PFET:
                assert device.l <= rules.PFET_L_BAND_LOW.nm or device.l >= rules.PFET_L_BAND_HIGH.nm, device


def test_core_offset_and_bit_units():
    design = sizing.design_from_sizes(load_sizes())
    fingers = {line.split()[0]: int(re.search(r"mult=(\d+)", line).group(1)) for line in device_lines(design)}
    assert fingers["xoff"] == 16 * design.unit.fingers
    for bit in range(sizing.BITS):
        assert fingers[f"xu{bit}"] == 2 ** bit * design.unit.fingers


# command line

def run_main(tmp_path, *options):
    build, sizes = tmp_path / "build", tmp_path / "sizes.json"
    code = sizing.main([*options, "--build", str(build), "--sizes", str(sizes)])
    assert not build.exists() and not sizes.exists()
    return code


def test_missing_pelgrom_file_fails_before_any_run(tmp_path, capsys):
    assert run_main(tmp_path, "--pelgrom", str(tmp_path / "nothing.toml")) == 1
    assert "sizing failed: Pelgrom data: " in capsys.readouterr().err


def test_garbled_pelgrom_file_fails_before_any_run(tmp_path, capsys):
    assert run_main(tmp_path, "--pelgrom", str(CASES / "pelgrom_garbled.toml")) == 1
    assert "not TOML" in capsys.readouterr().err


def test_missing_limits_file_fails_before_any_run(tmp_path, capsys):
    assert run_main(tmp_path, "--limits", str(tmp_path / "nothing.toml")) == 1
    assert "nothing.toml: cannot read the limits" in capsys.readouterr().err


def test_missing_pending_list_fails_before_any_run(tmp_path, capsys):
    assert run_main(tmp_path, "--pending", str(tmp_path / "pending")) == 1
    assert "cannot read the pending list" in capsys.readouterr().err


# choosing from candidate figures

def candidate_tables(runs, **changes):
    groups = sizing.candidates()
    base = {"vgs": 1.0, "vth": 0.8, "vds": 1.0, "vdsat": 0.2, "id": ICP_A, "gmid": 2.0}
    table = {}
    for kind in ("sink", "source", "sink_cascode", "source_cascode"):
        for name in groups[kind]:
            table.update({f"{name}_{figure}": value for figure, value in base.items()})
            if kind.endswith("cascode"):
                table[f"{name}_vdsat"] = 0.15
    # units of 0.35% of ICP each
    for source in groups["source"]:
        for unit in groups["unit"]:
            table.update({f"{source}{unit}_{figure}": value for figure, value in base.items()})
            table[f"{source}{unit}_id"] = 0.0035 * ICP_A
    for name in list(groups["up_switch"]) + list(groups["dn_switch"]):
        table[f"{name}_drop_mv"] = 10.0
    tables = {run.key: dict(table) for run in runs}

    # a change named run__figure holds at that run only
    for name, value in changes.items():
        only, _, figure = name.rpartition("__")
        for key in tables:
            if only in ("", key):
                assert figure in tables[key], figure
                tables[key][figure] = value
    return tables


def chosen(monkeypatch, tables, reverse=False):
    limits = sizing.read_limits()
    sign = -1 if reverse else 1
    monkeypatch.setattr(sizing, "mirror_area_um2", lambda kind, mirror, cascode: 1e5 + sign * mirror.area_um2)
    proxy = sizing.trim_proxy_um2
    monkeypatch.setattr(sizing, "trim_proxy_um2", lambda unit: 1e5 + sign * proxy(unit))
    return sizing.choose(tables, limits, {NFET: 8.2, PFET: 12.0}, limits.runs())


def names_of(design):
    groups = sizing.candidates()
    return {kind: next(name for name, device in groups[kind].items() if device == getattr(design, kind))
            for kind in groups}


@pytest.mark.parametrize("reverse, expected", [(False, ("n0", "p0", "u0")), (True, ("n31", "p39", "u5"))])
def test_choose_takes_the_least_area(monkeypatch, reverse, expected):
    runs = sizing.read_limits().runs()
    names = names_of(chosen(monkeypatch, candidate_tables(runs), reverse))
    assert (names["sink"], names["source"], names["unit"]) == expected
    assert (names["sink_cascode"], names["up_switch"], names["dn_switch"]) == ("cn0", "su0", "sd0")


def test_choose_passes_over_failing_candidates(monkeypatch):
    runs = sizing.read_limits().runs()
    changes = {"n0_vdsat": 0.6, "ss_85__su0_drop_mv": 25.0, "cp2_vdsat": 0.12}
    changes.update({f"p{k}u0_gmid": 30.0 for k in range(len(sizing.SOURCE_MIRRORS))})
    design = chosen(monkeypatch, candidate_tables(runs, **changes))
    names = names_of(design)
    sinks = {name: device.area_um2 for name, device in sizing.candidates()["sink"].items() if name != "n0"}
    assert design.sink.area_um2 == min(sinks.values())
    assert (names["source"], names["unit"], names["up_switch"], names["source_cascode"]) == ("p0", "u1", "su1", "cp2")


def test_choose_names_the_failing_conditions(monkeypatch):
    runs = sizing.read_limits().runs()
    changes = {f"p{k}u{j}_id": 1e-9 for k in range(len(sizing.SOURCE_MIRRORS)) for j in range(len(sizing.UNITS))}
    with pytest.raises(SizingError, match=r"no candidate set holds .* R14 trim range \d+"):
        chosen(monkeypatch, candidate_tables(runs, **changes))
    with pytest.raises(SizingError, match="no steering switch candidate"):
        chosen(monkeypatch, candidate_tables(runs, **{f"sd{k}_drop_mv": 21.0 for k in range(4)}))


def test_window_narrower_than_the_bias_can_land_in_fails():
    step = 0.001
    assert sizing.check_window((1.2, 1.2 + sizing.MIN_WINDOW_V)) == pytest.approx(sizing.MIN_WINDOW_V)
    with pytest.raises(SizingError, match="narrower than"):
        sizing.check_window((1.2, 1.2 + sizing.MIN_WINDOW_V - step))
    with pytest.raises(SizingError, match="narrower than"):
        sizing.check_window((1.3, 1.3))


@pytest.mark.parametrize("new", ["vdd = true\n", 'vdd = "3.6"\n', "vdd = nan\n"])
def test_corner_with_a_vdd_that_is_no_number(tmp_path, new):
    with pytest.raises(SizingError, match="numeric vdd or temp"):
        sizing.read_limits(limits_file(tmp_path, "vdd = 3.6\n", new))


def test_temperature_that_is_no_number(tmp_path):
    with pytest.raises(SizingError, match="two distinct temperatures"):
        sizing.read_limits(limits_file(tmp_path, "at = {temp = [-40, 85]}\n", "at = {temp = [-40, true]}\n"))


def test_tt_at_a_row_temperature_is_the_nominal_run(tmp_path):
    limits = sizing.read_limits(limits_file(tmp_path, 'name = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n',
                                            'name = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 85\n'))
    assert limits.nominal().key == "tt_85"
    assert len(limits.runs()) == 10


def test_unit_sigma_is_read_where_bit_0_conducts():
    # bit 0 is off at code 16, so sigma_u must come from its operating point at code 31
    design = sizing.design_from_sizes(load_sizes())
    figures = {name: 1e-6 if name.endswith("_id") else 0.5 for name in sizing.OPERATING_FIGURES}
    figures.update({"iup_c16": 20e-6, "idn_c16": 20e-6, "iup_c31": 21e-6, "iup_c0": 19e-6, "iup_c15": 19.9e-6})
    figures["u0_c31_gmid"] = 9.5
    result = sizing.run_figures(sizing.Run("tt", 3.3, -40.0), figures, design, {sizing.NFET: 8.2, sizing.PFET: 12.0})
    unit = sizing.Device(sizing.PFET, design.unit.w, design.unit.l, design.unit.fingers)
    assert result.sigma_u_pct == pytest.approx(100 * 9.5 * 12.0 / math.sqrt(unit.area_um2) / 1000)
    assert "u0_gmid" not in sizing.OPERATING_FIGURES


@pytest.mark.parametrize("offset, excluded", [(-0.001, True), (0.0, False), (0.001, False)])
@pytest.mark.parametrize("index", [0, -1])
def test_cascode_in_triode_at_an_edge_point(index, offset, excluded):
    rows = [dict(row, m_c=0.05) for row in points()]
    reference = by_gate([dict(row, m_c=0.05) for row in points()])
    rows[index]["m_c"] = sizing.CASCODE_MARGIN_V + offset
    expected = (GATES[1], GATES[-1]) if index == 0 else (GATES[0], GATES[-2])
    found = sizing.window(rows, ("m_a", "m_b"), "idn", 0.15, 20.0, reference, ("m_c",))
    assert found == (expected if excluded else (GATES[0], GATES[-1]))


def test_cascode_in_triode_at_the_reference_point():
    rows = [dict(row, m_c=0.05) for row in points()]
    reference = [dict(row, m_c=0.05) for row in points()]
    reference[0]["m_c"] = sizing.CASCODE_MARGIN_V - 0.001
    assert sizing.window(rows, ("m_a", "m_b"), "idn", 0.15, 20.0, by_gate(reference), ("m_c",)) == \
        (GATES[1], GATES[-1])


@pytest.mark.parametrize("name", sizing.SINK_CASCODE_NAMES + sizing.SOURCE_CASCODE_NAMES)
def test_cascode_margin_at_the_window_centre(name):
    figures = margins(sizing.MARGIN_V + 0.001)
    figures[f"{name}_vds"] = figures[f"{name}_vdsat"] + sizing.CASCODE_MARGIN_V - 0.001
    with pytest.raises(SizingError, match=f"R19 cascode margin at tt_27: {name} is"):
        sizing.check_margins(run_figures(sizing.Run("tt", 3.3, 27.0), figures=figures))
    figures[f"{name}_vds"] = figures[f"{name}_vdsat"] + sizing.CASCODE_MARGIN_V + 0.001
    sizing.check_margins(run_figures(sizing.Run("tt", 3.3, 27.0), figures=figures))
