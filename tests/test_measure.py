"""Tests of the measurement library and the f3db command.

Each figure is checked against a signal with a known answer, tight enough to
catch a factor of two, a swapped edge or a lost sign.
"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402

BUTTERWORTH_FILES = ["butterworth_1mhz_mag.txt", "butterworth_1mhz_complex.txt", "butterworth_1mhz.csv"]


def butterworth(freq, fc=1e6):
    """Ideal third-order Butterworth magnitude."""
    return 1.0 / np.sqrt(1.0 + (np.asarray(freq) / fc) ** 6)


def second_order(freq, fc, q):
    """Lowpass magnitude of a second-order section."""
    x = np.asarray(freq) / fc
    return 1.0 / np.sqrt((1 - x ** 2) ** 2 + (x / q) ** 2)


# Reading sweeps

@pytest.mark.parametrize("name", BUTTERWORTH_FILES)
def test_load_ac_reads_each_format(name):
    freq, mag = measure.load_ac(CASES / name)
    assert freq.size == 331
    assert freq[0] == pytest.approx(1e4)
    assert freq[-1] == pytest.approx(2e7)
    assert np.allclose(mag, butterworth(freq), rtol=1e-6)


@pytest.mark.parametrize("name, says", [
    ("absent.txt", "no such file"),
    ("empty.txt", "no data"),
    ("garbled.txt", "121: garbled"),
    ("unsorted.txt", "does not increase"),
])
def test_load_ac_rejects_bad_files(name, says):
    with pytest.raises(ValueError, match=says):
        measure.load_ac(CASES / name)


def test_load_ac_rejects_no_path():
    with pytest.raises(ValueError):
        measure.load_ac(None)


# AC figures

@pytest.mark.parametrize("name", BUTTERWORTH_FILES)
def test_f3db_of_butterworth(name):
    freq, mag = measure.load_ac(CASES / name)
    assert measure.f3db(freq, mag) == pytest.approx(1e6, rel=1e-3)


def test_f3db_of_first_order_is_its_pole():
    freq = np.geomspace(1e3, 1e8, 301)
    mag = 0.5 / np.sqrt(1 + (freq / 2.2e6) ** 2)
    assert measure.f3db(freq, mag) == pytest.approx(2.2e6, rel=1e-3)


def test_f3db_takes_the_first_point_as_reference():
    # A 6 dB gain step at low frequency must not move the reference.
    freq = np.geomspace(1e4, 1e8, 401)
    assert measure.f3db(freq, 0.25 * butterworth(freq)) == pytest.approx(1e6, rel=1e-3)


def test_f3db_needs_a_crossing():
    freq, mag = measure.load_ac(CASES / "lowpass_no_crossing.txt")
    with pytest.raises(ValueError, match="never falls"):
        measure.f3db(freq, mag)


def test_peaking_of_butterworth_is_zero():
    freq, mag = measure.load_ac(CASES / "butterworth_1mhz_mag.txt")
    assert measure.peaking_db(freq, mag) == 0.0


def test_peaking_of_second_order():
    q = 2.0
    freq = np.geomspace(1e4, 1e8, 4001)
    expected = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))
    assert measure.peaking_db(freq, second_order(freq, 1e6, q)) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("mag", [[1.0, 1.2, 1.0, 1.1, 0.5], [1.0, 1.1, 1.0, 1.2, 0.5]])
def test_peaking_takes_the_higher_peak_in_either_order(mag):
    freq = [1e3, 1e4, 1e5, 1e6, 1e7]
    assert measure.peaking_db(freq, mag) == pytest.approx(20 * math.log10(1.2))


def test_atten_of_butterworth():
    freq, mag = measure.load_ac(CASES / "butterworth_1mhz_mag.txt")
    assert measure.atten_db(freq, mag) == pytest.approx(10 * math.log10(1 + 5 ** 6), abs=0.02)
    assert measure.atten_db(freq, mag, at=1e6) == pytest.approx(10 * math.log10(2), abs=0.01)


def test_atten_outside_sweep_fails():
    freq, mag = measure.load_ac(CASES / "lowpass_no_crossing.txt")
    with pytest.raises(ValueError, match="outside the sweep"):
        measure.atten_db(freq, mag)


# Harmonic distortion

def tone_record(a3_dbc, periods_in_record, f0=200e3, seed=7):
    """A tone with a known third harmonic on a jittered time axis, as a simulator steps."""
    rng = np.random.default_rng(seed)
    span = periods_in_record / f0
    steps = (0.5 + rng.random(int(periods_in_record * 400))) / (400 * f0)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t <= span]
    a1, a3 = 0.15, 0.15 * 10 ** (a3_dbc / 20)
    v = 1.6 + a1 * np.sin(2 * np.pi * f0 * t + 0.3) + a3 * np.sin(2 * np.pi * 3 * f0 * t + 1.1)
    return t, v


@pytest.mark.parametrize("level", [-50.0, -30.0, -70.0])
def test_hd3_of_known_tone(level):
    t, v = tone_record(level, 7.3)
    assert measure.hd3_dbc(t, v, 200e3, 5) == pytest.approx(level, abs=0.1)


def test_hd3_ignores_second_harmonic():
    t, v = tone_record(-50.0, 6.5)
    v = v + 0.05 * np.sin(2 * np.pi * 400e3 * t)
    assert measure.hd3_dbc(t, v, 200e3, 4) == pytest.approx(-50.0, abs=0.1)


def test_hd3_needs_enough_periods():
    t, v = tone_record(-50.0, 3.5)
    with pytest.raises(ValueError, match="shorter than"):
        measure.hd3_dbc(t, v, 200e3, 5)


def test_hd3_needs_a_tone():
    t = np.linspace(0, 5e-6, 2001)
    with pytest.raises(ValueError, match="no tone"):
        measure.hd3_dbc(t, np.zeros_like(t), 1e6, 4)


# Noise

def test_noise_of_flat_density():
    freq = np.geomspace(1e3, 1e7, 41)
    density = np.full_like(freq, 20e-9)
    expected = 20e-9 * math.sqrt(1e6 - 1e4)
    assert measure.noise_rms(freq, density, 1e4, 1e6) == pytest.approx(expected, rel=1e-4)


def test_noise_of_flicker_density():
    # A density of sqrt(K/f) integrates to sqrt(K ln(f2/f1)).
    k = 1e-12
    freq = np.geomspace(1e3, 1e7, 17)
    expected = math.sqrt(k * math.log(100))
    assert measure.noise_rms(freq, np.sqrt(k / freq), 1e4, 1e6) == pytest.approx(expected, rel=1e-3)


def test_noise_band_within_sweep():
    freq = np.geomspace(1e3, 1e7, 41)
    with pytest.raises(ValueError, match="outside the sweep"):
        measure.noise_rms(freq, np.full_like(freq, 1e-8), 100.0, 1e6)
    with pytest.raises(ValueError, match="below"):
        measure.noise_rms(freq, np.full_like(freq, 1e-8), 1e6, 1e4)


# Ringing

def decaying_cosine(fc, tau, end, offset=0.0):
    t = np.linspace(0, end, 200001)
    return t, offset + np.exp(-t / tau) * np.cos(2 * np.pi * fc * t)


def test_ring_ratio_of_known_envelope():
    # The cosine peaks exactly at t0 and at t0 + 20/fc, so the ratio is the envelope's.
    fc, tau = 1e6, 8e-6
    t, v = decaying_cosine(fc, tau, 40 / fc)
    assert measure.ring_ratio(t, v, 0.0, fc, v_final=0.0) == pytest.approx(math.exp(-20 / (fc * tau)), rel=1e-4)


def test_ring_ratio_finds_final_value():
    fc, tau = 1e6, 8e-6
    t, v = decaying_cosine(fc, tau, 400 / fc, offset=0.5)
    assert measure.ring_ratio(t, v, 0.0, fc) == pytest.approx(math.exp(-20 / (fc * tau)), rel=1e-3)


@pytest.mark.parametrize("bumps", [(0.2, 0.1), (0.1, 0.2)])
def test_ring_ratio_takes_the_larger_late_bump_in_either_order(bumps):
    fc = 1e6
    t = np.linspace(0, 40e-6, 40001)
    v = np.zeros_like(t)
    v[t < 1e-6] = 1.0
    v[(t > 22e-6) & (t < 23e-6)] = bumps[0]
    v[(t > 27e-6) & (t < 28e-6)] = -bumps[1]
    assert measure.ring_ratio(t, v, 0.0, fc, v_final=0.0) == pytest.approx(0.2)


def test_ring_ratio_needs_the_late_window():
    fc = 1e6
    t, v = decaying_cosine(fc, 8e-6, 25 / fc)
    with pytest.raises(ValueError, match="does not cover"):
        measure.ring_ratio(t, v, 0.0, fc)


# Cutoff error and worst values

def test_cutoff_error_sign():
    assert measure.cutoff_error_pct(1.05e6, 1e6) == pytest.approx(5.0)
    assert measure.cutoff_error_pct(0.96e6, 1e6) == pytest.approx(-4.0)
    with pytest.raises(ValueError):
        measure.cutoff_error_pct(1e6, 0)


@pytest.mark.parametrize("values, sense, expected", [
    ([1.0, 3.0], "max", 3.0), ([3.0, 1.0], "max", 3.0),
    ([1.0, 3.0], "min", 1.0), ([3.0, 1.0], "min", 1.0),
    ([-4.0, 3.0], "abs", -4.0), ([3.0, -4.0], "abs", -4.0),
    ([4.0, -3.0], "abs", 4.0), ([-3.0, 4.0], "abs", 4.0),
])
def test_worst_in_either_order(values, sense, expected):
    assert measure.worst(values, sense) == expected


def test_worst_rejects_unknown_sense():
    with pytest.raises(ValueError):
        measure.worst([1.0], "mean")


# Bad arrays for every function

GOOD_FREQ = np.geomspace(1e4, 2e7, 50)
GOOD_MAG = butterworth(GOOD_FREQ)
BAD_SWEEPS = {
    "missing": (None, GOOD_MAG),
    "empty": ([], []),
    "nan": (GOOD_FREQ, np.where(np.arange(50) == 10, np.nan, GOOD_MAG)),
    "inf": (np.where(np.arange(50) == 10, np.inf, GOOD_FREQ), GOOD_MAG),
    "falling": (GOOD_FREQ[::-1], GOOD_MAG),
    "repeated": (np.repeat(GOOD_FREQ[:25], 2), GOOD_MAG),
    "short": (GOOD_FREQ[:1], GOOD_MAG[:1]),
    "unequal": (GOOD_FREQ, GOOD_MAG[:-1]),
    "negative_mag": (GOOD_FREQ, -GOOD_MAG),
}


@pytest.mark.parametrize("function", [measure.f3db, measure.peaking_db, measure.atten_db])
@pytest.mark.parametrize("case", sorted(BAD_SWEEPS))
def test_ac_figures_reject_bad_sweeps(function, case):
    freq, mag = BAD_SWEEPS[case]
    with pytest.raises(ValueError):
        function(freq, mag)


@pytest.mark.parametrize("case", sorted(set(BAD_SWEEPS) - {"negative_mag"}))
def test_noise_rejects_bad_sweeps(case):
    freq, density = BAD_SWEEPS[case]
    with pytest.raises(ValueError):
        measure.noise_rms(freq, density, 2e4, 1e6)


GOOD_T = np.linspace(0, 40e-6, 4001)
GOOD_V = np.cos(2 * np.pi * 1e6 * GOOD_T)
BAD_RECORDS = {
    "missing": (GOOD_T, None),
    "empty": ([], []),
    "nan": (GOOD_T, np.where(np.arange(4001) == 100, np.nan, GOOD_V)),
    "falling": (GOOD_T[::-1], GOOD_V),
    "repeated": (np.where(np.arange(4001) == 100, GOOD_T[99], GOOD_T), GOOD_V),
    "short": (GOOD_T[:3], GOOD_V[:3]),
}


@pytest.mark.parametrize("case", sorted(BAD_RECORDS))
def test_transient_figures_reject_bad_records(case):
    t, v = BAD_RECORDS[case]
    with pytest.raises(ValueError):
        measure.hd3_dbc(t, v, 1e6, 10)
    with pytest.raises(ValueError):
        measure.ring_ratio(t, v, 0.0, 1e6)


# Command line

def run_f3db(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "f3db.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def test_f3db_command_prints_cutoff():
    done = run_f3db(CASES / "butterworth_1mhz_complex.txt")
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "f3db_hz"
    assert float(value) == pytest.approx(1e6, rel=1e-3)


@pytest.mark.parametrize("name, says", [
    ("absent.txt", "no such file"),
    ("empty.txt", "no data"),
    ("garbled.txt", "garbled line"),
    ("lowpass_no_crossing.txt", "never falls"),
])
def test_f3db_command_fails_clearly(name, says):
    done = run_f3db(CASES / name)
    assert done.returncode != 0
    assert says in done.stderr
    assert "f3db_hz" not in done.stdout


def test_harmonics_of_a_known_record():
    t = np.linspace(0, 8 / 200e3, 8001)
    v = np.sin(2 * np.pi * 200e3 * t) + 0.01 * np.sin(2 * np.pi * 400e3 * t) + 0.001 * np.sin(2 * np.pi * 600e3 * t)
    found = measure.harmonics_dbc(t, v, 200e3, 6, (2, 3, 5))
    assert found[2] == pytest.approx(-40.0, abs=0.05)
    assert found[3] == pytest.approx(-60.0, abs=0.05)
    assert found[5] < -200


def test_harmonics_refuse_a_first_order_or_no_tone():
    t = np.linspace(0, 8 / 200e3, 8001)
    with pytest.raises(ValueError):
        measure.harmonics_dbc(t, np.sin(2 * np.pi * 200e3 * t), 200e3, 6, (1, 3))
    with pytest.raises(ValueError):
        measure.harmonics_dbc(t, np.zeros_like(t), 200e3, 6)



@pytest.mark.parametrize("final", [0.8, -0.8, 0.0])
def test_level_shift_of_a_known_record(final):
    time = np.linspace(0, 10, 1001)
    value = np.where(time < 2, 0.5, 0.5 + final)
    value[(time >= 2) & (time < 3)] = 1.5
    assert measure.level_shift(time, value, 2, 8) == pytest.approx(final, abs=1e-9)


def test_level_shift_without_a_level_before_or_a_deviation_fails():
    time = np.linspace(0, 10, 101)
    with pytest.raises(ValueError):
        measure.level_shift(time, np.ones_like(time), 0, 8)
    with pytest.raises(ValueError):
        measure.level_shift(time, np.ones_like(time), 2, 8)
