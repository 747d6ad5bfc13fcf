"""Power sequencing bench: the whole IP through the supply sequences of a microcontroller"""
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import gemsaf_bench as gb
import measure
import spice
import startup

BAND = 2
CODE = 32
TOLERANCE = 0.01
# Each case ends 7 us after its last supply is valid; its last 2 us must be steady.
AFTER_US = 7.0
FINAL_US = 2.0
# Steps may grow past the 2 ns print step where nothing moves fast, as in the 100 us ramp and
# while a supply sits at 0 V; the LTE control still shortens them at every edge.
PRINT_STEP_NS = 2.0
DIP_V = 1.5
# The kit's isolbox diodes are modelled for reverse bias, and where VDDA falls below the core's
# nodes they conduct forward. Each record has stalled with a time step too small somewhere under
# some solver setting at some corner: on a ramp, after a fall, or inside the dip, and the place
# moves with the order of the netlist's elements. A record that stalls is run again with the next
# settings; the figures come from the first that completes. None of the settings is coarse for a
# hold read to 1% of a microamp or a current limit of a microamp.
ATTEMPTS = [{"gmin": None, "corners": False, "options": ""},
            {"gmin": 1e-10, "corners": False, "options": ""},
            {"gmin": None, "corners": True, "options": ""},
            {"gmin": None, "corners": True, "options": "abstol=1e-10"},
            {"gmin": None, "corners": True, "options": "reltol=1e-3"},
            {"gmin": None, "corners": True, "options": "method=trap"},
            {"gmin": 1e-10, "corners": True, "options": "abstol=1e-10"}]
# an edge of VDDA with corners, as gb.supply_ramp writes the calibration's ramp
EDGE_CORNER_NS = 2.0
EDGE_HOLD_US = 0.5
IREF_A = 1e-6
RECORD = startup.RECORD + ["i(Vdd)", "i(Vlogic)"]

# Supply waveforms as (time in us, level) corners, with "vdd", "vlogic" and "iref" standing for
# each supply's valid level. Each case names the time its last supply is valid again.
RECORDS = {
    "cycle": {
        "vdd": [(0, 0), (1, "vdd"), (9, "vdd"), (10, 0), (30, 0), (31, "vdd"), (39, "vdd"),
                (39.5, DIP_V), (49.5, DIP_V), (50, "vdd")],
        "iref": [(0, 0), (1, "iref"), (9, "iref"), (10, 0), (30, 0), (31, "iref")],
        "vlogic": [(0, 0), (1, "vlogic")],
        "cases": {"together_1us": 1, "power_cycle": 31, "dip": 50},
        # VDDA and IREF at 0 V with VLOGIC valid, once the fall has passed
        "vdda_off": (25, 29),
    },
    "slow_ramp": {
        "vdd": [(0, 0), (100, "vdd")],
        "iref": [(0, 0), (100, "iref")],
        "vlogic": [(0, 0), (100, "vlogic")],
        "cases": {"together_100us": 100},
    },
    "iref_5us": {
        "vdd": [(0, 0), (1, "vdd")],
        "iref": [(0, 0), (5, 0), (6, "iref")],
        "vlogic": [(0, 0), (1, "vlogic")],
        "cases": {"iref_5us": 6},
    },
    "iref_20us": {
        "vdd": [(0, 0), (1, "vdd")],
        "iref": [(0, 0), (20, 0), (21, "iref")],
        "vlogic": [(0, 0), (1, "vlogic")],
        "cases": {"iref_20us": 21},
    },
    "vlogic_5us": {
        "vdd": [(0, 0), (1, "vdd")],
        "iref": [(0, 0), (1, "iref")],
        "vlogic": [(0, 0), (5, 0), (6, "vlogic")],
        "cases": {"vlogic_5us": 6},
        # VDDA and IREF valid, VLOGIC still at 0 V
        "vlogic_missing": (3, 5),
    },
}
IREF_CASES = ("iref_5us", "iref_20us")
# Two benches share this script: the power cycle record alone, which the re-arm fault reruns at
# every corner, and the late and slow supplies.
GROUPS = {"cycle": ["cycle"], "late": ["slow_ramp", "iref_5us", "iref_20us", "vlogic_5us"]}


