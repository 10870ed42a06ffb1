import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from kaot import spice
from kaot.chargepump import opampac
from kaot.chargepump.opampac import OpampAcError, Point

CASES = Path(__file__).parent / "cases"
STANDIN = (CASES / "opampac_standin.sp").read_text()

# the stand-in's loop: e1 gain, c2 in pF, the input offset in V and c1 in nF
C1_NF = 159.155
F1_HZ = 1 / (2 * math.pi * 1e3 * C1_NF * 1e-9)
WIDE = (1000, 150, 0.0, C1_NF)
MEDIUM = (1000, 200, 0.0, C1_NF)
NARROW = (1000, 250, 0.0, C1_NF)


def second_pole_hz(c2_pf):
    return 1 / (2 * math.pi * 1e3 * c2_pf * 1e-12)


def by_hand(gain, c2_pf):
    """unity-gain frequency and phase margin of A0 / ((1 + jf/f1)(1 + jf/f2))

    |T| = 1 gives f^4 / (f1 f2)^2 + f^2 (1/f1^2 + 1/f2^2) + 1 - A0^2 = 0, a quadratic in f^2, and the
    margin is 180 - atan(fu/f1) - atan(fu/f2) in degrees. For A0 = 1000 and f1 = 1 kHz a c2 of
    150 pF (f2 = 1.061 MHz) gives 0.799 MHz and 53.1 degrees, and 250 pF (f2 = 0.637 MHz) gives
    0.682 MHz and 43.1 degrees.
    """
    f2 = second_pole_hz(c2_pf)
    a, b, c = 1 / (F1_HZ * f2) ** 2, 1 / F1_HZ ** 2 + 1 / f2 ** 2, 1 - gain ** 2
    fu = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fu, 180 - math.degrees(math.atan(fu / F1_HZ)) - math.degrees(math.atan(fu / f2))


def dummy_by_hand(gain, vos, vctrl):
    """V(DUMMY) - VCTRL in mV of a unity-gain loop with DC gain A0 and an input offset"""
    return 1000 * (gain * vos - vctrl) / (1 + gain)


@pytest.fixture
def small_sweep(monkeypatch):
    monkeypatch.setattr(opampac, "SWEEP", (0.8, 2.5))
    monkeypatch.setattr(opampac, "CODES", (16,))


def run_standin(folder, loops=None, default=WIDE):
    """the stand-in through the bench's probe and point lines, one loop a point, read as the bench is"""
    loops = loops or {}
    control = ["set num_threads=1", *opampac.CONTROL]
    for point in opampac.points():
        gain, c2, vos, c1 = loops.get(point, default)
        control += [f"alter e1 gain = {gain:g}", f"alter c1 = {c1 * 1e-9:g}", f"alter c2 = {c2 * 1e-12:g}",
                    f"alter vos dc = {vos:g}", f"alter vctrl dc = {point.vctrl:g}"] + opampac.probe_lines(point)
    for point in opampac.duty_points():
        gain, _, vos, _ = default
        control += [f"alter e1 gain = {gain:g}", f"alter vos dc = {vos:g}",
                    f"alter vctrl dc = {point.vctrl:g}"] + opampac.duty_lines(point)
    steps = []
    for line in control:
        steps.append(line)
        if line.startswith("let "):
            steps.append(f"print {line.split()[1]}")
    deck = "\n".join(["kaot op-amp bench stand-in", STANDIN, ".control", *steps, ".endc", ".end", ""])
    spice.run(deck, folder)
    return (Path(folder) / "run.out").read_text()


# phase margin and unity-gain frequency

