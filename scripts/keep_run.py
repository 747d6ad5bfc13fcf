"""Run a whole-circuit bench for make, show its progress, and keep its figures under run/

usage: keep_run.py BENCH BAND CORNER TEMP BUILD KEEP -- COMMAND...

COMMAND is the signoff sim run of the bench with --out BUILD. signoff writes the bench's output
to its command.log as the bench runs and prints its own lines only at the end, so this script
follows that log. Afterwards it prints which blocks were extracted, the bench's own figures, and
signoff's verdict on the rows that bind at this band, corner and temperature, which it reads from
the signoff configuration. It exits non-zero when the bench failed, never on signoff's verdict,
which judges every figure against the 1 MHz band's rows.
"""
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gemsaf_bench as gb
import spice

ROOT = spice.ROOT
CONFIG = ROOT / "signoff/gemsaf.toml"
BAND_INDEX = {name: index for index, (name, _) in gb.BANDS.items()}
# The specification's rows bind in the 1 MHz band unless their `at` names another.
ROW_BAND = 2
FIGURE = re.compile(r"^\s*\w+\s*=\s*\S+\s*$")
POLL_S = 1.0


class RunError(RuntimeError):
    pass


def figure_names(bench, band):
    """The figures that the bench prints in a band, the attenuation under the band's own name."""
    names = {"cal": ["code", "fc_hz", "error_pct", "peaking_db", gb.ATTEN_NAMES[band], "output_cm_v"],
             "noise": ["code", "in_uvrms"],
             "hd3": ["code", "hd3_dbc"]}
    if bench not in names:
        raise RunError("keep_run: no figures are known for bench %s" % bench)
    return names[bench]


# Rows

def load_config(path):
    """A signoff configuration with its included files, their lists joined."""
    config = tomllib.loads(Path(path).read_text())
    included = config.pop("include", None)
    for name in [included] if isinstance(included, str) else included or []:
        for key, value in load_config(ROOT / name).items():
            if isinstance(value, list):
                config[key] = config.get(key, []) + value
            else:
                config.setdefault(key, value)
    return config


def binding_rows(config, bench, band, corner, temp):
    """Names of the rows on this bench's figures that bind at this band, corner and temperature.

    A row binds at the corners it lists (all when it lists none), in the band and at the
    temperature of its `at` (the 1 MHz band and the corner's own temperature when it names none),
    and only without mismatch samples, which a make run does not take. A row whose `at` moves
    anything else, such as the supply or the load, does not bind on a make run either.
    """
    corners = {entry["name"]: entry for entry in config.get("corner", [])}
    if corner not in corners:
        raise RunError("keep_run: corner %s is not in the signoff configuration" % corner)
    rows = []
    for spec in config.get("spec", []):
        if not spec["figure"].startswith(bench + "."):
            continue
        at = spec.get("at", {})
        if spec.get("samples", 0) or set(at) - {"band", "temp"}:
            continue
        if corner not in spec.get("corners", list(corners)):
            continue
        if int(at.get("band", ROW_BAND)) != band or float(at.get("temp", corners[corner]["temp"])) != float(temp):
            continue
        rows.append(spec["name"])
    return rows


def row_verdicts(text, rows):
    """signoff's line for each binding row, without its word on the view.

    signoff calls a run 'on the schematic' while any block the bench lists has no layout, so the
    view comes from the bench's own line instead.
    """
    lines = {}
    for line in text.splitlines():
        match = re.match(r"^row (\w+), ", line)
        if match and match.group(1) in rows:
            lines[match.group(1)] = line.replace(" on the schematic:", ":")
    missing = [name for name in rows if name not in lines]
    if missing:
        raise RunError("keep_run: signoff printed no verdict on row %s" % ", ".join(missing))
    return [lines[name] for name in rows]


# The bench's output

def bench_output(build, bench):
    """The bench's command.log in the build folder, or None while there is none."""
    logs = sorted(Path(build).glob("spec/%s/*/command.log" % bench))
    if len(logs) > 1:
        raise RunError("keep_run: more than one %s run under %s" % (bench, build))
    return logs[0] if logs else None


def progress_lines(text):
    """The lines of the bench's output worth showing as it runs: all but its figures."""
    return [line for line in text.splitlines() if not FIGURE.match(line)]


