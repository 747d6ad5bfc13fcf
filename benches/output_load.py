"""Output load bench: the outputs driving a sampling ADC's input

The whole circuit in the 1 MHz band at typical calibrates itself from power-up with its rated
0.5 pF per side, as the other command benches do; the ADC stays in hold until DONE. At the code
found, each output then drives a sampler as an unbuffered ADC input presents it: 500 Ohm of kit
rppd, a kit transmission gate (circuits/tgate.sp) and 4 pF of kit MIM capacitor to VSS, with the
rated 0.5 pF still on the pin. The track/hold clock passes two kit hv inverters, so the switch
sees real edges and the skew between its gates.

    track    .ac with the switch on: cutoff, peaking and 5 MHz attenuation on the sampling
             capacitors and at the pins, against the outputs with the rated load alone
    sampled  a 300 mVpp tone at a fifth of the cutoff, sampled at 2.5 times the cutoff: the
             held differential voltage at the end of each hold against the unloaded output at
             the sampling edge, from one deck with the sampler and one without

No row judges these figures; they set what the pin table and the datasheet say about the load.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gemsaf_bench as gb
import measure
import spice

BAND = 2
# sampler per side, as an ADC input without a driver presents it
SERIES_RPPD = "w=2u l=3.6u"      # 500 Ohm with its two 17.5 Ohm heads
SAMPLE_CMIM = "w=51.6u l=51.6u"  # 4.00 pF with its edge
SAMPLE_RATIO = 2.5
TRACK_SHARE = 0.5
EDGE_NS = 1.0
# end of each hold, where the ADC has converted
READ_BEFORE_TRACK_NS = 2.0
# the tone as the hd3 row takes it, from the supply ramp as hd3 runs it
TONE_FRACTION = 0.2
AMPLITUDE_V = 0.075
START_US = 3.0
SETTLE_PERIODS = 3
MEASURE_PERIODS = 4
MAX_STEP_NS = 2.0


def sampler(clock):
    """Per side: 500 Ohm rppd, kit tgate, 4 pF MIM; the gates driven by two hv inverters from clock."""
    return f"""
* track/hold clock through two kit hv inverters, track while high
Vsample sample_src 0 {clock}
Xclk1n hold sample_src 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
Xclk1p hold sample_src vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
Xclk2n track hold 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
Xclk2p track hold vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1

* sampler per side: series resistor, switch, sampling capacitor
Xrsp outp switchp 0 rppd {SERIES_RPPD}
Xswp switchp heldp track hold vdd 0 tgate
Xcsp heldp 0 cap_cmim {SAMPLE_CMIM}
Xrsn outn switchn 0 rppd {SERIES_RPPD}
Xswn switchn heldn track hold vdd 0 tgate
Xcsn heldn 0 cap_cmim {SAMPLE_CMIM}
"""


AC_ANALYSIS = """
.control
op
ac dec 40 10k 50meg
let pins = mag(v(outp) - v(outn))
let held = mag(v(heldp) - v(heldn))
wrdata ac_pins.txt pins
wrdata ac_held.txt held
.endc
"""


def clock_timing(band=BAND):
    """Sample period, track time at the top and the sampling instant after each period's start, in s."""
    period = 1 / (SAMPLE_RATIO * gb.BANDS[band][1])
    edge = EDGE_NS * 1e-9
    track = TRACK_SHARE * period - edge
    return period, track, edge + track + edge / 2


def sampling_instants(first, period, count):
    """count sampling instants, period apart from first."""
    if count < 1 or period <= 0:
        raise ValueError("sampling needs a positive period and at least one instant")
    return first + period * np.arange(count)


