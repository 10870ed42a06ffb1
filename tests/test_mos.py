import re

import pytest

from kaot.primitives.mos import Mos
from kaot.primitives.row import DEVICES
from kaot.tech.rules import RuleError


def parse_devices(spice):
    found = []
    for line in spice.splitlines():
        if line.startswith("X") and "sky130_fd_pr__" in line:
            fields = dict(re.findall(r"(\w+)=([\d.]+)", line))
            model = re.search(r"sky130_fd_pr__(\w+)", line).group(1)
            found.append((model, float(fields["W"]), float(fields["L"]), int(fields["m"])))
    return found


def drawn_fingers(mos):
    """Gate fingers of the drawing: poly over the diffusion, with their widths and lengths in nm."""
    elements = mos.draw()[0]
    diff = elements["diff"].xy
    gates = [e.xy for key, e in elements.items() if key.startswith("gate") and e.layer[0] == "poly"]
    inside = [g for g in gates if g[0][0] >= diff[0][0] and g[1][0] <= diff[1][0]]
    return len(inside), int(diff[1][1] - diff[0][1]), {int(g[1][0] - g[0][0]) for g in inside}


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("w, l, fingers", [(420, 500, 1), (2000, 1000, 4), (5000, 2000, 3)])
def test_netlist_matches_template(device, w, l, fingers):
    mos = Mos(device, w, l, fingers)
    assert parse_devices(mos.spice()) == [(device, w / 1000, l / 1000, fingers)]
    assert drawn_fingers(mos) == (fingers, w, {l})
    assert mos.cellname.startswith("mos_")
    assert mos.spice().splitlines()[0] == f".subckt {mos.cellname} D G S B"


@pytest.mark.parametrize("device", DEVICES)
def test_layer_set(device):
    layers = {e.layer[0] for e in Mos(device, 1000, 500, 2).draw()[0].values()}
    common = {"diff", "poly", "licon1", "npc", "li1", "mcon", "met1", "via", "met2", "hvi"}
    assert common <= layers
    if device.startswith("nfet"):
        assert {"nsdm", "hvntm"} <= layers and not {"psdm", "nwell"} & layers
    else:
        assert {"psdm", "nwell"} <= layers and not {"nsdm", "hvntm"} & layers


def test_short_gate_refused():
    with pytest.raises(RuleError, match=r"^l: .*poly\.13"):
        Mos("nfet_g5v0d10v5", 1000, 495, 2)
    Mos("nfet_g5v0d10v5", 1000, 500, 2)


def test_zero_fingers_refused():
    with pytest.raises(RuleError, match=r"^fingers: "):
        Mos("pfet_g5v0d10v5", 1000, 500, 0)


def test_unknown_device_refused():
    with pytest.raises(RuleError, match=r"^device: 'nokit'"):
        Mos("nokit", 1000, 500, 2)


def test_narrow_finger_refused():
    with pytest.raises(RuleError, match=r"^w: "):
        Mos("nfet_g5v0d10v5", 415, 500, 2)
    with pytest.raises(RuleError, match=r"^w: .*difftap\.14"):
        Mos("nfet_g5v0d10v5", 285, 500, 2)


def test_off_grid_length_refused():
    with pytest.raises(RuleError, match=r"^w, l: "):
        Mos("nfet_g5v0d10v5", 1000, 502, 2)


@pytest.mark.parametrize("l", [755, 1005])
def test_odd_length_stays_on_grid(l):
    for element in Mos("nfet_g5v0d10v5", 1005, l, 3).draw()[0].values():
        for x, y in element.xy:
            assert x % 5 == 0 and y % 5 == 0, element.layer


@pytest.mark.xfail(strict=True, reason="kaot:miss:netlist_fingers_without_mult")
def test_mismatch_scales_with_fingers():
    # the kit draws one mismatch sample per instance, scaled by 1/sqrt(l*w*mult)
    for line in Mos("nfet_g5v0d10v5", 1000, 500, 4).spice().splitlines():
        if line.startswith("XM"):
            assert "mult=4" in line
