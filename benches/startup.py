"""Start-up bench: the whole IP from its supply ramp with the logic held in reset"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gemsaf_bench as gb
import measure
import spice

TOLERANCE = 0.01
# The record ends well after the slowest settling seen, and its last stretch must be steady.
STOP_US = {0: 50.0, 1: 14.0, 2: 8.0, 3: 8.0}
FINAL_US = {0: 10.0, 1: 3.0, 2: 2.0, 3: 2.0}
STEP_NS = 2.0
TAILS = ("@n.xip.xcore.xmtp.nsg13_hv_nmos[ids]", "@n.xip.xcore.xmtn.nsg13_hv_nmos[ids]")
KICK = "@n.xip.xdac.xkick.nsg13_hv_nmos[ids]"
PULLUP = "@n.xip.xdac.xkickpull.nsg13_hv_pmos[ids]"
RECORD = ["v(outp)", "v(outn)", TAILS[0], TAILS[1], KICK, PULLUP]

PIN_INPUTS = """
* filter input pins at the rated common mode through 1 kOhm
Vinp inp_src 0 pwl(0 0 1u {0.9*vdd})
Vinn inn_src 0 pwl(0 0 1u {0.9*vdd})
Rinp inp_src inp_pin 1k
Rinn inn_src inn_pin 1k
"""


def analysis(band):
    vectors = " ".join(RECORD)
    return f"""
.control
save {vectors}
tran {STEP_NS:g}n {STOP_US[band]:g}u 0 {gb.MAX_STEP_NS:g}n
wrdata startup.txt {vectors}
rusage time
.endc
"""


def read_record(path, stop_us):
    """Time, output common mode, tail current, kick current and pull-up current from wrdata."""
    time, value = spice.read_wrdata(path, len(RECORD), "start-up", stop_us * 1e-6)
    return {"time": time, "cm": (value[0] + value[1]) / 2, "tail": value[2] + value[3],
            "kick": value[4], "pullup": np.abs(value[5])}


def startup_figures(record, band):
    """Settling of tail current and output common mode from the supplies being valid.

    The later of the two is the start-up time; less the band's start window it is the reset hold
    that this band needs. Raises ValueError when either has not settled by the record's end.
    """
    time = record["time"]
    valid = gb.SUPPLY_RAMP_US * 1e-6
    final_from = time[-1] - FINAL_US[band] * 1e-6
    tail_s, tail_final = measure.settling_time(time, record["tail"], valid, final_from, TOLERANCE)
    cm_s, cm_final = measure.settling_time(time, record["cm"], valid, final_from, TOLERANCE)
    startup_us = max(tail_s, cm_s) * 1e6
    after = time >= valid
    end = time >= final_from
    return {"tail_us": tail_s * 1e6, "cm_us": cm_s * 1e6, "startup_us": startup_us,
            "hold_needed_us": startup_us - gb.start_window_us(band),
            "tail_ua": tail_final * 1e6, "cm_v": cm_final,
            "tail_peak_pct": 100 * (float(record["tail"][after].max()) / tail_final - 1),
            "kick_na": float(np.abs(record["kick"][end]).max()) * 1e9,
            "pullup_na": float(record["pullup"][end].mean()) * 1e9}


def bands_from_env(environ):
    """Every band, or the one that SIGNOFF_BAND names."""
    if "SIGNOFF_BAND" not in environ:
        return list(gb.BANDS)
    return [gb.band_from_env(environ)]


def main():
    corner = spice.corner()
    folder = corner["dir"]
    bands = bands_from_env(os.environ)
    print("startup bench: %s corner, %s, reset hold %g us"
          % (corner["corner"], ", ".join(gb.BANDS[band][0] for band in bands), gb.RESET_HOLD_US), flush=True)
    gb.say_views(corner)

    # each band from the supply ramp, logic in reset
    results = {}
    failures = []
    for band in bands:
        name = gb.BANDS[band][0]
        run = Path(folder, name)
        deck = gb.static_deck(corner, band, 32, 0, PIN_INPUTS, analysis(band), ramp=True)
        spice.run(deck, run, "startup")
        record = read_record(Path(run, "startup.txt"), STOP_US[band])
        try:
            figures = startup_figures(record, band)
        except ValueError as error:
            print("%s band: %s" % (name, error), flush=True)
            failures.append(name)
            continue
        results[name] = figures
        print("%s band: tail %.4f uA after %.3f us, common mode %.4f V after %.3f us, start window %.3f us"
              % (name, figures["tail_ua"], figures["tail_us"], figures["cm_v"], figures["cm_us"],
                 gb.start_window_us(band)), flush=True)

    # every band's figures, then the worst hold needed
    for name, figures in results.items():
        key = name.lower()
        for quantity in ("startup_us", "hold_needed_us", "tail_ua", "cm_v", "tail_peak_pct", "kick_na", "pullup_na"):
            print("%s_%s = %.5g" % (quantity, key, figures[quantity]))
    for band in bands:
        name = gb.BANDS[band][0]
        print("steady_%s = %d" % (name.lower(), name in results))
    if failures:
        raise spice.SimulationError("no start-up figure in the %s band" % ", ".join(failures))
    worst = max(results, key=lambda name: results[name]["hold_needed_us"])
    print("worst band: %s" % worst)
    print("startup_us = %.4f" % max(figures["startup_us"] for figures in results.values()))
    print("hold_needed_us = %.4f" % results[worst]["hold_needed_us"])


if __name__ == "__main__":
    gb.run_bench("startup", main)
