"""Tests of what the command benches read back from ngspice"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gemsaf_bench as gb
import spice

VLOGIC = 1.2
PERIOD = 62.5e-9
RELEASE = gb.RESET_RELEASE_US * 1e-6


TRIM_OFFSET = 2.5e-3


def write_record(folder, code, trim, cycles, outp_low, outn_low, drop=None, zero_falls=True):
    """A calibration record with known code, trim, cycle count, output minima and trim offset."""
    time = np.arange(0, RELEASE + (cycles + 20) * PERIOD, 2.5e-9)
    phase = np.mod(time, PERIOD)
    clk = np.where((phase > 0.5e-9) & (phase < PERIOD / 2), VLOGIC, 0.0)
    rst = np.where(time > RELEASE, VLOGIC, 0.0)
    done_at = RELEASE + (cycles - 0.5) * PERIOD + 1e-9
    done = np.where(time > done_at, VLOGIC, 0.0)
    window = (time > RELEASE + 10 * PERIOD) & (time < RELEASE + 20 * PERIOD)
    trimming = (time > RELEASE) & (time < RELEASE + 8 * PERIOD)
    outp = np.where(window, outp_low, np.where(trimming, 1.3 + TRIM_OFFSET, 1.3))
    outn = np.where(window, outn_low, 1.3)
    zero = np.where(trimming | (time > RELEASE) & (not zero_falls), VLOGIC, 0.0)
    bits = [VLOGIC * ((code >> b) & 1) * np.ones_like(time) for b in range(5, -1, -1)]
    half = VLOGIC * np.ones_like(time)
    trims = [VLOGIC * ((trim >> b) & 1) * np.ones_like(time) for b in range(5, -1, -1)]
    rest = [np.zeros_like(time)] * 2 + [zero] + [np.full_like(time, 2.4), np.full_like(time, 2.4), np.full_like(time, 1.9), np.full_like(time, 1.9)]
    vectors = [clk, rst, done, outp, outn] + bits + [half] + trims + rest
    if drop is not None:
        vectors = vectors[:drop]
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(Path(folder, "calibration.txt"), np.column_stack(columns))


def test_known_record(tmp_path):
    write_record(tmp_path, code=37, trim=22, cycles=250, outp_low=0.71, outn_low=0.74)
    found = gb.read_calibration(tmp_path, VLOGIC)
    assert found["code"] == 37
    assert found["trim"] == 22
    assert found["half"] == 1
    assert found["cycles"] == 250
    assert found["tail_vds_min_v"] == pytest.approx(0.71)
    assert found["final"]["xip.xcore.n1p"] == pytest.approx(2.4)
    assert found["final"]["xip.xcore.n2n"] == pytest.approx(1.9)
    assert found["final"]["outn"] == pytest.approx(1.3)
    assert found["trim_offset_v"] == pytest.approx(TRIM_OFFSET)


def test_zero_never_falling_fails(tmp_path):
    write_record(tmp_path, code=37, trim=22, cycles=250, outp_low=0.7, outn_low=0.7, zero_falls=False)
    with pytest.raises(spice.SimulationError, match="ZERO never fell"):
        gb.read_calibration(tmp_path, VLOGIC)


def test_lowest_tail_either_side(tmp_path):
    write_record(tmp_path, code=5, trim=40, cycles=100, outp_low=0.74, outn_low=0.71)
    assert gb.read_calibration(tmp_path, VLOGIC)["tail_vds_min_v"] == pytest.approx(0.71)
    write_record(tmp_path, code=5, trim=40, cycles=100, outp_low=0.71, outn_low=0.74)
    assert gb.read_calibration(tmp_path, VLOGIC)["tail_vds_min_v"] == pytest.approx(0.71)


def test_cycle_count_tracks_done(tmp_path):
    write_record(tmp_path, code=0, trim=0, cycles=498, outp_low=1.0, outn_low=1.0)
    assert gb.read_calibration(tmp_path, VLOGIC)["cycles"] == 498
    write_record(tmp_path, code=63, trim=63, cycles=125, outp_low=1.0, outn_low=1.0)
    found = gb.read_calibration(tmp_path, VLOGIC)
    assert (found["cycles"], found["code"], found["trim"]) == (125, 63, 63)


def test_missing_record_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no calibration record"):
        gb.read_calibration(tmp_path, VLOGIC)


def test_short_record_fails(tmp_path):
    write_record(tmp_path, code=37, trim=22, cycles=250, outp_low=0.7, outn_low=0.7, drop=24)
    with pytest.raises(spice.SimulationError, match="garbled"):
        gb.read_calibration(tmp_path, VLOGIC)


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path, code=37, trim=22, cycles=250, outp_low=0.7, outn_low=0.7)
    path = Path(tmp_path, "calibration.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        gb.read_calibration(tmp_path, VLOGIC)


def test_done_never_rising_fails(tmp_path):
    write_record(tmp_path, code=37, trim=22, cycles=250, outp_low=0.7, outn_low=0.7)
    path = Path(tmp_path, "calibration.txt")
    data = np.loadtxt(path)
    data[:, 5] = 0.0
    np.savetxt(path, data)
    with pytest.raises(spice.SimulationError, match="DONE never rose"):
        gb.read_calibration(tmp_path, VLOGIC)


def test_values_reads_each_name_once():
    output = "noise bench\nin_uvrms = 91.5\ncode = 31\n"
    assert spice.values(output, ["in_uvrms", "code"]) == {"in_uvrms": 91.5, "code": 31.0}


def test_values_missing_name_fails():
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.values("code = 31\n", ["code", "offset_v"])


def test_values_twice_fails():
    with pytest.raises(spice.SimulationError, match="twice"):
        spice.values("offset_v = 1e-3\noffset_v = 2e-3\n", ["offset_v"])


def test_values_garbled_number_fails():
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.values("offset_v = 1e-3x\n", ["offset_v"])


@pytest.mark.parametrize("text, band", [("0", 0), ("3.0", 3), ("2", 2)])
def test_band_from_env(text, band):
    assert gb.band_from_env({"SIGNOFF_BAND": text}) == band


@pytest.mark.parametrize("text", ["4", "1MHZ", "-1"])
def test_band_from_env_rejects(text):
    with pytest.raises(spice.SimulationError):
        gb.band_from_env({"SIGNOFF_BAND": text})


def test_band_defaults_to_1mhz():
    assert gb.band_from_env({}) == 2


@pytest.mark.parametrize("text", ["0.05", "heavy", "5"])
def test_load_from_env_rejects(text):
    with pytest.raises(spice.SimulationError):
        gb.load_from_env({"SIGNOFF_LOAD": text})


def test_load_from_env():
    assert gb.load_from_env({"SIGNOFF_LOAD": "0.47"}) == pytest.approx(0.47)
    assert gb.load_from_env({}) == pytest.approx(0.5)


NETLIST = """* The cells of bench cal
* core, extracted by the project
* core
.subckt core inp inn outp outn nbias vdd vss
.ends core
* bias
.subckt bias iref nref ncas vdd vss
.ends bias
"""


def test_views_name_the_extracted_core(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert gb.netlist_views(path) == {"core": "extracted", "bias": "schematic"}


def test_views_of_an_all_schematic_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("* core, extracted by the project\n", ""))
    assert gb.netlist_views(path) == {"core": "schematic", "bias": "schematic"}


def test_views_refuse_a_cell_with_no_heading(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("* bias\n", ""))
    with pytest.raises(spice.SimulationError):
        gb.netlist_views(path)


def test_views_refuse_an_empty_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* nothing here\n")
    with pytest.raises(spice.SimulationError):
        gb.netlist_views(path)


def test_views_refuse_a_missing_netlist(tmp_path):
    with pytest.raises(OSError):
        gb.netlist_views(tmp_path / "absent.spice")


def test_band_timing_gives_the_logic_cycle_counts():
    assert gb.CYCLES_TO_DONE == {0: 2532, 1: 508, 2: 255, 3: 99}


def shared_setup(tmp_path, monkeypatch, netlist_text="* cells\nR1 a b 1k\n"):
    """A corner whose header and netlist lie in tmp_path, the shared runs in tmp_path/shared."""
    monkeypatch.setattr(gb, "CALIBRATIONS", tmp_path / "shared")
    monkeypatch.setattr(gb, "place_logic", lambda folder: Path(folder, "logic.sp").write_text("* logic\n"))
    Path(tmp_path, "header.spice").write_text("* typical\n")
    Path(tmp_path, "cells.spice").write_text(netlist_text)
    return {"corner": "typical", "header": str(tmp_path / "header.spice"), "netlist": str(tmp_path / "cells.spice"),
            "vdd": 3.3, "vlogic": VLOGIC, "temp": 27.0}


def counting_run(calls, code=37):
    def run(text, folder, name):
        calls.append(Path(folder))
        write_record(folder, code=code, trim=22, cycles=250, outp_low=0.71, outn_low=0.74)
        return ""
    return run


def test_calibration_runs_once_per_deck(tmp_path, monkeypatch):
    corner = shared_setup(tmp_path, monkeypatch)
    calls = []
    monkeypatch.setattr(spice, "run", counting_run(calls))
    first = gb.calibrate(corner, 2, tmp_path / "cal")
    second = gb.calibrate(corner, 2, tmp_path / "noise")
    assert calls == [tmp_path / "cal"]
    assert first["code"] == second["code"] == 37
    assert Path(tmp_path, "noise", "calibration.txt").exists()


def test_calibration_reruns_for_another_netlist(tmp_path, monkeypatch):
    corner = shared_setup(tmp_path, monkeypatch)
    calls = []
    monkeypatch.setattr(spice, "run", counting_run(calls))
    gb.calibrate(corner, 2, tmp_path / "cal")
    Path(corner["netlist"]).write_text("* cells\nR1 a b 2k\n")
    gb.calibrate(corner, 2, tmp_path / "noise")
    assert len(calls) == 2


def test_calibration_reruns_for_another_band(tmp_path, monkeypatch):
    corner = shared_setup(tmp_path, monkeypatch)
    calls = []
    monkeypatch.setattr(spice, "run", counting_run(calls))
    gb.calibrate(corner, 2, tmp_path / "cal")
    gb.calibrate(corner, 3, tmp_path / "idd")
    assert len(calls) == 2


def test_failed_calibration_is_not_shared(tmp_path, monkeypatch):
    corner = shared_setup(tmp_path, monkeypatch)

    def failing(text, folder, name):
        raise spice.SimulationError("Timestep too small")

    monkeypatch.setattr(spice, "run", failing)
    with pytest.raises(spice.SimulationError):
        gb.calibrate(corner, 2, tmp_path / "cal")
    calls = []
    monkeypatch.setattr(spice, "run", counting_run(calls))
    gb.calibrate(corner, 2, tmp_path / "noise")
    assert calls == [tmp_path / "noise"]


def test_shared_run_without_its_record_fails(tmp_path, monkeypatch):
    corner = shared_setup(tmp_path, monkeypatch)
    monkeypatch.setattr(spice, "run", counting_run([]))
    gb.calibrate(corner, 2, tmp_path / "cal")
    for path in (tmp_path / "shared").glob("*/calibration.txt"):
        path.unlink()
    with pytest.raises(spice.SimulationError, match="lacks"):
        gb.calibrate(corner, 2, tmp_path / "noise")


def test_deck_key_reads_included_files_not_their_names(tmp_path):
    for name in ("a", "b"):
        Path(tmp_path, name).mkdir()
        Path(tmp_path, name, "cells.spice").write_text("* cells of %s\nR1 a b 1k\n" % name)
    key_a = gb.deck_key(".include %s\n.end\n" % (tmp_path / "a/cells.spice"), tmp_path)
    key_b = gb.deck_key(".include %s\n.end\n" % (tmp_path / "b/cells.spice"), tmp_path)
    assert key_a == key_b
    Path(tmp_path, "b", "cells.spice").write_text("* cells of b\nR1 a b 2k\n")
    assert gb.deck_key(".include %s\n.end\n" % (tmp_path / "b/cells.spice"), tmp_path) != key_a


def test_deck_key_missing_include_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        gb.deck_key(".include %s\n" % (tmp_path / "nothing.spice"), tmp_path)


def test_deck_key_leaves_out_comments(tmp_path):
    Path(tmp_path, "cal.spice").write_text("* The cells of bench cal\nR1 a b 1k\n")
    Path(tmp_path, "noise.spice").write_text("* The cells of bench noise\nR1 a b 1k\n")
    Path(tmp_path, "other.spice").write_text("* The cells of bench noise\nR1 a b 2k\n")
    keys = [gb.deck_key(".include %s\n" % (tmp_path / name), tmp_path) for name in ("cal.spice", "noise.spice", "other.spice")]
    assert keys[0] == keys[1] != keys[2]
