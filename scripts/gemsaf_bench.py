"""Whole-circuit decks for the command benches"""
import fcntl
import hashlib
import math
import os
import shutil
from pathlib import Path

import numpy as np

import spice

ROOT = spice.ROOT
CLOCK_HZ = 16e6
CLOCK_NS = 1e9 / CLOCK_HZ
BANDS = {0: ("100KHZ", 100e3), 1: ("500KHZ", 500e3), 2: ("1MHZ", 1e6), 3: ("5MHZ", 5e6)}
# cycles from release to sample, rest cycles before each of the six trials, start window,
# as the logic runs them
BAND_TIMING = {0: (50, (270, 380, 300, 240, 240, 240), 560),
               1: (10, (54, 76, 60, 48, 48, 48), 112),
               2: (5, (27, 38, 30, 24, 24, 24), 56),
               3: (1, (6, 8, 6, 5, 5, 5), 56)}
CYCLES_TO_DONE = {band: start + sum(rests) + 6 * cycles + 2 for band, (cycles, rests, start) in BAND_TIMING.items()}
PARENTS = ["circuits/input_select.sp", "circuits/wire_loads.sp", "circuits/gemsaf_analog.sp"]
LOAD_PF = 0.50
# Supplies and IREF ramp over the first microsecond. RST_N rises half a clock period after the
# reset hold that README states, between clock edges.
SUPPLY_RAMP_US = 1.0
RESET_HOLD_US = 3.0
RESET_RELEASE_US = SUPPLY_RAMP_US + RESET_HOLD_US + CLOCK_NS / 2 / 1000
# The clock starts four cycles before the reset release, since it reaches only the logic, which
# ignores it in reset; each of its edges costs the supply ramp and the reset hold time points.
CLOCK_START_CYCLES = int(RESET_RELEASE_US * 1000 / CLOCK_NS) - 4
# The VDDA ramp is written as a corner every 4 ns while it rises, since each corner is a breakpoint
# after which ngspice cuts its step to a tenth of the interval: the steps stay under 2 ns while the
# isolbox diodes turn on, where longer ones stall at ff, 3.6 V, -40 C, and the transients may then
# take steps of up to 10 ns.
RAMP_CORNER_NS = 4.0
RAMP_CORNERS_UNTIL_US = 1.0
MAX_STEP_NS = 10.0
RECORD = ("v(clk) v(rst_n) v(done) v(outp) v(outn) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(half) "
          "v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(comp) v(step) v(zero) "
          "v(xip.xcore.n1p) v(xip.xcore.n1n) v(xip.xcore.n2p) v(xip.xcore.n2n)")
WELL_NODES = ["xip.xcore.n1p", "xip.xcore.n1n", "xip.xcore.n2p", "xip.xcore.n2n", "outp", "outn"]
LOGIC_OUTPUTS = (["code%d" % b for b in range(5, -1, -1)] + ["half"]
                 + ["band_sel%d" % b for b in range(3, -1, -1)]
                 + ["trim%d" % b for b in range(5, -1, -1)] + ["zero", "cal", "step", "comp_en"])
# the logic harness buffers these, DONE's included, in this order
HARNESS_OUTPUTS = LOGIC_OUTPUTS + ["done"]


def clock_wave(start_cycles=0):
    """The 16 MHz clock from start_cycles periods on, rising in 1 ns and falling over the rest of the period.

    The logic acts on rising edges only. Two corners a period in place of four take out the falling
    edge's time points: ngspice cuts its step to a tenth of the interval after each corner.
    """
    return "pwl(0 0 1n {vlogic} %gn 0 r=0 td=%gn)" % (CLOCK_NS, start_cycles * CLOCK_NS)


def start_window_us(band):
    """Time from reset release to the first trim trial, W0 - 36 clock cycles, which the logic leaves for bias settling."""
    return (BAND_TIMING[band][2] - 36) * CLOCK_NS / 1000


def trim_start_us(band):
    """When the first trim trial starts in a calibration run, from time zero."""
    return RESET_RELEASE_US + start_window_us(band)


