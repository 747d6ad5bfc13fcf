"""Datasheet runs and their figures"""
import argparse
import datetime
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import filter_model as fm
import gemsaf_bench as gb
import measure
import spice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/gemsaf.toml"
RUN_FOLDER = Path("run/datasheet")
FIGURES_FILE = RUN_FOLDER / "figures.json"
BAND_NAMES = {0: "100KHZ", 1: "500KHZ", 2: "1MHZ", 3: "5MHZ"}
BAND_HZ = {0: 100e3, 1: 500e3, 2: 1e6, 3: 5e6}
CORNERS = ("typical", "slow", "fast")
CORNER_TEMPS = {"typical": 27, "slow": -40, "fast": 85}
# the 100 kHz band is specified from 0 to 70 C
NARROW_TEMPS = {"typical": 27, "slow": 0, "fast": 70}
PARALLEL_RUNS = 5
NOISE_START_HZ = 10e3
NOISE_STOP_HZ = 1e6

FIGURE_NAMES = {
    "cal": ["trim", "code", "cycles", "tail_vds_min_v", "fc_hz", "error_pct", "peaking_db", "atten_5mhz_db",
            "precal_error_pct", "output_cm_v"],
    "noise": ["code", "in_uvrms"],
    "hd3": ["code", "tone_hz", "hd3_dbc"],
    "idd": ["code", "idd_ua", "error5_pct", "tail_vds_min_v"],
}
# the idd bench prints the 5 MHz row's error5_pct in that band, error_pct in the others
IDD_OTHER_BANDS = ["code", "idd_ua", "error_pct", "tail_vds_min_v"]
VIEW_WORDS = ("extracted", "schematic")


class FigureError(ValueError):
    """A run's output lacks a figure or holds one that cannot be read."""


class RunFailed(RuntimeError):
    """A bench ran and reported its own failure."""


class DirtyTree(RuntimeError):
    """The working tree holds changes that its commit does not, so no run may name that commit."""


def run_name(bench, band, corner, temp):
    return "%s_%s_%gC_%s" % (bench, corner, temp, BAND_NAMES[band])


def plan():
    """Every datasheet run as (bench, band, corner, temp), the longest first.

    The 1 MHz band's cal, noise and hd3 figures come from the CI run, so only its typical cal and
    noise runs are made here, for the plots, and its idd runs, which CI makes in the 5 MHz band.
    """
    runs = []
    for bench in ("cal", "noise", "hd3", "idd"):
        for corner in CORNERS:
            runs.append((bench, 0, corner, NARROW_TEMPS[corner]))
    for band in (1, 3):
        for bench in ("cal", "noise", "hd3"):
            for corner in CORNERS:
                runs.append((bench, band, corner, CORNER_TEMPS[corner]))
    for band in (1, 2, 3):
        for corner in CORNERS:
            runs.append(("idd", band, corner, CORNER_TEMPS[corner]))
    runs.append(("cal", 2, "typical", 27))
    runs.append(("noise", 2, "typical", 27))
    return runs


def command(bench, band, corner, temp):
    """The signoff sim command of one run, one ngspice at a time."""
    return ["signoff", "sim", "-j", "1", CONFIG, bench, "--corner", corner, "--at", "band=%d" % band,
            "--at", "temp=%g" % temp, "--samples", "0", "--out", str(RUN_FOLDER / run_name(bench, band, corner, temp))]


def start(run, commit):
    """Run one bench through signoff sim and keep what it prints beside its folder.

    signoff judges every figure against the 1 MHz band's rows, so its exit status is kept but
    not taken as the run's result; collect reads the bench's own output. The run starts only on
    the clean tree of the commit that the runs began on, and records that commit.
    """
    name = run_name(*run)
    words = command(*run)
    if tree_commit() != commit:
        raise DirtyTree("%s: the checked-out commit is no longer %s" % (name, commit))
    print("start %s: %s" % (name, " ".join(words)), flush=True)
    begun = datetime.datetime.now(datetime.timezone.utc)
    with open(ROOT / RUN_FOLDER / (name + ".txt"), "w") as printout:
        status = subprocess.run(words, cwd=ROOT, stdout=printout, stderr=subprocess.STDOUT).returncode
    ended = datetime.datetime.now(datetime.timezone.utc)
    record = {"command": " ".join(words), "commit": commit, "exit": status,
              "started": begun.isoformat(timespec="seconds"), "ended": ended.isoformat(timespec="seconds")}
    (ROOT / RUN_FOLDER / (name + ".json")).write_text(json.dumps(record, indent=1) + "\n")
    print("end %s: signoff sim exited %d after %.0f s" % (name, status, (ended - begun).total_seconds()), flush=True)
    return status


