import json
import subprocess
from pathlib import Path

import pytest

from kaot import spice
from kaot.chargepump import refs

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
VDD = 3.3
IDN = 20e-6
UNIT = 10e-9
SYS = 0.05e-6

# the VCTRL error at one end of the sweep, in % of ICP at code 16; code 31 adds 15 units to ICP,
# which takes the same error just under 0.3 %
ERROR_PCT = 0.3005

# end of the sweep, sign of the error there, sign of IUP - IDN at 1.65 V
RUNS = [(0.8, 1, 1), (0.8, -1, -1), (2.5, 1, -1), (2.5, -1, 1)]


def standin_parameters(end, sign, offset):
    """DN current idn + a x + b x^2 in x = VCTRL - 1.65 V, which is zero at the other end of the sweep"""
    iup = IDN - 16 * UNIT + offset * SYS
    icp = (iup + 16 * UNIT + IDN) / 2
    error = sign * ERROR_PCT / 100 * icp
    if end == 0.8:
        a = error / 1.7
        b = -a / 0.85
    else:
        a = -error / 1.7
        b = a / 0.85
    return {"iup": iup, "a": a, "b": b,
            "dn0": IDN + b * 1.65 ** 2 - 1.65 * a, "dn1": a - 3.3 * b, "dn2": b}


def hand(parameters, code, vctrl):
    x = vctrl - 1.65
    iup = parameters["iup"] + code * UNIT
    idn = IDN + parameters["a"] * x + parameters["b"] * x * x
    icp = (iup + IDN) / 2
    return {"iup_ua": iup * 1e6, "idn_ua": idn * 1e6,
            "vctrl_pct": 100 * abs(parameters["a"] * x + parameters["b"] * x * x) / icp}


def run_standins(folder, parameters):
    deck = (ROOT / "benches" / "refs.sp").read_text().splitlines()
    values = " ".join(f"{name}={parameters[name]:.12g}" for name in ("iup", "dn0", "dn1", "dn2"))
    lines = [deck[0], f".param vdd={VDD:g} unit={UNIT:g} {values}", f".include {CASES / 'refs_standins.sp'}",
             *deck[1:]]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout + result.stderr


@pytest.fixture(scope="module")
def bench_runs(tmp_path_factory):
    found = {}
    for end, sign, offset in RUNS:
        folder = tmp_path_factory.mktemp("refs")
        parameters = standin_parameters(end, sign, offset)
        text = run_standins(folder, parameters)
        found[(end, sign, offset)] = (parameters, text, refs.read_bench(text))
    return found


@pytest.mark.parametrize("end, sign, offset", RUNS)
def test_bench_figures_match_hand_values(bench_runs, end, sign, offset):
    parameters, _, bench = bench_runs[(end, sign, offset)]
    for code, vctrl, figures in bench["points"]:
        expected = hand(parameters, code, vctrl)
        assert figures["iup_ua"] == pytest.approx(expected["iup_ua"], abs=1e-5)
        assert figures["idn_ua"] == pytest.approx(expected["idn_ua"], abs=1e-5)
        assert figures["vctrl_pct"] == pytest.approx(expected["vctrl_pct"], abs=2e-5)


@pytest.mark.parametrize("end, sign, offset", RUNS)
def test_vctrl_error_just_past_the_limit_at_its_end(bench_runs, end, sign, offset):
    _, _, bench = bench_runs[(end, sign, offset)]
    for code, above in ((16, True), (31, False)):
        points = [(figures["vctrl_pct"], vctrl) for point_code, vctrl, figures in bench["points"] if point_code == code]
        largest, where = max(points)
        assert where == end
        assert (largest > 0.3) is above
        assert abs(largest - 0.3) < 0.002
        # IUP is flat in VCTRL, so the change of IUP - IDN is that of -IDN
        at_end = next(figures for point_code, vctrl, figures in bench["points"] if (point_code, vctrl) == (code, end))
        assert (IDN * 1e6 - at_end["idn_ua"]) * sign > 0
        other = 2.5 if end == 0.8 else 0.8
        assert dict((vctrl, value) for value, vctrl in points)[other] < 1e-6


