"""Tests of the datasheet's collecting code"""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_runs as runs

CASES = Path(__file__).resolve().parent / "cases"

CAL_OUTPUT = """cal bench: typical corner, 500KHZ band, 27 C, 0.5 pF load
extracted: core
schematic: bias, tune_dac, divider, tgate, comparator, level_up, level_down, sg13g2_buf_2
running calibration.sp in /somewhere
calibration: trim 31, code 40, half 0, done after 508 cycles
trim = 31
code = 40
cycles = 508
tail_vds_min_v = 1.1500
fc_hz = 489100
error_pct = -2.180
peaking_db = 0.000
atten_5mhz_db = 61.20
precal_error_pct = -7.35
output_cm_v = 1.2300
"""

NOISE_OUTPUT = """noise bench: slow corner, 5MHZ band
extracted: core
schematic: bias, comparator
code = 17
in_uvrms = 77.25
"""

DIVIDER_RUN = (CASES / "divider_dc_typical.txt").read_text()


def test_cal_output_gives_its_figures_and_views():
    print("reading a cal output with known figures")
    result = runs.parse_bench_output(CAL_OUTPUT, "cal")
    assert result["figures"]["code"] == 40
    assert result["figures"]["fc_hz"] == 489100
    assert result["figures"]["error_pct"] == -2.18
    assert result["figures"]["output_cm_v"] == 1.23
    assert len(result["figures"]) == len(runs.FIGURE_NAMES["cal"])
    assert result["views"]["extracted"] == ["core"]
    assert "comparator" in result["views"]["schematic"] and "core" not in result["views"]["schematic"]


def test_noise_output_gives_its_figures():
    print("reading a noise output")
    result = runs.parse_bench_output(NOISE_OUTPUT, "noise")
    assert result["figures"] == {"code": 17, "in_uvrms": 77.25}
    assert result["views"] == {"extracted": ["core"], "schematic": ["bias", "comparator"]}


def test_missing_figure_fails():
    print("a cal output without output_cm_v")
    text = CAL_OUTPUT.replace("output_cm_v = 1.2300\n", "")
    with pytest.raises(runs.FigureError, match="output_cm_v"):
        runs.parse_bench_output(text, "cal")


def test_garbled_figure_fails():
    print("a noise output with a letter O in its figure")
    with pytest.raises(runs.FigureError, match="in_uvrms is not a number"):
        runs.parse_bench_output(NOISE_OUTPUT.replace("77.25", "77.2O"), "noise")


def test_empty_and_non_finite_figures_fail():
    print("an empty and a nan figure")
    with pytest.raises(runs.FigureError, match="code is not a number"):
        runs.parse_bench_output(NOISE_OUTPUT.replace("code = 17", "code ="), "noise")
    with pytest.raises(runs.FigureError, match="not finite"):
        runs.parse_bench_output(NOISE_OUTPUT.replace("77.25", "nan"), "noise")


def test_figure_printed_twice_fails():
    print("a figure printed twice")
    with pytest.raises(runs.FigureError, match="twice"):
        runs.parse_bench_output(NOISE_OUTPUT + "in_uvrms = 80.00\n", "noise")


def test_output_without_views_fails():
    print("an output that does not say what is extracted")
    text = "\n".join(line for line in NOISE_OUTPUT.splitlines() if not line.startswith("extracted"))
    with pytest.raises(runs.FigureError, match="extracted"):
        runs.parse_bench_output(text, "noise")


def test_bench_failure_is_a_failed_run():
    print("a bench that reports its own failure")
    text = NOISE_OUTPUT + "noise bench failed: noise.sp: 'Timestep too small' in noise.log\n"
    with pytest.raises(runs.RunFailed, match="Timestep too small"):
        runs.parse_bench_output(text, "noise")


def test_signoff_failure_line():
    print("signoff's account of a run without figures")
    printout = ("cal slow band=0.0 temp=0.0: the command of bench cal exited with 1: cal bench failed: "
                "calibration.sp ran past 1500 s\nrow cal_error, not measured: 1 of 1 runs gave no value\n")
    assert runs.signoff_failure(printout, "cal").endswith("calibration.sp ran past 1500 s")
    assert runs.signoff_failure("cal typical band=2.0 temp=27.0: trim=30, code=28\n", "cal") is None


