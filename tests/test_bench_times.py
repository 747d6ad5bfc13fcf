"""Tests of the bench time summary"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import bench_times


def write_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_known_runs(tmp_path):
    write_log(tmp_path / "spec/cal/typical", "calibration: code 28\nbench time: cal, 300 s CPU, 310 s wall\n")
    write_log(tmp_path / "spec/cal/slow", "bench time: cal, 250 s CPU, 400 s wall\n")
    write_log(tmp_path / "spec/noise/typical", "bench time: noise, 20 s CPU, 200 s wall\n")
    write_log(tmp_path / "exposure", "bench time: exposure commit, 2 s CPU, 0 s wall\n")
    write_log(tmp_path / "spec/reset/typical", "PASS\n")
    benches, untimed = bench_times.gather(tmp_path)
    assert benches == {"cal": (2, 550, 400), "noise": (1, 20, 200), "exposure commit": (1, 2, 0)}
    assert untimed == [tmp_path / "spec/reset/typical/command.log"]
    text = bench_times.table(benches)
    assert text.splitlines()[1].startswith("cal ")
    assert text.splitlines()[-1].split() == ["all", "4", "572"]


def test_order_is_by_cpu_whichever_comes_first(tmp_path):
    write_log(tmp_path / "a", "bench time: small, 5 s CPU, 5 s wall\n")
    write_log(tmp_path / "b", "bench time: large, 50 s CPU, 5 s wall\n")
    lines = bench_times.table(bench_times.gather(tmp_path)[0]).splitlines()
    assert lines[1].startswith("large") and lines[2].startswith("small")


def test_garbled_time_line_fails(tmp_path):
    write_log(tmp_path / "spec/cal/typical", "bench time: cal, many s CPU\n")
    with pytest.raises(ValueError, match="unreadable"):
        bench_times.gather(tmp_path)


def test_run_without_time_lines_fails(tmp_path):
    write_log(tmp_path / "spec/reset/typical", "PASS\n")
    with pytest.raises(ValueError, match="no command log"):
        bench_times.gather(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no sign-off run"):
        bench_times.gather(tmp_path / "nothing")


def run_bench_output(body):
    """Output of gemsaf_bench.run_bench around a body, with both streams in one pipe, and its exit status."""
    import subprocess
    script = ("import sys; sys.path.insert(0, %r); import gemsaf_bench as gb, spice\n"
              "def body():\n%s\n"
              "gb.run_bench('probe', body)\n") % (str(Path(__file__).resolve().parent.parent / "scripts"), body)
    done = subprocess.run([sys.executable, "-c", script], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return done.stdout.splitlines(), done.returncode


def test_run_bench_prints_its_time():
    lines, status = run_bench_output("    print('figure = 1')")
    assert status == 0
    assert lines[0] == "figure = 1"
    assert bench_times.LINE.match(lines[-1]).group(1) == "probe"


def test_failed_bench_ends_with_its_reason():
    lines, status = run_bench_output("    raise spice.SimulationError('no record from cycle')")
    assert status == 1
    assert bench_times.LINE.match(lines[-2])
    assert lines[-1] == "probe bench failed: no record from cycle"
