import numpy as np
import pytest

from kaot.primitives.mirror import Mirror, centroid_pattern
from kaot.tech.rules import RuleError
from tests.test_mos import parse_devices


def centroid(pattern, device):
    slots = [i for i, k in enumerate(pattern) if k == device]
    return sum(slots) / len(slots)


@pytest.mark.parametrize("counts", [(2, 2), (1, 2), (2, 1), (4, 2), (3, 2), (2, 4, 2), (1, 4), (5, 2)])
def test_pattern_symmetric_with_common_centroid(counts):
    pattern = centroid_pattern(list(counts))
    assert pattern == pattern[::-1]
    assert [pattern.count(k) for k in range(len(counts))] == list(counts)
    centre = (len(pattern) - 1) / 2
    for k in range(len(counts)):
        assert centroid(pattern, k) == centre


def test_two_units_each_interleave():
    assert centroid_pattern([2, 2]) == [0, 1, 1, 0]


@pytest.mark.parametrize("counts", [(1, 1), (3, 1), (1, 3), (3, 5), (2, 1, 1)])
def test_two_odd_devices_refused(counts):
    with pytest.raises(RuleError, match=r"^ratio: .*odd"):
        centroid_pattern(list(counts))
    with pytest.raises(RuleError, match=r"^ratio: "):
        Mirror("nfet_g5v0d10v5", 1000, 1000, 2, counts)


def test_netlist_matches_units():
    mirror = Mirror("nfet_g5v0d10v5", 2000, 2000, 2, (2, 4), dummies=1, drains=["XA", "XB"])
    devices = parse_devices(mirror.spice())
    assert devices == [("nfet_g5v0d10v5", 2.0, 2.0, 4), ("nfet_g5v0d10v5", 2.0, 2.0, 8),
                       ("nfet_g5v0d10v5", 2.0, 2.0, 4)]
    assert mirror.spice().splitlines()[0] == f".subckt {mirror.cellname} XA XB G S B"
    assert "XDUMMY S S S B" in mirror.spice()


def test_drawn_fingers_follow_pattern():
    mirror = Mirror("nfet_g5v0d10v5", 1000, 1000, 2, (2, 2), dummies=1, drains=["XA", "XB"])
    assert mirror.units() == [None, "XA", "XB", "XB", "XA", None]
    elements = mirror.draw()[0]
    gates = sorted((e.xy[0][0], e.netname) for key, e in elements.items() if key.startswith("g") and e.layer[0] == "met1")
    assert [net for _, net in gates] == ["S"] * 2 + ["G"] * 8 + ["S"] * 2
    columns = sorted((e.xy[0][0], e.netname) for key, e in elements.items() if key.startswith("sdli"))
    assert [net for _, net in columns] == ["S", "S", "S", "XA", "S", "XB", "S", "XB", "S", "XA", "S", "S", "S"]


@pytest.mark.parametrize("kwargs, parameter", [
    ({"unit_fingers": 3}, "unit_fingers"),
    ({"dummies": 0}, "dummies"),
    ({"ratio": (2,)}, "ratio"),
    ({"drains": ["G", "XB"]}, "drains"),
    ({"drains": ["g", "XB"]}, "drains"),
    ({"drains": ["XA", "s"]}, "drains"),
    ({"drains": ["XA", "xa"]}, "drains"),
    ({"drains": ["XA", "X B"]}, "drains"),
    ({"drains": ["XA", ""]}, "drains"),
    ({"drains": ["XA"]}, "drains"),
])
def test_bad_parameters_refused(kwargs, parameter):
    arguments = {"device": "nfet_g5v0d10v5", "w": 1000, "l": 1000, "unit_fingers": 2, "ratio": (2, 2)}
    arguments.update(kwargs)
    with pytest.raises(RuleError, match=rf"^{parameter}: "):
        Mirror(**arguments)


def test_lower_case_drains_accepted():
    mirror = Mirror("nfet_g5v0d10v5", 1000, 1000, 2, (2, 2), drains=["bias", "out"])
    assert mirror.spice().splitlines()[0] == f".subckt {mirror.cellname} bias out G S B"


def test_numpy_counts_accepted():
    mirror = Mirror("nfet_g5v0d10v5", 1000, 1000, np.int64(2), (np.int64(2), np.int64(2)), dummies=np.int64(1))
    assert mirror.ratio == (2, 2) and mirror.dummies == 1


@pytest.mark.parametrize("dummies", [1.5, "1", None])
def test_dummies_must_be_whole(dummies):
    with pytest.raises(RuleError, match=r"^dummies: "):
        Mirror("nfet_g5v0d10v5", 1000, 1000, 2, (2, 2), dummies=dummies)
