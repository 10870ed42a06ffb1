import copy

import pytest

from kaot.chargepump.opamp import NAME, PARTS, PORTS, Opamp
from kaot.sizes import load_sizes
from kaot.tech.rules import RuleError
from tests.part_limits import (BAND_EDGES, BAND_INSIDE, assert_band_is_for_pfets_only, assert_pfet_band_edge_accepted,
                               assert_pfet_band_refused)
from tests.test_mos import parse_devices

PFET_PARTS = [part for part, (_, device, _) in PARTS.items() if device == "pfet_g5v0d10v5"]
NFET_PARTS = [part for part, (_, device, _) in PARTS.items() if device == "nfet_g5v0d10v5"]

# the schematic: instance, nodes in the order of the part's ports, and part
LINES = [
    ("XBIASP", "IBIAS PT PC IBIAS VDD VDD", "p_bias"),
    ("XBIASN", "PC NT OUT PC VSS VSS", "n_bias"),
    ("XPAIRN", "LD X1 INN INP NT VSS", "n_pair"),
    ("XPAIRP", "FA FB INP INN PT PT", "p_pair"),
    ("XLOAD", "LD X1 LD VDD VDD", "load"),
    ("XFOLDA", "FA LD FA VSS VSS", "fold"),
    ("XFOLDB", "FB X1 FB VSS VSS", "fold"),
    ("XOUT", "OUT X1 VDD VDD", "output"),
    ("XZERO", "XZ VSS X1 X1", "zero"),
    ("XMILLER", "XZ OUT", "miller"),
]


def sizes():
    return copy.deepcopy(load_sizes()["opamp"])


def um(nm):
    return f"{nm / 1000:.4f}".rstrip("0").rstrip(".")


def subcircuit(spice, name):
    return spice[spice.index(f".subckt {name} "):spice.index(f".ends {name}")].splitlines()


def test_ports():
    cell = Opamp()
    assert cell.ports == PORTS == ("VDD", "VSS", "IBIAS", "INP", "INN", "OUT")
    assert subcircuit(cell.spice(), NAME)[0] == f".subckt {NAME} VDD VSS IBIAS INP INN OUT"


def test_top_lines():
    cell = Opamp()
    assert subcircuit(cell.spice(), NAME)[1:] == [f"{name} {nodes} {cell.parts[part].cellname}"
                                                  for name, nodes, part in LINES]


def test_pairs_are_common_centroid_pairs_with_their_own_gates():
    cell = Opamp()
    spice = cell.spice()
    for part in ("n_pair", "p_pair"):
        entry = cell.sizes[part]
        pair = cell.parts[part]
        assert pair.cellname.startswith("xcp_") and not pair.cross and pair.common
        fingers = 2 * entry["units"] * entry["unit_fingers"]
        model = f"sky130_fd_pr__{PARTS[part][1]}"
        size = f"W={um(entry['w'])} L={um(entry['l'])}"
        assert subcircuit(spice, pair.cellname) == [
            f".subckt {pair.cellname} DA DB GA GB S B",
            f"XMA DA GA S B {model} {size} mult={fingers} m={fingers}",
            f"XMB DB GB S B {model} {size} mult={fingers} m={fingers}",
            f"XDUMMY S S S B {model} {size} mult={2 * fingers // entry['units']} m={2 * fingers // entry['units']}",
        ]


def test_mirrors_follow_their_ratios():
    cell = Opamp()
    spice = cell.spice()
    for part in ("p_bias", "n_bias", "load", "fold"):
        entry = cell.sizes[part]
        body = subcircuit(spice, cell.parts[part].cellname)
        fingers = [int(line.split("m=")[-1]) for line in body[1:] if line.startswith("XM")]
        assert fingers == [n * entry["unit_fingers"] for n in entry["ratio"]], part


def test_every_device_line_is_a_kit_device_with_mult_and_m():
    spice = Opamp().spice()
    lines = [line for line in spice.splitlines() if "sky130_fd_pr__" in line]
    assert lines and all(" mult=" in line and " m=" in line for line in lines)
    models = {model for model, _, _, _ in parse_devices(spice)}
    assert models == {"nfet_g5v0d10v5", "pfet_g5v0d10v5", "cap_mim_m3_1"}
    for model, _, length, _ in parse_devices(spice):
        if model == "pfet_g5v0d10v5":
            assert length == 1 or length >= 4
        if model == "nfet_g5v0d10v5":
            assert length >= 0.5


def test_no_ideal_element():
    for line in Opamp().spice().splitlines():
        if line and not line.startswith("."):
            assert line[0] == "X", line


def test_committed_sizes_follow_the_file():
    cell = Opamp()
    assert cell.sizes == load_sizes()["opamp"]


# refusals

@pytest.mark.parametrize("part", sorted(PARTS))
def test_missing_part_refused(part):
    entry = sizes()
    del entry[part]
    with pytest.raises(RuleError, match=rf"^sizes: {NAME} needs {part} with "):
        Opamp(entry)


@pytest.mark.parametrize("part, key", [(part, key) for part, (_, _, keys) in PARTS.items() for key in keys])
def test_missing_key_refused(part, key):
    entry = sizes()
    del entry[part][key]
    with pytest.raises(RuleError, match=rf"^sizes: {NAME} needs {part} with "):
        Opamp(entry)


@pytest.mark.parametrize("part", PFET_PARTS)
@pytest.mark.parametrize("length", BAND_INSIDE)
def test_pfet_length_in_the_band_refused(part, length):
    assert_pfet_band_refused(Opamp, sizes(), part, length)


@pytest.mark.parametrize("part", PFET_PARTS)
@pytest.mark.parametrize("length", BAND_EDGES)
def test_pfet_length_at_the_band_edges_accepted(part, length):
    assert_pfet_band_edge_accepted(Opamp, sizes(), part, length)


@pytest.mark.parametrize("part", NFET_PARTS)
def test_band_applies_to_pfets_only(part):
    assert_band_is_for_pfets_only(Opamp, sizes(), part)


@pytest.mark.parametrize("ratio", [[4, 2], [4, 2, 1, 1], "4:2:1", [4, 2.5, 1], [4, True, 1]])
def test_bias_ratio_refused(ratio):
    entry = sizes()
    entry["p_bias"]["ratio"] = ratio
    with pytest.raises(RuleError, match=r"^p_bias\.ratio: .* must list 3 whole unit counts, the diode first"):
        Opamp(entry)


def test_mirror_with_two_odd_counts_refused():
    entry = sizes()
    entry["n_bias"]["ratio"] = [1, 3, 12]
    with pytest.raises(RuleError, match=r"^n_bias\.ratio: .*odd unit counts"):
        Opamp(entry)