def band_from_env(environ):
    """Band index from SIGNOFF_BAND, the 1 MHz band when unset."""
    text = environ.get("SIGNOFF_BAND", "2")
    try:
        band = int(float(text))
    except ValueError as error:
        raise spice.SimulationError("SIGNOFF_BAND %r is not one of 0, 1, 2, 3" % text) from error
    if band not in BANDS:
        raise spice.SimulationError("SIGNOFF_BAND %r is not one of 0, 1, 2, 3" % text)
    return band


def load_from_env(environ):
    """Output load per side in pF from SIGNOFF_LOAD, the rated load when unset."""
    text = environ.get("SIGNOFF_LOAD", str(LOAD_PF))
    try:
        load = float(text)
    except ValueError as error:
        raise spice.SimulationError("SIGNOFF_LOAD %r is not a load in pF" % text) from error
    if not 0.1 <= load <= 2.0:
        raise spice.SimulationError("SIGNOFF_LOAD %g pF is outside 0.1 to 2 pF" % load)
    return load


def header(corner, load_pf=LOAD_PF, klu=False, gmin=None):
    """Kit, corner, cells and the levels above the leaf cells.

    KLU runs the cold corner's transients three times faster than the default solver, whose
    pivoting then dominates each iteration. It fails this circuit's operating point and breaks
    .noise, so only decks that start from a supply ramp use it. The raised iteration limits let
    the cold corner's operating points converge past the isolbox diodes. gmin, where given,
    replaces ngspice's 1e-12 S across each junction.
    """
    lines = ["* Gemsaf whole circuit at %s" % corner["corner"],
             ".include %s" % corner["header"],
             ".include %s" % corner["netlist"]]
    lines += [".include %s" % (ROOT / parent) for parent in PARENTS]
    lines += [".param vdd=%g vlogic=%g load=%gp" % (corner["vdd"], corner["vlogic"], load_pf),
              ".option method=gear reltol=1e-4 noopiter itl1=1000 itl6=1000" + (" klu" if klu else "")
              + (" gmin=%g" % gmin if gmin else "")]
    return "\n".join(lines) + "\n"


def supply_ramp(level, ramp_us=SUPPLY_RAMP_US, until_us=RAMP_CORNERS_UNTIL_US, corner_ns=RAMP_CORNER_NS):
    """A PWL ramp from 0 to level in ramp_us, with a corner every corner_ns up to until_us."""
    corners = int(round(until_us * 1000 / corner_ns))
    words = ["0 0"]
    for k in range(1, corners + 1):
        time_ns = k * corner_ns
        share = min(time_ns / (ramp_us * 1000), 1.0)
        words.append("%gn %s" % (time_ns, "{%s}" % level if share == 1.0 else "{%s*%.6g}" % (level, share)))
    return "pwl(%s)" % " ".join(words)


def pins(band, supply_ramp_on):
    """Supplies, reference current, band pins, filter input pins and loads."""
    vdd = supply_ramp("vdd") if supply_ramp_on else "{vdd}"
    vlogic = "pwl(0 0 1u {vlogic})" if supply_ramp_on else "{vlogic}"
    iref = "pwl(0 0 1u 1u)" if supply_ramp_on else "1u"
    bit = lambda value: "{vlogic}" if value else "0"
    return f"""
* supplies and reference
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vlogic}
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref {iref}

* band pins through 1 kOhm
Vband1 band1_src 0 {bit(band & 2)}
Vband0 band0_src 0 {bit(band & 1)}
Rband1 band1_src band1 1k
Rband0 band0_src band0 1k

* output loads
Cloadp outp 0 {{load}}
Cloadn outn 0 {{load}}
"""


def analog(comp_node="comp"):
    outputs = " ".join(LOGIC_OUTPUTS)
    return f"""
* IP analog part
Xip inp_pin inn_pin outp outn iref {outputs} {comp_node} vlogic vdd 0 gemsaf_analog
"""


