"""Tests of the exposure and block current benches' reading code"""
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import block_current
import datasheet_runs
import exposure
import spice

LISTING = """\
   948 : n.xip.xlc5.xlatch2.nsg13_hv_pmos xip.xlc5.n2 xip.xlc5.n1 vdd vdd xip.xlc5.xlatch2:sg13g2_hv_pmos_psp w=    4.0e-07
   825 : n.xip.xcore.xmtp.nsg13_hv_nmos outp xip.nbias 0 0 xip.xcore.xmtp:sg13g2_hv_nmos_psp w=    9.9e-06
   700 : n.xbuf_zero.xx1.nsg13_lv_nmos zero net1 0 0 xbuf_zero.xx1:sg13g2_lv_nmos_psp w=    7.4e-07
   701 : n.xip.xdiv.xenable.rrppd bottom en 0 xip.xdiv.xenable:res_rppd w=1e-06
   795 : .model xip.xlc5.xpdn:sg13g2_hv_nmos_psp psp103va type=+1 level=103.60
"""


def test_listing_reads_hv_devices():
    devices, lv_count = exposure.parse_listing(LISTING)
    assert [device["instance"] for device in devices] == ["xip.xlc5.xlatch2", "xip.xcore.xmtp"]
    assert [device["sign"] for device in devices] == [-1, 1]
    assert devices[0]["spice"] == "n.xip.xlc5.xlatch2.nsg13_hv_pmos"
    assert devices[1]["nodes"] == {"d": "outp", "g": "xip.nbias", "s": "0", "b": "0"}
    assert lv_count == 1


def test_listing_without_devices_fails():
    with pytest.raises(spice.SimulationError):
        exposure.parse_listing("Circuit: * nothing\n")


def test_listing_with_twice_the_same_device_fails():
    line = LISTING.splitlines()[1] + "\n"
    with pytest.raises(spice.SimulationError):
        exposure.parse_listing(line + line)


def test_listing_device_outside_the_ip_fails():
    line = "   9 : n.xother.xm.nsg13_hv_nmos a b c d xother.xm:sg13g2_hv_nmos_psp w=1e-6\n"
    with pytest.raises(spice.SimulationError):
        exposure.parse_listing(line)


def write_raw(path, names, table, flags="real", cut=0, points=None):
    header = ["Title: * test", "Date: today", "Plotname: Transient Analysis", "Flags: %s" % flags,
              "No. Variables: %d" % len(names), "No. Points: %d" % (len(table) if points is None else points), "Variables:"]
    header += ["\t%d\t%s\t%s" % (k, name, "time" if k == 0 else "voltage") for k, name in enumerate(names)]
    body = np.asarray(table, dtype="<f8").tobytes()
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])


RAW_NAMES = ["time", "v(rst_n)", "v(@n.x1.nsg13_hv_nmos[vgs])", "v(@n.x1.nsg13_hv_nmos[vds])"]


