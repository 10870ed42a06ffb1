import math
from pathlib import Path

import pytest

from kaot.chargepump import startup
from kaot.chargepump.startup import Case, StartupError

CASES = Path(__file__).parent / "cases"
WAVES = CASES / "startup_waves.txt"
COLUMNS = ("inside", "past", "drift", "over", "under", "dip")
STOP = 300e-6


def waves():
    return startup.read_waves(WAVES, COLUMNS)


def settling(name):
    times, values = waves()
    wave = values[name]
    time = startup.settling_time(times, wave, wave[-1])
    return startup.settled(time, times[-1], wave[-1], wave[-1])


# settling time

def test_settles_just_inside_50_us():
    time = settling("inside")
    assert time == pytest.approx(49.95e-6, rel=1e-6)
    assert startup.judge(Case(1, False), {"inside": time})[2]


def test_settles_just_past_50_us():
    time = settling("past")
    assert time == pytest.approx(50.05e-6, rel=1e-6)
    name, worst, literal, lead = startup.judge(Case(0.001, False), {"past": time})
    assert not literal and not lead


def test_drift_never_settles():
    assert settling("drift") is None
    name, time, literal, lead = startup.judge(Case(1, False), {"drift": None, "inside": 10e-6})
    assert (name, time, literal, lead) == ("drift", None, False, False)


def test_overshoot_leaves_through_the_upper_edge():
    assert settling("over") == pytest.approx(40.5e-6, rel=1e-6)


def test_undershoot_leaves_through_the_lower_edge():
    assert settling("under") == pytest.approx(40.8e-6, rel=1e-6)


def test_a_late_dip_counts_and_not_the_first_entry():
    assert settling("dip") == pytest.approx((60 + 2 / 3) * 1e-6, rel=1e-6)


def test_a_waveform_that_ends_outside_its_band_has_no_settling_time():
    times = [0.0, 1e-6, 2e-6]
    assert startup.settling_time(times, [1.0, 1.0, 1.5], 1.0) == math.inf
    assert startup.settled(math.inf, STOP, 1.0, 1.0) is None


def test_a_waveform_inside_from_the_start_settles_at_once():
    assert startup.settling_time([0.0, 1e-6], [1.0, 1.001], 1.0) == 0.0


def test_final_value_off_the_operating_point_is_not_settled():
    assert startup.settled(10e-6, STOP, 1.0, 1.0 + 0.9 * startup.DC_AGREEMENT) == 10e-6
    assert startup.settled(10e-6, STOP, 1.0, 1.0 + 1.1 * startup.DC_AGREEMENT) is None
    assert startup.settled(10e-6, STOP, 0.0, 0.0) is None


def test_settling_inside_the_hold_is_not_settled():
    hold = startup.HOLD_US * 1e-6
    assert startup.settled(STOP - hold, STOP, 1.0, 1.0) == STOP - hold
    assert startup.settled(STOP - hold * 0.99, STOP, 1.0, 1.0) is None


# worst pick and readings

def test_worst_in_both_orders():
    assert startup.worst({"vcasn": 10e-6, "idn": 20e-6}) == ("idn", 20e-6)
    assert startup.worst({"idn": 20e-6, "vcasn": 10e-6}) == ("idn", 20e-6)


def test_unsettled_is_worst_in_both_orders():
    assert startup.worst({"vcasn": None, "idn": 20e-6}) == ("vcasn", None)
    assert startup.worst({"idn": 20e-6, "vcasn": None}) == ("vcasn", None)


def test_no_settling_times_fail():
    with pytest.raises(StartupError):
        startup.worst({})


def test_the_slow_ramp_fails_from_time_0_and_passes_from_ready():
    case = Case(100, False)
    assert startup.judge(case, {"vcasp": 149e-6})[2:] == (False, True)
    assert startup.judge(case, {"vcasp": 151e-6})[2:] == (False, False)


def test_late_ibias_counts_from_its_arrival():
    case = Case(1, True)
    assert case.ready_us == 11
    assert startup.judge(case, {"iup": 60.9e-6})[2:] == (False, True)
    assert startup.judge(case, {"iup": 61.1e-6})[2:] == (False, False)


# loop crossings

def test_one_crossing():
    forced = [0.0, 1.0, 2.0, 3.0]
    assert startup.crossings(forced, [2.4, 1.8, 1.6, 1.5]) == pytest.approx([1 + 0.8 / 1.2])


def test_more_crossings_show_other_states():
    forced = [0.0, 1.0, 2.0, 3.0]
    assert len(startup.crossings(forced, [0.0, 1.5, 1.5, 1.5])) == 2
    assert len(startup.crossings(forced, [0.5, 0.5, 2.5, 2.0])) == 3


# waveform files

@pytest.mark.parametrize("name", ["startup_garbled.txt", "startup_short_row.txt", "startup_nan.txt",
                                  "startup_backwards.txt", "startup_one_point.txt", "startup_missing.txt"])
def test_bad_waveform_files_fail(name):
    with pytest.raises(StartupError):
        startup.read_waves(CASES / name, ("inside",))


def test_missing_column_fails():
    with pytest.raises(StartupError, match="no column"):
        startup.read_waves(WAVES, ("inside", "vcasn_v"))


def test_wrong_scale_fails():
    with pytest.raises(StartupError, match="not v-sweep"):
        startup.read_waves(WAVES, ("inside",), scale="v-sweep")


def test_short_transient_fails(tmp_path):
    columns = [column for column, _, _ in startup.SIGNALS.values()]
    rows = [" time " + " ".join(columns)] + [f" {time:e} " + " ".join("1.0" for _ in columns) for time in (0, 1e-6, 2e-6)]
    (tmp_path / startup.WAVE).write_text("\n".join(rows) + "\n")
    figures = {figure: 1.0 for _, figure, _ in startup.SIGNALS.values()}
    with pytest.raises(StartupError, match="before"):
        startup.analyse(tmp_path, Case(1, False), figures)


def test_repeated_times_keep_the_last_point(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time inside\n 0.0e+00 0.0e+00\n 1.0e-05 0.5e+00\n 1.0e-05 0.6e+00\n 2.0e-05 1.0e+00\n")
    times, values = startup.read_waves(path, ("inside",))
    assert times == [0.0, 1e-5, 2e-5]
    assert values["inside"] == [0.0, 0.6, 1.0]


def test_one_repeated_time_is_too_few_points(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time inside\n 1.0e-05 0.5e+00\n 1.0e-05 0.6e+00\n")
    with pytest.raises(StartupError, match="fewer than two"):
        startup.read_waves(path, ("inside",))