def follow(process, build, bench, out=None):
    """Print the bench's progress from its command.log until the process ends."""
    out = out or sys.stdout
    log, shown = None, 0
    while True:
        ended = process.poll() is not None
        log = log or bench_output(build, bench)
        if log is not None:
            text = log.read_text()
            complete = text[:text.rfind("\n") + 1] if not ended else text
            for line in progress_lines(complete[shown:]):
                print("  " + line, file=out, flush=True)
            shown = len(complete)
        if ended:
            return process.returncode
        time.sleep(POLL_S)


def views(text):
    """The bench's own lines on which blocks ran extracted and which as schematic."""
    found = {}
    for line in text.splitlines():
        for view in ("extracted", "schematic"):
            if line.startswith(view + ":"):
                found[view] = line.split(":", 1)[1].strip()
    if set(found) != {"extracted", "schematic"}:
        raise RunError("keep_run: the bench did not say which blocks are extracted")
    return found


def report(bench, band, corner, temp, build, config):
    """The lines to print after the run; raises RunError when the bench failed."""
    build = Path(build)
    log = bench_output(build, bench)
    signoff_text = Path(str(build) + ".log").read_text() if Path(str(build) + ".log").exists() else ""
    if log is None:
        raise RunError("keep_run: no %s run under %s\n%s" % (bench, build, signoff_text.strip()))
    text = log.read_text()
    failed = [line for line in text.splitlines() if line.startswith("%s bench failed:" % bench)]
    if failed:
        raise RunError("keep_run: %s, see %s" % (failed[0], log))
    try:
        figures = spice.values(text, figure_names(bench, band))
    except spice.SimulationError as error:
        raise RunError("keep_run: the %s bench gave no result (%s), see %s\n%s"
                       % (bench, error, log, signoff_text.strip())) from error
    shown = views(text)
    lines = ["%s: extracted %s; schematic %s" % (bench, shown["extracted"], shown["schematic"]),
             "%s: %s band, %s corner, %g C: %s" % (bench, gb.BANDS[band][0], corner, float(temp),
                                                   ", ".join("%s %g" % item for item in figures.items()))]
    rows = binding_rows(config, bench, band, corner, temp)
    if rows:
        lines.append("%s: signoff's verdict on the rows that bind here (the view is the one above)" % bench)
        lines += row_verdicts(signoff_text, rows)
    else:
        lines.append("%s: no row of the specification binds at this band, corner and temperature" % bench)
    return log, lines


def keep(bench, log, keep_folder):
    """The figures and the calibrated sweep, under run/."""
    keep_folder = Path(keep_folder)
    keep_folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(log, keep_folder / "figures.txt")
    lines = ["figures kept in %s" % (keep_folder / "figures.txt")]
    sweep = log.parent / "ac_calibrated.txt"
    if sweep.exists():
        data = np.loadtxt(sweep)
        for path in (keep_folder / "ac.csv", ROOT / "run/ac.csv"):
            np.savetxt(path, data[:, :2], delimiter=",", header="freq_hz,gain", comments="")
        lines.append("calibrated sweep kept in %s and run/ac.csv" % (keep_folder / "ac.csv"))
    return lines


def main(arguments):
    if "--" not in arguments or arguments.index("--") != 6 or len(arguments) < 8:
        sys.exit("usage: keep_run.py BENCH BAND CORNER TEMP BUILD KEEP -- COMMAND...")
    bench, band_name, corner, temp, build, keep_folder = arguments[:6]
    command = arguments[7:]
    if band_name not in BAND_INDEX:
        sys.exit("keep_run: unknown band %s" % band_name)
    band = BAND_INDEX[band_name]
    config = load_config(CONFIG)
    started = time.monotonic()

    # the run, its progress from the bench's own log
    with open(str(build) + ".log", "w") as signoff_log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=signoff_log, stderr=subprocess.STDOUT)
    follow(process, build, bench)
    print("%s: the run took %.1f minutes, signoff's log in %s.log" % (bench, (time.monotonic() - started) / 60, build),
          flush=True)

    # views, figures and the rows that bind here
    try:
        log, lines = report(bench, band, corner, temp, build, config)
    except RunError as error:
        sys.exit(str(error))
    for line in lines + keep(bench, log, keep_folder):
        print(line)


if __name__ == "__main__":
    main(sys.argv[1:])