def test_raw_reads_known_vectors(tmp_path):
    table = np.array([[0.0, 0.0, 3.1, 2.5], [1e-9, 1.2, -0.4, 3.6], [2e-9, 1.2, 0.2, 0.1]])
    write_raw(tmp_path / "a.raw", RAW_NAMES, table)
    vectors = exposure.read_raw(tmp_path / "a.raw")
    assert vectors["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert vectors["v(rst_n)"] == pytest.approx([0, 1.2, 1.2])
    assert vectors["@n.x1.nsg13_hv_nmos[vgs]"] == pytest.approx([3.1, -0.4, 0.2])
    assert vectors["@n.x1.nsg13_hv_nmos[vds]"] == pytest.approx([2.5, 3.6, 0.1])


@pytest.mark.parametrize("kind", ["missing", "short", "complex", "points", "no_binary"])
def test_raw_garbled_fails(tmp_path, kind):
    table = np.array([[0.0, 0.0, 3.1, 2.5], [1e-9, 1.2, -0.4, 3.6], [2e-9, 1.2, 0.2, 0.1]])
    path = tmp_path / "a.raw"
    if kind == "short":
        write_raw(path, RAW_NAMES, table, cut=8)
    elif kind == "complex":
        write_raw(path, RAW_NAMES, table, flags="complex")
    elif kind == "points":
        write_raw(path, RAW_NAMES, table, points=4)
    elif kind == "no_binary":
        path.write_text("Title: * test\nNo. Variables: 2\n")
    with pytest.raises(spice.SimulationError):
        exposure.read_raw(path)


def test_gate_voltages_of_both_polarities():
    vectors = {"@n1[vgs]": np.array([3.1, -0.5]), "@n1[vds]": np.array([2.5, 2.5]),
               "@p1[vgs]": np.array([-3.1, 0.0]), "@p1[vds]": np.array([0.3, 3.4])}
    vgs, vgd = exposure.gate_voltages({"spice": "n1", "sign": 1}, vectors)
    assert vgs == pytest.approx([3.1, -0.5])
    assert vgd == pytest.approx([0.6, -3.0])
    vgs, vgd = exposure.gate_voltages({"spice": "p1", "sign": -1}, vectors)
    assert vgs == pytest.approx([3.1, 0.0])
    assert vgd == pytest.approx([3.4, 3.4])


def test_gate_voltages_of_a_missing_device_fail():
    with pytest.raises(spice.SimulationError):
        exposure.gate_voltages({"spice": "n9", "sign": 1}, {"@n1[vgs]": np.zeros(2), "@n1[vds]": np.zeros(2)})


@pytest.mark.parametrize("values, expected", [([0.5, -3.4, 3.2], -3.4), ([3.2, -3.4, 0.5], -3.4),
                                              ([-0.5, 3.4, -3.2], 3.4), ([-3.2, 3.4, -0.5], 3.4)])
def test_worst_takes_the_largest_magnitude_either_order(values, expected):
    value, index = exposure.worst(np.array(values), np.array([True, True, True]))
    assert value == expected
    assert values[index] == expected


def test_worst_keeps_to_its_mask():
    value, index = exposure.worst(np.array([3.6, 1.0, -2.0]), np.array([False, True, True]))
    assert value == -2.0 and index == 2


def phase_record(done_rises=True):
    time = np.arange(0, 500) * 10e-9
    rst = np.where(time >= 2e-6, 1.2, 0.0)
    zero = np.where((time >= 2e-6) & (time < 2.5e-6), 1.2, 0.0)
    step = np.where(((time >= 3e-6) & (time < 3.5e-6)) | ((time >= 4e-6) & (time < 4.2e-6)), 1.2, 0.0)
    done = np.where((time >= 4.5e-6) & done_rises, 1.2, 0.0)
    return {"time": time, "v(rst_n)": rst, "v(zero)": zero, "v(step)": step, "v(done)": done}


def test_search_phases_from_the_logic_outputs():
    masks = exposure.search_phases(phase_record(), 1.2)
    counts = {phase: int(np.count_nonzero(mask)) for phase, mask in masks.items()}
    assert counts == {"power-up": 100, "reset": 100, "trim": 50, "trial, step low": 130, "trial, step high": 70,
                      "after DONE": 50}
    total = sum(mask.astype(int) for mask in masks.values())
    assert np.all(total == 1)


def test_search_phases_give_a_skew_to_the_next_phase():
    record = phase_record()
    record["v(zero)"] = np.where((record["time"] >= 2.01e-6) & (record["time"] < 2.5e-6), 1.2, 0.0)
    masks = exposure.search_phases(record, 1.2)
    assert masks["trim"][200] and not masks["trial, step low"][200]
    assert int(np.count_nonzero(masks["trim"])) == 50
    assert int(np.count_nonzero(masks["trial, step low"])) == 130


def test_search_without_done_fails():
    with pytest.raises(spice.SimulationError):
        exposure.search_phases(phase_record(done_rises=False), 1.2)


def test_search_without_a_logic_vector_fails():
    record = phase_record()
    del record["v(step)"]
    with pytest.raises(spice.SimulationError):
        exposure.search_phases(record, 1.2)


def test_held_phases_follow_the_states():
    reset = exposure.HELD_RESET_NS * 1e-9
    assert reset == pytest.approx(4.03125e-6)
    time = np.arange(0, 9000, 2.0) * 1e-9
    masks = exposure.held_phases(time, exposure.HELD_STATES)
    assert masks["power-up"][time < 1e-6].all() and not masks["power-up"][time >= 1e-6].any()
    assert masks["reset"][(time >= 1e-6) & (time < reset)].all() and not masks["reset"][time >= reset].any()
    assert not masks["reset"][time < 1e-6].any()
    assert masks["trim"][(time >= reset) & (time < reset + 1e-6)].all()
    assert masks["trial, step high"][(time >= reset + 1.5e-6) & (time < reset + 2e-6)].all()
    assert masks["trial, step low"][(time >= reset + 2e-6) & (time < reset + 2.5e-6)].all()
    assert masks["after DONE"][time >= reset + 3e-6].all()


def test_settle_points_stand_a_margin_before_each_run_ends():
    time = np.arange(0, 12) * 10e-9
    mask = np.array([False, True, True, True, True, False, True, False, True, True, True, True])
    points = exposure.settle_points(time, mask, margin=20e-9)
    assert np.nonzero(points)[0].tolist() == [2, 6, 9]


def test_settled_values_ignore_an_edge_overshoot():
    time = np.arange(0, 3000) * 1e-9
    vgs = np.where(time < 2e-6, 0.0, 3.6)
    vgs[2000] = 4.0
    vgs[2999] = 3.9
    vectors = {"time": time, "@n1[vgs]": vgs, "@n1[vds]": np.zeros_like(time)}
    masks = {phase: np.zeros(len(time), dtype=bool) for phase in ("power-up",) + exposure.PHASES}
    masks["power-up"][:1000] = True
    masks["reset"][1000:2000] = True
    masks["trim"][2000:] = True
    for phase in exposure.PHASES[2:]:
        masks[phase][2990:] = True
    table = exposure.phase_worsts([{"instance": "d", "spice": "n1", "sign": 1}], vectors, masks, 2, 3.6)
    assert table["d"]["trim"]["vgs"] == pytest.approx(4.0)
    assert table["d"]["trim"]["vgs_settled"] == pytest.approx(3.6)
    assert table["d"]["trim"]["t_vgs"] == pytest.approx(2e-6)
    assert table["d"]["reset"]["vgs"] == pytest.approx(0.0)
    assert table["d"]["trim"]["edge_v"] == pytest.approx(0.4)
    assert table["d"]["reset"]["edge_v"] == 0.0


def entry(vgs, vgd, band):
    return {"vgs": vgs, "vgd": vgd, "t_vgs": 1.0, "t_vgd": 1.0, "vgs_settled": vgs / 2, "vgd_settled": vgd / 2,
            "band": band}


def test_merge_keeps_the_worst_either_order():
    low = {"d": {"reset": entry(3.0, -0.5, 2)}}
    high = {"d": {"reset": entry(-3.5, 0.2, 0)}}
    for first, second in ((low, high), (high, low)):
        total = exposure.merge(exposure.merge({}, first), second)
        assert total["d"]["reset"]["vgs"] == -3.5
        assert total["d"]["reset"]["band_vgs"] == 0
        assert total["d"]["reset"]["vgd"] == -0.5
        assert total["d"]["reset"]["band_vgd"] == 2
        assert total["d"]["reset"]["vgs_settled"] == -1.75
        assert total["d"]["reset"]["vgd_settled"] == -0.25


def test_summary_counts_the_phases_and_keeps_power_up_apart():
    phases = lambda value, power_up: {"power-up": entry(power_up, 0.0, 2)} | {
        phase: entry(value if phase == "trim" else 0.1, 0.0, 2) for phase in exposure.PHASES}
    total = {"a": phases(3.6, 1.0), "b": phases(3.2, 1.0), "c": phases(1.0, 8.9), "d": phases(-3.4, 0.0)}
    devices = [{"instance": name} for name in total]
    summary = exposure.summarize(devices, total)
    assert summary["exposed"] == ["a", "d"]
    assert summary["exposed_settled"] == 0
    assert summary["over_kit"] == 3
    assert summary["max_vgs"] == pytest.approx(3.6)
    assert summary["highest_below"] == ("b", pytest.approx(3.2))
    assert summary["power_up_only"] == ["c"]
    assert summary["power_up_max"] == pytest.approx(8.9)


def test_roles_come_from_the_circuit_labels():
    cells = exposure.load_cells()
    assert exposure.describe("xip.xlc5.xyn", cells) == ("level_up", "Output buffers", "xyn")
    assert exposure.describe("xip.xsel.xp_low.xn", cells) == ("input_select", "Tap pair / Transmission gate", "xn")
    assert exposure.describe("xip.xcomp.xinvp", cells) == ("comparator", "Output inverter", "xinvp")
    with pytest.raises(spice.SimulationError):
        exposure.describe("xip.xlc5.xnothing", cells)
    with pytest.raises(spice.SimulationError):
        exposure.describe("xlogic.xbuf.xm", cells)


def exposure_result(corner, values):
    phases = {phase: {"vgs": 0.1, "vgd": 0.1, "vgs_settled": 0.1, "vgd_settled": 0.1} for phase in exposure.PHASES}
    devices = []
    for instance, (vgs, vgd) in values.items():
        entry = {phase: dict(item) for phase, item in phases.items()}
        entry["after DONE"] = {"vgs": vgs, "vgd": vgd, "vgs_settled": vgs * 0.9, "vgd_settled": vgd * 0.9}
        devices.append({"instance": instance, "block": "level_up", "role": "Output buffers",
                        "leaf": instance.split(".")[-1], "phases": entry})
    return {"corner_name": corner, "rating_v": 3.3, "devices": devices}


def test_exposure_rows_group_instances_and_take_the_worst_corner():
    fast = exposure_result("fast", {"xip.xla.xyn": (3.6, 0.0), "xip.xlb.xyn": (0.0, -3.2), "xip.xla.xyp": (1.0, 1.0)})
    cold = exposure_result("cold", {"xip.xla.xyn": (3.5, 0.0), "xip.xlb.xyn": (0.0, -3.65), "xip.xla.xyp": (1.0, 1.0)})
    for order in ((fast, cold), (cold, fast)):
        rows = exposure.exposure_rows(list(order))
        assert rows == [["xyn (2 of 2)", "level_up", "Output buffers", "0.00", "3.65", "3.29", "none", "after DONE", "cold"]]


def test_metered_top_meters_every_block():
    text, groups, new_groups = block_current.metered_top(block_current.TOP.read_text())
    assert sorted(set(groups) - set(new_groups)) == sorted(set(block_current.GROUPS.values()))
    inside = text.split(".subckt")[1]
    for line in inside.splitlines()[1:]:
        words = line.split()
        if words and not words[0].startswith(("*", "+", "Rmeter_", ".ends")):
            assert "vdd" not in words and "vlogic" not in words, line
    assert "Rmeter_core vdd vdd_core 0.001" in text
    assert "Rmeter_vlogic_ip vlogic vlogic_ip 0.001" in text


def test_metered_top_adds_no_voltage_source():
    text, _, _ = block_current.metered_top(block_current.TOP.read_text())
    sources = [line for line in text.splitlines() if line.startswith(("V", "v"))]
    assert sources == []


TOP = """* top
.subckt gemsaf_analog a vlogic vdd vss
XLa a y y_b vlogic vdd vss level_up
XBias iref nref ncas vdd vss bias
XDac nref nbias vdd vss tune_dac
XDiv k lo vdd vss divider
XSel lo inp vdd vss input_select
XCore inp outp nbias vdd vss core
XComp outp e vdd vss comparator
{extra}
.ends gemsaf_analog
"""


def test_metered_top_gives_a_new_block_its_own_group(tmp_path):
    (tmp_path / "pull_down.sp").write_text("* pull-down\n")
    text, groups, new_groups = block_current.metered_top(TOP.format(extra="XNew a b vdd vss pull_down"), tmp_path)
    assert new_groups == ["pull_down"]
    assert groups[-1] == "pull_down" and groups.count("pull_down") == 1
    assert "XNew a b vdd_pull_down vss pull_down" in text
    assert "Rmeter_pull_down vdd vdd_pull_down 0.001" in text


def test_metered_top_with_an_unknown_block_on_vdd_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        block_current.metered_top(TOP.format(extra="XNew a b vdd vss mystery"), tmp_path)


def test_metered_top_with_a_new_block_on_vlogic_fails(tmp_path):
    (tmp_path / "pull_down.sp").write_text("* pull-down\n")
    with pytest.raises(spice.SimulationError):
        block_current.metered_top(TOP.format(extra="XNew a b vlogic vdd vss pull_down"), tmp_path)


def test_metered_top_with_a_device_on_vdd_fails():
    with pytest.raises(spice.SimulationError):
        block_current.metered_top(TOP.format(extra="Rleak vdd vss 1meg"))


def test_metered_top_missing_a_block_fails():
    with pytest.raises(spice.SimulationError):
        block_current.metered_top(TOP.format(extra="").replace("XCore inp outp nbias vdd vss core\n", ""))


CORNER = {"corner": "typical", "header": "/run/header.spice", "netlist": "/run/cells.spice", "vdd": 3.3, "vlogic": 1.2}


def test_metered_deck_is_the_idd_calibration_but_for_the_meters():
    _, groups, _ = block_current.metered_top(block_current.TOP.read_text())
    plain = block_current.gb.calibration_deck(CORNER, 3, 13.2, supply_record=True).splitlines()
    metered = block_current.metered_deck(CORNER, 3, 13.2, groups).splitlines()
    assert len(plain) == len(metered)
    changed = [(old, new) for old, new in zip(plain, metered) if old != new]
    assert [new.split()[0] for _, new in changed] == [".include", "save", "wrdata"]
    assert changed[0][1] == ".include " + block_current.METERED_NAME
    for old, new in changed[1:]:
        assert new.startswith(old + " i(Vlogic) ")
        assert all(block_current.meter_vector(group) in new for group in groups + [block_current.VLOGIC_METER])


# every block a resistor to vss, with its current known
TOY_CELLS = """
.subckt level_up a y y_b vlogic vdd vss
R1 vdd vss 1meg
R2 vlogic vss 2meg
.ends
.subckt level_down a y vlogic vdd vss
R1 vdd vss 3.3meg
R2 vlogic vss 1.2meg
.ends
.subckt bias iref nref ncas vdd vss
R1 vdd vss 330meg
.ends
.subckt tune_dac nref nbias vdd vss
R1 vdd vss 330k
.ends
.subckt divider k lo vdd vss
R1 vdd vss 3.3meg
.ends
.subckt input_select lo inp vdd vss
R1 vdd vss 33meg
.ends
.subckt core inp outp nbias vdd vss
R1 vdd vss 165k
.ends
.subckt comparator outp e vdd vss
R1 vdd vss 1.65meg
.ends
"""
TOY_CURRENTS_UA = {"level_shifters": 3.3 + 1.0, "bias": 0.01, "tune_dac": 10.0, "divider": 1.0, "input_select": 0.1,
                   "core": 20.0, "comparator": 2.0, "vlogic_ip": 0.6 + 1.0}


def test_meters_read_known_currents_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed to test the meters")
    top = TOP.format(extra="XLd e comp vlogic vdd vss level_down")
    text, groups, _ = block_current.metered_top(top)
    vectors = " ".join(["i(Vdd)"] + [block_current.meter_vector(group) for group in groups + [block_current.VLOGIC_METER]])
    deck = "\n".join(["* meters", TOY_CELLS, text, "Vdd vdd 0 3.3", "Vlogic vlogic 0 1.2",
                      "Xip a vlogic vdd 0 gemsaf_analog", ".control", "save %s" % vectors, "tran 1n 10n",
                      "wrdata meters.txt %s" % vectors, ".endc", ".end", ""])
    (tmp_path / "meters.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "meters.sp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    data = np.loadtxt(tmp_path / "meters.txt")
    means = block_current.window_means(data, 2e-9, 8e-9, 1 + len(groups) + 1)
    read = dict(zip(["vdd"] + groups + [block_current.VLOGIC_METER], means))
    for group, current in TOY_CURRENTS_UA.items():
        assert read[group] * 1e6 == pytest.approx(current, rel=1e-3), group
    block_sum, error = block_current.check_sum({group: read[group] for group in groups}, -read["vdd"])
    assert abs(error) < 1e-3


@pytest.mark.parametrize("blocks, total", [({"a": 10e-6, "b": 10.1e-6}, 20e-6), ({"a": 10e-6, "b": 9.9e-6}, 20e-6)])
def test_sum_within_one_percent_passes(blocks, total):
    block_sum, error = block_current.check_sum(blocks, total)
    assert block_sum == pytest.approx(sum(blocks.values()))
    assert error == pytest.approx(100 * (block_sum - total) / total)


@pytest.mark.parametrize("blocks, total", [({"a": 10e-6, "b": 10.5e-6}, 20e-6), ({"a": 10e-6, "b": 9.5e-6}, 20e-6),
                                           ({"a": 10e-6}, 20e-6), ({"a": 1e-6}, 0.0), ({"a": -10e-6, "b": 10e-6}, 20e-6),
                                           ({"a": 10e-6, "b": 10e-6}, -20e-6)])
def test_sum_off_by_more_than_one_percent_fails(blocks, total):
    with pytest.raises(spice.SimulationError):
        block_current.check_sum(blocks, total)


def test_window_means_of_known_currents():
    time = np.linspace(0, 4e-6, 401)
    first = np.where(time < 1e-6, 5e-6, 2e-6)
    second = 1e-6 * time / 4e-6
    data = np.column_stack([time, first, time, second])
    means = block_current.window_means(data, 1e-6, 3e-6, 2)
    assert means[0] == pytest.approx(2e-6)
    assert means[1] == pytest.approx(0.5e-6)


def test_window_means_with_missing_columns_or_window_fail():
    time = np.linspace(0, 4e-6, 401)
    with pytest.raises(spice.SimulationError):
        block_current.window_means(np.column_stack([time, time]), 1e-6, 3e-6, 2)
    with pytest.raises(spice.SimulationError):
        block_current.window_means(np.column_stack([time, time]), 5e-6, 6e-6, 1)


def write_results(folder, corner, vgs):
    entry = {phase: {"vgs": 0.1, "vgd": 0.1, "vgs_settled": 0.1, "vgd_settled": 0.1}
             for phase in ("power-up",) + exposure.PHASES}
    exposed = {phase: dict(values) for phase, values in entry.items()}
    exposed["trim"] = {"vgs": vgs, "vgd": 0.2, "vgs_settled": 3.6, "vgd_settled": 0.2}
    devices = [{"instance": "xip.xlc5.xyn", "block": "level_up", "role": "Output buffers", "leaf": "xyn", "sign": 1,
                "phases": exposed},
               {"instance": "xip.xcore.xm1p", "block": "core", "role": "Input followers", "leaf": "xm1p", "sign": 1,
                "phases": entry}]
    result = {"corner_name": corner, "rating_v": 3.3, "kit_check_v": 3.0, "band_searched": 2,
              "views": {"core": "extracted", "bias": "schematic"}, "devices": devices}
    Path(folder).mkdir(parents=True)
    Path(folder, "exposure.json").write_text(json.dumps(result))


def test_datasheet_from_known_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(exposure, "ROOT", tmp_path)
    monkeypatch.setattr(exposure, "DATASHEET", tmp_path / "datasheet_exposure.rst")
    write_results(tmp_path / "fast", "ff, 3.6 V, 85 C", 3.9)
    write_results(tmp_path / "cold", "ss, 3.6 V, -40 C", 3.7)
    current = {"corner": "typical", "corner_name": "tt, 3.3 V, 27 C", "views": {"core": "extracted"}, "code": 24,
               "window_us": [1.0, 3.0], "blocks_ua": {key: 1.0 for key, _ in exposure.CURRENT_BLOCKS},
               "sum_ua": 7.0, "vdda_ua": 7.0, "sum_error_pct": 0.0, "vlogic_ip_ua": 0.0, "vlogic_ua": 0.01}
    (tmp_path / "current").mkdir()
    (tmp_path / "current" / "block_current.json").write_text(json.dumps(current))
    exposure.write_datasheet(tmp_path / "fast", tmp_path / "cold", tmp_path / "current", "abc1234")
    text = (tmp_path / "datasheet_exposure.rst").read_text()
    assert text.startswith(".. Generated by benches/exposure.py")
    assert "Gate-source exposure\n----" in text and "Supply current by block\n----" in text
    assert "     - 3.90\n" in text and "ff, 3.6 V, 85 C" in text
    assert "1 at ff, 3.6 V, 85 C and 1 at ss, 3.6 V, -40 C exceed 3.3 V" in text
    assert "the core (at most 0.10 V)" in text


def test_datasheet_lists_a_block_metered_under_its_cell_name(tmp_path, monkeypatch):
    monkeypatch.setattr(exposure, "ROOT", tmp_path)
    monkeypatch.setattr(exposure, "DATASHEET", tmp_path / "datasheet_exposure.rst")
    write_results(tmp_path / "fast", "ff, 3.6 V, 85 C", 3.9)
    write_results(tmp_path / "cold", "ss, 3.6 V, -40 C", 3.7)
    blocks = {key: 1.0 for key, _ in exposure.CURRENT_BLOCKS}
    blocks["ptat_core"] = 2.5
    current = {"corner": "typical", "corner_name": "tt, 3.3 V, 27 C", "views": {"core": "extracted"}, "code": 24,
               "window_us": [1.0, 3.0], "blocks_ua": blocks,
               "sum_ua": 9.5, "vdda_ua": 9.5, "sum_error_pct": 0.0, "vlogic_ip_ua": 0.0, "vlogic_ua": 0.01}
    (tmp_path / "current").mkdir()
    (tmp_path / "current" / "block_current.json").write_text(json.dumps(current))
    exposure.write_datasheet(tmp_path / "fast", tmp_path / "cold", tmp_path / "current", "abc1234")
    text = (tmp_path / "datasheet_exposure.rst").read_text()
    assert "   * - ptat_core\n     - 2.5000\n" in text
    assert "   * - input_select (tgates)\n     - 1.0000\n" in text


def test_datasheet_without_a_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(exposure, "DATASHEET", tmp_path / "datasheet_exposure.rst")
    write_results(tmp_path / "fast", "ff, 3.6 V, 85 C", 3.9)
    with pytest.raises(spice.SimulationError):
        exposure.write_datasheet(tmp_path / "fast", tmp_path / "cold", tmp_path / "current", "abc1234")
    assert not (tmp_path / "datasheet_exposure.rst").exists()


# The commit that the page names

def git_tree(folder):
    """A repository with one commit of one tracked file."""
    for words in (["init", "-q"], ["config", "user.email", "bench@example.com"], ["config", "user.name", "bench"]):
        datasheet_runs.git(*words, root=folder)
    (folder / "bench.py").write_text("print(1)\n")
    datasheet_runs.git("add", "bench.py", root=folder)
    datasheet_runs.git("commit", "-q", "-m", "bench", root=folder)
    return datasheet_runs.git("rev-parse", "HEAD", root=folder).strip()


def known_runs(folder):
    write_results(folder / "fast", "ff, 3.6 V, 85 C", 3.9)
    write_results(folder / "cold", "ss, 3.6 V, -40 C", 3.7)
    current = {"corner": "typical", "corner_name": "tt, 3.3 V, 27 C", "views": {"core": "extracted"}, "code": 24,
               "window_us": [1.0, 3.0], "blocks_ua": {key: 1.0 for key, _ in exposure.CURRENT_BLOCKS},
               "sum_ua": 7.0, "vdda_ua": 7.0, "sum_error_pct": 0.0, "vlogic_ip_ua": 0.0, "vlogic_ua": 0.01}
    (folder / "current").mkdir()
    (folder / "current" / "block_current.json").write_text(json.dumps(current))
    return [str(folder / name) for name in ("fast", "cold", "current")]


def test_runs_record_the_commit_of_a_clean_tree(tmp_path, monkeypatch):
    commit = git_tree(tmp_path)
    monkeypatch.setattr(datasheet_runs, "ROOT", tmp_path)
    exposure.record_commit([str(tmp_path / "build/exposure")])
    assert (tmp_path / "build/exposure/commit").read_text() == commit + "\n"


def test_runs_refuse_to_start_on_a_dirty_tree(tmp_path, monkeypatch):
    git_tree(tmp_path)
    (tmp_path / "bench.py").write_text("print(2)\n")
    monkeypatch.setattr(datasheet_runs, "ROOT", tmp_path)
    with pytest.raises(spice.SimulationError, match="changes that commit"):
        exposure.record_commit([str(tmp_path / "build/exposure")])
    assert not (tmp_path / "build/exposure/commit").exists()


def test_page_names_the_commit_the_runs_were_made_on(tmp_path, monkeypatch):
    commit = git_tree(tmp_path)
    monkeypatch.setattr(datasheet_runs, "ROOT", tmp_path)
    monkeypatch.setattr(exposure, "ROOT", tmp_path)
    monkeypatch.setattr(exposure, "DATASHEET", tmp_path / "build/datasheet_exposure.rst")
    exposure.record_commit([str(tmp_path / "build/exposure")])
    exposure.datasheet([str(tmp_path / "build/exposure/commit")] + known_runs(tmp_path / "build"))
    text = (tmp_path / "build/datasheet_exposure.rst").read_text()
    assert text.count("on commit %s." % commit[:7]) == 2
    assert "uncommitted" not in text


@pytest.mark.parametrize("change", [
    lambda folder: (folder / "bench.py").write_text("print(2)\n"),
    lambda folder: ((folder / "bench.py").write_text("print(2)\n"), datasheet_runs.git("commit", "-q", "-am", "x", root=folder)),
])
def test_page_refuses_a_tree_that_changed_after_the_runs(tmp_path, monkeypatch, change):
    git_tree(tmp_path)
    monkeypatch.setattr(datasheet_runs, "ROOT", tmp_path)
    monkeypatch.setattr(exposure, "ROOT", tmp_path)
    monkeypatch.setattr(exposure, "DATASHEET", tmp_path / "build/datasheet_exposure.rst")
    exposure.record_commit([str(tmp_path / "build/exposure")])
    folders = known_runs(tmp_path / "build")
    change(tmp_path)
    with pytest.raises(spice.SimulationError):
        exposure.datasheet([str(tmp_path / "build/exposure/commit")] + folders)
    assert not (tmp_path / "build/datasheet_exposure.rst").exists()