@pytest.mark.parametrize("end, sign, offset", RUNS)
def test_sys_pct_keeps_its_sign(bench_runs, end, sign, offset):
    parameters, _, bench = bench_runs[(end, sign, offset)]
    iup = parameters["iup"] + 16 * UNIT
    expected = 100 * (iup - IDN) / ((iup + IDN) / 2)
    assert bench["sys_pct"] == pytest.approx(expected, abs=1e-5)
    assert (bench["sys_pct"] > 0) is (offset > 0)


def test_bench_missing_figure_fails(bench_runs):
    _, text, _ = bench_runs[RUNS[0]]
    lines = text.splitlines()
    index = max(number for number, line in enumerate(lines) if line.startswith("vctrl_pct"))
    with pytest.raises(refs.RefsError, match="vctrl_pct is printed 35 times"):
        refs.read_bench("\n".join(lines[:index] + lines[index + 1:]))
    without = "\n".join(line for line in lines if not line.startswith("sys_pct"))
    with pytest.raises(refs.RefsError, match="sys_pct"):
        refs.read_bench(without)


@pytest.mark.parametrize("line", ["vctrl_pct = nan", "vctrl_pct = 3.0e-01 %", "iup_ua = ", "idn_ua=2.0e+01"])
def test_bench_garbled_figure_fails(bench_runs, line):
    _, text, _ = bench_runs[RUNS[0]]
    lines = text.splitlines()
    index = next(number for number, old in enumerate(lines) if old.startswith(line.split("=")[0].strip()))
    lines[index] = line
    with pytest.raises(refs.RefsError, match="garbled"):
        refs.read_bench("\n".join(lines))


def test_bench_error_line_fails(bench_runs):
    _, text, _ = bench_runs[RUNS[0]]
    with pytest.raises(refs.RefsError, match="error"):
        refs.read_bench(text + "\nError: unknown subckt: xbias vdd 0 iref vcasn vcasp iopamp kaot_cp_bias\n")


# refs.py's table, from the figures of one real run at tt 27 C

def case_text():
    return (CASES / "refs_dc_tt_27.out").read_text()


def case_sizes():
    return json.loads((CASES / "refs_sizes.json").read_text())


def set_figure(text, name, value):
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(f"{name} = "))
    lines[index] = f"{name} = {value:.6e}"
    return "\n".join(lines) + "\n"


def result(text):
    return refs.read_run(text, refs.windows(case_sizes(), "tt_27"))


def group_line(report, group):
    return next(line for line in report.splitlines() if line.strip().startswith(group))


@pytest.mark.parametrize("code, vctrl", [(0, 0.8), (31, 0.8), (0, 2.5), (31, 2.5)])
def test_worst_point_at_either_end_and_code(code, vctrl):
    text = set_figure(case_text(), refs.figure("sink_xb", code, vctrl), 0.031)
    least = refs.worst({"tt_27": result(text)["margins"]}, ["sink_xa", "sink_xb", "sink_xc"])
    assert least == (pytest.approx(0.031), "sink_xb", "tt_27", (code, vctrl))
    report = refs.report({"tt_27": result(text)})
    assert f"0.031 V  sink_xb at tt_27, {vctrl:g} V code {code}" in group_line(report, "sink mirror")
    assert f"sink_xb at tt_27, {vctrl:g} V code {code}: 0.031 V" in report


@pytest.mark.parametrize("first, second", [(0.041, 0.052), (0.052, 0.041)])
def test_unequal_values_in_both_orders(first, second):
    where = (16, 1.65)
    one = result(set_figure(case_text(), refs.figure("source_xa", *where), first))
    two = result(set_figure(case_text(), refs.figure("source_xa", *where), second))
    least = refs.worst({"tt_-40": one["margins"], "tt_85": two["margins"]}, ["source_xa", "source_xb"])
    assert least[0] == pytest.approx(min(first, second))
    assert least[2] == ("tt_-40" if first < second else "tt_85")

    text = set_figure(case_text(), refs.figure("source_xa", *where), first)
    text = set_figure(text, refs.figure("source_xb", *where), second)
    least = refs.worst({"tt_27": result(text)["margins"]}, ["source_xa", "source_xb"])
    assert least[1] == ("source_xa" if first < second else "source_xb")


