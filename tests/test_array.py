import re

import pytest

from kaot.primitives.array import stack
from kaot.primitives.row import Row, draw
from kaot.tech import rules
from kaot.tech.grids import TRACK
from kaot.tech.rules import RuleError

NFET, PFET = "nfet_g5v0d10v5", "pfet_g5v0d10v5"


def cut_row(device=NFET, l=1000, gates=("G", "G", None, "G", "G")):
    columns = ["SA", "DA", "SA", "SB", "DB", "SB"]
    return Row(device, 1000, l, columns, list(gates), up=("G", "DA", "DB"), order=["SA", "SB", "G", "DA", "DB"])


def box(rect):
    (x0, y0), (x1, y1) = rect.xy
    return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)


def of_layer(elements, layer):
    return [box(rect) for rect in elements.values() if rect.layer[0] == layer]


@pytest.mark.parametrize("l", [500, 1000, 4000])
def test_cut_splits_the_diffusion_by_the_gate_length(l):
    elements, _, _ = draw(cut_row(l=l))
    diffs = sorted(of_layer(elements, "diff"))
    assert len(diffs) == 2
    assert diffs[1][0] - diffs[0][2] == l
    assert diffs[1][0] - diffs[0][2] >= rules.DIFF_SPACE_MV.nm
    assert len([key for key in elements if key.startswith("gate") and key[4:].isdigit()]) == 4


@pytest.mark.parametrize("gates, slots", [
    ((None, "G", "G", "G", "G"), "[0]"),
    (("G", "G", "G", "G", None), "[4]"),
    (("G", None, None, "G", "G"), "[1, 2]"),
])
def test_cut_at_an_end_or_beside_another_refused(gates, slots):
    with pytest.raises(RuleError, match=rf"^gates: .*slots {re.escape(slots)}"):
        draw(cut_row(gates=gates))


def test_column_without_net_refused():
    row = cut_row()
    row.columns[2] = None
    with pytest.raises(RuleError, match=r"^columns: "):
        draw(row)


def test_reserved_bar_keeps_row_height():
    plain = Row(NFET, 1000, 1000, ["S", "D0", "S"], ["G", "G"], up=("G", "D0", "D1"), order=["S", "G", "D0", "D1"])
    other = Row(NFET, 1000, 1000, ["S", "D1", "S"], ["G", "G"], up=("G", "D0", "D1"), order=["S", "G", "D0", "D1"])
    (_, pins_a, size_a), (_, pins_b, size_b) = draw(plain), draw(other)
    assert size_a == size_b
    assert "D1" not in pins_a and "D0" not in pins_b
    assert box(pins_a["D0"])[1] != box(pins_b["D1"])[1]


@pytest.mark.parametrize("device", [NFET, PFET])
def test_columns_mirror_about_the_fingers(device):
    rows = [cut_row(device), cut_row(device)]
    left, right = ("B", "SA", "DA"), ("G", "SB", "DB")
    elements, pins, (width, height) = stack(rows, left=left, right=right)
    assert width % TRACK == 0 and height % TRACK == 0
    gates = [box(rect) for key, rect in elements.items() if key.startswith("r0_gate") and key[7:].isdigit()]
    centre_twice = min(g[0] for g in gates) + max(g[2] for g in gates)
    for one, other in zip(left, right):
        a, b = box(pins[one]), box(pins[other])
        assert a[0] + b[2] == centre_twice and a[2] + b[0] == centre_twice
    for net in ("SA", "SB", "DA", "DB", "G", "B"):
        vias = [key for key in elements if key.startswith(f"via2_{net}_")]
        assert len(vias) == 2
        assert list(pins[net].layer) == ["met3", "pin"]
        assert {f"{net}.row0", f"{net}.row1"} <= set(pins)
    nwells = [key for key, rect in elements.items() if rect.layer[0] == "nwell" and not key.startswith("r")]
    assert nwells == (["nwell_array"] if device == PFET else [])
    assert len(of_layer(elements, "hvi")) == 1


def test_single_bar_column_is_long_enough_for_met3_area():
    row = Row(NFET, 1000, 1000, ["S", "D0", "S"], ["G", "G"], up=("G", "D0"), order=["S", "G", "D0"])
    elements, pins, (_, height) = stack([row], left=("S",), right=("D0",))
    x0, y0, x1, y1 = box(pins["D0"])
    assert (x1 - x0) * (y1 - y0) >= rules.MET3_AREA.nm
    assert 0 <= y0 and y1 <= height


def test_rows_of_different_width_refused():
    wide = Row(NFET, 1000, 1000, ["S", "D0", "S", "D0", "S"], ["G"] * 4, up=("G", "D0"), order=["S", "G", "D0"])
    narrow = Row(NFET, 1000, 1000, ["S", "D0", "S"], ["G"] * 2, up=("G", "D0"), order=["S", "G", "D0"])
    for rows in ([wide, narrow], [narrow, wide]):
        with pytest.raises(RuleError, match=r"^rows: "):
            stack(rows, left=("S",))


def test_net_on_both_sides_gets_mirrored_columns():
    row = cut_row()
    elements, pins, _ = stack([row, row], left=("SA", "DA"), right=("SA", "DB"))
    gates = [box(rect) for key, rect in elements.items() if key.startswith("r0_gate") and key[7:].isdigit()]
    centre_twice = min(g[0] for g in gates) + max(g[2] for g in gates)
    a, b = box(pins["SA"]), box(pins["SA.right"])
    assert a[0] + b[2] == centre_twice and a[2] + b[0] == centre_twice and (a[1], a[3]) == (b[1], b[3])
    assert pins["SA"].netname == pins["SA.right"].netname == "SA"


def test_net_without_bar_refused():
    with pytest.raises(RuleError, match=r"^left, right: net XX has no bar"):
        stack([cut_row()], left=("XX",))