def calibration_deck(corner, band, stop_us, load_pf=LOAD_PF, inputs=None, supply_record=False):
    """Supply ramp, reset release and the on-chip search with the logic in d_cosim."""
    release = RESET_RELEASE_US
    inputs = inputs or """
* filter input pins at the rated common mode through 1 kOhm
Vinp inp_src 0 pwl(0 0 1u {0.9*vdd})
Vinn inn_src 0 pwl(0 0 1u {0.9*vdd})
Rinp inp_src inp_pin 1k
Rinn inn_src inn_pin 1k
"""
    outputs = " ".join(LOGIC_OUTPUTS)
    supply_save = "i(Vdd)" if supply_record else ""
    supply_write = "wrdata supply.txt i(Vdd)" if supply_record else ""
    return header(corner, load_pf, klu=True) + pins(band, True) + inputs + f"""
* 16 MHz clock with 1 ns rising edges, reset released between edges
Vclk clk_src 0 {clock_wave(CLOCK_START_CYCLES)}
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 {release:g}u 0 {release + 0.001:g}u {{vlogic}})
Rrst rst_src rst_n 1k

* logic in d_cosim, buffered by kit cells
.include logic.sp
Xlogic clk rst_n band1 band0 comp {outputs} done vlogic 0 logic
""" + analog() + f"""
.control
save {RECORD} {supply_save}
tran 2n {stop_us:g}u 0 {MAX_STEP_NS:g}n
wrdata calibration.txt {RECORD}
{supply_write}
rusage time totiter traniter tranpoints tranaccept tranrejected
.endc
.end
"""


def place_logic(folder):
    """Copy the logic harness into a run folder, with the compiled logic linked beside it.

    ngspice may lower the case of a d_cosim path, so the harness names a link in the run folder.
    """
    compiled = ROOT / "build/rtl/gemsaf_cal.vvp"
    if not compiled.exists():
        raise spice.SimulationError("%s is missing: run make rtl" % compiled)
    link = Path(folder, "cosim_logic.vvp")
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(compiled)
    harness = (ROOT / "benches/include/logic.sp").read_text()
    if "$ROOT/build/rtl/gemsaf_cal.vvp" not in harness:
        raise spice.SimulationError("the logic harness no longer names $ROOT/build/rtl/gemsaf_cal.vvp")
    Path(folder, "logic.sp").write_text(harness.replace("$ROOT/build/rtl/gemsaf_cal.vvp", "./cosim_logic.vvp"))


def read_calibration(folder, vlogic):
    """Code, cycles to done and the lowest tail VDS from the calibration transient."""
    path = Path(folder, "calibration.txt")
    if not path.exists():
        raise spice.SimulationError("no calibration record in %s" % folder)
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(RECORD.split()) or len(data) < 100:
        raise spice.SimulationError("calibration record %s is garbled" % path)
    time = data[:, 0]
    column = {name[2:-1]: data[:, 2 * k + 1] for k, name in enumerate(RECORD.split())}
    clk, rst, done, outp, outn = (column[name] for name in ("clk", "rst_n", "done", "outp", "outn"))
    threshold = vlogic / 2
    released = np.nonzero(rst > threshold)[0]
    if not len(released):
        raise spice.SimulationError("reset was never released")
    t_release = time[released[0]]
    finished = np.nonzero((done > threshold) & (time > t_release))[0]
    if not len(finished):
        raise spice.SimulationError("DONE never rose")
    t_done = time[finished[0]]
    rising = np.nonzero((clk[:-1] < threshold) & (clk[1:] >= threshold))[0] + 1
    edges = time[rising]
    cycles = int(np.count_nonzero((edges > t_release) & (edges <= t_done)))
    high = lambda name: int(column[name][-1] > threshold)
    code = sum(high("code%d" % bit) << bit for bit in range(6))
    trim = sum(high("trim%d" % bit) << bit for bit in range(6))
    zero = column["zero"]
    zero_falls = np.nonzero((time[1:] > t_release) & (zero[:-1] >= threshold) & (zero[1:] < threshold))[0] + 1
    if not len(zero_falls):
        raise spice.SimulationError("ZERO never fell after the release")
    trim_offset = float(np.interp(time[zero_falls[0]] - 5e-9, time, outp - outn))
    window = (time >= t_release) & (time <= t_done)
    tail_vds = float(min(outp[window].min(), outn[window].min()))
    final = {node: float(column[node][-1]) for node in WELL_NODES}
    return {"code": code, "half": high("half"), "trim": trim, "cycles": cycles, "final": final, "t_done": t_done,
            "tail_vds_min_v": tail_vds, "trim_offset_v": trim_offset}


