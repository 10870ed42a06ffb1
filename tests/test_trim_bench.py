import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from kaot.chargepump.sizing import bias_targets
from kaot.sizes import load_sizes

ROOT = Path(__file__).resolve().parent.parent
RUN = "tt_27"
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+e[-+][0-9]+)$", re.M)
# share of the trim current that reaches the stand-in source's OUT
GAIN = 0.9

# the probes of the bench need kit devices at the names of the real cells; their currents are not read,
# except the source's XB, whose current the hand estimate scales
BIAS = """* stand-in for kaot_cp_bias: both cascode gates from ideal sources, IREF held
.subckt kaot_cp_bias VDD VSS IREF VCASN VCASP IOPAMP
vcasn VCASN VSS 1.5
vcasp VCASP VSS 1.7
viref IREF VSS 0.9
.ends kaot_cp_bias
"""

SINK = """* stand-in for kaot_cp_sink: an ideal DN current and the UP reference current out of IREFP
.subckt kaot_cp_sink IREF VCASN OUT IREFP VSS
idn OUT VSS 19.9u
irefp IREFP VSS 20u
.ends kaot_cp_sink
"""

SOURCE = """* stand-in for kaot_cp_source: VBP and the TRIM node from ideal sources, OUT carrying a fixed
* current plus 0.9 of whatever the trim pushes into TRIM, so a step read from the trim's own current shows
.subckt kaot_cp_source IREF VCASP OUT TRIM VDD
vreference VDD IREF 1.2
vtrimnode TRIM 0 2.9
iout VDD OUT 19.5u
fout 0 OUT vtrimnode 0.9
vxb xb 0 2.9
xmirror xb IREF VDD VDD stand_in_mirror
vcd cd 0 2.5
vcs cs 0 2.9
xcasb cd VCASP cs VDD stand_in_cascode
.ends kaot_cp_source
.subckt stand_in_mirror XB G S B
xm1 XB G S B sky130_fd_pr__pfet_g5v0d10v5 W=14 L=4 mult=8 m=8
.ends stand_in_mirror
.subckt stand_in_cascode D G S B
xm0 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=14 L=1 mult=12 m=12
.ends stand_in_cascode
"""

TRIM = """* stand-in for kaot_cp_trim: one ideal current a bit, on while its TRIM input is high
.subckt kaot_cp_trim VDD VSS VBP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUT
{sources}
xarray VSS VSS VSS VSS VSS VBP VDD VDD stand_in_array
.ends kaot_cp_trim
.subckt stand_in_array D0 D1 D2 D3 D4 G S B
xm0 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 mult=2 m=2
xm1 D1 G S B sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 mult=4 m=4
xm2 D2 G S B sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 mult=8 m=8
xm3 D3 G S B sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 mult=16 m=16
xm4 D4 G S B sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 mult=32 m=32
.ends stand_in_array
"""


def stand_in_trim(weights_na):
    lines = [f"b{k} VDD OUT i = {weight}n * (v(TRIM{k}) > v(VDD) / 2 ? 1 : 0)" for k, weight in enumerate(weights_na)]
    # each bit's drain k + 1 mV above OUT, for the switch drops
    lines += [f"vbit{k} BIT{k} OUT {k + 1}m" for k in range(len(weights_na))]
    return TRIM.format(sources="\n".join(lines))


def run_bench(build, trim=None, bias=BIAS, sink=SINK, source=SOURCE, overrides=()):
    netlist = build / "netlist"
    netlist.mkdir(parents=True, exist_ok=True)
    for name, text in (("kaot_cp_bias", bias), ("kaot_cp_sink", sink), ("kaot_cp_source", source),
                       ("kaot_cp_trim", trim)):
        if text is not None:
            (netlist / f"{name}.spice").write_text(text)
    result = subprocess.run(["make", "-s", "-o", "netlists", "trim-dc", f"BUILD={build}", f"DC_RUNS={RUN}", *overrides],
                            cwd=ROOT, env=dict(os.environ), capture_output=True, text=True, timeout=300)
    out = build / "trim-dc" / RUN / "run.out"
    figures = {name: float(value) for name, value in FIGURE.findall(out.read_text())} if out.exists() else {}
    return result, figures


def current(code, weights_na):
    return sum(weight for k, weight in enumerate(weights_na) if code >> k & 1)