def stop_us(record):
    return max(record["cases"].values()) + AFTER_US


def pwl(points, levels):
    """A PWL source text from (time in us, level) corners; a level is a number, a name of levels,
    or an expression of names."""
    words = []
    for time_us, level in points:
        if isinstance(level, str):
            value = "{%s}" % (levels[level] if level in levels else
                              "".join(levels.get(word, word) for word in re_words(level)))
        else:
            value = "%g" % level
        words.append("%.6gu %s" % (time_us, value))
    return "pwl(%s)" % " ".join(words)


def re_words(text):
    """An expression split into names and the characters between them."""
    import re
    return re.findall(r"[A-Za-z_]+|[^A-Za-z_]+", text)


def with_edge_corners(points, step_ns=EDGE_CORNER_NS, hold_us=EDGE_HOLD_US):
    """The same PWL with a corner every step_ns along each edge and for hold_us after it.

    Each corner is a breakpoint, so the steps stay short while the isolbox diodes turn over.
    """
    def level_text(level):
        return level if isinstance(level, str) else "%g" % level

    result = [points[0]]
    for index, ((start, before), (end, after)) in enumerate(zip(points[:-1], points[1:])):
        if before == after:
            result.append((end, after))
            continue
        count = int(round((end - start) * 1000 / step_ns))
        for k in range(1, count):
            result.append((start + (end - start) * k / count,
                           "(%s)+((%s)-(%s))*%d/%d" % (level_text(before), level_text(after), level_text(before), k, count)))
        result.append((end, after))
        following = points[index + 2][0] if index + 2 < len(points) else None
        k = 1
        while k * step_ns / 1000 < hold_us - 1e-9 and (following is None or end + k * step_ns / 1000 < following - 1e-9):
            result.append((end + k * step_ns / 1000, after))
            k += 1
    return result


def sources(record, corners=False):
    """Supplies, reference, band pins, filter inputs and held logic outputs, all following their supply."""
    levels = {"vdd": "vdd", "vlogic": "vlogic", "iref": "%g" % IREF_A}
    vdda = with_edge_corners(record["vdd"]) if corners else record["vdd"]
    logic = gb.logic_levels(CODE, 0, BAND, cal=0, zero=0, step=0, comp_en=0, trim=32)
    lines = ["* supplies and reference",
             "Vdd vdd 0 %s" % pwl(vdda, levels),
             "Vlogic vlogic 0 %s" % pwl(record["vlogic"], levels),
             "Vref_supply ref_supply 0 %s" % pwl(vdda, levels),
             "Iref ref_supply iref %s" % pwl(record["iref"], levels),
             "",
             "* band pins through 1 kOhm, at VLOGIC",
             "Eband1 band1_src 0 vlogic 0 %d" % ((BAND >> 1) & 1),
             "Eband0 band0_src 0 vlogic 0 %d" % (BAND & 1),
             "Rband1 band1_src band1 1k",
             "Rband0 band0_src band0 1k",
             "",
             "* filter inputs at 0.9 VDDA through 1 kOhm",
             "Einp inp_src 0 vdd 0 0.9",
             "Einn inn_src 0 vdd 0 0.9",
             "Rinp inp_src inp_pin 1k",
             "Rinn inn_src inn_pin 1k",
             "",
             "* output loads",
             "Cloadp outp 0 {load}",
             "Cloadn outn 0 {load}",
             "",
             "* logic outputs held in reset at VLOGIC, through kit buffers, in the harness's order"]
    for name in gb.HARNESS_OUTPUTS:
        lines.append("E%s %s_held 0 vlogic 0 %d" % (name, name, 1 if logic[name] else 0))
        lines.append("Xbuf_%s %s %s_held vlogic 0 sg13g2_buf_2" % (name, name, name))
    return "\n".join(lines) + "\n"


