"""Model records: a linearity sweep and a long output spectrum on the calibrated model

The filter model is calibrated as the model bench does it, then driven at its code with a
differential tone through 1 kOhm per pin at a common mode of 0.9 VDDA:

    amplitude  50 to 600 mVpp differential at a fifth of the band's cutoff
    frequency  300 mVpp at a twentieth to a half of the cutoff
    spectrum   300 mVpp at a fifth of the cutoff over 64 periods, harmonics 2 to 5

The 1 MHz band's point at 300 mVpp and 200 kHz is the hd3 bench's point on transistors. make
model-sweep runs this bench; no row judges it.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import filter_model as fm
import gemsaf_bench as gb
import measure
import model_decks as md
import spice

AMPLITUDES_MVPP = (50, 100, 200, 300, 450, 600)
TONE_FRACTIONS = (0.05, 0.1, 0.2, 0.3, 0.5)
MAIN_MVPP = 300
MAIN_FRACTION = 0.2
SETTLE_PERIODS = 4
MEASURE_PERIODS = 4
LONG_PERIODS = 64
POINTS_PER_PERIOD = 400


def tone_record(folder, parameters, itail, vcm, amplitude_mvpp, tone_hz, periods):
    """Differential model output over settle and measure periods of an anti-phase tone."""
    amplitude = amplitude_mvpp / 4000
    stop = (SETTLE_PERIODS + periods) / tone_hz
    step = 1 / tone_hz / POINTS_PER_PERIOD
    deck = md.model_header() + f"""
Vinp srcp 0 dc {vcm:.6f} sin({vcm:.6f} {amplitude:.6g} {tone_hz:g})
Vinn srcn 0 dc {vcm:.6f} sin({vcm:.6f} {-amplitude:.6g} {tone_hz:g})
Rinp srcp inp 1k
Rinn srcn inn 1k
Nfilter inp inn outp outn tune 0 filter
{fm.model_card(parameters, itail)}
""" + md.model_control(f"tran {step:g} {stop:g} 0 {step:g}\nlet difference = v(outp) - v(outn)\n"
                       "wrdata model_tone.txt difference")
    Path(folder, "model_tone.txt").unlink(missing_ok=True)
    spice.run(deck, folder, "model_tone")
    data = np.loadtxt(Path(folder, "model_tone.txt"))
    if data.ndim != 2 or data.shape[1] != 2:
        raise spice.SimulationError("model tone record in %s is garbled" % folder)
    return data[:, 0], data[:, 1]


def main():
    corner = spice.corner()
    band = gb.band_from_env(os.environ)
    load_pf = gb.load_from_env(os.environ)
    folder = corner["dir"]
    name, target = gb.BANDS[band]
    print("model records: %s corner, %s band, %g C" % (corner["corner"], name, corner["temp"]), flush=True)
    gb.say_views(corner)
    md.check_model()

    # parameters and calibration, as the model bench takes them
    found, parameters = md.model_at(corner, folder, band, load_pf)
    result = md.calibrate_model(corner, folder, band, found, parameters, load_pf * 1e-12)
    vcm = 0.9 * corner["vdd"]
    print("code = %d" % result["code"])
    print("model_fc_hz = %.6g" % result["fc_hz"])

    # linearity against amplitude
    tone_hz = MAIN_FRACTION * target
    for amplitude in AMPLITUDES_MVPP:
        print("model records: %d mVpp at %g Hz" % (amplitude, tone_hz), flush=True)
        t, v = tone_record(folder, parameters, result["tail_a"], vcm, amplitude, tone_hz, MEASURE_PERIODS)
        print("hd3_%dmvpp_dbc = %.2f" % (amplitude, measure.hd3_dbc(t, v, tone_hz, MEASURE_PERIODS)))

    # linearity against frequency
    for fraction in TONE_FRACTIONS:
        tone = fraction * target
        print("model records: %d mVpp at %g Hz" % (MAIN_MVPP, tone), flush=True)
        t, v = tone_record(folder, parameters, result["tail_a"], vcm, MAIN_MVPP, tone, MEASURE_PERIODS)
        print("hd3_fc%03d_dbc = %.2f" % (round(fraction * 100), measure.hd3_dbc(t, v, tone, MEASURE_PERIODS)))

    # long spectrum
    print("model records: %d periods at %d mVpp" % (LONG_PERIODS, MAIN_MVPP), flush=True)
    t, v = tone_record(folder, parameters, result["tail_a"], vcm, MAIN_MVPP, tone_hz, LONG_PERIODS)
    for order, level in measure.harmonics_dbc(t, v, tone_hz, LONG_PERIODS, (2, 3, 4, 5)).items():
        print("long_hd%d_dbc = %.2f" % (order, level))


if __name__ == "__main__":
    gb.run_bench("model_records", main)
