"""Distortion bench: calibration, then a tone at a fifth of the band's cutoff at the code found"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gemsaf_bench as gb
import measure
import spice

# a fifth of the band's cutoff, 200 kHz in the 1 MHz band where the row binds
TONE_FRACTION = 0.2
STEPS_PER_PERIOD = 2500
# Longer steps stall the isolbox diode during the supply ramp ("timestep too small").
MAX_STEP_NS = 2.0
AMPLITUDE_V = 0.075
SETTLE_PERIODS = 3
MEASURE_PERIODS = 4
# The fundamental of the first and last measured periods must agree within this share.
STEADY_TOLERANCE = 0.005


def tone_inputs(tone_hz, start_us):
    return f"""
* common mode rising with the supply, then a 300 mVpp differential tone, 1 kOhm per pin
Vcm cm 0 pwl(0 0 1u {{0.9*vdd}})
Vinp inp_src cm sin(0 {AMPLITUDE_V} {tone_hz:g} {start_us:g}u)
Vinn inn_src cm sin(0 {-AMPLITUDE_V} {tone_hz:g} {start_us:g}u)
Rinp inp_src inp_pin 1k
Rinn inn_src inn_pin 1k
"""


def tone_analysis(tone_hz, start_us):
    stop_us = start_us + (SETTLE_PERIODS + MEASURE_PERIODS) / tone_hz * 1e6
    step_ns = min(1e9 / tone_hz / STEPS_PER_PERIOD, MAX_STEP_NS)
    return f"""
.control
save v(outp) v(outn)
tran {step_ns:g}n {stop_us:g}u 0 {step_ns:g}n
let diff = v(outp) - v(outn)
wrdata tone.txt diff
.endc
"""


def check_steady(time, value, tone_hz, periods=MEASURE_PERIODS, tolerance=STEADY_TOLERANCE):
    """Fundamental of the first and last measured periods; ValueError when they differ by more than tolerance."""
    first, last = measure.tone_steadiness(time, value, tone_hz, periods)
    change = last / first - 1
    if abs(change) > tolerance:
        raise ValueError("the fundamental is not steady: %.4f mV in the first measured period, %.4f mV in the last "
                         "(%+.2f%%, more than %.2f%%)" % (first * 1e3, last * 1e3, 100 * change, 100 * tolerance))
    return first, last


def main():
    corner = spice.corner()
    band = gb.band_from_env(os.environ)
    folder = corner["dir"]
    tone_hz = TONE_FRACTION * gb.BANDS[band][1]
    print("hd3 bench: %s corner, %s band, tone at %g Hz" % (corner["corner"], gb.BANDS[band][0], tone_hz), flush=True)
    gb.say_views(corner)

    # find the code on chip
    found = gb.calibrate(corner, band, folder)

    # tone at that code, from when the first trim trial would start, by which the start-up bench
    # shows the tail current and common mode settled
    start_us = gb.trim_start_us(band)
    spice.run(gb.static_deck(corner, band, found["code"], found["half"], tone_inputs(tone_hz, start_us),
                             tone_analysis(tone_hz, start_us), ramp=True), folder, "tone")
    data = np.loadtxt(Path(folder, "tone.txt"), ndmin=2)
    if data.shape[1] != 2 or len(data) < 100:
        raise spice.SimulationError("tone record in %s is garbled" % folder)
    first, last = check_steady(data[:, 0], data[:, 1], tone_hz)
    hd3 = measure.hd3_dbc(data[:, 0], data[:, 1], tone_hz, MEASURE_PERIODS)

    print("code = %d" % found["code"])
    print("tone_hz = %g" % tone_hz)
    print("tone_start_us = %g" % start_us)
    print("fundamental_first_mv = %.4f" % (first * 1e3))
    print("fundamental_last_mv = %.4f" % (last * 1e3))
    print("hd3_dbc = %.2f" % hd3)


if __name__ == "__main__":
    gb.run_bench("hd3", main)
