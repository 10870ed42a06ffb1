import copy
import json
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from kaot.chargepump import switchtran
from kaot.chargepump.sizing import Run
from kaot.chargepump.switch import NAME, PARTS, PORTS, Switch
from kaot.geometry import check_cell
from kaot.primitives.row import latchup_rule, max_width
from kaot.sizes import load_sizes
from kaot.tech import rules
from kaot.tech.layers import LABEL
from kaot.tech.rules import RuleError
from tests.gds import assert_rings_guard_their_blocks, assert_two_ring_cell_builds, labels_of
from tests.part_limits import (BAND_EDGES, BAND_INSIDE, assert_band_is_for_pfets_only, assert_pfet_band_edge_accepted,
                               assert_pfet_band_refused)
from tests.test_mos import parse_devices

CASES = Path(__file__).parent / "cases"
GRID = json.loads((CASES / "switch_size_grid.json").read_text())
PFETS = [part for part, (_, device) in PARTS.items() if device.startswith("pfet")]
NFETS = [part for part, (_, device) in PARTS.items() if device.startswith("nfet")]

# the schematic: instance, nodes (drain, gate, source, body) and part
LINES = [
    ("XUP", "VCTRL GUP UPIN VDD", "up"),
    ("XUPDUMMY", "DUMMY GUPDUMMY UPIN VDD", "up"),
    ("XDN", "VCTRL GDN DNIN VSS", "dn"),
    ("XDNDUMMY", "DUMMY GDNDUMMY DNIN VSS", "dn"),
    ("XUPINVP", "UPB UP VDD VDD", "inverter_p"),
    ("XUPINVN", "UPB UP VSS VSS", "inverter_n"),
    ("XUPPASSP", "UPD VSS UP VDD", "pass_p"),
    ("XUPPASSN", "UPD VDD UP VSS", "pass_n"),
    ("XDNINVP", "DNB DN VDD VDD", "inverter_p"),
    ("XDNINVN", "DNB DN VSS VSS", "inverter_n"),
    ("XDNPASSP", "DND VSS DN VDD", "pass_p"),
    ("XDNPASSN", "DND VDD DN VSS", "pass_n"),
    ("XGUPP", "GUP UPD VDD VDD", "up_gate_p"),
    ("XGUPN", "GUP UPD VSS VSS", "up_gate_n"),
    ("XGUPDUMMYP", "GUPDUMMY UPB VDD VDD", "up_gate_p"),
    ("XGUPDUMMYN", "GUPDUMMY UPB VSS VSS", "up_gate_n"),
    ("XGDNP", "GDN DNB VDD VDD", "dn_gate_p"),
    ("XGDNN", "GDN DNB VSS VSS", "dn_gate_n"),
    ("XGDNDUMMYP", "GDNDUMMY DND VDD VDD", "dn_gate_p"),
    ("XGDNDUMMYN", "GDNDUMMY DND VSS VSS", "dn_gate_n"),
]


def small():
    return copy.deepcopy(GRID["smallest"])


def entry(part):
    return PARTS[part][0]


def device(part):
    return PARTS[part][1]


def um(nm):
    return f"{nm / 1000:.4f}".rstrip("0").rstrip(".")


def top_lines(spice):
    return spice[spice.index(f".subckt {NAME} "):spice.index(f".ends {NAME}")].splitlines()


@pytest.fixture(scope="module")
def committed_layout(grid_builds):
    cell, folder, gds = grid_builds(Switch)
    layout = kdb.Layout()
    layout.read(str(gds))
    return cell, folder, layout


# schematic

def test_ports():
    cell = Switch(small())
    assert cell.ports == PORTS == ("VDD", "VSS", "UP", "DN", "UPIN", "DNIN", "VCTRL", "DUMMY")
    assert top_lines(cell.spice())[0] == f".subckt {NAME} VDD VSS UP DN UPIN DNIN VCTRL DUMMY"


@pytest.mark.parametrize("case", sorted(GRID))
def test_device_lines(case):
    sizes = GRID[case]
    cell = Switch(sizes)
    spice = cell.spice()
    assert top_lines(spice)[1:] == [f"{name} {nodes} {cell.parts[part].cellname}" for name, nodes, part in LINES]

    # each part's subcircuit holds its one kit device with mult and m both the fingers
    for part in PARTS:
        size = sizes[entry(part)][part]
        name = cell.parts[part].cellname
        body = spice[spice.index(f".subckt {name} "):spice.index(f".ends {name}")].splitlines()
        assert body == [f".subckt {name} D G S B",
                        f"XM0 D G S B sky130_fd_pr__{device(part)} W={um(size['w'])} L={um(size['l'])} "
                        f"mult={size['fingers']} m={size['fingers']}"]