def run_all(selected, commit):
    (ROOT / RUN_FOLDER).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        list(pool.map(lambda run: start(run, commit), selected))


# Reading a run

def figure_names(bench, band=None):
    """The figures that a bench prints in a band; cal names its attenuation at five cutoffs by the band."""
    if bench == "idd" and band not in (None, 3):
        return IDD_OTHER_BANDS
    if bench == "cal" and band is not None:
        return [gb.ATTEN_NAMES[band] if name == "atten_5mhz_db" else name for name in FIGURE_NAMES[bench]]
    return FIGURE_NAMES[bench]


def parse_bench_output(text, bench, band=None):
    """Views and figures from what one bench printed into its command.log.

    Every figure that the bench prints must be there exactly once as 'name = number', and the run
    must say which blocks it simulated as extracted layout and which as schematic.
    """
    if bench not in FIGURE_NAMES:
        raise FigureError("unknown bench %r" % bench)
    lines = text.splitlines()
    failures = [line for line in lines if line.startswith("%s bench failed:" % bench)]
    if failures:
        raise RunFailed(failures[0].split(":", 1)[1].strip())

    # figures
    figures = {}
    for line in lines:
        match = re.match(r"^\s*(\w+)\s*=(.*)$", line)
        if not match or match.group(1) not in figure_names(bench, band):
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in figures:
            raise FigureError("%s is printed twice" % name)
        try:
            figures[name] = float(value)
        except ValueError:
            raise FigureError("%s is not a number: %r" % (name, value)) from None
        if not np.isfinite(figures[name]):
            raise FigureError("%s is not finite: %r" % (name, value))
    missing = [name for name in figure_names(bench, band) if name not in figures]
    if missing:
        raise FigureError("missing from the %s output: %s" % (bench, ", ".join(missing)))

    # views
    views = {}
    for line in lines:
        for word in VIEW_WORDS:
            if line.startswith(word + ":"):
                if word in views:
                    raise FigureError("the %s blocks are printed twice" % word)
                names = [name.strip() for name in line.split(":", 1)[1].split(",")]
                views[word] = [] if names == ["none"] else names
    if set(views) != set(VIEW_WORDS) or not all(name for names in views.values() for name in names):
        raise FigureError("the %s output does not say which blocks are extracted and which schematic" % bench)
    return {"views": views, "figures": figures}


def signoff_failure(printout, bench):
    """signoff's account of a bench that gave no figures, such as a time-out, or None."""
    for line in printout.splitlines():
        if line.startswith(bench + " ") and "=" not in line.split(":", 1)[-1]:
            return line.split(":", 1)[1].strip()
    return None


def command_log(name, bench):
    """The one command.log of a run."""
    logs = sorted((ROOT / RUN_FOLDER / name / "spec" / bench).glob("*/command.log"))
    if len(logs) != 1:
        raise FigureError("%s: expected one command.log under %s, found %d" % (name, RUN_FOLDER / name, len(logs)))
    return logs[0]


def attenuation_at_five_cutoffs(folder, band):
    """Attenuation at five times the band's cutoff from the calibrated sweep that cal keeps."""
    freq, mag = measure.load_ac(Path(folder, "ac_calibrated.txt"))
    return measure.atten_db(freq, mag, at=5 * BAND_HZ[band])


def noise_to_cutoff(folder, band):
    """Input noise from 10 kHz to the band's cutoff, from the density that the noise bench keeps.

    The bench integrates to 1 MHz in every band, which in the lower bands reaches past the cutoff,
    where the input-referred density rises with the filter's loss.
    """
    freq, density = measure.load_ac(Path(folder, "input_noise.txt"))
    return measure.noise_rms(freq, density, NOISE_START_HZ, BAND_HZ[band])


