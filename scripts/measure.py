"""Gemsaf measurements.

Figures taken from simulation results: cutoff, peaking and attenuation from
an AC sweep, HD3 from a transient, integrated noise, late ringing, the
cutoff error and the cutoff's drift over temperature. Every function checks
its input and raises ValueError on a missing, empty, non-finite,
non-monotonic or too short record; none returns a zero in place of a figure
it could not take.
"""

import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

HALF_POWER_DB = -10.0 * math.log10(2.0)


# Input checks

def _vector(name, values, least=2):
    """A finite one-dimensional float array of at least `least` points."""
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if array.size < least:
        raise ValueError(f"{name} has {array.size} points, fewer than the {least} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value at index {int(np.argmin(np.isfinite(array)))}")
    return array


def _rising(name, values, least=2):
    """A vector that increases strictly, such as a frequency or time axis."""
    array = _vector(name, values, least)
    steps = np.diff(array)
    if np.any(steps <= 0):
        raise ValueError(f"{name} does not increase at index {int(np.argmax(steps <= 0)) + 1}")
    return array


def _pair(x_name, x, y_name, y, least=2):
    x = _rising(x_name, x, least)
    y = _vector(y_name, y, least)
    if x.size != y.size:
        raise ValueError(f"{x_name} has {x.size} points but {y_name} has {y.size}")
    return x, y


