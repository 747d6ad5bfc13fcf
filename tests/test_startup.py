"""Tests of the start-up bench's settling measure"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import gemsaf_bench as gb
import measure
import spice
import startup

TAU = 0.4e-6
VALID = gb.SUPPLY_RAMP_US * 1e-6
CASES = ROOT / "tests/cases"


def exponential(time, final, step, tau=TAU, begin=VALID):
    """final + step exp(-(t - begin)/tau) after begin, final + step before it."""
    return final + step * np.exp(-np.clip(time - begin, 0, None) / tau)


def settled_after(step, final, tau=TAU):
    """Where |step| exp(-t/tau) equals 1% of final."""
    return tau * np.log(abs(step) / (0.01 * final))


@pytest.mark.parametrize("step", [0.5, -0.3])
def test_exponential_settles_at_its_known_time(step):
    time = np.linspace(0, 20e-6, 20001)
    value = exponential(time, 1.0, step)
    settled, final = measure.settling_time(time, value, VALID, 15e-6)
    assert settled == pytest.approx(settled_after(step, 1.0), rel=2e-3)
    assert final == pytest.approx(1.0, rel=1e-6)


def test_tolerance_scales_the_time():
    time = np.linspace(0, 20e-6, 20001)
    value = exponential(time, 1.0, 0.5)
    tight, _ = measure.settling_time(time, value, VALID, 15e-6, tolerance=0.01)
    loose, _ = measure.settling_time(time, value, VALID, 15e-6, tolerance=0.02)
    assert tight - loose == pytest.approx(TAU * np.log(2), rel=5e-3)


def test_value_inside_the_band_from_start_gives_zero():
    time = np.linspace(0, 10e-6, 1001)
    settled, _ = measure.settling_time(time, np.full_like(time, 0.7), VALID, 8e-6)
    assert settled == 0.0


def test_a_ramp_never_settles():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(ValueError, match="not steady"):
        measure.settling_time(time, 0.5 + 1e4 * time, VALID, 8e-6)


def test_a_late_step_is_not_settled():
    time = np.linspace(0, 10e-6, 1001)
    value = np.where(time > 9.99e-6, 1.1, 1.0)
    with pytest.raises(ValueError):
        measure.settling_time(time, value, VALID, 8e-6)


def test_ringing_at_the_end_is_not_steady():
    time = np.linspace(0, 10e-6, 10001)
    value = 1.0 + 0.005 * np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(ValueError, match="not steady"):
        measure.settling_time(time, value, VALID, 8e-6)


def test_settling_rejects_a_short_or_broken_record():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(ValueError):
        measure.settling_time(time, np.ones_like(time), VALID, 12e-6)
    with pytest.raises(ValueError):
        measure.settling_time(time[::-1], np.ones_like(time), VALID, 8e-6)
    broken = np.ones_like(time)
    broken[10] = np.nan
    with pytest.raises(ValueError):
        measure.settling_time(time, broken, VALID, 8e-6)


def record(band, tail_tau, cm_tau, kick=1e-15):
    """A start-up record: tail current and common mode as exponentials from VALID."""
    time = np.linspace(0, startup.STOP_US[band] * 1e-6, 30001)
    tail = exponential(time, 1.2e-6, -1.2e-6, tail_tau)
    cm = exponential(time, 0.72, 0.2, cm_tau)
    return {"time": time, "cm": cm, "tail": tail, "kick": np.full_like(time, kick),
            "pullup": np.full_like(time, 62e-9)}


@pytest.mark.parametrize("tail_tau, cm_tau", [(0.3e-6, 0.6e-6), (0.6e-6, 0.3e-6)])
def test_startup_takes_the_later_of_tail_and_common_mode(tail_tau, cm_tau):
    figures = startup.startup_figures(record(2, tail_tau, cm_tau), 2)
    slower = max(settled_after(-1.2e-6, 1.2e-6, tail_tau), settled_after(0.2, 0.72, cm_tau))
    assert figures["startup_us"] == pytest.approx(slower * 1e6, rel=2e-3)
    assert figures["tail_ua"] == pytest.approx(1.2, rel=1e-4)
    assert figures["cm_v"] == pytest.approx(0.72, rel=1e-4)


def test_hold_needed_takes_off_the_band_start_window():
    assert gb.start_window_us(2) == pytest.approx(1.25)
    assert gb.start_window_us(3) == pytest.approx(1.25)
    assert gb.start_window_us(1) == pytest.approx(4.75)
    assert gb.start_window_us(0) == pytest.approx(32.75)
    figures = startup.startup_figures(record(2, 0.3e-6, 0.6e-6), 2)
    assert figures["hold_needed_us"] == pytest.approx(figures["startup_us"] - 1.25)


def test_a_record_that_does_not_settle_gives_no_figure():
    slow = record(2, 0.3e-6, 3e-6)
    with pytest.raises(ValueError):
        startup.startup_figures(slow, 2)


def test_kick_current_is_read_at_the_end():
    figures = startup.startup_figures(record(2, 0.3e-6, 0.3e-6, kick=2e-9), 2)
    assert figures["kick_na"] == pytest.approx(2.0)
    assert figures["pullup_na"] == pytest.approx(62.0)


def write_record(path, band, rows=200):
    time = np.linspace(0, startup.STOP_US[band] * 1e-6, rows)
    columns = []
    for k in range(len(startup.RECORD)):
        columns += [time, np.full_like(time, 0.5 + k)]
    np.savetxt(path, np.column_stack(columns))


def test_read_record_of_a_known_file(tmp_path):
    write_record(tmp_path / "startup.txt", 2)
    found = startup.read_record(tmp_path / "startup.txt", startup.STOP_US[2])
    assert found["cm"][0] == pytest.approx(1.0)
    assert found["tail"][0] == pytest.approx(2.5 + 3.5)
    assert found["kick"][0] == pytest.approx(4.5)


def test_read_record_rejects_missing_garbled_and_short_files(tmp_path):
    with pytest.raises(spice.SimulationError, match="no start-up record"):
        startup.read_record(tmp_path / "missing.txt", 10)
    with pytest.raises(spice.SimulationError, match="garbled"):
        startup.read_record(CASES / "startup_garbled.txt", 10)
    write_record(tmp_path / "short.txt", 2)
    with pytest.raises(spice.SimulationError, match="ends at"):
        startup.read_record(tmp_path / "short.txt", 20)
    text = (CASES / "startup_garbled.txt").read_text().splitlines()
    cut = "\n".join(" ".join(line.split()[:10]) for line in text if "O" not in line)
    (tmp_path / "cut.txt").write_text(cut + "\n")
    with pytest.raises(spice.SimulationError, match="garbled"):
        startup.read_record(tmp_path / "cut.txt", 1)