@pytest.mark.parametrize("weights_na", [[7, 19, 41, 83, 140], [140, 83, 41, 19, 7]])
def test_every_code_and_step(tmp_path, weights_na):
    # unequal weights in either order catch a swapped bit, and falling steps a lost sign
    result, figures = run_bench(tmp_path, trim=stand_in_trim(weights_na))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["vbp_v"] == pytest.approx(figures["vdd_v"] - 1.2)
    assert figures["vcasp_v"] == pytest.approx(1.7)
    assert figures["vcasn_v"] == pytest.approx(1.5)
    assert figures["vtrim_c00_v"] == pytest.approx(2.9)
    assert figures["vtrim_c31_v"] == pytest.approx(2.9)
    assert figures["idn_na"] == pytest.approx(19900, abs=1e-3)
    for code in range(32):
        assert figures[f"iout_c{code:02d}_na"] == pytest.approx(current(code, weights_na), abs=1e-3), code
        assert figures[f"iup_c{code:02d}_na"] == pytest.approx(19500 + GAIN * current(code, weights_na), abs=1e-3), code
    for code in range(1, 32):
        step = GAIN * (current(code, weights_na) - current(code - 1, weights_na))
        assert figures[f"step_c{code:02d}_na"] == pytest.approx(step, abs=1e-3), code
        assert figures[f"step_c{code:02d}_pct"] == pytest.approx(100 * step / 20e3, abs=1e-7), code
    assert figures["step_c16_na"] < 0
    balance = 100 * (19500 + GAIN * current(16, weights_na) - 19900) / 20e3
    assert figures["balance_c16_pct"] == pytest.approx(balance, abs=1e-7)
    for k in range(5):
        assert figures[f"drop_b{k}_mv"] == pytest.approx(k + 1, abs=1e-6), k


def test_unit_estimate_by_hand(tmp_path):
    weights_na = [7, 19, 41, 83, 140]
    result, figures = run_bench(tmp_path, trim=stand_in_trim(weights_na))
    assert result.returncode == 0, result.stdout + result.stderr
    # a unit of 2 x 0.42/20 um against XB of 8 x 14/4 um, at the current of XB in the stand-in
    vsg = 1.2
    overdrive = (vsg - figures["unit_vth_v"]) / (vsg - figures["mirror_vth_v"])
    hand = figures["mirror_id_na"] * (2 * 0.42 / 20) / (8 * 14 / 4) * overdrive ** 2
    assert figures["mirror_id_na"] > 0
    assert figures["unit_hand_na"] == pytest.approx(hand, rel=1e-5)
    assert figures["unit_ratio"] == pytest.approx(GAIN * weights_na[0] / figures["unit_hand_na"], rel=1e-5)


def test_output_cascode_at_2p5_v(tmp_path):
    result, figures = run_bench(tmp_path, trim=stand_in_trim([7, 19, 41, 83, 140]))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["cascode_vout_2p5_v"] == pytest.approx(2.5)
    assert figures["cascode_vtrim_2p5_v"] == pytest.approx(2.9)
    assert figures["cascode_vcasp_2p5_v"] == pytest.approx(1.7)
    margin = abs(figures["cascode_vds_2p5_v"]) - abs(figures["cascode_vdsat_2p5_v"])
    assert figures["cascode_margin_2p5_v"] == pytest.approx(margin, abs=1e-9)
    assert figures["iup_c16_2p5_na"] == pytest.approx(19500 + GAIN * 140, abs=1e-3)


def test_missing_trim_netlist_fails(tmp_path):
    result, figures = run_bench(tmp_path)
    assert result.returncode != 0
    assert "iout_c00_na" not in figures


def test_missing_bias_netlist_fails(tmp_path):
    result, figures = run_bench(tmp_path, trim=stand_in_trim([7, 19, 41, 83, 140]), bias=None)
    assert result.returncode != 0
    assert "iup_c00_na" not in figures


def test_garbled_trim_netlist_fails(tmp_path):
    garbled = stand_in_trim([7, 19, 41, 83, 140]).replace("b3 VDD OUT i = 83n", "b3 VDD OUT i = 83n +")
    result, _ = run_bench(tmp_path, trim=garbled)
    assert result.returncode != 0


def test_cascode_gates_from_sizes(tmp_path):
    result, _ = run_bench(tmp_path, trim=stand_in_trim([7, 19, 41, 83, 140]))
    assert result.returncode == 0, result.stdout + result.stderr
    vcasn, vcasp = bias_targets(load_sizes(), RUN)
    conditions = (tmp_path / "trim-dc" / RUN / "conditions.spice").read_text().splitlines()
    assert f".param vcasn={vcasn:g} vcasp={vcasp:g}" in conditions


def test_missing_cascode_window_fails(tmp_path):
    sizes = load_sizes()
    del sizes["source"]["vcasp"][RUN]
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(sizes))
    result, figures = run_bench(tmp_path, trim=stand_in_trim([7, 19, 41, 83, 140]), overrides=[f"DC_SIZES={path}"])
    assert result.returncode != 0
    assert f"no cascode-gate targets for run {RUN}" in result.stdout
    assert f"window for run {RUN}" in result.stdout
    assert not figures