def static_logic(code, half, band, cal=0, zero=0, step=0, comp_en=0, trim=32, ramp=False):
    """Logic outputs held at one state, each through a kit buffer as in the calibration run.

    ngspice draws each device's mismatch in netlist order, so these buffers, DONE's included,
    stand in the same order as in the logic harness; the IP after them then gets the same draws
    as in the calibration run, and a mismatch sample is the same chip in both decks.
    """
    levels = logic_levels(code, half, band, cal, zero, step, comp_en, trim)
    high = "pwl(0 0 1u {vlogic})" if ramp else "{vlogic}"
    lines = ["* logic outputs held, through kit buffers"]
    for name in HARNESS_OUTPUTS:
        lines.append("V%s %s_held 0 %s" % (name, name, high if levels[name] else "0"))
        lines.append("Xbuf_%s %s %s_held vlogic 0 sg13g2_buf_2" % (name, name, name))
    return "\n".join(lines) + "\n"


def logic_levels(code, half, band, cal, zero, step, comp_en, trim):
    """Logic output levels, 0 or 1, by output name."""
    levels = {}
    for bit in range(6):
        levels["code%d" % bit] = (code >> bit) & 1
        levels["trim%d" % bit] = (trim >> bit) & 1
    for bit in range(4):
        levels["band_sel%d" % bit] = int(bit == band)
    levels.update(half=half, zero=zero, cal=cal, step=step, comp_en=comp_en, done=0)
    return levels


def timed_logic(states):
    """Logic outputs stepping through (time_ns, levels) states, each through a kit buffer.

    Each change is a 100 ps ramp, as the cosimulated logic drives its buffers.
    """
    lines = ["* logic outputs in time, through kit buffers, in the harness's order"]
    for name in HARNESS_OUTPUTS:
        points = []
        for time_ns, levels in states:
            value = "{vlogic}" if levels[name] else "0"
            if not points:
                points.append("0 %s" % value)
                continue
            points.append("%gn %s" % (time_ns, points[-1].split()[1]))
            points.append("%gn %s" % (time_ns + 0.1, value))
        lines.append("V%s %s_held 0 pwl(%s)" % (name, name, " ".join(points)))
        lines.append("Xbuf_%s %s %s_held vlogic 0 sg13g2_buf_2" % (name, name, name))
    return "\n".join(lines) + "\n"


def nodeset(final):
    """Start the operating point from the end of the calibration run.

    The kit's isolbox diodes have a breakdown term that overflows far from the true point, and
    at the cold corner every stepping method then fails unless the well nodes start near it.
    """
    if not final:
        return ""
    return ".nodeset " + " ".join("v(%s)=%.4f" % (node, value) for node, value in final.items()) + "\n"


def static_deck(corner, band, code, half, inputs, analysis, load_pf=LOAD_PF, ramp=False, start=None, **levels):
    """The IP at a fixed code, with the given input sources and analysis.

    With ramp, the supplies rise from zero in the first microsecond, so a transient needs no
    operating point and can use KLU. Otherwise start holds node voltages for the operating point.
    Further logic levels (cal, zero, step, comp_en, trim) go to static_logic.
    """
    return (header(corner, load_pf, klu=ramp) + pins(band, ramp) + inputs
            + static_logic(code, half, band, ramp=ramp, **levels)
            + analog("comp_idle") + nodeset(start) + analysis + "\n.end\n")


