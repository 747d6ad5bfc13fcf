"""Tests of the impulse and overload bench measurements"""
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import impulse
import overload
import spice

CASES = ROOT / "tests/cases"
FC = 1e6
TAU = 8e-6
FINAL_V = 1.3746
STEP_V = 0.3


def write_impulse(folder, band, tau, stop_early=0.0, latch_v=0.0):
    """A decaying cosine that starts at the band's kick, split about the common mode into outp and
    outn, as the impulse deck writes them. A pair that latches also runs latch_v apart, outp high
    for a positive latch_v."""
    kick_at, _, _, stop, period = impulse.timing(band)
    time = np.linspace(0, stop - stop_early, 64001)
    since = time - kick_at
    diff = np.where(since >= 0, 1e-3 * np.exp(-since / tau) * np.cos(2 * np.pi * since / period), 0.0)
    diff += np.where(since >= 0, latch_v * (1 - np.exp(-since / period)), 0.0)
    outp, outn = FINAL_V + diff / 2, FINAL_V - diff / 2
    np.savetxt(Path(folder, "impulse.txt"), np.column_stack([time, diff, time, outp, time, outn]))


def write_overload(folder, tau_p, tau_n, latch_v=0.0):
    """Both outputs at their level before the overload, 0.3 V off during it and settling
    exponentially after release, as the overload deck writes them. A pair that latches settles
    latch_v apart instead, outp high for a positive latch_v."""
    start, release, stop, _ = overload.timing()
    time = np.linspace(0, stop, 40001)
    since = np.clip(time - release, 0, None)
    away = np.where(time >= start, 1.0, 0.0)
    shift = latch_v / 2 * np.where(time >= release, 1 - np.exp(-since / 1e-6), 0.0)
    outp = FINAL_V + away * np.where(time >= release, STEP_V * np.exp(-since / tau_p), STEP_V) + shift
    outn = FINAL_V - away * np.where(time >= release, STEP_V * np.exp(-since / tau_n), STEP_V) - shift
    np.savetxt(Path(folder, "overload.txt"), np.column_stack([time, outp, time, outn]))


# Impulse record

@pytest.mark.parametrize("band", [0, 2, 3])
def test_ring_of_known_decay(tmp_path, band):
    # The cosine peaks at the kick and at 20 periods later, so the ratio is the envelope's.
    period = impulse.timing(band)[4]
    tau = TAU * period * FC
    write_impulse(tmp_path, band, tau)
    assert impulse.ring(tmp_path, band) == pytest.approx(math.exp(-20 * period / tau), rel=2e-2)


def test_ring_tells_slow_decay_from_fast(tmp_path):
    write_impulse(tmp_path, 2, TAU)
    slow = impulse.ring(tmp_path, 2)
    write_impulse(tmp_path, 2, TAU / 2)
    fast = impulse.ring(tmp_path, 2)
    assert slow == pytest.approx(math.exp(-2.5), rel=2e-2)
    assert fast == pytest.approx(math.exp(-5.0), rel=2e-2)


@pytest.mark.parametrize("latch_v", [0.8, -0.8])
def test_ring_refuses_latched_pair(tmp_path, latch_v):
    # Taken about the record's own end, a pair that runs 0.8 V apart and stays there rings not at all.
    write_impulse(tmp_path, 2, TAU, latch_v=latch_v)
    with pytest.raises(spice.SimulationError, match="latched"):
        impulse.ring(tmp_path, 2)


def test_ring_judges_the_level_shift_against_its_share(tmp_path):
    # The kick's peak is 1 mV apart, so 5 uV apart is 0.5% of it and 20 uV 2%, about the 1% share.
    write_impulse(tmp_path, 2, TAU, latch_v=5e-6)
    assert impulse.ring(tmp_path, 2) > 0
    write_impulse(tmp_path, 2, TAU, latch_v=20e-6)
    with pytest.raises(spice.SimulationError, match="latched"):
        impulse.ring(tmp_path, 2)


def test_ring_refuses_missing_record(tmp_path):
    with pytest.raises(spice.SimulationError, match="no impulse record"):
        impulse.ring(tmp_path, 2)


def test_ring_refuses_garbled_record(tmp_path):
    shutil.copy(CASES / "impulse_garbled.txt", tmp_path / "impulse.txt")
    with pytest.raises(spice.SimulationError, match="garbled"):
        impulse.ring(tmp_path, 2)


def test_ring_refuses_short_record(tmp_path):
    write_impulse(tmp_path, 2, TAU, stop_early=3e-6)
    with pytest.raises(spice.SimulationError, match="ends at"):
        impulse.ring(tmp_path, 2)


# Recovery time

