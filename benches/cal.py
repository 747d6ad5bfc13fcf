"""Calibration bench: power-up, on-chip search, then .ac at the code found"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gemsaf_bench as gb
import spice


def main():
    corner = spice.corner()
    band = gb.band_from_env(os.environ)
    load_pf = gb.load_from_env(os.environ)
    folder = corner["dir"]
    print("cal bench: %s corner, %s band, %g C, %g pF load" % (corner["corner"], gb.BANDS[band][0],
                                                            corner["temp"], load_pf), flush=True)
    gb.say_views(corner)

    # run the search from power-up
    found = gb.calibrate(corner, band, folder, load_pf)
    gb.check_same_chip(corner, band, folder, found, load_pf)

    # sweep the filter at the code found
    output = spice.run(gb.static_deck(corner, band, found["code"], found["half"], gb.AC_INPUTS, gb.AC_ANALYSIS,
                                      load_pf, start=found["final"]),
                       folder, "ac_calibrated")
    output_cm = spice.values(output, ["output_cm_v"])["output_cm_v"]
    calibrated = gb.ac_figures(folder, band)
    os.replace(Path(folder, "ac.txt"), Path(folder, "ac_calibrated.txt"))

    # sweep the filter at the start code
    spice.run(gb.static_deck(corner, band, 32, 0, gb.AC_INPUTS, gb.AC_ANALYSIS, load_pf, start=found["final"]), folder, "ac_start")
    start = gb.ac_figures(folder, band)

    print("trim = %d" % found["trim"])
    print("code = %d" % found["code"])
    print("cycles = %d" % found["cycles"])
    print("tail_vds_min_v = %.4f" % found["tail_vds_min_v"])
    print("fc_hz = %.6g" % calibrated["fc_hz"])
    print("error_pct = %.3f" % calibrated["error_pct"])
    print("peaking_db = %.3f" % calibrated["peaking_db"])
    print("%s = %.2f" % (gb.ATTEN_NAMES[band], calibrated[gb.ATTEN_NAMES[band]]))
    print("precal_error_pct = %.2f" % start["error_pct"])
    print("output_cm_v = %.4f" % output_cm)


if __name__ == "__main__":
    gb.run_bench("cal", main)
