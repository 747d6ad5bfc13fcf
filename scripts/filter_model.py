"""Filter model parameters and the calibration search"""
import math
import re

import numpy as np

CLOCK_HZ = 16e6
SAMPLE_CYCLES = {0: 50, 1: 10, 2: 5, 3: 1}
TAP_NAMES = ("lo", "hi", "bh", "bl", "bh5", "bl5")
TRIM_CODES = 64


class ModelError(ValueError):
    pass


def taps_from_fractions(fractions):
    """Tap fractions of VDDA by tap name, from the divider_dc deck's NAME_fraction figures."""
    missing = [name for name in TAP_NAMES if name + "_fraction" not in fractions]
    if missing:
        raise ModelError("taps missing from the divider run: %s" % ", ".join(missing))
    taps = {name: float(fractions[name + "_fraction"]) for name in TAP_NAMES}
    if not all(0 < taps[name] < 1 for name in TAP_NAMES) or taps["hi"] <= taps["lo"]:
        raise ModelError("tap fractions of the divider run are out of order: %s"
                         % ", ".join("%s %.6f" % item for item in taps.items()))
    return taps


def step_levels(taps, band, vdd):
    """Filter inputs before and after the release: (inp, inn) at rest, then (inp, inn) stepped."""
    high, low = ("bh5", "bl5") if band == 3 else ("bh", "bl")
    return ((taps["lo"] * vdd, taps[high] * vdd), (taps["hi"] * vdd, taps[low] * vdd))


def sample_time(band):
    """Time from the release to the sample edge."""
    return SAMPLE_CYCLES[band] / CLOCK_HZ


def parse_trim_table(text):
    """Comparator threshold in mV for every trim code, from the comparator_trim output."""
    thresholds = {}
    for line in text.splitlines():
        match = re.match(r"^code (\S+) threshold (\S+) mV\s*$", line.strip())
        if not match:
            continue
        try:
            code, value = int(match.group(1)), float(match.group(2))
        except ValueError as error:
            raise ModelError("garbled trim line: %s" % line.strip()) from error
        if code in thresholds or not 0 <= code < TRIM_CODES:
            raise ModelError("trim code %d repeated or out of range" % code)
        thresholds[code] = value
    if sorted(thresholds) != list(range(TRIM_CODES)):
        raise ModelError("trim table holds %d of %d codes" % (len(thresholds), TRIM_CODES))
    table = np.array([thresholds[code] for code in range(TRIM_CODES)])
    if not np.all(np.isfinite(table)):
        raise ModelError("trim table holds a value that is not a number")
    return table


def fit_power_law(currents, gms):
    """Fit gm = gm_ref (i/i_ref)^exponent; i_ref is the geometric mean current."""
    currents = np.asarray(currents, dtype=float)
    gms = np.asarray(gms, dtype=float)
    if currents.shape != gms.shape or len(currents) < 2:
        raise ModelError("a power-law fit needs two or more pairs of current and gm")
    if np.any(currents <= 0) or np.any(gms <= 0) or not np.all(np.isfinite(currents * gms)):
        raise ModelError("currents and gm must be positive numbers")
    if len(np.unique(currents)) < 2:
        raise ModelError("a power-law fit needs two different currents")
    i_ref = float(np.exp(np.mean(np.log(currents))))
    exponent, intercept = np.polyfit(np.log(currents / i_ref), np.log(gms), 1)
    gm_ref = float(np.exp(intercept))
    predicted = gm_ref * (currents / i_ref) ** exponent
    residual_pct = float(np.max(np.abs(predicted / gms - 1)) * 100)
    return {"gm_ref": gm_ref, "i_ref": i_ref, "gm_exponent": float(exponent), "fit_residual_pct": residual_pct}


def trim_search(output_mv, thresholds_mv):
    """Offset trim as the logic runs it: a high comparator keeps the bit under trial.

    output_mv is the filter's differential output with both inputs on one tap, and
    thresholds_mv the comparator's threshold at its inputs for each trim code.
    """
    if len(thresholds_mv) != TRIM_CODES:
        raise ModelError("trim search needs %d thresholds" % TRIM_CODES)
    trim, bit = 32, 32
    while bit:
        comp = output_mv > thresholds_mv[trim]
        trim = (trim if comp else trim & ~bit) | (bit >> 1)
        bit >>= 1
    return trim


def code_search(comparator):
    """Six trials from the MSB; a high comparator means the filter is fast and clears the bit."""
    code, bit = 32, 32
    history = []
    while bit:
        comp = bool(comparator(code))
        history.append((code, comp))
        code = (code & ~bit if comp else code) | (bit >> 1)
        bit >>= 1
    return code, history


def model_parameters(gm_fit, gain, capacitances, load_f, vgs, vos):
    """Model card values; gm and output conductance split by the core's DC gain.

    The core_gm method measures the differential output conductance, which in the model is
    gm + gout, and the DC gain is gm/(gm + gout).
    """
    if not 0.5 < gain <= 1.0:
        raise ModelError("core DC gain %g is outside 0.5 to 1" % gain)
    for name in ("c1", "c2", "c3"):
        if not 0 < capacitances[name] < 100e-12:
            raise ModelError("%s = %g F is not a plausible node capacitance" % (name, capacitances[name]))
    return {"i_ref": gm_fit["i_ref"], "gm_ref": gm_fit["gm_ref"] * gain, "gm_exponent": gm_fit["gm_exponent"],
            "gout_fraction": 1 / gain - 1, "c1": capacitances["c1"], "c2": capacitances["c2"],
            "c3": capacitances["c3"], "cload": load_f, "vgs": vgs, "vos": vos}


def model_card(parameters, itail):
    """The tail current into the model's tune port, and a .model line for the compiled gemsaf_filter."""
    values = " ".join("%s=%.6e" % (name, value) for name, value in sorted(parameters.items()))
    return "Itune 0 tune dc %.6e\n.model filter gemsaf_filter %s" % (itail, values)


def butterworth_cutoff(gm, c1):
    """Cutoff of the ideal ladder, C1 = 1.5 gm/wc."""
    return 1.5 * gm / c1 / (2 * math.pi)
