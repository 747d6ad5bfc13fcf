"""ngspice runs for the command benches"""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
# lines that the d_cosim wrapper of the logic prints at each step of the calibration
PROGRESS = "logic:"
ERROR_WORDS = ("simulation(s) aborted", "Error:", "error:", "Timestep too small", "singular matrix", "Transient op")


class SimulationError(RuntimeError):
    pass


def corner():
    """Return the corner that signoff handed to this command."""
    names = ["CORNER", "VDD", "TEMP", "HEADER", "NETLIST", "DIR"]
    missing = [n for n in names if not os.environ.get("SIGNOFF_" + n)]
    if missing:
        raise SimulationError("not started by signoff: SIGNOFF_%s unset" % ", SIGNOFF_".join(missing))
    values = {n.lower(): os.environ["SIGNOFF_" + n] for n in names}
    values["vdd"] = float(values["vdd"])
    values["temp"] = float(values["temp"])
    values["vlogic"] = float(os.environ.get("SIGNOFF_VLOGIC", "1.2"))
    values["dir"] = Path(values["dir"])
    return values


def write_spiceinit(folder):
    """Load the kit's compact models and keep each run on one thread."""
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += ["osdi %s" % (osdi / name) for name in KIT_OSDI]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name, tolerate=None):
    """Write a deck, run ngspice in batch mode, and return its output.

    The standard output goes to the log as ngspice writes it, and its progress lines, those that
    begin with PROGRESS, are printed as they come; the error output follows it at the end. Lines
    that match the regular expression tolerate are left out of the error scan; the caller reads
    and judges them.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / (name + ".sp")
    deck.write_text(deck_text)
    log = folder / (name + ".log")
    print("running %s in %s" % (deck.name, folder), flush=True)
    # Keep the error output apart, since ngspice writes it unbuffered and it would split a line
    # of the buffered standard output that a reader parses.
    errors = folder / (name + ".stderr")
    lines = []
    try:
        with open(log, "w") as stream, open(errors, "w") as error_stream, \
                subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, text=True,
                                 stdout=subprocess.PIPE, stderr=error_stream) as process:
            for line in process.stdout:
                lines.append(line)
                stream.write(line)
                if line.startswith(PROGRESS):
                    print(line.rstrip("\n"), flush=True)
            returncode = process.wait()
            error_text = errors.read_text()
            stream.write(error_text)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    errors.unlink()
    output = "".join(lines) + error_text
    if returncode != 0:
        raise SimulationError("%s: ngspice exited %d, see %s" % (deck.name, returncode, log))
    scanned = output
    if tolerate is not None:
        scanned = "\n".join(line for line in output.splitlines() if not tolerate.match(line))
    for word in ERROR_WORDS:
        if word in scanned:
            raise SimulationError("%s: '%s' in %s" % (deck.name, word, log))
    return output


def values(output, names):
    """Read 'name = number' lines; every name asked for must be there once."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SimulationError("%s printed twice" % match.group(1))
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SimulationError("%s is not a number: %s" % (match.group(1), match.group(2))) from error
    missing = [n for n in names if n not in found]
    if missing:
        raise SimulationError("missing from the output: " + ", ".join(missing))
    return found


def read_wrdata(path, count, what, stop_s, least=100):
    """Time and the count value columns of a wrdata record that reaches stop_s.

    wrdata writes a time column before each vector; they must all agree.
    """
    import numpy as np
    path = Path(path)
    if not path.exists():
        raise SimulationError("no %s record %s" % (what, path))
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError("%s record %s is garbled: %s" % (what, path, error)) from error
    if data.shape[1] != 2 * count or len(data) < least:
        raise SimulationError("%s record %s is garbled: %d columns, %d rows" % (what, path, data.shape[1], len(data)))
    time = data[:, 0]
    if any(not np.array_equal(time, data[:, 2 * k]) for k in range(1, count)):
        raise SimulationError("%s record %s is garbled: its time columns differ" % (what, path))
    if time[-1] < stop_s * (1 - 1e-6):
        raise SimulationError("%s record %s ends at %.4g s, before %.4g s" % (what, path, time[-1], stop_s))
    return time, [data[:, 2 * k + 1] for k in range(count)]
