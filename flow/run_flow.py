"""Gemsaf calibration logic through OpenROAD-flow-scripts

Runs the stock flow ($FLOW_HOME, platform ihp-sg13g2) on rtl/gemsaf_cal.sv with flow/config.mk and
flow/gemsaf_cal.sdc in build/flow, from synthesis to the final database (never the flow's make lvs),
then times the routed design with its extracted parasitics at the slow and fast corners one at a
time and prints the figures of the flow rows.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/flow"
RESULTS = WORK / "results/ihp-sg13g2/gemsaf_cal/base"
REPORTS = WORK / "reports/ihp-sg13g2/gemsaf_cal/base"
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

# One corner a session, so that no clock latency mixes the two. The slacks mean something only
# when the clock exists and every endpoint is timed, so the report lists the clocks with their
# sources and counts the endpoints that check_setup finds unconstrained.
REPORT_TCL = """
read_db {results}/6_final.odb
read_liberty {liberty}
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
puts "figure clocks [llength [all_clocks]]"
foreach clock [all_clocks] {{
    set sources {{}}
    foreach source [get_property $clock sources] {{ lappend sources [get_full_name $source] }}
    puts "figure clock_[get_name $clock] [join $sources ,]"
}}
set unconstrained 0
foreach error [sta::check_timing_cmd 0 0 0 0 1 0 0] {{ incr unconstrained [expr {{[llength $error] - 1}}] }}
puts "figure unconstrained_endpoints $unconstrained"
puts "figure setup_s [sta::worst_slack_cmd max]"
puts "figure hold_s [sta::worst_slack_cmd min]"
check_antennas
"""
CLOCK = ("clk", "clk")
# OpenSTA gives an untimed design's worst slack as about 1e30 s.
UNTIMED_S = 1e29


class FlowError(RuntimeError):
    pass


def run(command, log, environment=None):
    """Run one tool, its output in a log; a non-zero exit is a failure."""
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment, cwd=WORK)
    if result.returncode != 0:
        raise FlowError("%s exited %d, see %s" % (command[0], result.returncode, log))
    return Path(log).read_text()


def derate_pct(sdc):
    """Derate that the flow's final SDC applies, the smaller of early and late."""
    text = sdc.read_text()
    early = re.findall(r"^set_timing_derate -early ([0-9.]+)\s*$", text, re.M)
    late = re.findall(r"^set_timing_derate -late ([0-9.]+)\s*$", text, re.M)
    if len(early) != 1 or len(late) != 1:
        raise FlowError("%s sets no single early and late derate" % sdc)
    return min(100 * (1 - float(early[0])), 100 * (float(late[0]) - 1))


def route_violations():
    """Detailed-route DRC violations in the final report."""
    report = REPORTS / "5_route_drc.rpt"
    if not report.exists():
        raise FlowError("%s is missing" % report)
    text = report.read_text()
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if text.strip() and not count:
        raise FlowError("%s is not empty but lists no violation type" % report)
    return count


def read_timing(output, where):
    """Worst setup and hold slack in ns, and antenna violations, from one corner's report.

    Fails unless exactly one clock, clk, is defined on port clk, no endpoint is unconstrained,
    and both slacks come from timed paths.
    """
    lines = re.findall(r"^figure (\w+) ?(.*)$", output, re.M)
    figures = dict(lines)
    antennas = re.findall(r"Found (\d+) (?:net|pin) violations", output)
    clocks = {name[len("clock_"):]: value for name, value in figures.items() if name.startswith("clock_")}
    expected = {"clocks", "unconstrained_endpoints", "setup_s", "hold_s"} | {"clock_" + name for name in clocks}
    if len(lines) != len(figures) or set(figures) != expected or len(antennas) != 2:
        raise FlowError("the timing report is incomplete, see %s" % where)
    if figures["clocks"] != "1" or clocks != {CLOCK[0]: CLOCK[1]}:
        raise FlowError("the design must have one clock, %s on port %s, and has %s (%s), see %s"
                        % (CLOCK[0], CLOCK[1], figures["clocks"],
                           ", ".join("%s on %s" % (name, source or "no port") for name, source in clocks.items()) or "none",
                           where))
    if figures["unconstrained_endpoints"] != "0":
        raise FlowError("%s endpoints are unconstrained, see %s" % (figures["unconstrained_endpoints"], where))
    try:
        setup, hold = float(figures["setup_s"]), float(figures["hold_s"])
    except ValueError as error:
        raise FlowError("a slack is not a number, see %s" % where) from error
    if not (abs(setup) < UNTIMED_S and abs(hold) < UNTIMED_S):
        raise FlowError("worst slack %g s setup, %g s hold: no path is timed, see %s" % (setup, hold, where))
    return setup * 1e9, hold * 1e9, sum(int(n) for n in antennas)


def time_corner(corner):
    """Worst setup and hold slack in ns, and antenna violations, at one corner."""
    liberty = Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/lib" / LIBERTY[corner]
    script = WORK / ("report_%s.tcl" % corner)
    script.write_text(REPORT_TCL.format(results=RESULTS, liberty=liberty))
    log = WORK / ("report_%s.log" % corner)
    return read_timing(run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], log), log)


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is unset")

    # fresh build folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # stock flow to the final database
    print("flow: running OpenROAD-flow-scripts on gemsaf_cal, log in %s" % (WORK / "flow.log"), flush=True)
    environment = dict(os.environ, GEMSAF_ROOT=str(ROOT))
    run(["make", "-C", os.environ["FLOW_HOME"], "DESIGN_CONFIG=%s" % (ROOT / "flow/config.mk"),
         "WORK_HOME=%s" % WORK, "finish"], WORK / "flow.log", environment)
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (RESULTS / name).exists():
            raise FlowError("the flow wrote no %s" % name)
    cells = subprocess.run(["grep", "-c", "^ *sg13g2_", str(RESULTS / "6_final.v")], capture_output=True, text=True)
    print("flow: done, %s cell instances in 6_final.v" % cells.stdout.strip(), flush=True)

    # timing, one corner at a time
    slack = {}
    antennas = 0
    for corner in ("slow", "fast"):
        print("flow: timing at the %s corner" % corner, flush=True)
        setup, hold, found = time_corner(corner)
        slack[corner] = (setup, hold)
        antennas = max(antennas, found)

    print("route_violations = %d" % (route_violations() + antennas))
    print("derate_pct = %g" % derate_pct(RESULTS / "6_final.sdc"))
    for corner in ("slow", "fast"):
        print("setup_slack_%s_ns = %.4f" % (corner, slack[corner][0]))
        print("hold_slack_%s_ns = %.4f" % (corner, slack[corner][1]))


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print("flow failed: %s" % error, file=sys.stderr)
        sys.exit(1)
