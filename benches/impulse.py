"""Impulse bench: late ringing in every band at codes 0 and 63

Each band and code is one deck of the whole analog part at a held code: level shifters, input
switches, core, the disabled comparator as load and the rated 0.5 pF per side. The bench prints
ring_ratio, the largest deviation 20 to 30 cutoff periods after a small differential kick over
the peak deviation, after a case line that names the band and code. A case whose outputs end away
from their levels before the kick, as a latched pair does, fails the bench.
"""
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gemsaf_bench as gb
import measure
import spice

CODES = (0, 63)
KICK_MV = 50
LEAD_PERIODS = 1
RECORD_PERIODS = 32
FINAL_PERIODS = 2
# Gear integration damps a ringing of 50 steps a period by about 6% over 20 periods, far less
# than the 0.01 limit could hide, and the step control shortens steps for faster ringing.
STEPS_PER_PERIOD = 50
# Each output must end within this share of its peak deviation from its level before the kick.
# The typical corner's records end within 3e-5 of it in every band at codes 0 and 63, a latched pair near 1.
SHIFT_SHARE = 0.01


def timing(band):
    """Kick start, kick width, edge and record length in seconds, all scaled to the band's period.

    The kick lasts 1% of a cutoff period, so its area over the period, and with it the response
    peak, is the same in every band.
    """
    period = 1 / gb.BANDS[band][1]
    kick_at = LEAD_PERIODS * period
    width = 0.01 * period
    edge = 0.1 * width
    stop = kick_at + RECORD_PERIODS * period
    return kick_at, width, edge, stop, period


def inputs(band):
    """Pins at the common mode, then a short differential kick, 1 kOhm per pin."""
    kick_at, width, edge, _, _ = timing(band)
    points = lambda level: "0 0 %.6g 0 %.6g %s %.6g %s %.6g 0" % (
        kick_at, kick_at + edge, level, kick_at + edge + width, level, kick_at + 2 * edge + width)
    return f"""
* pins at 0.9 VDD, then a {KICK_MV} mV differential kick through 1 kOhm per pin
Vcm cm 0 {{0.9*vdd}}
Vinp inp_src cm pwl({points("%gm" % (KICK_MV / 2))})
Vinn inn_src cm pwl({points("-%gm" % (KICK_MV / 2))})
Rinp inp_src inp_pin 1k
Rinn inn_src inn_pin 1k
"""


def analysis(band):
    """Transient from the operating point, the step bounded to a fixed share of the period.

    The decks start from an operating point: a supply ramp stalled at the isolbox diodes in the
    100 kHz band at code 0, where the tail carries about 30 nA.
    """
    _, _, _, stop, period = timing(band)
    step = period / STEPS_PER_PERIOD
    return f"""
.control
save v(outp) v(outn)
tran {step:.6g} {stop:.6g} 0 {step:.6g}
let diff = v(outp) - v(outn)
wrdata impulse.txt diff v(outp) v(outn)
rusage time traniter tranpoints
.endc
"""


def ring(folder, band):
    """Late ringing over peak, about the mean of the last two periods of the record.

    Each output must end within SHIFT_SHARE of its peak deviation from its level before the
    kick, since a ringing taken about the record's own end cannot see a pair that latched.
    """
    kick_at, _, _, stop, period = timing(band)
    path = Path(folder, "impulse.txt")
    if not path.exists():
        raise spice.SimulationError("no impulse record in %s" % folder)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise spice.SimulationError("impulse record %s is garbled: %s" % (path, error)) from error
    # The difference is taken in the simulator, as the outputs' printed digits cannot resolve its late ringing.
    if (data.shape[1] != 6 or len(data) < 100 or not np.array_equal(data[:, 0], data[:, 2])
            or not np.array_equal(data[:, 0], data[:, 4])):
        raise spice.SimulationError("impulse record %s is garbled" % path)
    time, diff, outp, outn = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    if time[-1] < stop * (1 - 1e-6):
        raise spice.SimulationError("impulse record %s ends at %.4g s, before %.4g s" % (path, time[-1], stop))
    final_from = stop - FINAL_PERIODS * period
    for name, value in (("outp", outp), ("outn", outn)):
        shift = measure.level_shift(time, value, kick_at, final_from)
        if abs(shift) > SHIFT_SHARE:
            raise spice.SimulationError("%s ends %.3g of its peak deviation away from its level before the kick, "
                                        "more than %g: the pair has latched (%s)" % (name, shift, SHIFT_SHARE, path))
    final = float(np.mean(diff[time >= final_from]))
    return measure.ring_ratio(time, diff, kick_at, 1 / period, v_final=final)


def main():
    corner = spice.corner()
    folder = corner["dir"]
    print("impulse bench: %s corner, every band, codes %s" % (corner["corner"], " and ".join(map(str, CODES))),
          flush=True)

    for band in sorted(gb.BANDS):
        name = gb.BANDS[band][0]
        for code in CODES:
            run = Path(folder, "%s_code%d" % (name.lower(), code))
            spice.run(gb.static_deck(corner, band, code, 0, inputs(band), analysis(band)),
                      run, "impulse")
            ratio = ring(run, band)
            print("case band=%s code=%d" % (name, code))
            print("ring_ratio = %.4g" % ratio, flush=True)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("impulse bench: %d decks in %.1f s of ngspice time" % (len(gb.BANDS) * len(CODES), used.ru_utime + used.ru_stime))


if __name__ == "__main__":
    gb.run_bench("impulse", main)