def test_committed_sizes_follow_the_file():
    sizes = load_sizes()
    cell = Switch()
    assert cell.sizes == {"switch": sizes["switch"], "switch_drivers": sizes["switch_drivers"]}
    found = set(parse_devices(cell.spice()))
    assert found == {(device(part), sizes[entry(part)][part]["w"] / 1000, sizes[entry(part)][part]["l"] / 1000,
                      sizes[entry(part)][part]["fingers"]) for part in PARTS}


def test_switches_have_the_sizings_devices():
    # the sizing writes the switch entry with its device, and the cell keeps to it
    for part in ("up", "dn"):
        assert load_sizes()["switch"][part]["device"] == device(part)


def test_pfet_gate_drivers_pull_down_harder_than_up():
    # make before break: the pfet gates fall fast and rise slowly, the nfet gates the opposite
    drivers = load_sizes()["switch_drivers"]

    def strength(part):
        return drivers[part]["w"] * drivers[part]["fingers"] / drivers[part]["l"]

    assert strength("up_gate_n") > 4 * strength("up_gate_p")
    assert strength("dn_gate_p") > 4 * strength("dn_gate_n")


# layout

def expected_subcells(cell):
    return sorted([cell.nwell_ring.cellname, cell.psub_ring.cellname])


def test_committed_geometry(committed_layout):
    cell, folder, _ = committed_layout
    assert check_cell(folder, cell.name) == ([], expected_subcells(cell))


def test_port_labels_on_metal(committed_layout):
    cell, _, layout = committed_layout
    top = labels_of(layout, layout.cell(cell.name))
    assert set(top) == set(PORTS)
    assert set(top.values()) <= {LABEL["met1"], LABEL["met2"], LABEL["met3"]}


def test_each_ring_guards_its_own_block(committed_layout):
    cell, _, layout = committed_layout
    parts = {part: mos.cellname for part, mos in cell.parts.items()}
    assert_rings_guard_their_blocks(layout, cell.name, [parts[part] for part in PFETS],
                                    [parts[part] for part in NFETS])


@pytest.mark.parametrize("case", sorted(GRID))
def test_size_grid_builds(case, grid_builds):
    assert_two_ring_cell_builds(*grid_builds(Switch, "switch", case), PORTS)


def test_size_grid_spans_the_legal_range():
    assert len(GRID) >= 6
    for part in PARTS:
        sizes = [case[entry(part)][part] for case in GRID.values()]
        assert min(size["w"] for size in sizes) == rules.MODEL_W_MIN.nm, part
        assert max(size["w"] for size in sizes) == max_width(device(part)), part
        assert min(size["l"] for size in sizes) == rules.GATE_LENGTH_MV.nm, part
        assert max(size["l"] for size in sizes) == rules.MODEL_L_MAX.nm, part
        assert any(size["l"] % (2 * rules.GRID.nm) for size in sizes), part
        fingers = {size["fingers"] for size in sizes}
        assert 1 in fingers and max(fingers) >= 10, part
    for part in PFETS:
        lengths = {case[entry(part)][part]["l"] for case in GRID.values()}
        assert {rules.PFET_L_BAND_LOW.nm, rules.PFET_L_BAND_HIGH.nm} <= lengths, part


# refusals

@pytest.mark.parametrize("part", PFETS)
@pytest.mark.parametrize("length", BAND_INSIDE)
def test_pfet_length_in_the_band_refused(part, length):
    assert_pfet_band_refused(Switch, small(), part, length, entry(part))


@pytest.mark.parametrize("part", PFETS)
@pytest.mark.parametrize("length", BAND_EDGES)
def test_pfet_length_at_the_band_edges_accepted(part, length):
    assert_pfet_band_edge_accepted(Switch, small(), part, length, entry(part))


@pytest.mark.parametrize("part", NFETS)
def test_band_applies_to_pfets_only(part):
    assert_band_is_for_pfets_only(Switch, small(), part, entry(part))


@pytest.mark.parametrize("part", PARTS)
def test_length_limits(part):
    sizes = small()
    sizes[entry(part)][part]["l"] = rules.GATE_LENGTH_MV.nm - rules.GRID.nm
    with pytest.raises(RuleError, match=rf"^{entry(part)}\.{part}\.l: .*poly\.13"):
        Switch(sizes)
    sizes[entry(part)][part]["l"] = rules.MODEL_L_MAX.nm + rules.GRID.nm
    with pytest.raises(RuleError, match=rf"^{entry(part)}\.{part}\.l: .*model bins"):
        Switch(sizes)


