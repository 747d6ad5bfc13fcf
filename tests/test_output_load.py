"""Tests of the output load bench's sampled error.

A track/hold record made here from a sine, with a known error added to each held value, must give
back that error: a factor of two, a lost sign or a read at the wrong edge would show. Garbled
records must fail.
"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import output_load  # noqa: E402

TONE_HZ = 200e3
AMPLITUDE = 0.15


def reference(time):
    return AMPLITUDE * np.sin(2 * np.pi * TONE_HZ * time)


def track_and_hold(errors, first=1e-6, points=20000):
    """A sampler's record: the reference while tracking, each sample plus its error while holding."""
    period, track, instant = output_load.clock_timing()
    instants = output_load.sampling_instants(first, period, len(errors))
    time = np.linspace(0, first + period * (len(errors) + 1), points)
    held = reference(time)
    for at, error in zip(instants, errors):
        hold = (time >= at) & (time < at + period - instant)
        held[hold] = reference(at) + error
    return time, held, instants, period - instant - 2e-9


def test_clock_timing_in_the_1mhz_band():
    period, track, instant = output_load.clock_timing()
    assert period == pytest.approx(400e-9)
    assert track == pytest.approx(199e-9)
    assert instant == pytest.approx(200.5e-9)


def test_known_errors_come_back_with_their_signs():
    errors = np.array([1e-3, -2e-3, 0.5e-3, 0.0, 3e-3])
    time, held, instants, read_after = track_and_hold(errors)
    found = output_load.sampled_errors(time, held, time, reference(time), instants, read_after)
    assert found == pytest.approx(errors, abs=1e-6)


def test_the_track_edge_taken_for_the_hold_edge_shows():
    errors = np.zeros(5)
    time, held, instants, read_after = track_and_hold(errors)
    # the rising edge starts the track, 200 ns before the sample; the tone moves up to 37 mV in that time
    _, track, _ = output_load.clock_timing()
    moved = output_load.sampled_errors(time, held, time, reference(time), instants - track - 1e-9, read_after)
    assert np.max(np.abs(moved)) > 0.02


def test_errors_against_a_reference_of_half_the_size():
    errors = np.zeros(5)
    time, held, instants, read_after = track_and_hold(errors)
    found = output_load.sampled_errors(time, held, time, 0.5 * reference(time), instants, read_after)
    assert found == pytest.approx(0.5 * reference(instants), abs=1e-6)


@pytest.mark.parametrize("change", ["short", "nan", "backwards", "unequal"])
def test_garbled_records_fail(change):
    time, held, instants, read_after = track_and_hold(np.zeros(3))
    if change == "short":
        time, held = time[:3], held[:3]
    elif change == "nan":
        held[10] = np.nan
    elif change == "backwards":
        time[[10, 11]] = time[[11, 10]]
    else:
        held = held[:-1]
    with pytest.raises(ValueError):
        output_load.sampled_errors(time, held, time, reference(time), instants, read_after)


def test_reads_past_the_record_fail():
    time, held, instants, read_after = track_and_hold(np.zeros(3))
    with pytest.raises(ValueError):
        output_load.sampled_errors(time, held, time, reference(time), instants + 10e-6, read_after)
    with pytest.raises(ValueError):
        output_load.sampled_errors(time, held, time, reference(time), instants, -1e-9)
    with pytest.raises(ValueError):
        output_load.sampled_errors(time, held, time, reference(time), [], read_after)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(output_load.spice.SimulationError):
        output_load.read_columns(tmp_path / "tone.txt", 2)


def test_a_record_with_unequal_time_axes_fails(tmp_path):
    time = np.linspace(0, 1e-6, 200)
    data = np.column_stack([time, time, time * 1.01, time])
    np.savetxt(tmp_path / "tone.txt", data)
    with pytest.raises(output_load.spice.SimulationError):
        output_load.read_columns(tmp_path / "tone.txt", 2)
    np.savetxt(tmp_path / "tone.txt", np.column_stack([time, time, time, 2 * time]))
    columns = output_load.read_columns(tmp_path / "tone.txt", 2)
    assert columns[2] == pytest.approx(2 * time)