def analysis(record):
    vectors = " ".join(RECORD)
    return f"""
.control
save {vectors}
tran {PRINT_STEP_NS:g}n {stop_us(record):g}u 0 {gb.MAX_STEP_NS:g}n
wrdata sequence.txt {vectors}
rusage time totiter traniter tranpoints tranaccept tranrejected
.endc
"""


def deck(corner, record, gmin=None, corners=False, options=""):
    extra = ".option %s\n" % options if options else ""
    return (gb.header(corner, klu=True, gmin=gmin) + extra + sources(record, corners) + gb.analog("comp_idle")
            + analysis(record) + "\n.end\n")


def attempt_words(attempt):
    words = ["gmin %g S" % attempt["gmin"] if attempt["gmin"] else "ngspice's gmin",
             "%g ns corners on the VDDA edges" % EDGE_CORNER_NS if attempt["corners"] else "plain VDDA edges"]
    if attempt["options"]:
        words.append(attempt["options"])
    return ", ".join(words)


def run_attempts(corner, name, record, run):
    """Run a record under each of ATTEMPTS until one completes; a stall keeps its log."""
    for number, attempt in enumerate(ATTEMPTS, 1):
        try:
            spice.run(deck(corner, record, **attempt), run, "sequence")
        except spice.SimulationError as error:
            log = Path(run, "sequence.log")
            stalled = log.exists() and "Timestep too small" in log.read_text(errors="replace")
            if not stalled or number == len(ATTEMPTS):
                raise
            log.rename(Path(run, "sequence_attempt%d.log" % number))
            print("%s record: time step too small with %s; again with %s"
                  % (name, attempt_words(attempt), attempt_words(ATTEMPTS[number])), flush=True)
            continue
        print("%s record: completed with %s" % (name, attempt_words(attempt)), flush=True)
        return


def read_record(path, stop_us):
    """Time, output common mode, tail, kick, pull-up, VDDA and VLOGIC source currents from wrdata."""
    time, value = spice.read_wrdata(path, len(RECORD), "sequence", stop_us * 1e-6)
    return {"time": time, "cm": (value[0] + value[1]) / 2, "tail": value[2] + value[3],
            "kick": value[4], "pullup": np.abs(value[5]), "vdd_source": value[6], "vlogic_source": value[7]}


def case_figures(record, valid_us, band=BAND):
    """Settling of tail current and output common mode after the last supply is valid again.

    The record is cut at valid + AFTER_US, so that a later event in the same record cannot count.
    Raises ValueError when either has not settled by then.
    """
    time = record["time"]
    valid = valid_us * 1e-6
    end = (valid_us + AFTER_US) * 1e-6
    inside = time <= end * (1 + 1e-9)
    final_from = end - FINAL_US * 1e-6
    settled = []
    finals = {}
    for name in ("tail", "cm"):
        seconds, final = measure.settling_time(time[inside], record[name][inside], valid, final_from, TOLERANCE)
        settled.append(seconds * 1e6)
        finals[name] = final
    startup_us = max(settled)
    window = inside & (time >= final_from)
    return {"tail_us": settled[0], "cm_us": settled[1], "startup_us": startup_us,
            "hold_needed_us": startup_us - gb.start_window_us(band),
            "tail_ua": finals["tail"] * 1e6, "cm_v": finals["cm"],
            "kick_na": float(np.abs(record["kick"][window]).max()) * 1e9}


def mean_current_ua(record, source, window_us):
    """Mean current of a supply source over a window, positive into the source's positive pin."""
    time = record["time"]
    start, stop = (edge * 1e-6 for edge in window_us)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than 2 points from %g to %g us" % window_us)
    return float(np.trapezoid(record[source][inside], time[inside]) / (time[inside][-1] - time[inside][0])) * 1e6


def run_record(corner, name, folder, results):
    """One record in its own folder; its figures or its error land in results."""
    try:
        record = RECORDS[name]
        run = Path(folder, name)
        run_attempts(corner, name, record, run)
        data = read_record(Path(run, "sequence.txt"), stop_us(record))
        results[name] = data
    except (spice.SimulationError, ValueError, OSError) as error:
        results[name] = error