def test_recovery_of_known_exponential():
    # 0.3 V decaying with 1 us reaches 1% of 1.3746 V after ln(0.3 / 0.013746) us.
    time = np.linspace(0, 30e-6, 30001)
    value = FINAL_V + STEP_V * np.exp(-np.clip(time - 2e-6, 0, None) / 1e-6)
    expected = 1e-6 * math.log(STEP_V / (0.01 * FINAL_V))
    assert overload.recovery_time(time, value, 2e-6, 25e-6) == pytest.approx(expected, rel=1e-3)


def test_recovery_takes_the_last_exit():
    time = np.linspace(0, 30e-6, 30001)
    value = np.full_like(time, FINAL_V)
    value[(time > 3e-6) & (time < 4e-6)] += 0.1
    value[(time > 9e-6) & (time < 9.5e-6)] -= 0.1
    assert overload.recovery_time(time, value, 2e-6, 25e-6) == pytest.approx(7.5e-6, abs=2e-9)


def test_recovery_is_zero_inside_the_band():
    time = np.linspace(0, 30e-6, 3001)
    value = FINAL_V + np.where(time < 20e-6, 0.005 * np.sin(2 * np.pi * time * 1e6), 0.0)
    assert overload.recovery_time(time, value, 2e-6, 25e-6) == 0.0


def test_recovery_refuses_unsettled_record():
    time = np.linspace(0, 30e-6, 3001)
    value = FINAL_V + STEP_V * np.exp(-time / 20e-6)
    with pytest.raises(ValueError, match="still moves"):
        overload.recovery_time(time, value, 2e-6, 25e-6)


@pytest.mark.parametrize("time, value, message", [
    ([0, 1e-6, 1e-6, 3e-6, 4e-6], [1, 1, 1, 1, 1], "does not increase"),
    ([0, 1e-6, 2e-6, 3e-6, 4e-6], [1, 1, np.nan, 1, 1], "non-finite"),
    ([0, 1e-6, 2e-6], [1, 1, 1], "at least 4"),
    ([0, 1e-6, 2e-6, 3e-6, 4e-6], [1, 1, 1, 1], "equal length"),
])
def test_recovery_refuses_bad_input(time, value, message):
    with pytest.raises(ValueError, match=message):
        overload.recovery_time(time, value, 1e-6, 3e-6)


# Overload record

def test_recovery_periods_takes_the_slower_output(tmp_path):
    # With the 1 MHz band's 1 us period, a 2 us time constant takes 2 ln(0.3 / 0.013746) periods.
    expected = 2 * math.log(STEP_V / (0.01 * FINAL_V))
    write_overload(tmp_path, 1e-6, 2e-6)
    assert overload.recovery_periods(tmp_path) == pytest.approx(expected, rel=2e-3)
    write_overload(tmp_path, 2e-6, 1e-6)
    assert overload.recovery_periods(tmp_path) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("latch_v", [0.7, -0.7])
def test_recovery_periods_refuses_latched_pair(tmp_path, latch_v):
    # Taken against the record's own end, a pair that settles 0.7 V apart recovers in under a period.
    write_overload(tmp_path, 1e-6, 1e-6, latch_v=latch_v)
    with pytest.raises(spice.SimulationError, match="latched"):
        overload.recovery_periods(tmp_path)


def test_recovery_periods_judges_the_level_shift_against_its_share(tmp_path):
    # Each output's peak is 0.3 V off, so 3 mV apart is 0.5% of it and 12 mV 2%, about the 1% share.
    write_overload(tmp_path, 1e-6, 1e-6, latch_v=3e-3)
    assert overload.recovery_periods(tmp_path) > 0
    write_overload(tmp_path, 1e-6, 1e-6, latch_v=12e-3)
    with pytest.raises(spice.SimulationError, match="latched"):
        overload.recovery_periods(tmp_path)


def test_recovery_periods_refuses_missing_record(tmp_path):
    with pytest.raises(spice.SimulationError, match="no overload record"):
        overload.recovery_periods(tmp_path)


def test_recovery_periods_refuses_garbled_record(tmp_path):
    shutil.copy(CASES / "overload_garbled.txt", tmp_path / "overload.txt")
    with pytest.raises(spice.SimulationError, match="garbled"):
        overload.recovery_periods(tmp_path)


def test_recovery_periods_refuses_mixed_time_columns(tmp_path):
    write_overload(tmp_path, 1e-6, 1e-6)
    data = np.loadtxt(tmp_path / "overload.txt")
    data[500, 2] += 1e-9
    np.savetxt(tmp_path / "overload.txt", data)
    with pytest.raises(spice.SimulationError, match="garbled"):
        overload.recovery_periods(tmp_path)