def _number(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, not {number:g}")
    return number


def _sweep(freq, mag):
    """An AC sweep with positive frequencies and magnitudes."""
    freq, mag = _pair("freq", freq, "mag", mag)
    if freq[0] <= 0:
        raise ValueError(f"freq must be positive, and starts at {freq[0]:g}")
    if np.any(mag <= 0):
        raise ValueError(f"mag must be positive, and is {mag[np.argmax(mag <= 0)]:g} at {freq[np.argmax(mag <= 0)]:g} Hz")
    return freq, mag


# Reading results

def load_ac(path):
    """Read an AC sweep from an ngspice wrdata file or a CSV.

    Columns are freq and magnitude, or freq, real and imaginary part.
    Blank lines, lines starting with # or *, and one header line of words are
    skipped. Returns (freq, mag) as arrays.
    """
    if path is None:
        raise ValueError("no file given")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows, header_seen, width = [], False, None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text or text[0] in "#*":
            continue
        fields = [field for field in text.replace(",", " ").replace(";", " ").split()]
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if not rows and not header_seen and all(field[0].isalpha() for field in fields):
                header_seen = True
                continue
            raise ValueError(f"{path}:{number}: garbled line: {text[:60]!r}") from None
        if len(values) not in (2, 3):
            raise ValueError(f"{path}:{number}: {len(values)} columns; expected freq and magnitude, or freq, real and imaginary")
        if width is not None and len(values) != width:
            raise ValueError(f"{path}:{number}: {len(values)} columns where earlier lines have {width}")
        width = len(values)
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    freq = data[:, 0]
    mag = data[:, 1] if width == 2 else np.hypot(data[:, 1], data[:, 2])
    try:
        return _sweep(freq, mag)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


# AC figures

def _gain_db(mag):
    return 20.0 * np.log10(mag / mag[0])


def _db_at(freq, gain_db, at):
    """Gain interpolated linearly in dB against log frequency."""
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep, {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(math.log10(at), np.log10(freq), gain_db))


def f3db(freq, mag):
    """The first frequency where the gain falls 3.0103 dB below the first point's."""
    freq, mag = _sweep(freq, mag)
    gain = _gain_db(mag)
    below = np.nonzero(gain <= HALF_POWER_DB)[0]
    if below.size == 0:
        raise ValueError(f"the gain never falls 3 dB below its low-frequency value up to {freq[-1]:g} Hz (least {gain.min():.2f} dB)")
    i = int(below[0])
    x0, x1 = math.log10(freq[i - 1]), math.log10(freq[i])
    share = (HALF_POWER_DB - gain[i - 1]) / (gain[i] - gain[i - 1])
    return 10.0 ** (x0 + share * (x1 - x0))


def peaking_db(freq, mag):
    """The highest gain over the sweep relative to the first point, at least 0 dB."""
    freq, mag = _sweep(freq, mag)
    return max(0.0, float(_gain_db(mag).max()))


def atten_db(freq, mag, at=5e6):
    """Attenuation at `at` relative to the first point, in dB."""
    freq, mag = _sweep(freq, mag)
    return -_db_at(freq, _gain_db(mag), _number("at", at, positive=True))


# Transient figures

def _tones(t, v, f0, periods, harmonics):
    """Amplitudes of the given harmonics over the last whole periods of a record.

    The record is resampled uniformly by a cubic spline, and each amplitude is
    a windowless DFT bin, exact for whole periods.
    """
    t, v = _pair("t", t, "v", v, least=4)
    f0 = _number("f0", f0, positive=True)
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a whole number of at least 1, not {periods!r}")
    periods = int(periods)
    span = periods / f0
    start = t[-1] - span
    if start < t[0] - 1e-12 * span:
        raise ValueError(f"the record lasts {t[-1] - t[0]:.4g} s, shorter than {periods} periods of {f0:g} Hz")
    inside = np.count_nonzero(t >= start)
    if inside < 16 * periods:
        raise ValueError(f"the last {periods} periods hold {inside} points, fewer than 16 a period")
    top = max(harmonics)
    count = max(64, 16 * top) * periods
    grid = start + span * np.arange(count) / count
    keep = t >= start - 4 * (t[-1] - start) / inside
    samples = CubicSpline(t[keep], v[keep])(np.clip(grid, t[0], t[-1]))
    phase = np.exp(-2j * np.pi * np.outer(np.array(harmonics) * periods, np.arange(count)) / count)
    return 2.0 * np.abs(phase @ samples) / count


def hd3_dbc(t, v, f0, periods):
    """Third harmonic against the fundamental, 20 log10(A3/A1), over the last whole periods."""
    first, third = _tones(t, v, f0, periods, (1, 3))
    if first == 0:
        raise ValueError(f"the record holds no tone at {f0:g} Hz")
    if third == 0:
        raise ValueError("the third harmonic is exactly zero, so its level in dBc is not defined")
    return 20.0 * math.log10(third / first)


def harmonics_dbc(t, v, f0, periods, orders=(2, 3, 4, 5)):
    """Each harmonic of the orders given against the fundamental in dBc, over the last whole periods."""
    if not orders or any(int(order) != order or order < 2 for order in orders):
        raise ValueError(f"harmonic orders must be whole numbers of 2 or more, not {orders!r}")
    amplitudes = _tones(t, v, f0, periods, (1,) + tuple(orders))
    if amplitudes[0] == 0:
        raise ValueError(f"the record holds no tone at {f0:g} Hz")
    floor = amplitudes[0] * 1e-12
    return {order: 20.0 * math.log10(max(level, floor) / amplitudes[0]) for order, level in zip(orders, amplitudes[1:])}


def ring_ratio(t, v, t0, fc, v_final=None):
    """Late ringing over the peak deviation after a step or impulse.

    The late part is the largest |v - v_final| between t0 + 20/fc and
    t0 + 30/fc, the peak the largest after t0. v_final defaults to the mean
    of the last tenth of the record.
    """
    t, v = _pair("t", t, "v", v, least=4)
    t0 = _number("t0", t0)
    fc = _number("fc", fc, positive=True)
    late_start, late_end = t0 + 20.0 / fc, t0 + 30.0 / fc
    if t0 < t[0] or late_end > t[-1]:
        raise ValueError(f"the record, {t[0]:.4g} to {t[-1]:.4g} s, does not cover t0 = {t0:.4g} s to t0 + 30/fc = {late_end:.4g} s")
    if v_final is None:
        tail = t >= t[-1] - 0.1 * (t[-1] - t[0])
        v_final = float(np.mean(v[tail]))
    else:
        v_final = _number("v_final", v_final)
    deviation = np.abs(v - v_final)
    after = t >= t0
    window = (t >= late_start) & (t <= late_end)
    if np.count_nonzero(window) < 2:
        raise ValueError(f"the record holds {np.count_nonzero(window)} points between t0 + 20/fc and t0 + 30/fc")
    edges = np.abs(np.interp([late_start, late_end], t, v) - v_final)
    peak = float(deviation[after].max())
    if peak == 0:
        raise ValueError("the record never leaves v_final after t0")
    return max(float(deviation[window].max()), float(edges.max())) / peak



def settling_time(t, v, start, final_from, tolerance=0.01, steady_share=0.1):
    """Time from start until v stays within tolerance of its final value, and that value.

    The final value is the mean of v from final_from to the end. The record's end counts as steady
    when v moves there by at most steady_share of the tolerance band; otherwise, or when v still
    leaves the band after final_from, no figure is given and ValueError says why. The settling
    instant is where |v - final| last equals the band, by linear interpolation, and 0 when v stays
    inside the band from start on.
    """
    t, v = _pair("t", t, "v", v, least=4)
    start = _number("start", start)
    final_from = _number("final_from", final_from)
    tolerance = _number("tolerance", tolerance, positive=True)
    if not t[0] <= start < final_from < t[-1]:
        raise ValueError(f"the record, {t[0]:.4g} to {t[-1]:.4g} s, does not hold start {start:.4g} s "
                         f"before final_from {final_from:.4g} s")
    final_window = t >= final_from
    if np.count_nonzero(final_window) < 2:
        raise ValueError("fewer than 2 points after final_from")
    final = float(np.mean(v[final_window]))
    band = tolerance * abs(final)
    if band == 0:
        raise ValueError("the final value is 0, so a relative band is not defined")
    drift = float(np.ptp(v[final_window]))
    if drift > steady_share * band:
        raise ValueError(f"not steady: the value moves by {drift:.3g} after final_from, more than "
                         f"{steady_share:g} of the {band:.3g} band")
    excess = np.abs(v - final) - band
    outside = np.nonzero((t >= start) & (excess > 0))[0]
    if not len(outside):
        return 0.0, final
    last = outside[-1]
    if last + 1 >= len(t) or t[last] >= final_from:
        raise ValueError(f"not settled: the value leaves the band at {t[last]:.4g} s, after final_from")
    share = excess[last] / (excess[last] - excess[last + 1])
    return float(t[last] + share * (t[last + 1] - t[last]) - start), final


def tone_steadiness(t, v, f0, periods):
    """Fundamental amplitude of the first and last of the last whole periods of a record.

    Returns (first, last), each a one-period DFT bin, so a caller can hold their ratio to a
    tolerance before it trusts a spectrum taken over those periods.
    """
    t, v = _pair("t", t, "v", v, least=4)
    f0 = _number("f0", f0, positive=True)
    if int(periods) != periods or periods < 2:
        raise ValueError(f"periods must be a whole number of at least 2, not {periods!r}")
    periods = int(periods)
    end = t[-1]
    first_end = end - (periods - 1) / f0
    inside = t <= first_end + 1e-12 / f0
    first = _tones(t[inside], v[inside], f0, 1, (1,))[0]
    last = _tones(t, v, f0, 1, (1,))[0]
    if first == 0 or last == 0:
        raise ValueError(f"the record holds no tone at {f0:g} Hz in its first or last measured period")
    return float(first), float(last)

# Noise

def noise_rms(freq, density, f1, f2):
    """Integrated noise in Vrms of a density in V/sqrt(Hz) over [f1, f2].

    The density is interpolated as a power law between points (linearly in
    log-log), or linearly in log frequency where it touches zero, on a grid
    of 200 points a decade plus the sweep's own points; the power is then
    integrated by the trapezoid rule in frequency.
    """
    freq, density = _pair("freq", freq, "density", density)
    if freq[0] <= 0:
        raise ValueError(f"freq must be positive, and starts at {freq[0]:g}")
    if np.any(density < 0):
        raise ValueError("density is negative somewhere")
    f1, f2 = _number("f1", f1, positive=True), _number("f2", f2, positive=True)
    if f1 >= f2:
        raise ValueError(f"f1 = {f1:g} Hz must lie below f2 = {f2:g} Hz")
    if f1 < freq[0] * (1 - 1e-12) or f2 > freq[-1] * (1 + 1e-12):
        raise ValueError(f"{f1:g} to {f2:g} Hz reaches outside the sweep, {freq[0]:g} to {freq[-1]:g} Hz")
    f1, f2 = max(f1, freq[0]), min(f2, freq[-1])
    count = max(2, int(math.ceil(200 * math.log10(f2 / f1))) + 1)
    grid = np.union1d(np.geomspace(f1, f2, count), freq[(freq > f1) & (freq < f2)])
    log_grid, log_freq = np.log10(grid), np.log10(freq)
    if np.all(density > 0):
        power = 10.0 ** np.interp(log_grid, log_freq, 2.0 * np.log10(density))
    else:
        power = np.interp(log_grid, log_freq, density) ** 2
    return math.sqrt(float(np.trapezoid(power, grid)))


# Figures of merit

def cutoff_error_pct(fc, target):
    """Cutoff error in percent of the target."""
    fc = _number("fc", fc, positive=True)
    target = _number("target", target, positive=True)
    return 100.0 * (fc / target - 1.0)


def drift_span_pct(cutoffs):
    """Largest over smallest of the cutoffs on one code, less one, in percent."""
    array = _vector("cutoffs", cutoffs, least=2)
    if np.any(array <= 0):
        raise ValueError(f"cutoffs must be positive, and one is {array[np.argmax(array <= 0)]:g}")
    return 100.0 * (float(array.max()) / float(array.min()) - 1.0)


def drift_pct(fc_from, fc_to):
    """Signed drift from one cutoff to another, in percent of the first."""
    fc_from = _number("fc_from", fc_from, positive=True)
    fc_to = _number("fc_to", fc_to, positive=True)
    return 100.0 * (fc_to / fc_from - 1.0)


def worst(values, sense):
    """The worst of several values: sense "max" (highest), "min" (lowest) or "abs" (farthest from zero, sign kept)."""
    array = _vector("values", values, least=1)
    if sense == "max":
        return float(array.max())
    if sense == "min":
        return float(array.min())
    if sense == "abs":
        return float(array[np.argmax(np.abs(array))])
    raise ValueError(f"sense must be max, min or abs, not {sense!r}")


def level_shift(time, value, start, final_from):
    """Final level less the level before start, over the peak deviation from that level.

    The level before start is the mean of the record before it, the final level the mean from
    final_from to the end. An output that latches to a new level gives a share near 1.
    """
    before = time < start
    if np.count_nonzero(before) < 2:
        raise ValueError("the record holds fewer than 2 points before the disturbance")
    level = float(np.mean(value[before]))
    final = float(np.mean(value[time >= final_from]))
    peak = float(np.max(np.abs(value[time >= start] - level)))
    if peak == 0:
        raise ValueError("the output never leaves its level after the disturbance")
    return (final - level) / peak