@pytest.mark.parametrize("loop", [WIDE, NARROW], ids=["53deg", "43deg"])
def test_two_pole_margin_by_hand(loop, small_sweep, tmp_path):
    text = run_standin(tmp_path, default=loop)
    result = opampac.read_run(tmp_path, text)
    fu, pm = by_hand(loop[0], loop[1])
    for point, figures in result["points"].items():
        assert figures["pm_deg"] == pytest.approx(pm, abs=0.5), point
        assert figures["ugf_hz"] == pytest.approx(fu, rel=0.02), point
        assert figures["dc_db"] == pytest.approx(60, abs=0.01)
        assert figures["iq_ua"] == pytest.approx(25, rel=1e-6)
    for point, figures in result["duty"].items():
        assert figures["iout_ua"] == pytest.approx(10 * (point.vctrl + figures["dummy_mv"] / 1000), rel=1e-6)
    _, passed = opampac.report({"standin": result})
    assert passed == (pm >= opampac.PM_MIN_DEG)


def test_loop_gain_follows_the_two_poles(small_sweep, tmp_path):
    run_standin(tmp_path)
    point = opampac.points()[0]
    frequency, gain = opampac.loop_gain(opampac.read_probe(tmp_path / f"{point.tag}_v.txt"),
                                        opampac.read_probe(tmp_path / f"{point.tag}_i.txt"))
    expected = WIDE[0] / ((1 + 1j * frequency / F1_HZ) * (1 + 1j * frequency / second_pole_hz(WIDE[1])))
    # wrdata keeps nine digits, so the two injections cancel to noise far below unity
    judged = np.abs(expected) > 1e-2
    assert judged.sum() > 50
    assert np.max(np.abs(gain[judged] / expected[judged] - 1)) < 1e-3


# the worst point, at either end of the sweep, in either switch state and in either order

CORNERS = [Point(16, "up0_dn0", 0.8), Point(16, "up1_dn1", 2.5), Point(16, "up0_dn1", 2.5),
           Point(16, "up1_dn0", 0.8)]


@pytest.mark.parametrize("order", ["narrow_first", "narrow_last"])
@pytest.mark.parametrize("pair", [(0, 1), (2, 3)], ids=["up0dn0_0p8_up1dn1_2p5", "up0dn1_2p5_up1dn0_0p8"])
def test_worst_point(pair, order, small_sweep, tmp_path):
    first, last = (CORNERS[k] for k in pair)
    narrow, medium = (first, last) if order == "narrow_first" else (last, first)
    # the default loops leave at most 2.5 mV, and these offsets give 5.2 mV to 7.2 mV
    loops = {narrow: (NARROW[0], NARROW[1], 0.008, C1_NF), medium: (MEDIUM[0], MEDIUM[1], 0.006, C1_NF)}
    result = opampac.read_run(tmp_path, run_standin(tmp_path, loops))
    point, pm = opampac.worst(result["points"], "pm_deg", opampac.least)
    assert point == narrow and pm == pytest.approx(by_hand(*NARROW[:2])[1], abs=0.5)
    point, mv = opampac.worst(result["points"], "dummy_mv", opampac.greatest_magnitude)
    assert point == narrow
    assert mv == pytest.approx(dummy_by_hand(NARROW[0], 0.008, narrow.vctrl), abs=1e-3)
    text, passed = opampac.report({"standin": result})
    assert not passed
    assert f"pm_deg {pm:.1f} at standin, {narrow}" in text
    assert f"pm_deg {result['points'][medium]['pm_deg']:.1f} at standin, {medium}" not in text


def test_dummy_error_beyond_the_limit_fails(small_sweep, tmp_path):
    # 5.295 mV at 2.5 V fails and 4.995 mV at 0.8 V does not
    beyond, within = CORNERS[1], CORNERS[0]
    loops = {beyond: (1000, 150, 0.0078, C1_NF), within: (1000, 150, 0.0058, C1_NF)}
    result = opampac.read_run(tmp_path, run_standin(tmp_path, loops))
    for point, vos in ((beyond, 0.0078), (within, 0.0058)):
        assert result["points"][point]["dummy_mv"] == pytest.approx(dummy_by_hand(1000, vos, point.vctrl), abs=1e-3)
    text, passed = opampac.report({"standin": result})
    assert not passed
    assert f"dummy_mv 5.295 at standin, {beyond}" in text
    assert f"at standin, {within}" not in text


