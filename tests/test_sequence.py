"""Tests of the power sequencing bench's deck and measures"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import gemsaf_bench as gb
import sequence
import spice

TAU = 0.4e-6
CASES = ROOT / "tests/cases"


def record(valid_us, tail_tau=TAU, cm_tau=TAU, stop_us=None, later=None):
    """Tail and common mode settling as exponentials from valid_us, with an optional later jump."""
    stop_us = stop_us or valid_us + sequence.AFTER_US + 5
    time = np.linspace(0, stop_us * 1e-6, 40001)
    since = np.clip(time - valid_us * 1e-6, 0, None)
    tail = 1.2e-6 * (1 - np.exp(-since / tail_tau))
    cm = 0.72 + 0.2 * np.exp(-since / cm_tau)
    if later is not None:
        tail = np.where(time > later * 1e-6, 0.0, tail)
    zero = np.zeros_like(time)
    return {"time": time, "cm": cm, "tail": tail, "kick": zero, "pullup": zero + 62e-9,
            "vdd_source": zero - 20e-6, "vlogic_source": zero - 3e-6}


def settled_after(step, final, tau):
    return tau * np.log(abs(step) / (0.01 * final))


def later_of(tail_tau=TAU, cm_tau=TAU):
    """When both the rising tail and the falling common mode of record() are within 1%, in us."""
    return 1e6 * max(settled_after(1.2e-6, 1.2e-6, tail_tau), settled_after(0.2, 0.72, cm_tau))


def test_pwl_names_each_level():
    levels = {"vdd": "vdd", "iref": "1e-06"}
    text = sequence.pwl([(0, 0), (1, "vdd"), (39.5, 1.5), (40, "iref")], levels)
    assert text == "pwl(0u 0 1u {vdd} 39.5u 1.5 40u {1e-06})"


@pytest.mark.parametrize("tail_tau, cm_tau", [(0.3e-6, 0.6e-6), (0.6e-6, 0.3e-6)])
def test_case_takes_the_later_of_tail_and_common_mode(tail_tau, cm_tau):
    figures = sequence.case_figures(record(31, tail_tau, cm_tau), 31)
    assert figures["startup_us"] == pytest.approx(later_of(tail_tau, cm_tau), rel=2e-3)
    assert figures["hold_needed_us"] == pytest.approx(later_of(tail_tau, cm_tau) - gb.start_window_us(2), abs=0.01)


def test_an_event_after_the_case_does_not_count():
    figures = sequence.case_figures(record(1, later=1 + sequence.AFTER_US + 1), 1)
    assert figures["startup_us"] == pytest.approx(later_of(), rel=2e-3)


def test_a_case_counts_from_its_own_supply():
    early = sequence.case_figures(record(31), 31)
    assert early["startup_us"] == pytest.approx(later_of(), rel=2e-3)
    with pytest.raises(ValueError):
        sequence.case_figures(record(31), 25)


def test_an_unsettled_case_gives_the_least_hold_it_needs():
    figures = sequence.hold_or_bound(record(6, cm_tau=3e-6), "iref_5us", 6)
    assert figures["settled"] == 0
    assert figures["hold_needed_us"] == pytest.approx(sequence.AFTER_US - sequence.FINAL_US - 1.25)


def test_mean_current_of_a_known_wave():
    time = np.linspace(0, 10e-6, 10001)
    wave = {"time": time, "vdd_source": np.where(time < 5e-6, 2e-6, 6e-6)}
    assert sequence.mean_current_ua(wave, "vdd_source", (1, 4)) == pytest.approx(2.0)
    assert sequence.mean_current_ua(wave, "vdd_source", (6, 9)) == pytest.approx(6.0)
    assert sequence.mean_current_ua(wave, "vdd_source", (3, 7)) == pytest.approx(4.0, rel=1e-3)
    with pytest.raises(ValueError):
        sequence.mean_current_ua(wave, "vdd_source", (20, 30))


def test_supply_sources_follow_their_supply():
    text = sequence.sources(sequence.RECORDS["vlogic_5us"])
    assert "Vlogic vlogic 0 pwl(0u 0 5u 0 6u {vlogic})" in text
    assert "Iref ref_supply iref pwl(0u 0 1u {1e-06})" in text
    assert "Einp inp_src 0 vdd 0 0.9" in text
    # code 32 and the 1 MHz band's select are high, every other output low, at VLOGIC
    assert "Ecode5 code5_held 0 vlogic 0 1" in text
    assert "Ecode4 code4_held 0 vlogic 0 0" in text
    assert "Eband_sel2 band_sel2_held 0 vlogic 0 1" in text
    assert "Eband_sel3 band_sel3_held 0 vlogic 0 0" in text
    buffers = [line.split()[0] for line in text.splitlines() if line.startswith("Xbuf_")]
    assert buffers == ["Xbuf_%s" % name for name in gb.HARNESS_OUTPUTS]


def test_records_hold_each_case_and_window():
    for name, found in sequence.RECORDS.items():
        for case, valid_us in found["cases"].items():
            assert valid_us + sequence.AFTER_US <= sequence.stop_us(found)
    assert sum((name in sequence.GROUPS["cycle"]) for name in sequence.RECORDS) == 1
    assert sorted(sum(sequence.GROUPS.values(), [])) == sorted(sequence.RECORDS)


def test_group_must_be_named():
    assert sequence.group_from_argv(["sequence.py", "late"]) == "late"
    for argv in (["sequence.py"], ["sequence.py", "early"], ["sequence.py", "cycle", "late"]):
        with pytest.raises(spice.SimulationError):
            sequence.group_from_argv(argv)


def write_record(path, stop_us, rows=200):
    time = np.linspace(0, stop_us * 1e-6, rows)
    columns = []
    for k in range(len(sequence.RECORD)):
        columns += [time, np.full_like(time, 0.5 + k)]
    np.savetxt(path, np.column_stack(columns))


def test_read_record_of_a_known_file(tmp_path):
    write_record(tmp_path / "sequence.txt", 13)
    found = sequence.read_record(tmp_path / "sequence.txt", 13)
    assert found["cm"][0] == pytest.approx(1.0)
    assert found["tail"][0] == pytest.approx(2.5 + 3.5)
    assert found["vdd_source"][0] == pytest.approx(6.5)
    assert found["vlogic_source"][0] == pytest.approx(7.5)


def test_read_record_rejects_a_missing_short_or_garbled_file(tmp_path):
    with pytest.raises(spice.SimulationError, match="no sequence record"):
        sequence.read_record(tmp_path / "missing.txt", 13)
    write_record(tmp_path / "short.txt", 10)
    with pytest.raises(spice.SimulationError, match="ends at"):
        sequence.read_record(tmp_path / "short.txt", 13)
    with pytest.raises(spice.SimulationError, match="garbled"):
        sequence.read_record(CASES / "garbled.txt", 13)
    with pytest.raises(spice.SimulationError, match="garbled"):
        sequence.read_record(CASES / "startup_garbled.txt", 13)


def pwl_values(text, vdd=3.3):
    """Times in us and values of a pwl() text, with vdd put in."""
    words = text[len("pwl("):-1].split()
    times = [float(word[:-1]) for word in words[0::2]]
    values = [eval(word.strip("{}").replace("vdd", repr(vdd))) for word in words[1::2]]
    return np.array(times), np.array(values)


def test_edge_corners_follow_the_edges():
    points = [(0, 0), (1, "vdd"), (9, "vdd"), (10, 0), (30, 0), (31, "vdd"), (39, "vdd"), (39.5, 1.5),
              (49.5, 1.5), (50, "vdd")]
    levels = {"vdd": "vdd"}
    times, values = pwl_values(sequence.pwl(sequence.with_edge_corners(points), levels))
    plain_times, plain_values = pwl_values(sequence.pwl(points, levels))
    assert np.all(np.diff(times) > 0)
    assert np.allclose(values, np.interp(times, plain_times, plain_values))
    # every edge has a corner each 2 ns, and the 0.5 us after it too
    assert np.allclose(np.diff(times[(times > 0) & (times < 1.5)]), 0.002)
    assert np.allclose(np.diff(times[(times > 39) & (times < 40)]), 0.002)
    assert np.count_nonzero((times > 1.5) & (times < 9)) == 0
    assert len(times) == 3250


def test_edge_corners_stop_at_the_next_corner():
    points = [(0, 0), (1, "vdd"), (1.2, "vdd"), (1.4, 0)]
    times, _ = pwl_values(sequence.pwl(sequence.with_edge_corners(points), {"vdd": "vdd"}))
    assert np.all(np.diff(times) > 0)
    assert times[-1] == pytest.approx(1.4 + 0.5 - 0.002)


def stalling_run(stalls, calls):
    """A spice.run that stalls, with the log ngspice leaves, for its first stalls calls."""
    def run(text, folder, name):
        calls.append(text)
        Path(folder).mkdir(parents=True, exist_ok=True)
        if len(calls) <= stalls:
            Path(folder, name + ".log").write_text("doAnalyses: TRAN:  Timestep too small; time = 4.8e-05\n")
            raise spice.SimulationError("%s.sp: ngspice exited 1" % name)
        Path(folder, name + ".log").write_text("done\n")
        return ""
    return run


CORNER = {"corner": "fast", "header": "header.spice", "netlist": "cells.spice", "vdd": 3.6, "vlogic": 1.32}


def test_a_stalled_record_runs_again_with_the_next_settings(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run", stalling_run(2, calls))
    sequence.run_attempts(CORNER, "cycle", sequence.RECORDS["cycle"], tmp_path)
    assert len(calls) == 3
    assert "gmin" not in calls[0].split(".option")[1].split("\n")[0]
    assert "gmin=1e-10" in calls[1]
    assert "0.002u" in calls[2] and "0.002u" not in calls[1]
    assert sorted(path.name for path in tmp_path.glob("sequence_attempt*.log")) == \
        ["sequence_attempt1.log", "sequence_attempt2.log"]


def test_a_record_that_stalls_every_time_fails(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run", stalling_run(len(sequence.ATTEMPTS), calls))
    with pytest.raises(spice.SimulationError):
        sequence.run_attempts(CORNER, "cycle", sequence.RECORDS["cycle"], tmp_path)
    assert len(calls) == len(sequence.ATTEMPTS)


def test_another_failure_is_not_retried(tmp_path, monkeypatch):
    calls = []

    def failing(text, folder, name):
        calls.append(text)
        Path(folder).mkdir(parents=True, exist_ok=True)
        Path(folder, name + ".log").write_text("Error: unknown subckt: gemsaf_analog\n")
        raise spice.SimulationError("%s.sp: ngspice exited 1" % name)

    monkeypatch.setattr(spice, "run", failing)
    with pytest.raises(spice.SimulationError):
        sequence.run_attempts(CORNER, "cycle", sequence.RECORDS["cycle"], tmp_path)
    assert len(calls) == 1


def test_later_settings_carry_their_options(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run", stalling_run(3, calls))
    sequence.run_attempts(CORNER, "cycle", sequence.RECORDS["cycle"], tmp_path)
    assert len(calls) == 4
    assert ".option abstol=1e-10\n" in calls[3] and "0.002u" in calls[3]
    assert ".option abstol" not in calls[2]