def test_run_names_follow_the_band_temperatures():
    print("the plan's names and temperatures")
    plan = {runs.run_name(*run): run for run in runs.plan()}
    assert plan["cal_slow_0C_100KHZ"] == ("cal", 0, "slow", 0)
    assert plan["cal_fast_70C_100KHZ"] == ("cal", 0, "fast", 70)
    assert plan["hd3_slow_-40C_5MHZ"] == ("hd3", 3, "slow", -40)
    assert plan["noise_fast_70C_100KHZ"] == ("noise", 0, "fast", 70)
    assert plan["idd_slow_-40C_1MHZ"] == ("idd", 2, "slow", -40)
    assert not any(band == 0 and temp not in (0, 27, 70) for _, band, _, temp in plan.values())
    words = runs.command("noise", 1, "fast", 85)
    assert words[words.index("--at") + 1] == "band=1" and "temp=85" in words


def test_divider_step_fraction(tmp_path):
    print("the step fraction from the divider_dc run")
    write(tmp_path, "divider_dc.log", DIVIDER_RUN)
    assert runs.divider_step_fraction(tmp_path) == pytest.approx(0.90906026866 - 0.89995928094, rel=1e-9)
    write(tmp_path, "divider_dc.log", DIVIDER_RUN.replace("hi_fraction", "xx_fraction"))
    with pytest.raises(runs.FigureError, match="missing from the output: hi_fraction"):
        runs.divider_step_fraction(tmp_path)
    (tmp_path / "divider_dc.log").unlink()
    with pytest.raises(runs.FigureError, match="divider_dc.log is missing"):
        runs.divider_step_fraction(tmp_path)


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    return path


@pytest.fixture
def fake_root(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "ROOT", tmp_path)
    return tmp_path


def fake_run(root, name, bench, output, sweep=None):
    folder = root / runs.RUN_FOLDER / name / "spec" / bench / "typical_band_2.0_temp_27.0"
    write(folder, "command.log", output)
    write(root / runs.RUN_FOLDER, name + ".json", json.dumps({"command": "signoff sim", "exit": 1}))
    write(root / runs.RUN_FOLDER, name + ".txt", "")
    if sweep is not None:
        write(folder, "ac_calibrated.txt", sweep.read_text())


def test_collect_run_reads_figures_and_attenuation(fake_root):
    print("one cal run in the 1 MHz band on a Butterworth sweep")
    fake_run(fake_root, "cal_typical_27C_1MHZ", "cal", CAL_OUTPUT, CASES / "butterworth_1mhz_mag.txt")
    record = runs.collect_run("cal_typical_27C_1MHZ", ("cal", 2, "typical", 27))
    assert record["status"] == "done"
    assert record["figures"]["code"] == 40
    assert record["derived"]["atten_5fc_db"] == pytest.approx(41.94, abs=0.05)


def test_collect_run_keeps_a_failed_run(fake_root):
    print("a failed run keeps its reason")
    fake_run(fake_root, "noise_slow_-40C_5MHZ", "noise", "noise bench failed: no calibration record\n")
    record = runs.collect_run("noise_slow_-40C_5MHZ", ("noise", 3, "slow", -40))
    assert record["status"] == "failed" and record["reason"] == "no calibration record"


def test_collect_run_fails_on_a_garbled_or_absent_run(fake_root):
    print("a garbled run and a run never made")
    fake_run(fake_root, "hd3_fast_85C_5MHZ", "hd3", NOISE_OUTPUT.replace("in_uvrms", "hd3_dbc").replace("77.25", "-6O"))
    with pytest.raises(runs.FigureError, match="hd3_dbc is not a number"):
        runs.collect_run("hd3_fast_85C_5MHZ", ("hd3", 3, "fast", 85))
    with pytest.raises(runs.FigureError, match="has not been run"):
        runs.collect_run("idd_fast_85C_5MHZ", ("idd", 3, "fast", 85))


def test_decision_noise_of_a_flat_density(fake_root):
    print("decision noise of 100 nV/rtHz from 10 kHz to 100 MHz against a 60 mV step")
    freq = np.geomspace(1e4, 1e8, 161)
    lines = ["%.6e %.6e" % (f, 1e-7) for f in freq]
    write(fake_root / runs.DECISION_FOLDER, "output_noise.txt", "\n".join(lines) + "\n")
    write(fake_root / runs.DECISION_FOLDER, "divider_dc.log", DIVIDER_RUN)
    estimate = runs.decision_noise(gain=1.0, vdd=3.3)
    assert estimate["output_uvrms"] == pytest.approx(1e3 * np.sqrt(1 - 1e-4), rel=1e-3)
    assert estimate["output_step_mv"] == pytest.approx(60.0665, rel=1e-5)
    assert estimate["cutoff_sigma_pct"] == pytest.approx(126 * 1e-3 / 0.0600665, rel=1e-3)
    halved = runs.decision_noise(gain=0.5, vdd=3.3)
    assert halved["cutoff_sigma_pct"] == pytest.approx(2 * estimate["cutoff_sigma_pct"], rel=1e-6)


