import pytest

from kaot.chargepump.bias import PARTS as BIAS_PARTS, Bias
from kaot.chargepump.switch import PARTS as SWITCH_PARTS, Switch
from kaot.primitives.base import NAME_LIMIT, cell_name, check_name, device_code
from kaot.primitives.mirror import Mirror
from kaot.primitives.mos import Mos
from kaot.primitives.ring import Ring
from kaot.primitives.row import DEVICES
from kaot.tech.rules import GRID
from tests.conftest import size_grid


def mirror(**changes):
    parameters = {"device": "nfet_g5v0d10v5", "w": 2000, "l": 1000, "unit_fingers": 2, "ratio": (2, 2),
                  "dummies": 1, "drains": ["XA", "XB"]}
    parameters.update(changes)
    return Mirror(**parameters)


def test_examples():
    assert Mos("nfet_g5v0d10v5", 7000, 1000, 6).cellname == "mos_n_w7_l1_f6"
    assert mirror().cellname == "ccm_n_w2_l1_u2_r2x2_d1_XA_XB"
    assert mirror(drains=["BIAS", "OUT"]).cellname == "ccm_n_w2_l1_u2_r2x2_d1_BIAS_OUT"
    assert Ring("psub", 57500, 27140).cellname == "ring_psub_w57p5_h27p14"


def test_drains_change_the_name():
    assert mirror(drains=["XA", "XB"]).cellname != mirror(drains=["BIAS", "OUT"]).cellname
    assert mirror(drains=["XA", "XB"]).cellname != mirror(drains=["XB", "XA"]).cellname


def test_same_parameters_same_name():
    assert mirror().cellname == mirror().cellname
    assert Mos("pfet_g5v0d10v5", 1000, 500, 2).cellname == Mos("pfet_g5v0d10v5", 1000, 500, 2).cellname


@pytest.mark.parametrize("changes", [
    {"device": "pfet_g5v0d10v5"},
    {"w": 2005},
    {"l": 1005},
    {"unit_fingers": 4},
    {"ratio": (2, 4)},
    {"ratio": (4, 2)},
    {"dummies": 2},
    {"drains": ["XA", "XC"]},
])
def test_every_mirror_parameter_changes_the_name(changes):
    assert mirror(**changes).cellname != mirror().cellname


def test_every_mos_and_ring_parameter_changes_the_name():
    names = {Mos(device, w, l, fingers).cellname
             for device in DEVICES for w in (1000, 1005) for l in (500, 505) for fingers in (1, 2)}
    assert len(names) == 2 * 2 * 2 * 2
    rings = {Ring("psub", width, height).cellname for width in (920, 1380) for height in (920, 1380)}
    assert len(rings) == 4


def test_underscores_in_drains_do_not_join_alike():
    first = mirror(drains=["A_B", "C"]).cellname
    second = mirror(drains=["A", "B_C"]).cellname
    assert first != second
    check_name(first)
    check_name(second)


def test_long_name_shortened_and_kept_apart():
    long_names = {mirror(ratio=(1, 2, 4, 8, 16), drains=[f"TRIM{k}" for k in range(4)] + [tail]).cellname
                  for tail in ("OUTA", "OUTB")}
    assert len(long_names) == 2
    for name in long_names:
        assert len(name) <= NAME_LIMIT and name.startswith("ccm_n_") and "__" in name
        check_name(name)


def test_unknown_device_has_no_code():
    with pytest.raises(ValueError, match=r"^device: 'nokit'"):
        device_code("nokit")
    assert {device_code(device) for device in DEVICES} == {"n", "p"}


def test_name_at_limit_kept_and_past_it_hashed():
    at_limit = cell_name("ccm", "a" * (NAME_LIMIT - 4))
    assert at_limit == "ccm_" + "a" * (NAME_LIMIT - 4)
    past = cell_name("ccm", "a" * (NAME_LIMIT - 3))
    assert len(past) <= NAME_LIMIT and "__" in past


def test_bad_part_hashed_not_passed_on():
    name = cell_name("ring", "p-sub", "w1")
    check_name(name)
    assert name != cell_name("ring", "psub", "w1") and name != cell_name("ring", "p_sub", "w1")


@pytest.mark.parametrize("name", ["", "1mos", "mos-n", "mos n", "m" * (NAME_LIMIT + 1), None, 12])
def test_check_name_refuses(name):
    with pytest.raises(ValueError, match=r"^cell name "):
        check_name(name)


def test_check_name_accepts_limit():
    assert check_name("m" * NAME_LIMIT) == "m" * NAME_LIMIT


def test_netlists_of_two_mirrors_differ_in_name():
    first, second = mirror(), mirror(drains=["BIAS", "OUT"])
    assert first.spice().splitlines()[0] == f".subckt {first.cellname} XA XB G S B"
    assert second.spice().splitlines()[0] == f".subckt {second.cellname} BIAS OUT G S B"


def test_drains_differing_in_case_give_names_differing_beyond_case():
    upper, lower = mirror(drains=["BIAS", "OUT"]), mirror(drains=["bias", "out"])
    assert upper.cellname.lower() != lower.cellname.lower()
    assert mirror(drains=["Xa", "XB"]).cellname.lower() != mirror(drains=["XA", "XB"]).cellname.lower()


def test_every_bias_size_changes_the_ring_block_names():
    # both ring blocks of the bias are named from every size, so two sizes never share a block name
    def names(sizes):
        cell = Bias(sizes)
        return {cell._block_name(kind) for kind in ("nwell", "psub")}

    first = names(size_grid("bias")["smallest"])
    assert len(first) == 2
    for name in first:
        assert check_name(name) == name and name.startswith("kaot_cp_bias_")
    for part in BIAS_PARTS:
        for key, step in (("w", GRID.nm), ("l", GRID.nm), ("fingers", 1)):
            sizes = size_grid("bias")["smallest"]
            sizes[part][key] += step
            assert not first & names(sizes), (part, key)


def test_every_switch_size_changes_the_ring_block_names():
    # the switch's blocks are named from both of its entries
    def names(sizes):
        cell = Switch(sizes)
        return {cell._block_name(kind) for kind in ("nwell", "psub")}

    first = names(size_grid("switch")["smallest"])
    assert len(first) == 2
    for name in first:
        assert check_name(name) == name and name.startswith("kaot_cp_switch_")
    for part, (entry, _) in SWITCH_PARTS.items():
        for key, step in (("w", GRID.nm), ("l", GRID.nm), ("fingers", 1)):
            sizes = size_grid("switch")["smallest"]
            sizes[entry][part][key] += step
            assert not first & names(sizes), (part, key)
