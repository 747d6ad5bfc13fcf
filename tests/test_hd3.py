"""Tests of the hd3 bench's steadiness check"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import hd3
import measure

TONE_HZ = 1e6
PERIODS = hd3.MEASURE_PERIODS


def tone(envelope_end, third=0.0, periods=PERIODS + 3):
    """A 146 mV tone whose amplitude moves linearly from 146 mV to envelope_end over the last PERIODS periods."""
    time = np.linspace(0, periods / TONE_HZ, periods * 2000 + 1)
    measured_from = time[-1] - PERIODS / TONE_HZ
    share = np.clip((time - measured_from) / (PERIODS / TONE_HZ), 0, 1)
    amplitude = 0.146 + (envelope_end - 0.146) * share
    phase = 2 * np.pi * TONE_HZ * time
    return time, amplitude * np.sin(phase) + third * np.sin(3 * phase)


def test_steady_tone_passes_with_its_amplitude():
    time, value = tone(0.146, third=0.146e-3)
    first, last = hd3.check_steady(time, value, TONE_HZ)
    assert first == pytest.approx(0.146, rel=1e-4)
    assert last == pytest.approx(0.146, rel=1e-4)
    assert measure.hd3_dbc(time, value, TONE_HZ, PERIODS) == pytest.approx(-60.0, abs=0.05)


@pytest.mark.parametrize("end", [0.146 * 1.02, 0.146 / 1.02])
def test_a_growing_or_shrinking_tone_fails(end):
    time, value = tone(end)
    with pytest.raises(ValueError, match="not steady"):
        hd3.check_steady(time, value, TONE_HZ)


def test_first_and_last_period_are_not_swapped():
    time, value = tone(0.146 * 1.08)
    first, last = measure.tone_steadiness(time, value, TONE_HZ, PERIODS)
    assert first == pytest.approx(0.146 * (1 + 0.08 / 8), rel=2e-3)
    assert last == pytest.approx(0.146 * (1 + 0.08 * 7 / 8), rel=2e-3)


def test_change_within_the_tolerance_passes():
    time, value = tone(0.146 * 1.004)
    first, last = hd3.check_steady(time, value, TONE_HZ)
    assert last > first


def test_the_start_up_artefact_fails():
    """The first period's 136.8 mV against 146.0 mV after it, as the bench gave before its tone start moved."""
    time = np.linspace(0, 7 / TONE_HZ, 14001)
    measured_from = time[-1] - PERIODS / TONE_HZ
    amplitude = np.where(time < measured_from + 1 / TONE_HZ, 0.1368, 0.146)
    value = amplitude * np.sin(2 * np.pi * TONE_HZ * time)
    with pytest.raises(ValueError, match="not steady"):
        hd3.check_steady(time, value, TONE_HZ)


def test_no_tone_or_a_short_record_fails():
    time = np.linspace(0, 7 / TONE_HZ, 14001)
    with pytest.raises(ValueError):
        hd3.check_steady(time, np.zeros_like(time), TONE_HZ)
    with pytest.raises(ValueError):
        hd3.check_steady(time[:3000], np.sin(2 * np.pi * TONE_HZ * time[:3000]), TONE_HZ)
