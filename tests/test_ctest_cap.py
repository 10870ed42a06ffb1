import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# cap_mim_m3_1 in libs.tech/combined: sw_cap_mim_ca in F/um2 and sw_cap_mim_dw in um, nominal and high
NOMINAL = (2.00e-15, 0.15)
HIGH = (2.23e-15, 0.245)

# unequal units, and unequal capacitances to the substrate, so that a swap shows
UNITS = [(20, 10), (10, 10)]
WIRING, TOP_SUB, BOT_SUB = 10e-15, 3e-15, 7e-15
STAND_IN = f"""* stand-in for an extracted kaot_ctest
.subckt kaot_ctest TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l={UNITS[0][1]} w={UNITS[0][0]}
X1 TOP BOT sky130_fd_pr__cap_mim_m3_1 l={UNITS[1][1]} w={UNITS[1][0]}
C0 TOP BOT {WIRING}
C1 TOP 0 {TOP_SUB}
C2 BOT 0 {BOT_SUB}
.ends kaot_ctest
"""


def make_cap(tmp_path, netlist, runs="tt_27"):
    command = ["make", "-s", "-C", str(ROOT), "ctest-cap", f"BUILD={tmp_path / 'build'}",
               f"CTEST_NETLIST={netlist}", f"CAP_RUNS={runs}"]
    return subprocess.run(command, capture_output=True, text=True, timeout=600)


def hand(coefficients):
    area, bias = coefficients
    return sum(area * (w + bias) * (l + bias) for w, l in UNITS) + WIRING


def figures(output):
    table = {}
    lines = output.strip().splitlines()
    runs = lines[0].split()[1:]
    for line in lines[1:]:
        name, *values = line.split()
        table[name] = dict(zip(runs, map(float, values)))
    return table


def test_stand_in_against_hand_calculation(tmp_path):
    netlist = tmp_path / "kaot_ctest.spice"
    netlist.write_text(STAND_IN)
    result = make_cap(tmp_path, netlist, "tt_27 ss_85")
    assert result.returncode == 0, result.stdout + result.stderr
    table = figures(result.stdout)
    for run, coefficients in (("tt_27", NOMINAL), ("ss_85", HIGH)):
        assert table["c_top_bot_pf"][run] == pytest.approx(hand(coefficients) * 1e12, rel=1e-4)
        assert table["c_top_pf"][run] == pytest.approx((hand(coefficients) + TOP_SUB) * 1e12, rel=1e-4)
        assert table["c_top_sub_ff"][run] == pytest.approx(TOP_SUB * 1e15, rel=1e-4)
        assert table["c_bot_sub_ff"][run] == pytest.approx(BOT_SUB * 1e15, rel=1e-4)


@pytest.mark.parametrize("text, message", [
    (None, "no netlist at"),
    ("", "no netlist at"),
    (STAND_IN.replace(".ends kaot_ctest\n", ""), "holds no whole subcircuit kaot_ctest TOP BOT"),
    (STAND_IN.replace("TOP BOT\n", "A B\n", 1), "holds no whole subcircuit kaot_ctest TOP BOT"),
    (re.sub(r"(?m)^X.*\n", "", STAND_IN), "holds no sky130_fd_pr__cap_mim_m3_1"),
    ("\x00\x01 not a netlist\n", "holds no whole subcircuit"),
], ids=["missing", "empty", "truncated", "other_ports", "no_mim", "garbled"])
def test_unusable_netlist_fails(tmp_path, text, message):
    netlist = tmp_path / "kaot_ctest.spice"
    if text is not None:
        netlist.write_text(text)
    result = make_cap(tmp_path, netlist)
    assert result.returncode != 0
    assert message in result.stdout


def test_bad_value_fails_in_ngspice(tmp_path):
    netlist = tmp_path / "kaot_ctest.spice"
    netlist.write_text(STAND_IN.replace(f"w={UNITS[1][0]}", "w=abc"))
    result = make_cap(tmp_path, netlist)
    assert result.returncode != 0
    assert "ngspice" in result.stdout


def test_unknown_corner_fails(tmp_path):
    netlist = tmp_path / "kaot_ctest.spice"
    netlist.write_text(STAND_IN)
    result = make_cap(tmp_path, netlist, "nokit_27")
    assert result.returncode != 0
    assert "no model section for the corner of run nokit_27" in result.stdout