def test_bit_that_is_off_is_left_out():
    # bit 4 is off at code 0 and bit 0 at code 16; bit 4 is on at code 16
    text = set_figure(case_text(), refs.figure("trim_bit4", 0, 0.8), -2.0)
    text = set_figure(text, refs.figure("trim_bit0", 16, 2.5), -1.0)
    margins = result(text)["margins"]
    assert margins["trim_bit4"][(0, 0.8)] is None
    assert margins["trim_bit0"][(16, 2.5)] is None
    assert margins["trim_bit4"][(16, 0.8)] is not None
    least = refs.worst({"tt_27": margins}, [device for device in refs.DEVICES if device.startswith("trim")])
    assert least[0] > 0
    report = refs.report({"tt_27": result(text)})
    assert "-2.000" not in report and "-1.000" not in report

    text = set_figure(text, refs.figure("trim_bit4", 16, 0.8), 0.012)
    least = refs.worst({"tt_27": result(text)["margins"]}, ["trim_bit4", "trim_off"])
    assert least[:4] == (pytest.approx(0.012), "trim_bit4", "tt_27", (16, 0.8))


@pytest.mark.parametrize("value, listed", [(0.0995, True), (0.1005, False)])
def test_table_names_margins_below_the_limit(value, listed):
    text = set_figure(case_text(), refs.figure("sink_casb", 0, 0.8), value)
    report = refs.report({"tt_27": result(text)})
    assert ("sink_casb at tt_27, 0.8 V code 0: 0.100 V" in report) is listed
    assert ("no margin below 0.1 V" in report) is not listed


@pytest.mark.parametrize("value, inside", [(1.349, False), (1.351, True), (1.849, True), (1.851, False)])
def test_table_names_gates_outside_their_window(value, inside):
    report = refs.report({"tt_27": result(set_figure(case_text(), "vcasp_v", value))})
    assert (f"vcasp {value:.3f} V at tt_27, window 1.350 to 1.850 V" in report) is not inside
    assert ("every cascode gate lies inside its window" in report) is inside


@pytest.mark.parametrize("value", ["nan", "0.1.2", "", "-"])
def test_garbled_figure_fails(value):
    name = refs.figure("sink_casb", 31, 2.5)
    text = case_text().replace(f"{name} = ", f"{name} = {value} #", 1)
    with pytest.raises(spice.SpiceError, match=name):
        result(text)


def test_missing_figure_fails():
    name = refs.figure("trim_off", 16, 1.65)
    text = "\n".join(line for line in case_text().splitlines() if not line.startswith(name))
    with pytest.raises(spice.SpiceError, match=name):
        result(text)
    with pytest.raises(spice.SpiceError, match="vcasn_v"):
        result("\n".join(line for line in case_text().splitlines() if not line.startswith("vcasn_v")))


def test_error_line_fails():
    with pytest.raises(spice.SpiceError, match="error"):
        result(case_text() + "Error: no such vector margin_sink_xa_c0_0p8_v\n")


def test_missing_window_fails():
    with pytest.raises(refs.RefsError, match="no vcasp window for run ss_85"):
        refs.windows(case_sizes(), "ss_85")
    with pytest.raises(refs.RefsError, match="no vcasn window for run ff_-40"):
        refs.windows(case_sizes(), "ff_-40")
    with pytest.raises(refs.RefsError, match="not a range"):
        refs.windows(case_sizes(), "tt_85")


def test_missing_window_stops_the_run_before_ngspice(tmp_path, capsys):
    assert refs.main(["--sizes", str(CASES / "refs_sizes.json"), "--build", str(tmp_path)]) == 1
    assert "no " in capsys.readouterr().err
    assert not any(tmp_path.iterdir())