def sampled_errors(time, held, reference_time, reference, instants, read_after):
    """Held value read read_after s after each sampling instant, less the reference at that instant.

    Both records are interpolated linearly; each must cover every instant it is read at.
    """
    time, held = _record("held", time, held)
    reference_time, reference = _record("reference", reference_time, reference)
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or not len(instants) or not np.all(np.isfinite(instants)):
        raise ValueError("no sampling instants")
    if read_after <= 0:
        raise ValueError("the held value must be read after the sampling instant, not %g s" % read_after)
    reads = instants + read_after
    if instants[0] < reference_time[0] or instants[-1] > reference_time[-1]:
        raise ValueError("the reference record does not cover the sampling instants")
    if reads[0] < time[0] or reads[-1] > time[-1]:
        raise ValueError("the held record does not cover the reads")
    return np.interp(reads, time, held) - np.interp(instants, reference_time, reference)


def _record(name, time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 4:
        raise ValueError("the %s record is garbled: time and value of unequal length or too short" % name)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the %s record holds a non-finite value" % name)
    if np.any(np.diff(time) <= 0):
        raise ValueError("the %s record's time does not increase" % name)
    return time, value


def read_columns(path, count):
    """Time and count vectors from a wrdata file of count vectors sharing one time axis."""
    if not Path(path).exists():
        raise spice.SimulationError("no record %s" % path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise spice.SimulationError("record %s is garbled: %s" % (path, error)) from error
    if data.shape[1] != 2 * count or len(data) < 100:
        raise spice.SimulationError("record %s is garbled" % path)
    for k in range(1, count):
        if not np.array_equal(data[:, 0], data[:, 2 * k]):
            raise spice.SimulationError("record %s holds unequal time axes" % path)
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(count)]


def tone_inputs(tone_hz):
    return f"""
* common mode rising with the supply, then a 300 mVpp differential tone, 1 kOhm per pin
Vcm cm 0 pwl(0 0 1u {{0.9*vdd}})
Vinp inp_src cm sin(0 {AMPLITUDE_V} {tone_hz:g} {START_US:g}u)
Vinn inn_src cm sin(0 {-AMPLITUDE_V} {tone_hz:g} {START_US:g}u)
Rinp inp_src inp_pin 1k
Rinn inn_src inn_pin 1k
"""


def tone_analysis(stop_us, sampled):
    step_ns = MAX_STEP_NS
    saved = "v(outp) v(outn) v(heldp) v(heldn)" if sampled else "v(outp) v(outn)"
    written = "pins held" if sampled else "pins"
    held = "let held = v(heldp) - v(heldn)" if sampled else ""
    return f"""
.control
save {saved}
tran {step_ns:g}n {stop_us:g}u 0 {step_ns:g}n
let pins = v(outp) - v(outn)
{held}
wrdata tone.txt {written}
rusage time traniter tranpoints
.endc
"""


def response(freq, mag):
    return {"fc_hz": measure.f3db(freq, mag), "peaking_db": measure.peaking_db(freq, mag),
            "atten_5mhz_db": measure.atten_db(freq, mag, at=5e6), "gain_db": 20 * np.log10(mag[0])}


def main():
    corner = spice.corner()
    folder = corner["dir"]
    target = gb.BANDS[BAND][1]
    print("output load bench: %s corner, %s band, 500 Ohm, tgate and 4 pF per side" % (corner["corner"],
                                                                                     gb.BANDS[BAND][0]), flush=True)
    gb.say_views(corner)

    # search from power-up with the rated load, the sampler in hold
    found = gb.calibrate(corner, BAND, folder)
    gb.check_same_chip(corner, BAND, folder, found)

    # track: the outputs with the rated load alone, then with the sampler on
    print("output load: .ac with the rated load alone", flush=True)
    spice.run(gb.static_deck(corner, BAND, found["code"], found["half"], gb.AC_INPUTS, gb.AC_ANALYSIS,
                             start=found["final"]), folder, "ac_unloaded")
    unloaded = response(*measure.load_ac(Path(folder, "ac.txt")))
    print("output load: .ac with the sampler in track", flush=True)
    spice.run(gb.static_deck(corner, BAND, found["code"], found["half"], gb.AC_INPUTS,
                             sampler("dc {vdd}") + AC_ANALYSIS, start=found["final"]), folder, "ac_track")
    pins = response(*measure.load_ac(Path(folder, "ac_pins.txt")))
    held = response(*measure.load_ac(Path(folder, "ac_held.txt")))

    # sampled: the same tone into the IP with and without the sampler, from the supply ramp
    tone_hz = TONE_FRACTION * target
    period, track, instant = clock_timing()
    stop_us = START_US + (SETTLE_PERIODS + MEASURE_PERIODS) / tone_hz * 1e6 + period * 1e6
    clock = "pulse(0 {vdd} %gu %gn %gn %gn %gn)" % (START_US, EDGE_NS, EDGE_NS, track * 1e9, period * 1e9)
    print("output load: %g Hz tone without the sampler" % tone_hz, flush=True)
    spice.run(gb.static_deck(corner, BAND, found["code"], found["half"], tone_inputs(tone_hz),
                             tone_analysis(stop_us, sampled=False), ramp=True), Path(folder, "unloaded"), "tone")
    reference_time, reference = read_columns(Path(folder, "unloaded/tone.txt"), 1)
    print("output load: %g Hz tone sampled at %g Hz" % (tone_hz, 1 / period), flush=True)
    spice.run(gb.static_deck(corner, BAND, found["code"], found["half"], tone_inputs(tone_hz),
                             sampler(clock) + tone_analysis(stop_us, sampled=True), ramp=True),
              Path(folder, "sampled"), "tone")
    time, loaded_pins, held_record = read_columns(Path(folder, "sampled/tone.txt"), 2)

    # errors over the last whole tone periods
    first = START_US * 1e-6 + instant
    count = int((stop_us * 1e-6 - first - period) / period) + 1
    instants = sampling_instants(first, period, count)
    window = instants >= START_US * 1e-6 + SETTLE_PERIODS / tone_hz
    read_after = period - instant - READ_BEFORE_TRACK_NS * 1e-9
    errors = sampled_errors(time, held_record, reference_time, reference, instants[window], read_after)
    amplitude = float(np.max(np.abs(reference[reference_time >= START_US * 1e-6 + SETTLE_PERIODS / tone_hz])))
    pin_errors = loaded_pins - np.interp(time, reference_time, reference)
    settled = time >= START_US * 1e-6 + SETTLE_PERIODS / tone_hz

    print("code = %d" % found["code"])
    print("trim = %d" % found["trim"])
    print("unloaded_fc_hz = %.6g" % unloaded["fc_hz"])
    print("unloaded_peaking_db = %.3f" % unloaded["peaking_db"])
    print("unloaded_atten_5mhz_db = %.2f" % unloaded["atten_5mhz_db"])
    print("track_fc_hz = %.6g" % held["fc_hz"])
    print("track_fc_shift_pct = %.2f" % (100 * (held["fc_hz"] / unloaded["fc_hz"] - 1)))
    print("track_peaking_db = %.3f" % held["peaking_db"])
    print("track_atten_5mhz_db = %.2f" % held["atten_5mhz_db"])
    print("track_gain_change_db = %.3f" % (held["gain_db"] - unloaded["gain_db"]))
    print("track_pin_fc_hz = %.6g" % pins["fc_hz"])
    print("track_pin_peaking_db = %.3f" % pins["peaking_db"])
    print("track_pin_atten_5mhz_db = %.2f" % pins["atten_5mhz_db"])
    print("sample_hz = %.6g" % (1 / period))
    print("tone_hz = %.6g" % tone_hz)
    print("tone_amplitude_mv = %.2f" % (amplitude * 1e3))
    print("sample_count = %d" % len(errors))
    print("sampled_error_max_mv = %.3f" % (np.max(np.abs(errors)) * 1e3))
    print("sampled_error_rms_mv = %.3f" % (np.sqrt(np.mean(errors ** 2)) * 1e3))
    print("sampled_error_pct = %.2f" % (100 * np.max(np.abs(errors)) / amplitude))
    print("pin_disturbance_max_mv = %.3f" % (np.max(np.abs(pin_errors[settled])) * 1e3))


if __name__ == "__main__":
    gb.run_bench("output_load", main)