def collect_run(name, run):
    """One run's record: its command, view, figures, or the reason it failed."""
    bench, band, corner, temp = run
    record_path = ROOT / RUN_FOLDER / (name + ".json")
    if not record_path.exists():
        raise FigureError("%s has not been run (no %s)" % (name, record_path.relative_to(ROOT)))
    record = json.loads(record_path.read_text())
    record.update(bench=bench, band=BAND_NAMES[band], corner=corner, temp=temp)
    log = command_log(name, bench)
    try:
        record.update(parse_bench_output(log.read_text(), bench, band))
    except (FigureError, RunFailed) as error:
        reason = str(error) if isinstance(error, RunFailed) else None
        reason = reason or signoff_failure((ROOT / RUN_FOLDER / (name + ".txt")).read_text(), bench)
        if reason is None:
            raise FigureError("%s: %s" % (name, error)) from None
        record.update(status="failed", reason=reason)
        return record
    record["status"] = "done"
    if bench == "cal":
        record["derived"] = {"atten_5fc_db": attenuation_at_five_cutoffs(log.parent, band)}
    if bench == "noise" and BAND_HZ[band] <= NOISE_STOP_HZ:
        record["derived"] = {"in_band_uvrms": noise_to_cutoff(log.parent, band) * 1e6}
    return record


def collect(runs):
    """Every run's record, and the names of the runs that failed."""
    records, failed = {}, []
    for name, run in runs.items():
        record = collect_run(name, run)
        records[name] = record
        if record["status"] != "done":
            failed.append(name)
        shown = ", ".join("%s %g" % item for item in record.get("figures", {}).items())
        print("%s: %s" % (name, shown or "failed: " + record["reason"]), flush=True)
    return records, failed


# Noise of the calibration decisions

DECISION_SOURCE = "cal_typical_27C_1MHZ"
DECISION_FOLDER = RUN_FOLDER / "decision_noise_typical_27C_1MHZ"
DECISION_BAND = 2
DECISION_STOP_HZ = 100e6
DECISION_ANALYSIS = """
.control
op
noise v(outp, outn) Vdiff dec 40 10k %g
setplot noise1
wrdata output_noise.txt onoise_spectrum
.endc
""" % DECISION_STOP_HZ
# cutoff error per unit threshold error of the step, from the ideal step response at the sample
SENSITIVITY = 1.26


def divider_step_fraction(folder):
    """The calibration step A as a fraction of VDDA, from the divider_dc run beside the decision noise run."""
    path = Path(folder, "divider_dc.log")
    if not path.exists():
        raise FigureError("%s is missing: run python3 scripts/datasheet_runs.py run" % path)
    try:
        fractions = spice.values(path.read_text(), [name + "_fraction" for name in fm.TAP_NAMES])
        taps = fm.taps_from_fractions(fractions)
    except (spice.SimulationError, fm.ModelError) as error:
        raise FigureError("%s: %s" % (path, error)) from None
    return taps["hi"] - taps["lo"]


def decision_noise_deck(source):
    """A .noise deck of the IP held in a calibration trial at the code found, on the cal run's files.

    The divider, the tap switches and the comparator are on, as during a trial, and the operating
    point starts from the end of the calibration record.
    """
    sys.path.insert(0, str(ROOT / "benches"))
    import noise as noise_bench

    corner = decision_corner(source)
    found = gb.read_calibration(source, corner["vlogic"])
    deck = gb.static_deck(corner, DECISION_BAND, found["code"], 0, noise_bench.NOISE_INPUTS, DECISION_ANALYSIS,
                          start=found["final"], cal=1, step=1, comp_en=1, trim=found["trim"])
    return deck, found


def decision_corner(source):
    """The typical corner on the cal run's own header and cells."""
    return {"corner": "typical", "header": str(source / "header.spice"), "netlist": str(source / "cells.spice"),
            "vdd": 3.3, "vlogic": 1.2}


def run_decision_noise():
    """Run the .noise deck of a calibration trial in the 1 MHz band at typical, and the divider's taps beside it."""
    import model_decks as md
    source = command_log(DECISION_SOURCE, "cal").parent
    deck, found = decision_noise_deck(source)
    print("decision noise: code %d, trim %d, from %s" % (found["code"], found["trim"], source.relative_to(ROOT)),
          flush=True)
    spice.run(deck, ROOT / DECISION_FOLDER, "decision_noise")
    md.divider_taps(decision_corner(source), ROOT / DECISION_FOLDER)


