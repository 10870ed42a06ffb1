import pytest

from kaot import spice

CLEAN = "Circuit: deck\nx_v = 1.000000e+00\ny_v = -2.500000e-03\n"


def test_clean_output_reads_every_figure():
    assert spice.parse(CLEAN, ["x_v", "y_v"]) == {"x_v": 1.0, "y_v": -2.5e-3}


@pytest.mark.parametrize("line", [
    "Error: no such vector x",
    "doAnalyses: TRAN:  Timestep too small\nrun simulation(s) aborted",
    "Warning: singular matrix:  check node g",
    "Error on line 3 : unknown subckt",
])
def test_reported_failure_fails(line):
    with pytest.raises(spice.SpiceError, match="error"):
        spice.parse(CLEAN + line + "\n", ["x_v"])


def test_missing_figure_fails():
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.parse(CLEAN, ["x_v", "z_v"])


def test_repeated_figure_fails():
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.parse(CLEAN + "x_v = 2.000000e+00\n", ["x_v"])


def test_garbled_figure_is_not_read():
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.parse("x_v = 1.0e+0x\n", ["x_v"])


def test_floating_gate_deck_fails_under_ngspice(tmp_path):
    deck = "\n".join([
        "floating gate", f".lib {spice.models()} tt", "v1 a 0 1",
        "xm1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 mult=1 m=1", "r1 a d 1k",
        ".control", "set num_threads=1", "op", "let x_v = v(d)", "print x_v", ".endc", ".end", ""])
    with pytest.raises(spice.SpiceError, match="singular matrix"):
        spice.run(deck, tmp_path, ["x_v"])


@pytest.mark.parametrize("value", ["1.2.3e-01", "1.0e-0.1", "..e+01"])
def test_figure_with_two_points_is_not_read(value):
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.parse(f"x_v = {value}\n", ["x_v"])
