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

# One corner a session, so that no clock latency mixes the two.
REPORT_TCL = """
read_db {results}/6_final.odb
read_liberty {liberty}
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
puts "figure setup_s [sta::worst_slack_cmd max]"
puts "figure hold_s [sta::worst_slack_cmd min]"
check_antennas
"""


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


def time_corner(corner):
    """Worst setup and hold slack in ns, and antenna violations, at one corner."""
    liberty = Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/lib" / LIBERTY[corner]
    script = WORK / ("report_%s.tcl" % corner)
    script.write_text(REPORT_TCL.format(results=RESULTS, liberty=liberty))
    output = run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], WORK / ("report_%s.log" % corner))
    figures = dict(re.findall(r"^figure (\w+) (\S+)$", output, re.M))
    antennas = re.findall(r"Found (\d+) (?:net|pin) violations", output)
    if set(figures) != {"setup_s", "hold_s"} or len(antennas) != 2:
        raise FlowError("the %s timing report is incomplete, see %s" % (corner, WORK / ("report_%s.log" % corner)))
    return float(figures["setup_s"]) * 1e9, float(figures["hold_s"]) * 1e9, sum(int(n) for n in antennas)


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