AC_INPUTS = """
* differential AC input through 1 kOhm per pin
Vinp inp_src 0 dc {0.9*vdd} ac 0.5
Vinn inn_src 0 dc {0.9*vdd} ac 0.5 180
Rinp inp_src inp_pin 1k
Rinn inn_src inn_pin 1k
"""

AC_ANALYSIS = """
.control
op
let output_cm = (v(outp) + v(outn)) / 2
echo "output_cm_v = $&output_cm"
ac dec 40 10k 50meg
let gain = mag(v(outp) - v(outn))
wrdata ac.txt gain
.endc
"""


# attenuation at five times the band's cutoff, named by its frequency; the 1 MHz band's is the
# attenuation row's atten_5mhz_db
ATTEN_NAMES = {0: "atten_500khz_db", 1: "atten_2500khz_db", 2: "atten_5mhz_db", 3: "atten_25mhz_db"}


def ac_figures(folder, band):
    """Cutoff, its error, peaking and the attenuation at five times the band's cutoff from the .ac sweep."""
    import measure
    freq, mag = measure.load_ac(Path(folder, "ac.txt"))
    fc = measure.f3db(freq, mag)
    target = BANDS[band][1]
    return {"fc_hz": fc, "error_pct": measure.cutoff_error_pct(fc, target),
            "peaking_db": measure.peaking_db(freq, mag), ATTEN_NAMES[band]: measure.atten_db(freq, mag, at=5 * target)}


def netlist_views(path):
    """Which cells of a signoff netlist are extracted and which are schematic.

    signoff heads each cell with the comment '* NAME', and a drawn cell also with
    '* NAME, extracted ...', in the comment lines just above its .subckt line.
    """
    lines = Path(path).read_text().splitlines()
    views = {}
    for number, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()
        if len(words) < 2:
            raise spice.SimulationError("netlist %s has a .subckt line with no name" % path)
        name = words[1]
        head = []
        for above in reversed(lines[:number]):
            if not above.startswith("*"):
                break
            head.append(above.strip())
        if "* %s" % name not in head:
            raise spice.SimulationError("netlist %s does not say how %s was made" % (path, name))
        extracted = any(line.startswith("* %s, extracted" % name) for line in head)
        views[name] = "extracted" if extracted else "schematic"
    if not views:
        raise spice.SimulationError("netlist %s holds no cell" % path)
    return views


def say_views(corner):
    """Print which blocks this run simulates as extracted layout and which as schematic."""
    views = netlist_views(corner["netlist"])
    for view in ("extracted", "schematic"):
        names = [name for name, kind in views.items() if kind == view]
        print("%s: %s" % (view, ", ".join(names) if names else "none"), flush=True)
    return views


SAME_CHIP_V = 0.2e-3


def check_same_chip(corner, band, folder, found, load_pf=LOAD_PF):
    """Show that a static deck simulates the chip that was calibrated.

    The core's output offset with both inputs on LO at code 32, as at the end of the offset trim,
    is a few millivolts under mismatch and differs from sample to sample, so a static deck whose
    mismatch draws had shifted would show it.
    """
    analysis = """
.control
op
let offset = v(outp) - v(outn)
echo "static_offset_v = $&offset"
.endc
"""
    text = static_deck(corner, band, 32, 0, AC_INPUTS, analysis, load_pf, start=found["final"],
                       cal=1, zero=1, comp_en=1, trim=found["trim"])
    output = spice.run(text, folder, "same_chip")
    static = spice.values(output, ["static_offset_v"])["static_offset_v"]
    if abs(static - found["trim_offset_v"]) > SAME_CHIP_V:
        raise spice.SimulationError("the static deck is another chip: offset %.3f mV against %.3f mV in the calibration"
                                    % (static * 1e3, found["trim_offset_v"] * 1e3))
    print("same chip: offset %.3f mV in the static deck, %.3f mV in the calibration"
          % (static * 1e3, found["trim_offset_v"] * 1e3), flush=True)


# Calibrations by deck, shared by the benches of one run: cal, noise and hd3 calibrate the same
# chip at the same corner. make clean empties it.
CALIBRATIONS = ROOT / "build/calibrations"


