import json
import re
from pathlib import Path

import pytest

from kaot.chargepump.bias import Bias
from kaot.chargepump.sink import Sink
from kaot.chargepump.source import Source
from kaot.chargepump.switch import PARTS as SWITCH_PARTS, Switch
from kaot.chargepump.trim import Trim
from kaot.comparator.latch import Latch
from kaot.primitives.binary import Binary
from kaot.primitives.mirror import Mirror
from kaot.primitives.mos import Mos
from kaot.primitives.xcp import CrossPair
from kaot.tech import rules
from kaot.tech.rules import RuleError
from tests.test_mos import parse_devices

CASES = Path(__file__).parent / "cases"
N, P = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
LOW, HIGH, STEP = rules.PFET_L_BAND_LOW.nm, rules.PFET_L_BAND_HIGH.nm, rules.GRID.nm
BUILT = [LOW - STEP, LOW, HIGH, HIGH + STEP]
REFUSED = [LOW + STEP, HIGH - STEP]
REFUSALS = json.loads((CASES / "pfet_band_refusals.json").read_text())

# parts of a cell's sizes that are drawn in pfets without naming the device
PFET_PARTS = ("pmos", "unit", "switch", "inverter_p", "p_level", "p_replica", "pass_p", "up_gate_p", "dn_gate_p")


def smallest(grid):
    return json.loads((CASES / f"{grid}_size_grid.json").read_text())["smallest"]


def cell(kind, grid, part):
    def make(length):
        sizes = smallest(grid)
        sizes[part]["l"] = length
        return kind(sizes)
    return make


def switch_cell(part):
    def make(length):
        sizes = smallest("switch")
        sizes[SWITCH_PARTS[part][0]][part]["l"] = length
        return Switch(sizes)
    return make


def primitives(device):
    return {
        "mos": lambda length: Mos(device, 1000, length, 2),
        "ccm": lambda length: Mirror(device, 1000, length, 2, (2, 2)),
        "bin": lambda length: Binary(device, 840, length, 2, 3),
        "xcp_cross_common": lambda length: CrossPair(device, 1000, length, 2, 1),
        "xcp_gates_separate": lambda length: CrossPair(device, 1000, length, 2, 1, cross=False, common=False),
    }


# each pfet generator, with the part that its refusals name
PFET_GENERATORS = {name: (make, "") for name, make in primitives(P).items()}
PFET_GENERATORS.update({
    "source_mirror": (cell(Source, "source", "mirror"), ""),
    "source_cascode": (cell(Source, "source", "cascode"), ""),
    "trim_unit": (cell(Trim, "trim", "unit"), "unit."),
    "trim_switch": (cell(Trim, "trim", "switch"), "switch."),
    "trim_inverter_p": (cell(Trim, "trim", "inverter_p"), "inverter_p."),
    "latch_pmos": (cell(Latch, "latch", "pmos"), ""),
    "bias_p_level": (cell(Bias, "bias", "p_level"), "p_level."),
    "bias_p_replica": (cell(Bias, "bias", "p_replica"), "p_replica."),
    **{f"switch_{part}": (switch_cell(part), f"{entry}.{part}.")
       for part, (entry, device) in SWITCH_PARTS.items() if device == P},
})

NFET_GENERATORS = dict(primitives(N))
NFET_GENERATORS.update({
    "sink_mirror": cell(Sink, "sink", "mirror"),
    "sink_cascode": cell(Sink, "sink", "cascode"),
    "trim_inverter_n": cell(Trim, "trim", "inverter_n"),
    "latch_nmos": cell(Latch, "latch", "nmos"),
    "bias_copy": cell(Bias, "bias", "copy"),
    "bias_n_level": cell(Bias, "bias", "n_level"),
    "bias_n_replica": cell(Bias, "bias", "n_replica"),
    "bias_opamp_copy": cell(Bias, "bias", "opamp_copy"),
    "bias_opamp_cascode": cell(Bias, "bias", "opamp_cascode"),
    **{f"switch_{part}": switch_cell(part) for part, (_, device) in SWITCH_PARTS.items() if device == N},
})


def build(generator):
    """the drawing of a primitive or the layout of a cell"""
    return generator.layout() if hasattr(generator, "layout") else generator.draw()


def lengths(generator, device):
    return {l for model, _, l, _ in parse_devices(generator.spice()) if model == device}


def pfet_lengths(entry, device=None):
    """every pfet length in a size entry, at any depth"""
    device = entry.get("device", device)
    found = [entry["l"]] if device == P and "l" in entry else []
    for key, value in entry.items():
        if isinstance(value, dict):
            found += pfet_lengths(value, P if key in PFET_PARTS else device)
    return found


def test_band_edges():
    assert BUILT == [995, 1000, 4000, 4005] and REFUSED == [1005, 3995]


@pytest.mark.parametrize("length", BUILT)
@pytest.mark.parametrize("name", PFET_GENERATORS)
def test_pfet_outside_the_band_builds(name, length):
    make, _ = PFET_GENERATORS[name]
    generator = make(length)
    build(generator)
    assert length / 1000 in lengths(generator, P)


@pytest.mark.parametrize("length", REFUSED)
@pytest.mark.parametrize("name", PFET_GENERATORS)
def test_pfet_inside_the_band_refused(name, length):
    make, part = PFET_GENERATORS[name]
    with pytest.raises(RuleError, match=rf"^{re.escape(part)}l: l = {length} nm .*\(pfet impact ionisation\)"):
        make(length)


@pytest.mark.parametrize("name", NFET_GENERATORS)
def test_nfet_inside_the_band_builds(name):
    generator = NFET_GENERATORS[name](2000)
    build(generator)
    assert 2.0 in lengths(generator, N)


@pytest.mark.parametrize("grid", sorted(path.name for path in CASES.glob("*_size_grid.json")))
def test_size_grids_hold_no_pfet_in_the_band(grid):
    cases = json.loads((CASES / grid).read_text())
    found = {name: pfet_lengths(entry) for name, entry in cases.items()}
    assert not {name: found[name] for name in found if any(LOW < l < HIGH for l in found[name])}
    if not grid.startswith(("mim_", "sink_")):
        assert any(found.values()), grid


MAKERS = {"source": Source, "latch": Latch, "xcp": lambda entry: CrossPair(**entry)}


@pytest.mark.parametrize("kind, name", [(kind, name) for kind in REFUSALS for name in REFUSALS[kind]])
def test_former_grid_cases_in_the_band_refused(kind, name):
    entry = REFUSALS[kind][name]
    assert any(LOW < l < HIGH for l in pfet_lengths(entry))
    with pytest.raises(RuleError, match=r"^l: l = \d+ nm .*\(pfet impact ionisation\)"):
        MAKERS[kind](entry)
