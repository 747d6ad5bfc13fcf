"""Drift bench: cutoff over temperature on one code, without a calibration

Each band is held at the code that a recorded calibration found at this corner, with the half-LSB
cell on as after the search, and the whole analog part runs an .ac at the two ends of the band's
temperature range at the corner's process, supply and passives. The bench prints, per band, the
temperature that ngspice ran at and the cutoff at each end, the drift span (largest over smallest
cutoff, less one) and the signed drift from the cold end to the hot end.
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gemsaf_bench as gb
import measure
import spice

# band's temperature range in C
RANGES = {0: (0, 70), 1: (-40, 85), 2: (-40, 85), 3: (-40, 85)}

# Codes that the cal bench found, all on commit 91e1e4e (doc/datasheet.rst). The 1 MHz band's
# come from the CI run of that commit, the other bands' from the datasheet runs
# run/datasheet/cal_CORNER_TEMP_BAND, named beside each code. Every band and corner has one.
CODES = {
    "typical": {0: 25,   # cal_typical_27C_100KHZ
                1: 26,   # cal_typical_27C_500KHZ
                2: 28,   # CI run, typical
                3: 24},  # cal_typical_27C_5MHZ
    "slow": {0: 25,      # cal_slow_0C_100KHZ
             1: 17,      # cal_slow_-40C_500KHZ
             2: 20,      # CI run, slow
             3: 24},     # cal_slow_-40C_5MHZ
    "fast": {0: 28,      # cal_fast_70C_100KHZ
             1: 31,      # cal_fast_85C_500KHZ
             2: 31,      # CI run, fast
             3: 24},     # cal_fast_85C_5MHZ
}
# the search ends with the half-LSB cell on
HALF = 1

# sweep ends of gb.AC_ANALYSIS
SWEEP_START_HZ = 10e3
SWEEP_STOP_HZ = 50e6
ANALYSIS_TEMP = re.compile(r"^\s*Doing analysis at TEMP = (\S+)", re.M)
TEMP_TOLERANCE_C = 0.01


def analysis(temp_c):
    """The .ac analysis of the calibrated circuit at temp_c.

    The corner header sets the temperature with .temp, and ngspice takes the last .temp card of a
    deck and lets it override any .option temp=, so this card stands after the header.
    """
    return ".temp %g\n" % temp_c + gb.AC_ANALYSIS


def temperature_used(output, wanted_c):
    """The temperature that ngspice ran every analysis at, as it printed it.

    Fails when ngspice printed none, printed two, or ran away from wanted_c.
    """
    words = ANALYSIS_TEMP.findall(output)
    if not words:
        raise spice.SimulationError("ngspice printed no analysis temperature")
    try:
        used = {float(word) for word in words}
    except ValueError as error:
        raise spice.SimulationError("ngspice printed a garbled analysis temperature: %s" % error) from error
    if len(used) != 1:
        raise spice.SimulationError("ngspice ran analyses at %s C, not at one temperature"
                                    % ", ".join("%g" % value for value in sorted(used)))
    used = used.pop()
    if abs(used - wanted_c) > TEMP_TOLERANCE_C:
        raise spice.SimulationError("ngspice ran at %g C, not at the %g C asked for" % (used, wanted_c))
    return used


def cutoff(folder):
    """The -3 dB frequency of the .ac record in folder, which must span the whole sweep."""
    path = Path(folder, "ac.txt")
    try:
        freq, mag = measure.load_ac(path)
    except ValueError as error:
        raise spice.SimulationError("ac record: %s" % error) from error
    if freq[0] > SWEEP_START_HZ * (1 + 1e-6) or freq[-1] < SWEEP_STOP_HZ * (1 - 1e-6):
        raise spice.SimulationError("ac record %s spans %.4g to %.4g Hz, not %g to %g Hz"
                                    % (path, freq[0], freq[-1], SWEEP_START_HZ, SWEEP_STOP_HZ))
    try:
        return measure.f3db(freq, mag)
    except ValueError as error:
        raise spice.SimulationError("ac record %s: %s" % (path, error)) from error


def cutoff_at(deck, folder, temp_c):
    """Run an .ac deck at temp_c and return its cutoff and the temperature ngspice ran at."""
    output = spice.run(deck, folder, "ac")
    used = temperature_used(output, temp_c)
    return cutoff(folder), used


def band_list(environ):
    """The band in SIGNOFF_BAND, or every band."""
    if "SIGNOFF_BAND" in environ:
        return [gb.band_from_env(environ)]
    return sorted(gb.BANDS)


def main():
    corner = spice.corner()
    folder = corner["dir"]
    if corner["corner"] not in CODES:
        raise spice.SimulationError("no calibrated codes for corner %s; known: %s"
                                    % (corner["corner"], ", ".join(CODES)))
    bands = band_list(os.environ)
    print("drift bench: %s corner, %g V, bands %s, codes of recorded calibrations"
          % (corner["corner"], corner["vdd"], ", ".join(gb.BANDS[band][0] for band in bands)), flush=True)
    gb.say_views(corner)

    for band in bands:
        name = gb.BANDS[band][0]
        code = CODES[corner["corner"]][band]
        cold, hot = RANGES[band]

        # .ac at each end of the range
        cutoffs, used = {}, {}
        for temp in (cold, hot):
            run = Path(folder, "%s_%gC" % (name.lower(), temp))
            deck = gb.static_deck(corner, band, code, HALF, gb.AC_INPUTS, analysis(temp))
            cutoffs[temp], used[temp] = cutoff_at(deck, run, temp)
            print("drift: %s band, code %d, %g C asked, ngspice ran at %g C, cutoff %.6g Hz"
                  % (name, code, temp, used[temp], cutoffs[temp]), flush=True)

        # span and signed drift
        span = measure.drift_span_pct([cutoffs[cold], cutoffs[hot]])
        drift = measure.drift_pct(cutoffs[cold], cutoffs[hot])
        print("code_%s = %d" % (name, code))
        print("temp_cold_c_%s = %g" % (name, used[cold]))
        print("temp_hot_c_%s = %g" % (name, used[hot]))
        print("fc_cold_hz_%s = %.6g" % (name, cutoffs[cold]))
        print("fc_hot_hz_%s = %.6g" % (name, cutoffs[hot]))
        print("drift_span_pct_%s = %.3f" % (name, span))
        print("drift_pct_%s = %.3f" % (name, drift), flush=True)


if __name__ == "__main__":
    gb.run_bench("drift", main)