@pytest.mark.parametrize("part", PARTS)
def test_width_limits(part):
    sizes = small()
    sizes[entry(part)][part]["w"] = rules.MODEL_W_MIN.nm - rules.GRID.nm
    with pytest.raises(RuleError, match=rf"^{entry(part)}\.{part}\.w: .*model bins"):
        Switch(sizes)
    sizes[entry(part)][part]["w"] = max_width(device(part)) + rules.GRID.nm
    with pytest.raises(RuleError, match=rf"^{entry(part)}\.{part}\.w: .*{re.escape(latchup_rule(device(part)).name)}"):
        Switch(sizes)
    sizes[entry(part)][part]["w"] = max_width(device(part))
    Switch(sizes)


@pytest.mark.parametrize("part", PARTS)
def test_no_fingers_refused(part):
    sizes = small()
    sizes[entry(part)][part]["fingers"] = 0
    with pytest.raises(RuleError, match=rf"^{entry(part)}\.{part}\.fingers: "):
        Switch(sizes)


@pytest.mark.parametrize("part", PARTS)
@pytest.mark.parametrize("key", ["w", "l", "fingers"])
def test_sizes_missing_a_key_refused(part, key):
    sizes = small()
    del sizes[entry(part)][part][key]
    with pytest.raises(RuleError, match=rf"^sizes: {NAME} needs {entry(part)}\.{part}(,| each)"):
        Switch(sizes)


@pytest.mark.parametrize("part", PARTS)
def test_sizes_missing_a_part_refused(part):
    sizes = small()
    del sizes[entry(part)][part]
    with pytest.raises(RuleError, match=rf"^sizes: {NAME} needs {entry(part)}\.{part}(,| each)"):
        Switch(sizes)


@pytest.mark.parametrize("missing", ["switch", "switch_drivers"])
def test_sizes_missing_an_entry_refused(missing):
    sizes = small()
    del sizes[missing]
    with pytest.raises(RuleError, match=rf"^sizes: {NAME} needs {missing}\."):
        Switch(sizes)


def test_switch_of_the_wrong_device_refused():
    sizes = small()
    sizes["switch"]["up"]["device"] = "nfet_g5v0d10v5"
    with pytest.raises(RuleError, match=r"^switch\.up\.device: 'nfet_g5v0d10v5' must be pfet_g5v0d10v5"):
        Switch(sizes)


def test_build_hands_the_cell_both_entries(tmp_path):
    from kaot.build import netlists

    sizes = load_sizes()
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(sizes))
    netlists(tmp_path, path)
    assert (tmp_path / "netlist" / f"{NAME}.spice").read_text().count(f".subckt {NAME} ") == 1
    del sizes["switch_drivers"]
    path.write_text(json.dumps(sizes))
    with pytest.raises(ValueError, match=rf"no entry switch_drivers \(for {NAME}\)"):
        netlists(tmp_path, path)


# figure code of the switching transient, on made-up waveforms

ICP = switchtran.ICP_UA
STEP = 5e-12
RAMP = 200e-12
VDD = 3.3


def ramp(t, centre, width):
    """0 before and 1 after a linear ramp of the given width centred on centre"""
    return min(1.0, max(0.0, (t - centre) / width + 0.5))


def made_up(overlap_ps=None, delay_ps=None):
    """waveforms of one run, with the overlap and delay of each edge in ps (default 100 and 300)"""
    overlap_ps = {edge: 100.0 for edge, *_ in switchtran.EDGES} | (overlap_ps or {})
    delay_ps = {edge: 300.0 for edge, *_ in switchtran.EDGES} | (delay_ps or {})
    count = int(round(switchtran.STOP_NS * 1e-9 / STEP)) + 1
    times = [k * STEP for k in range(count)]
    waves = {column: [] for column in switchtran.COLUMNS}
    for t in times:
        level = {}
        share = {}
        made = {}
        for name, signal, direction, start in switchtran.EDGES:
            start *= 1e-9
            up = ramp(t, start + 50e-12, 100e-12)
            if direction == "rise":
                level[signal] = up
            elif t >= start:
                level[signal] = 1 - up
            half = start + 50e-12 + delay_ps[name] * 1e-12
            moved = ramp(t, half, 400e-12)
            if direction == "rise":
                share[signal] = moved
            elif t >= start:
                share[signal] = 1 - moved

            # the switch turning on makes 200 ps after the input, the other breaks overlap later
            make = start + 250e-12
            brk = make + overlap_ps[name] * 1e-12
            if direction == "rise":
                made[signal] = (ramp(t, make, RAMP), 1 - ramp(t, brk, RAMP))
            elif t >= start:
                made[signal] = (1 - ramp(t, brk, RAMP), ramp(t, make, RAMP))
        for signal in ("up", "dn"):
            vctrl_switch, dummy_switch = (instance[1:] for instance in switchtran.PAIRS[signal])
            waves[f"v({signal})"].append(VDD * level[signal])
            waves[f"i_{vctrl_switch}"].append(ICP * share[signal])
            waves[f"i_{dummy_switch}"].append(ICP * (1 - share[signal]))
            on_vctrl, on_dummy = made[signal]
            waves[f"od_{vctrl_switch}"].append(0.6 * on_vctrl - 0.3)
            waves[f"od_{dummy_switch}"].append(0.6 * on_dummy - 0.3)
    return times, waves


