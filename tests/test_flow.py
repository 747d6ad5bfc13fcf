"""Tests of the flow script's reading of the timing reports"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402

CASES = ROOT / "tests/cases"
GOOD = (CASES / "flow_report_slow.log").read_text()


def test_timed_report_gives_its_slacks():
    setup, hold, antennas = run_flow.read_timing(GOOD, "good")
    assert setup == pytest.approx(17.2914, abs=1e-4)
    assert hold == pytest.approx(0.37257, abs=1e-5)
    assert antennas == 0


def test_clock_on_a_missing_port_fails():
    # OpenSTA makes the clock virtual and still times the port-to-port paths.
    with pytest.raises(run_flow.FlowError, match="one clock, clk on port clk, and has 1 .clk on no port"):
        run_flow.read_timing((CASES / "flow_report_missing_port.log").read_text(), "missing port")


def test_design_without_clock_fails():
    with pytest.raises(run_flow.FlowError, match="has 0 .none"):
        run_flow.read_timing((CASES / "flow_report_no_clock.log").read_text(), "no clock")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("unconstrained_endpoints 0", "unconstrained_endpoints 3"), "3 endpoints are unconstrained"),
    (lambda text: text.replace("setup_s 1.7291416298803597e-8", "setup_s 1.0000000150474662e+30"), "no path is timed"),
    (lambda text: text.replace("hold_s 3.7256883689273934e-10", "hold_s 1e29"), "no path is timed"),
    (lambda text: text.replace("hold_s 3.7256883689273934e-10", "hold_s -1e30"), "no path is timed"),
    (lambda text: text.replace("figure clock_clk clk", "figure clock_clk clk\nfigure clock_fast clk"), "one clock"),
    (lambda text: text.replace("figure clock_clk clk", "figure clock_clk band[0]"), "clk on band.0."),
    (lambda text: text.replace("figure clock_clk clk", "figure clock_main clk"), "main on clk"),
])
def test_untimed_or_wrongly_clocked_report_fails(edit, message):
    with pytest.raises(run_flow.FlowError, match=message):
        run_flow.read_timing(edit(GOOD), "edited")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("figure unconstrained_endpoints 0\n", ""),
    lambda text: text.replace("figure clocks 1\n", ""),
    lambda text: text.replace("figure hold_s 3.7256883689273934e-10\n", ""),
    lambda text: text.replace("[INFO ANT-0001] Found 0 pin violations.\n", ""),
    lambda text: text + "figure setup_s 1e-8\n",
    lambda text: text.replace("setup_s 1.7291416298803597e-8", "setup_s 1.72914l6e-8"),
    lambda text: "",
])
def test_incomplete_or_garbled_report_fails(edit):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_timing(edit(GOOD), "edited")
