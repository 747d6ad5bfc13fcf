"""Keep a make run's figures and sweep under run/"""
import shutil
import sys
from pathlib import Path

import numpy as np


def main(bench, build, keep):
    build, keep = Path(build), Path(keep)
    logs = sorted(build.glob("spec/%s/*/command.log" % bench))
    if not logs:
        sys.exit("keep_run: no %s run under %s" % (bench, build))
    keep.mkdir(parents=True, exist_ok=True)
    shutil.copy(logs[0], keep / "figures.txt")
    print("figures kept in %s" % (keep / "figures.txt"))

    # the calibrated sweep, as CSV for make f3db
    sweeps = sorted(build.glob("spec/%s/*/ac_calibrated.txt" % bench))
    if sweeps:
        data = np.loadtxt(sweeps[0])
        for path in (keep / "ac.csv", Path("run/ac.csv")):
            np.savetxt(path, data[:, :2], delimiter=",", header="freq_hz,gain", comments="")
        print("calibrated sweep kept in %s and run/ac.csv" % (keep / "ac.csv"))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: keep_run.py BENCH BUILD_FOLDER KEEP_FOLDER")
    main(*sys.argv[1:])
