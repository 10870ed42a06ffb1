import re

import pytest

from kaot.primitives.row import latchup_rule, max_width
from kaot.tech import rules
from kaot.tech.rules import RuleError


# lengths just inside the band of pfet lengths that the rules refuse, and its two edges
BAND_INSIDE = (rules.PFET_L_BAND_LOW.nm + rules.GRID.nm, 2000, rules.PFET_L_BAND_HIGH.nm - rules.GRID.nm)
BAND_EDGES = (rules.PFET_L_BAND_LOW.nm, rules.PFET_L_BAND_HIGH.nm)


def _part(sizes, part, entry):
    return (sizes[entry] if entry else sizes)[part]


def assert_pfet_band_refused(build, sizes, part, length, entry=None):
    """a pfet part inside the band is refused, named with its entry when the cell reads several"""
    _part(sizes, part, entry)["l"] = length
    name = re.escape(f"{entry}.{part}" if entry else part)
    with pytest.raises(RuleError, match=rf"^{name}\.l: l = {length} nm .*pfet impact ionisation"):
        build(sizes)


def assert_pfet_band_edge_accepted(build, sizes, part, length, entry=None):
    _part(sizes, part, entry)["l"] = length
    build(sizes)


def assert_band_is_for_pfets_only(build, sizes, part, entry=None):
    """an nfet part builds at lengths inside the pfet band"""
    for length in BAND_INSIDE:
        _part(sizes, part, entry)["l"] = length
        build(sizes)


def assert_length_limits(build, sizes, part):
    """a part one grid step under the least length or over the longest model is refused by name"""
    sizes[part]["l"] = rules.GATE_LENGTH_MV.nm - rules.GRID.nm
    with pytest.raises(RuleError, match=rf"^{part}\.l: .*poly\.13"):
        build(sizes)
    sizes[part]["l"] = rules.MODEL_L_MAX.nm + rules.GRID.nm
    with pytest.raises(RuleError, match=rf"^{part}\.l: .*model bins"):
        build(sizes)


def assert_width_limits(build, sizes, part, device):
    """a part one grid step outside its widths is refused by name, and the widest one builds"""
    sizes[part]["w"] = rules.MODEL_W_MIN.nm - rules.GRID.nm
    with pytest.raises(RuleError, match=rf"^{part}\.w: .*model bins"):
        build(sizes)
    bound = max_width(device)
    sizes[part]["w"] = bound + rules.GRID.nm
    with pytest.raises(RuleError, match=rf"^{part}\.w: .*{re.escape(latchup_rule(device).name)}"):
        build(sizes)
    sizes[part]["w"] = bound
    build(sizes)
