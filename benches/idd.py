"""Supply current bench: calibration, by default in the 5 MHz band, then a quiet window"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gemsaf_bench as gb
import spice

# the row binds in the 5 MHz band; SIGNOFF_BAND chooses another for the datasheet
DEFAULT_BAND = "3"
QUIET_START_US = 1.0
QUIET_STOP_US = 3.0


def main():
    corner = spice.corner()
    folder = corner["dir"]
    band = gb.band_from_env({"SIGNOFF_BAND": os.environ.get("SIGNOFF_BAND", DEFAULT_BAND)})
    print("idd bench: %s corner, %s band" % (corner["corner"], gb.BANDS[band][0]), flush=True)
    gb.say_views(corner)

    # search, then hold with the comparator powered down
    found = gb.calibrate(corner, band, folder, after_us=QUIET_STOP_US, supply_record=True)
    data = np.loadtxt(Path(folder, "supply.txt"))
    time, current = data[:, 0], -data[:, 1]
    window = (time >= found["t_done"] + QUIET_START_US * 1e-6) & (time <= found["t_done"] + QUIET_STOP_US * 1e-6)
    if np.count_nonzero(window) < 10:
        raise spice.SimulationError("the quiet window after DONE holds too few points")
    idd = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])

    # cutoff in this band at the code found
    spice.run(gb.static_deck(corner, band, found["code"], found["half"], gb.AC_INPUTS, gb.AC_ANALYSIS,
                             start=found["final"]),
              folder, "ac_calibrated")
    figures = gb.ac_figures(folder, band)

    print("code = %d" % found["code"])
    print("idd_ua = %.2f" % (idd * 1e6))
    print("%s = %.3f" % ("error5_pct" if band == 3 else "error_pct", figures["error_pct"]))
    print("tail_vds_min_v = %.4f" % found["tail_vds_min_v"])


if __name__ == "__main__":
    gb.run_bench("idd", main)