# loops that cannot be judged

def test_loop_below_unity_fails(small_sweep, tmp_path):
    point = CORNERS[2]
    text = run_standin(tmp_path, {point: (0.5, 150, 0.0, C1_NF)})
    with pytest.raises(OpampAcError, match=rf"{point}: the loop gain is -6.0 dB .* below unity"):
        opampac.read_run(tmp_path, text)


def test_loop_above_unity_to_the_last_frequency_fails(small_sweep, tmp_path):
    point = CORNERS[3]
    # both poles far above the sweep leave a flat gain of 10
    text = run_standin(tmp_path, {point: (10, 1e-9, 0.0, 1e-12)})
    with pytest.raises(OpampAcError, match=rf"{point}: the loop gain never falls to unity up to 1e\+10 Hz"):
        opampac.read_run(tmp_path, text)


def test_positive_feedback_fails(small_sweep, tmp_path):
    point = CORNERS[0]
    text = run_standin(tmp_path, {point: (-1000, 150, 0.0, C1_NF)})
    with pytest.raises(OpampAcError, match=rf"{point}: .* not negative"):
        opampac.read_run(tmp_path, text)


# garbled or missing output

@pytest.mark.parametrize("case, message", [
    ("opampac_probe_garbled.txt", r":3: a field is not a number"),
    ("opampac_probe_short_row.txt", r":3: 4 fields, the header names 5"),
    ("opampac_probe_nan.txt", r":3: a field is not finite"),
    ("opampac_probe_wrong_node.txt", r"the header .* is not frequency, v\(inn\) and i\(vprobe\)"),
])
def test_garbled_probe_file_fails(case, message):
    with pytest.raises(OpampAcError, match=message):
        opampac.read_probe(CASES / case)


@pytest.fixture
def good_run(small_sweep, tmp_path_factory):
    folder = tmp_path_factory.mktemp("good")
    return folder, run_standin(folder)


def test_missing_probe_file_fails(good_run, tmp_path):
    folder, text = good_run
    shutil.copytree(folder, tmp_path / "run")
    point = opampac.points()[-1]
    (tmp_path / "run" / f"{point.tag}_i.txt").unlink()
    with pytest.raises(OpampAcError, match=rf"{point}: .*cannot read the probe data"):
        opampac.read_run(tmp_path / "run", text)


def test_cut_probe_file_fails(good_run, tmp_path):
    folder, text = good_run
    shutil.copytree(folder, tmp_path / "run")
    point = opampac.points()[1]
    path = tmp_path / "run" / f"{point.tag}_v.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    with pytest.raises(OpampAcError, match="fewer than two frequencies"):
        opampac.read_run(tmp_path / "run", text)


@pytest.mark.parametrize("figure", ["dummy_mv", "iq_ua", "duty_mv"])
def test_missing_figure_fails(figure, good_run):
    folder, text = good_run
    lines = [line for line in text.splitlines() if not line.startswith(f"{figure}_")]
    with pytest.raises(OpampAcError, match="figures missing"):
        opampac.read_run(folder, "\n".join(lines))


def test_garbled_figure_fails(good_run):
    folder, text = good_run
    name = f"dummy_mv_{opampac.points()[0].tag}".lower()
    lines = [f"{name} = 1.2.3e-01" if line.startswith(name) else line for line in text.splitlines()]
    with pytest.raises(OpampAcError, match="figures missing"):
        opampac.read_run(folder, "\n".join(lines))


def test_error_line_fails(good_run):
    folder, text = good_run
    with pytest.raises(OpampAcError, match="ngspice reported an error"):
        opampac.read_run(folder, text + "\nError: no such vector dummy\n")


def test_every_point_of_the_bench_is_read():
    assert len(opampac.points()) == 144
    assert len({point.tag for point in opampac.points()}) == 144
    assert opampac.SWEEP[0] == 0.8 and opampac.SWEEP[-1] == 2.5 and len(opampac.SWEEP) == 18
