"""Tests of the progress lines that the logic's d_cosim wrapper prints"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

BENCH = """`timescale 1ns / 1ps
module progress_test #(parameter COMP = 0);
    logic clk = 1'b0, rst_n = 1'b0;
    logic [21:0] outputs;

    // 5 MHz band, comp held
    gemsaf_cal_cosim wrapper (.inputs({clk, rst_n, 2'b11, COMP[0]}), .outputs(outputs));

    always #31.25 clk = ~clk;

    initial begin
        #1000 rst_n = 1'b1;
        wait (outputs[0]);
        #200 $finish;
    end
endmodule
"""


def progress(tmp_path, comp):
    """The wrapper's progress lines in a 5 MHz band run with comp held at one level."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail("%s is needed to test the wrapper" % tool)
    (tmp_path / "progress_test.sv").write_text(BENCH)
    compiled = tmp_path / "progress_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "progress_test", "-Pprogress_test.COMP=%d" % comp,
                    "-o", str(compiled), str(ROOT / "rtl/gemsaf_cal.sv"), str(ROOT / "rtl/gemsaf_cal_cosim.sv"),
                    str(tmp_path / "progress_test.sv")], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True, timeout=60)
    return [line for line in result.stdout.splitlines() if line.startswith("logic:")]


@pytest.mark.parametrize("comp, trim, codes, done", [
    (0, 0, [32, 48, 56, 60, 62, 63], 63),   # a low comp clears every trim bit and keeps every code bit
    (1, 63, [32, 16, 8, 4, 2, 1], 0),       # a high comp keeps every trim bit and clears every code bit
])
def test_each_step_of_the_calibration_is_reported(tmp_path, comp, trim, codes, done):
    lines = progress(tmp_path, comp)
    assert re.match(r"^logic: 1\.000 us: reset released, band 3, offset trim starts$", lines[0])
    assert re.match(r"^logic: [0-9.]+ us: offset trim done, trim %d, search starts at code 32$" % trim, lines[1])
    trials = [re.match(r"^logic: [0-9.]+ us: trial (\d) of 6, code (\d+), comp (\d)$", line) for line in lines[2:8]]
    assert all(trials)
    assert [int(match.group(1)) for match in trials] == [1, 2, 3, 4, 5, 6]
    assert [int(match.group(2)) for match in trials] == codes
    assert {int(match.group(3)) for match in trials} == {comp}
    assert re.match(r"^logic: [0-9.]+ us: DONE, code %d, half 1, trim %d$" % (done, trim), lines[8])
    assert len(lines) == 9


def test_the_lines_are_timed_from_the_release(tmp_path):
    # DONE comes 99 cycles of 62.5 ns after the release at 1 us, at an edge, plus the flop's delay.
    done = re.match(r"^logic: ([0-9.]+) us: DONE", progress(tmp_path, 0)[-1])
    assert float(done.group(1)) == pytest.approx(1.0 + 99 * 0.0625, abs=0.07)