def test_idd_figures_follow_the_band():
    assert "error5_pct" in runs.figure_names("idd", 3)
    assert "error_pct" in runs.figure_names("idd", 1) and "error5_pct" not in runs.figure_names("idd", 1)



# The commit that the runs name

def git_tree(folder):
    """A repository with one commit of one tracked file, and no ignore list."""
    for words in (["init", "-q"], ["config", "user.email", "bench@example.com"], ["config", "user.name", "bench"]):
        runs.git(*words, root=folder)
    (folder / "bench.py").write_text("print(1)\n")
    runs.git("add", "bench.py", root=folder)
    runs.git("commit", "-q", "-m", "bench", root=folder)
    return runs.git("rev-parse", "HEAD", root=folder).strip()


def test_clean_tree_gives_its_full_commit(tmp_path):
    commit = git_tree(tmp_path)
    assert len(commit) == 40
    assert runs.tree_commit(tmp_path) == commit


def test_run_and_build_outputs_leave_the_tree_clean(tmp_path):
    commit = git_tree(tmp_path)
    for folder in ("run/datasheet", "build/exposure"):
        (tmp_path / folder).mkdir(parents=True)
        (tmp_path / folder / "figures.txt").write_text("code = 28\n")
    assert runs.tree_commit(tmp_path) == commit


@pytest.mark.parametrize("change", [
    lambda folder: (folder / "bench.py").write_text("print(2)\n"),
    lambda folder: ((folder / "bench.py").write_text("print(2)\n"), runs.git("add", "bench.py", root=folder)),
    lambda folder: (folder / "bench.py").unlink(),
    lambda folder: (folder / "noise.py").write_text("print(3)\n"),
    lambda folder: ((folder / "benches").mkdir(), (folder / "benches/run.sp").write_text("* deck\n")),
])
def test_a_changed_or_untracked_file_makes_the_tree_dirty(tmp_path, change):
    git_tree(tmp_path)
    change(tmp_path)
    with pytest.raises(runs.DirtyTree, match="changes that commit"):
        runs.tree_commit(tmp_path)


def test_no_repository_is_not_a_clean_tree(tmp_path):
    with pytest.raises(runs.DirtyTree, match="git rev-parse"):
        runs.tree_commit(tmp_path)


def test_runs_refuse_to_start_on_a_dirty_tree(tmp_path, monkeypatch, capsys):
    git_tree(tmp_path)
    (tmp_path / "bench.py").write_text("print(2)\n")
    monkeypatch.setattr(runs, "ROOT", tmp_path)
    started = []
    monkeypatch.setattr(runs, "run_all", lambda selected, commit: started.append(selected))
    monkeypatch.setattr(sys, "argv", ["datasheet_runs.py", "run"])
    with pytest.raises(SystemExit, match="stopped before the run: the tree holds changes"):
        runs.main()
    assert started == []


def test_each_run_records_its_commit(tmp_path, monkeypatch):
    commit = git_tree(tmp_path)
    monkeypatch.setattr(runs, "ROOT", tmp_path)
    monkeypatch.setattr(runs, "command", lambda *run: ["true"])
    (tmp_path / runs.RUN_FOLDER).mkdir(parents=True)
    assert runs.start(("cal", 1, "typical", 27), commit) == 0
    record = json.loads((tmp_path / runs.RUN_FOLDER / "cal_typical_27C_500KHZ.json").read_text())
    assert record["commit"] == commit and record["exit"] == 0


def test_a_run_refuses_a_tree_that_moved(tmp_path, monkeypatch):
    commit = git_tree(tmp_path)
    (tmp_path / "bench.py").write_text("print(2)\n")
    runs.git("commit", "-q", "-am", "another", root=tmp_path)
    monkeypatch.setattr(runs, "ROOT", tmp_path)
    monkeypatch.setattr(runs, "command", lambda *run: ["true"])
    with pytest.raises(runs.DirtyTree, match="no longer %s" % commit):
        runs.start(("cal", 1, "typical", 27), commit)
    assert not (tmp_path / runs.RUN_FOLDER / "cal_typical_27C_500KHZ.json").exists()