def deck_key(text, folder):
    """A hash of a deck and of every file it includes, whatever folder each include names.

    Comment lines are left out: signoff heads each bench's netlist with the bench's name.
    """
    digest = hashlib.sha256()
    digest.update(os.environ.get("PDK_ROOT", "").encode())

    def add(text, folder, depth):
        for line in text.splitlines():
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            words = line.split(None, 1)
            if len(words) == 2 and words[0].lower() == ".include":
                path = Path(words[1].strip().strip("'\""))
                path = path if path.is_absolute() else Path(folder, path)
                if not path.exists():
                    raise spice.SimulationError("deck includes %s, which is missing" % path)
                if depth > 4:
                    raise spice.SimulationError("includes nest deeper than 4 at %s" % path)
                digest.update(b".include\n")
                add(path.read_text(errors="replace"), path.parent, depth + 1)
            else:
                digest.update(line.encode() + b"\n")

    add(text, folder, 0)
    compiled = Path(folder, "cosim_logic.vvp")
    if compiled.exists():
        digest.update(compiled.read_bytes())
    return digest.hexdigest()


def run_once(text, folder, name, records):
    """Run a deck, or take its records from a run of the same deck by another bench.

    A bench that finds the deck running waits for it. A run that failed leaves no records, and
    the next bench runs the deck itself.
    """
    key = deck_key(text, folder)
    entry = CALIBRATIONS / key
    entry.mkdir(parents=True, exist_ok=True)
    with open(entry / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        origin = entry / "origin"
        if origin.exists():
            for record in records:
                if not (entry / record).exists():
                    raise spice.SimulationError("the shared run %s lacks %s" % (entry, record))
                shutil.copy(entry / record, Path(folder, record))
            Path(folder, name + ".sp").write_text(text)
            print("%s: the same deck ran in %s (deck %s); its records are taken"
                  % (name, origin.read_text().strip(), key[:12]), flush=True)
            return
        spice.run(text, folder, name)
        for record in records:
            shutil.copy(Path(folder, record), entry / record)
        origin.write_text(str(Path(folder).resolve()) + "\n")


def calibrate(corner, band, folder, load_pf=LOAD_PF, after_us=0.25, supply_record=False):
    """Run the search from power-up and return what it found."""
    stop_us = RESET_RELEASE_US + CYCLES_TO_DONE[band] * CLOCK_NS / 1000 + after_us
    Path(folder).mkdir(parents=True, exist_ok=True)
    place_logic(folder)
    print("calibration: power-up from 0 us, reset release at %.3f us, DONE due after %d cycles, run to %.2f us"
          % (RESET_RELEASE_US, CYCLES_TO_DONE[band], stop_us), flush=True)
    records = ["calibration.txt"] + (["supply.txt"] if supply_record else [])
    run_once(calibration_deck(corner, band, stop_us, load_pf, supply_record=supply_record), folder, "calibration",
             records)
    found = read_calibration(folder, corner["vlogic"])
    print("calibration: trim %d, code %d, half %d, done after %d cycles"
          % (found["trim"], found["code"], found["half"], found["cycles"]), flush=True)
    return found


def cpu_seconds():
    """User plus system time of this process and of every child it has waited for."""
    import resource
    return sum(usage.ru_utime + usage.ru_stime for usage in
               (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def run_bench(name, body):
    """Run a bench's main function, turn its failures into a non-zero exit, and print its time.

    The time line is what scripts/bench_times.py gathers after a sign-off run. A failure's reason
    comes after it, as the last line, which signoff quotes.
    """
    import sys
    import time
    start = time.monotonic()

    def say_time():
        print("bench time: %s, %.0f s CPU, %.0f s wall" % (name, cpu_seconds(), time.monotonic() - start), flush=True)

    try:
        body()
    except (spice.SimulationError, ValueError, OSError) as error:
        say_time()
        print("%s bench failed: %s" % (name, error), file=sys.stderr, flush=True)
        sys.exit(1)
    say_time()