def write_waves(path, times, waves, columns=None):
    columns = columns or list(switchtran.COLUMNS)
    lines = [" ".join(["time"] + columns)]
    for index, t in enumerate(times):
        lines.append(" ".join(f"{value:.9e}" for value in [t] + [waves[column][index] for column in columns]))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    times, waves = made_up()
    return write_waves(tmp_path_factory.mktemp("waves") / "wave.txt", times, waves)


def test_made_up_figures(nominal):
    found = switchtran.figures(nominal, VDD)
    for edge, *_ in switchtran.EDGES:
        assert found[edge]["overlap_ps"] == pytest.approx(100, abs=0.01)
        assert found[edge]["delay_ps"] == pytest.approx(300, abs=0.01)
    assert found["skew_rise"]["skew_ps"] == pytest.approx(0, abs=0.01)
    assert found["skew_fall"]["skew_ps"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("edge", [edge for edge, *_ in switchtran.EDGES])
@pytest.mark.parametrize("overlap, broken", [(1.0, False), (-1.0, True)])
def test_overlap_just_either_side_of_zero(edge, overlap, broken, tmp_path):
    times, waves = made_up(overlap_ps={edge: overlap})
    found = switchtran.figures(write_waves(tmp_path / "wave.txt", times, waves), VDD)
    assert found[edge]["overlap_ps"] == pytest.approx(overlap, abs=0.01)
    results = {"tt_27": found}
    assert switchtran.broken_edges(results) == ([("tt_27", edge, pytest.approx(overlap, abs=0.01))] if broken else [])
    assert ("BREAK BEFORE MAKE: " + edge in switchtran.report(results)) == broken


@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
def test_skew_of_either_sign(direction, sign, tmp_path):
    times, waves = made_up(delay_ps={f"up_{direction}": 300 + sign * 40, f"dn_{direction}": 300})
    found = switchtran.figures(write_waves(tmp_path / "wave.txt", times, waves), VDD)
    assert found[f"skew_{direction}"]["skew_ps"] == pytest.approx(sign * 40, abs=0.01)
    other = "fall" if direction == "rise" else "rise"
    assert found[f"skew_{other}"]["skew_ps"] == pytest.approx(0, abs=0.01)


def result(overlaps, skew_rise=0.0, skew_fall=0.0):
    entry = {edge: {"overlap_ps": overlaps.get(edge, 100.0), "delay_ps": 300.0} for edge, *_ in switchtran.EDGES}
    entry["skew_rise"] = {"skew_ps": skew_rise}
    entry["skew_fall"] = {"skew_ps": skew_fall}
    return entry


@pytest.mark.parametrize("order", [("ss_85", "ff_-40"), ("ff_-40", "ss_85")])
def test_least_overlap_in_either_order(order):
    entries = {"ss_85": result({"dn_fall": 40.0}), "ff_-40": result({"up_rise": 55.0})}
    results = {key: entries[key] for key in order}
    assert switchtran.least_overlap(results) == (40.0, "ss_85", "dn_fall")


@pytest.mark.parametrize("order", [("ss_85", "ff_-40"), ("ff_-40", "ss_85")])
def test_largest_skew_in_either_order(order):
    entries = {"ss_85": result({}, skew_rise=50.0, skew_fall=-70.0), "ff_-40": result({}, skew_rise=-60.0,
                                                                                       skew_fall=65.0)}
    results = {key: entries[key] for key in order}
    assert switchtran.largest_skew(results, "rise") == (-60.0, "ff_-40")
    assert switchtran.largest_skew(results, "fall") == (-70.0, "ss_85")


def test_missing_column_fails(nominal, tmp_path):
    times, waves = made_up()
    path = write_waves(tmp_path / "wave.txt", times, waves, [c for c in switchtran.COLUMNS if c != "od_dndummy"])
    with pytest.raises(switchtran.SwitchTranError, match="no column od_dndummy"):
        switchtran.figures(path, VDD)


def test_garbled_field_fails(nominal, tmp_path):
    lines = nominal.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(switchtran.SwitchTranError, match="not a number"):
        switchtran.figures(path, VDD)


def test_short_waveform_fails(nominal, tmp_path):
    lines = nominal.read_text().splitlines()
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(switchtran.SwitchTranError, match="not the window of"):
        switchtran.figures(path, VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(switchtran.SwitchTranError, match="cannot read"):
        switchtran.figures(tmp_path / "wave.txt", VDD)


def test_edge_that_never_comes_fails(tmp_path):
    times, waves = made_up()
    rise = switchtran.EDGES[2][3] * 1e-9
    waves["od_dn"] = [-0.3 if t > rise - 1e-9 else value for t, value in zip(times, waves["od_dn"])]
    with pytest.raises(switchtran.SwitchTranError, match="dn_rise: no overdrive of dn rising through 0"):
        switchtran.figures(write_waves(tmp_path / "wave.txt", times, waves), VDD)


def test_pair_that_does_not_switch_over_fails(tmp_path):
    times, waves = made_up()
    waves["i_up"] = [min(value, 0.9 * ICP) for value in waves["i_up"]]
    end = switchtran.EDGES[1][3]
    with pytest.raises(switchtran.SwitchTranError, match=rf"up_rise: at {end:g} ns up carries 18 uA"):
        switchtran.figures(write_waves(tmp_path / "wave.txt", times, waves), VDD)


def test_deck_runs_one_thread_on_the_cell(tmp_path):
    run = Run("ss", 3.0, 85)
    netlist = tmp_path / "kaot_cp_switch.spice"
    netlist.write_text(Switch(small()).spice())
    deck = switchtran.deck(run, netlist, "models.lib")
    lines = deck.splitlines()
    assert lines[0].startswith("kaot_cp_switch ")
    assert ".lib models.lib ss" in lines and ".temp 85" in lines and "set num_threads=1" in lines
    assert "xsw vdd 0 up dn upin dnin vctrl dummy kaot_cp_switch" in lines
    assert "iupin vdd upin 20u" in lines and "idnin dnin 0 20u" in lines
    assert "vctrl vctrl 0 1.65" in lines and "vdummy dummy 0 1.65" in lines
    assert any(line.startswith("vup up 0 pulse(0 3 2n 100p 100p") for line in lines)


def test_missing_netlist_fails(tmp_path, capsys):
    assert switchtran.main(["--netlists", str(tmp_path), "--build", str(tmp_path / "build")]) == 1
    assert "no netlist" in capsys.readouterr().err


# an extracted switch drawn as fingers either way round, with the wiring's capacitors between them
EXTRACTED = """.subckt kaot_cp_switch VDD VSS UP DN UPIN DNIN VCTRL DUMMY
X1 UPIN gup VCTRL VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
X2 VCTRL gup UPIN VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
X3 DUMMY gupdummy UPIN VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
X4 VCTRL gdn DNIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
X5 DNIN gdndummy DUMMY VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
X6 upd UP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
C0 gup VSS 1.5f
.ends
"""


def test_switch_devices_of_a_schematic():
    found = switchtran.switch_devices(Switch(small()).spice())
    assert found == {"up": ["xsw.xup.xm0"], "updummy": ["xsw.xupdummy.xm0"], "dn": ["xsw.xdn.xm0"],
                     "dndummy": ["xsw.xdndummy.xm0"]}


def test_switch_devices_of_an_extracted_netlist():
    assert switchtran.switch_devices(EXTRACTED) == {"up": ["xsw.x1", "xsw.x2"], "updummy": ["xsw.x3"],
                                                    "dn": ["xsw.x4"], "dndummy": ["xsw.x5"]}


def test_switch_missing_from_the_netlist_fails():
    text = EXTRACTED.replace("X5 DNIN gdndummy DUMMY", "X5 DNIN gdnx DUMMY")
    with pytest.raises(switchtran.SwitchTranError, match="no device of the switch dndummy"):
        switchtran.switch_devices(text)


def test_switch_on_the_wrong_nets_fails():
    text = EXTRACTED.replace("X4 VCTRL gdn DNIN", "X4 DUMMY gdn DNIN")
    with pytest.raises(switchtran.SwitchTranError, match="X4 on gate gdn joins DUMMY and DNIN, not VCTRL and DNIN"):
        switchtran.switch_devices(text)