def group_from_argv(argv):
    """The record group that the command line names."""
    if len(argv) != 2 or argv[1] not in GROUPS:
        raise spice.SimulationError("give one record group, %s" % " or ".join(GROUPS))
    return argv[1]


def hold_or_bound(record, case, valid_us):
    """A case's figures, or, when it has not settled by the record's end, the least hold it needs."""
    try:
        figures = case_figures(record, valid_us)
    except ValueError as error:
        bound = AFTER_US - FINAL_US - gb.start_window_us(BAND)
        print("%s: %s; not settled %g us after the supplies, so it needs a hold of at least %.2f us"
              % (case, error, AFTER_US - FINAL_US, bound), flush=True)
        return {"hold_needed_us": bound, "settled": 0}
    print("%s: supplies valid at %g us, tail %.4f uA after %.3f us, common mode %.4f V after %.3f us, "
          "kick %.3g nA at the end" % (case, valid_us, figures["tail_ua"], figures["tail_us"],
                                       figures["cm_v"], figures["cm_us"], figures["kick_na"]), flush=True)
    figures["settled"] = 1
    return figures


def main():
    corner = spice.corner()
    folder = corner["dir"]
    group = group_from_argv(sys.argv)
    names = GROUPS[group]
    print("sequence bench: %s corner, 1MHZ band, code %d, logic in reset, records %s"
          % (corner["corner"], CODE, ", ".join(names)), flush=True)
    gb.say_views(corner)

    # every record of the group at once, one ngspice thread each
    records = {}
    threads = [threading.Thread(target=run_record, args=(corner, name, folder, records)) for name in names]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    errors = {name: value for name, value in records.items() if isinstance(value, Exception)}
    for name, error in errors.items():
        print("%s record: %s" % (name, error), flush=True)
    if errors or set(records) != set(names):
        raise spice.SimulationError("no record from %s" % ", ".join(sorted(set(names) - set(records) | set(errors))))

    # each case's hold after its last supply is valid
    holds = {}
    for name in names:
        for case, valid_us in RECORDS[name]["cases"].items():
            holds[case] = hold_or_bound(records[name], case, valid_us)
    for case, figures in holds.items():
        print("hold_%s_us = %.4f" % (case, figures["hold_needed_us"]))
        print("settled_%s = %d" % (case, figures["settled"]))
    supplies = [case for case in holds if case not in IREF_CASES]
    print("hold_needed_us = %.4f" % max(holds[case]["hold_needed_us"] for case in supplies))
    late = [case for case in holds if case in IREF_CASES]
    if late:
        print("hold_iref_late_us = %.4f" % max(holds[case]["hold_needed_us"] for case in late))

    # supply currents with one supply missing
    if "cycle" in records:
        into_vdda = mean_current_ua(records["cycle"], "vdd_source", RECORDS["cycle"]["vdda_off"])
        from_vlogic = -mean_current_ua(records["cycle"], "vlogic_source", RECORDS["cycle"]["vdda_off"])
        print("VDDA and IREF at 0 V, VLOGIC valid: %.4f uA into VDDA, VLOGIC gives %.4f uA"
              % (into_vdda, from_vlogic), flush=True)
        print("vlogic_into_vdda_ua = %.4f" % abs(into_vdda))
        print("vlogic_vdda_off_ua = %.4f" % from_vlogic)
    if "vlogic_5us" in records:
        missing = -mean_current_ua(records["vlogic_5us"], "vdd_source", RECORDS["vlogic_5us"]["vlogic_missing"])
        print("VLOGIC at 0 V, VDDA and IREF valid: VDDA draws %.3f uA" % missing, flush=True)
        print("idd_vlogic_missing_ua = %.4f" % missing)


if __name__ == "__main__":
    gb.run_bench("sequence_late" if sys.argv[1:] == ["late"] else "sequence", main)
