"""Overload bench: recovery of both outputs after a 1 V differential overload

Each code is one deck of the whole analog part in the 1 MHz band at a held code. The pins sit at
0.9 VDD through 1 kOhm each, are driven 1 V apart for 2 us and released, and the bench prints
recovery_periods, the time from release until both outputs stay within 1% of their final values,
in cutoff periods, after a case line that names the band and code. A case whose outputs end away
from their levels before the overload, as a latched pair does, fails the bench.
"""
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gemsaf_bench as gb
import measure
import spice

BAND = 2
CODES = (0, 63)
OVERLOAD_V = 1.0
OVERLOAD_US = 2.0
EDGE_NS = 10.0
START_US = 1.0
RECORD_PERIODS = 30
FINAL_PERIODS = 2
STEPS_PER_PERIOD = 100
TOLERANCE = 0.01
# Each output must end within this share of its peak deviation from its level before the overload.
# The typical corner's records end within 1e-8 of it at codes 0 and 63, and a latched pair near 1.
SHIFT_SHARE = 0.01


def timing():
    """Overload start, release and record end in seconds, and the cutoff period."""
    period = 1 / gb.BANDS[BAND][1]
    start = START_US * 1e-6
    release = start + EDGE_NS * 1e-9 + OVERLOAD_US * 1e-6
    stop = release + EDGE_NS * 1e-9 + RECORD_PERIODS * period
    return start, release, stop, period


def inputs():
    """Pins at the common mode, driven 1 V apart for 2 us, then released, 1 kOhm per pin."""
    start, release, _, _ = timing()
    edge = EDGE_NS * 1e-9
    points = lambda level: "0 0 %.6g 0 %.6g %s %.6g %s %.6g 0" % (
        start, start + edge, level, release, level, release + edge)
    half = OVERLOAD_V / 2
    return f"""
* pins at 0.9 VDD, driven {OVERLOAD_V:g} V apart for {OVERLOAD_US:g} us, 1 kOhm per pin
Vcm cm 0 {{0.9*vdd}}
Vinp inp_src cm pwl({points("%g" % half)})
Vinn inn_src cm pwl({points("%g" % -half)})
Rinp inp_src inp_pin 1k
Rinn inn_src inn_pin 1k
"""


def analysis():
    _, _, stop, period = timing()
    step = period / STEPS_PER_PERIOD
    return f"""
.control
save v(outp) v(outn)
op
tran {step:.6g} {stop:.6g} 0 {step:.6g}
wrdata overload.txt v(outp) v(outn)
rusage time traniter tranpoints
.endc
"""


def recovery_time(time, value, release, final_from, tolerance=TOLERANCE):
    """Time from release until value stays within tolerance of its final value.

    The final value is the mean from final_from to the end of the record. The result is the
    last instant after release at which |value - final| equals tolerance * |final|, found by
    linear interpolation, less release; 0 when value never leaves that band after release.
    Raises ValueError when the record is garbled or value still moves by more than a tenth of the
    band within the final window.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 4:
        raise ValueError("time and value must be one-dimensional and of equal length, at least 4 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the record holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    if not time[0] <= release < final_from < time[-1]:
        raise ValueError("the record, %.4g to %.4g s, does not hold release %.4g s before final_from %.4g s"
                         % (time[0], time[-1], release, final_from))
    final_window = time >= final_from
    if np.count_nonzero(final_window) < 2:
        raise ValueError("fewer than 2 points after final_from")
    final = float(np.mean(value[final_window]))
    band = tolerance * abs(final)
    if band <= 0:
        raise ValueError("the final value is 0, so a relative band is not defined")
    drift = float(np.ptp(value[final_window]))
    if drift > 0.1 * band:
        raise ValueError("the value still moves by %.3g V within the final window, more than a tenth of the %.3g V band"
                         % (drift, band))
    excess = np.abs(value - final) - band
    after = time >= release
    outside = np.nonzero(after & (excess > 0))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    share = excess[last] / (excess[last] - excess[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - release)


def read_record(folder):
    """Time, outp and outn from the wrdata record."""
    path = Path(folder, "overload.txt")
    if not path.exists():
        raise spice.SimulationError("no overload record in %s" % folder)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise spice.SimulationError("overload record %s is garbled: %s" % (path, error)) from error
    if data.shape[1] != 4 or len(data) < 100 or not np.array_equal(data[:, 0], data[:, 2]):
        raise spice.SimulationError("overload record %s is garbled" % path)
    return data[:, 0], data[:, 1], data[:, 3]


def recovery_periods(folder):
    """Recovery of the slower output, in cutoff periods.

    Recovery is judged against the record's own end, which cannot see a pair that latched, so
    each output must first end near its level before the overload.
    """
    start, release, stop, period = timing()
    time, outp, outn = read_record(folder)
    if time[-1] < stop * (1 - 1e-6):
        raise spice.SimulationError("overload record in %s ends at %.4g s, before %.4g s" % (folder, time[-1], stop))
    final_from = stop - FINAL_PERIODS * period
    for name, value in (("outp", outp), ("outn", outn)):
        shift = measure.level_shift(time, value, start, final_from)
        if abs(shift) > SHIFT_SHARE:
            raise spice.SimulationError("%s ends %.3g of its peak deviation away from its level before the overload, "
                                        "more than %g: the pair has latched (%s)" % (name, shift, SHIFT_SHARE, folder))
    slower = max(recovery_time(time, outp, release, final_from), recovery_time(time, outn, release, final_from))
    return slower / period


def main():
    corner = spice.corner()
    folder = corner["dir"]
    print("overload bench: %s corner, 1 MHz band, codes %s" % (corner["corner"], " and ".join(map(str, CODES))),
          flush=True)

    for code in CODES:
        run = Path(folder, "code%d" % code)
        spice.run(gb.static_deck(corner, BAND, code, 0, inputs(), analysis()), run, "overload")
        print("case band=1MHZ code=%d" % code)
        print("recovery_periods = %.3f" % recovery_periods(run), flush=True)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("overload bench: %d decks in %.1f s of ngspice time" % (len(CODES), used.ru_utime + used.ru_stime))


if __name__ == "__main__":
    gb.run_bench("overload", main)