def decision_noise(gain, vdd=3.3):
    """Cutoff error from output noise at one decision, as a sigma in percent.

    The output noise is integrated up to DECISION_STOP_HZ, far past the filter's roll-off, and
    referred to the differential output step of the trial.
    """
    freq, density = measure.load_ac(ROOT / DECISION_FOLDER / "output_noise.txt")
    output_rms = measure.noise_rms(freq, density, freq[0], DECISION_STOP_HZ)
    step = 2 * divider_step_fraction(ROOT / DECISION_FOLDER) * vdd * gain
    return {"output_uvrms": output_rms * 1e6,
            "output_20mhz_uvrms": measure.noise_rms(freq, density, freq[0], 20e6) * 1e6,
            "output_step_mv": step * 1e3,
            "cutoff_sigma_pct": 100 * SENSITIVITY * output_rms / step}


def passband_gain(name, bench="cal"):
    """Low-frequency gain of a cal run's calibrated sweep."""
    freq, mag = measure.load_ac(command_log(name, bench).parent / "ac_calibrated.txt")
    return float(mag[0])


def git(*words, root=None):
    result = subprocess.run(["git", *words], cwd=root or ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DirtyTree("git %s failed: %s" % (" ".join(words), result.stderr.strip()))
    return result.stdout


def tree_commit(root=None):
    """The full hash of the commit checked out, on a tree that holds nothing else.

    Any change to a tracked file, staged or not, and any untracked file outside run/ and build/,
    where the runs write, makes the tree dirty.
    """
    commit = git("rev-parse", "--verify", "HEAD", root=root).strip()
    changes = [line for line in git("status", "--porcelain", "--untracked-files=all", root=root).splitlines()
               if not (line.startswith("?? ") and line[3:].startswith(("run/", "build/")))]
    if changes:
        raise DirtyTree("the tree holds changes that commit %s does not: %s%s"
                        % (commit[:7], "; ".join(changes[:5]), " and %d more" % (len(changes) - 5) if len(changes) > 5 else ""))
    return commit


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["run", "collect", "list"])
    parser.add_argument("names", nargs="*", help="runs to make; by default every run not yet recorded")
    arguments = parser.parse_args()
    runs = {run_name(*run): run for run in plan()}

    # list the plan
    if arguments.step == "list":
        for name, run in runs.items():
            print("%s: %s" % (name, " ".join(command(*run))))
        return

    # make the runs
    if arguments.step == "run":
        unknown = [name for name in arguments.names if name not in runs]
        if unknown:
            sys.exit("datasheet_runs: no such run: %s" % ", ".join(unknown))
        names = arguments.names or [name for name in runs if not (ROOT / RUN_FOLDER / (name + ".json")).exists()]
        try:
            commit = tree_commit()
            print("datasheet_runs: %d runs, %d at a time, on commit %s" % (len(names), PARALLEL_RUNS, commit), flush=True)
            run_all([runs[name] for name in names], commit)
            if DECISION_SOURCE in names or not (ROOT / DECISION_FOLDER / "output_noise.txt").exists():
                if tree_commit() != commit:
                    raise DirtyTree("decision noise: the checked-out commit is no longer %s" % commit)
                run_decision_noise()
                (ROOT / DECISION_FOLDER / "commit").write_text(commit + "\n")
        except DirtyTree as error:
            sys.exit("datasheet_runs: stopped before the run: %s" % error)
        return

    # collect every figure
    records, failed = collect(runs)
    estimate = decision_noise(passband_gain(DECISION_SOURCE))
    print("decision noise: %.1f uVrms at the output against a %.1f mV step, %.2f%% of cutoff (sigma)"
          % (estimate["output_uvrms"], estimate["output_step_mv"], estimate["cutoff_sigma_pct"]), flush=True)
    result = {"generator": "scripts/datasheet_runs.py collect", "runs": records,
              "decision_noise": dict(estimate, run=str(DECISION_FOLDER), source=DECISION_SOURCE)}
    (ROOT / FIGURES_FILE).write_text(json.dumps(result, indent=1) + "\n")
    print("datasheet_runs: %d runs collected into %s" % (len(records), FIGURES_FILE), flush=True)
    if failed:
        sys.exit("datasheet_runs: %d runs failed: %s" % (len(failed), ", ".join(failed)))


if __name__ == "__main__":
    main()
