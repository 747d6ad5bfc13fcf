"""Tests of what make cal, noise and hd3 print and keep"""
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import keep_run  # noqa: E402

CASES = ROOT / "tests/cases/keep_run"
CONFIG = keep_run.load_config(ROOT / "signoff/gemsaf.toml")
TYPICAL_ROWS = ["function_typical", "cal_error", "cal_error_stretch", "precal_spread", "cal_cycles", "attenuation",
                "peaking"]


def build_folder(tmp_path, case, name="typical_27C_1MHZ", edit=lambda text: text):
    """A build folder as signoff sim leaves it, from a kept run: its log and the bench's command.log."""
    build = tmp_path / "build/cal" / name
    run = build / "spec/cal/typical_band_2.0_temp_27.0"
    run.mkdir(parents=True)
    (run / "command.log").write_text(edit((CASES / case / "command.log").read_text()))
    shutil.copy(CASES / (case + ".log"), str(build) + ".log")
    return build


# Rows that bind

def test_rows_bind_in_the_1mhz_band_at_the_corners_own_temperature():
    assert keep_run.binding_rows(CONFIG, "cal", 2, "typical", 27) == TYPICAL_ROWS
    assert keep_run.binding_rows(CONFIG, "cal", 2, "slow", -40) == ["cal_error", "cal_error_stretch", "precal_spread",
                                                                    "cal_cycles", "attenuation", "peaking"]
    assert keep_run.binding_rows(CONFIG, "noise", 2, "fast", 85) == ["noise"]
    assert keep_run.binding_rows(CONFIG, "hd3", 2, "slow", -40) == ["hd3"]


@pytest.mark.parametrize("band", [0, 1, 3])
def test_no_row_binds_in_another_band(band):
    for bench in ("cal", "noise", "hd3"):
        assert keep_run.binding_rows(CONFIG, bench, band, "typical", 27) == []


def test_crossing_rows_bind_only_at_their_own_temperature():
    # slow at 85 C and fast at -40 C are the crossings; the corner's own temperature is not.
    assert "cal_error_slowest" not in keep_run.binding_rows(CONFIG, "cal", 2, "slow", -40)
    assert keep_run.binding_rows(CONFIG, "cal", 2, "slow", 85) == ["cal_error_slowest"]
    assert keep_run.binding_rows(CONFIG, "cal", 2, "fast", -40) == ["cal_error_fastest"]
    assert keep_run.binding_rows(CONFIG, "cal", 2, "fast", 85.0) == ["cal_error", "cal_error_stretch", "precal_spread",
                                                                     "cal_cycles", "attenuation", "peaking"]
    assert keep_run.binding_rows(CONFIG, "cal", 2, "typical", 85) == []


def test_mismatch_rows_do_not_bind_on_a_run_without_samples():
    assert "cal_mismatch" not in keep_run.binding_rows(CONFIG, "cal", 2, "typical", 27)


def test_rows_come_from_the_included_limits():
    names = {spec["name"] for spec in CONFIG["spec"]}
    assert {"cal_error", "attenuation", "cal_error_slowest", "core_peaking"} <= names
    assert [corner["name"] for corner in CONFIG["corner"]] == ["typical", "slow", "fast"]


# What a run prints

def test_typical_run_relays_signoffs_verdict_on_its_rows(tmp_path):
    build = build_folder(tmp_path, "cal_typical_27C_1MHZ")
    _, lines = keep_run.report("cal", 2, "typical", "27", build, CONFIG)
    assert lines[0] == ("cal: extracted core; schematic bias, tune_dac, divider, tgate, comparator, level_up, "
                        "level_down, sg13g2_buf_2")
    assert lines[1] == ("cal: 1MHZ band, typical corner, 27 C: code 28, fc_hz 1.00632e+06, error_pct 0.632, "
                        "peaking_db 0, atten_5mhz_db 41.99, output_cm_v 1.3152")
    rows = lines[3:]
    assert [line.split(",")[0] for line in rows] == ["row " + name for name in TYPICAL_ROWS]
    assert rows[1] == "row cal_error, met: 0.632 % (at least -5, at most 5) at typical band=2.0 temp=27.0"
    assert not any("schematic" in line or "slowest" in line or "fastest" in line for line in rows)


def test_a_5mhz_band_run_prints_no_row(tmp_path):
    # signoff judged the 5 MHz band's figures against the 1 MHz band's rows and found no atten_5mhz_db.
    build = build_folder(tmp_path, "cal_typical_27C_5MHZ", name="typical_27C_5MHZ")
    assert "row attenuation, not measured" in Path(str(build) + ".log").read_text()
    _, lines = keep_run.report("cal", 3, "typical", "27", build, CONFIG)
    assert lines[1] == ("cal: 5MHZ band, typical corner, 27 C: code 24, fc_hz 4.97769e+06, error_pct -0.446, "
                        "peaking_db 0.011, atten_25mhz_db 42.36, output_cm_v 0.9811")
    assert lines[2:] == ["cal: no row of the specification binds at this band, corner and temperature"]


def test_crossing_rows_are_not_shown_at_the_corners_own_temperature(tmp_path):
    # signoff judges the slow-only crossing row on any run it is asked for.
    build = build_folder(tmp_path, "cal_typical_27C_1MHZ")
    _, lines = keep_run.report("cal", 2, "typical", "27", build, CONFIG)
    assert "row cal_error_slowest" in Path(str(build) + ".log").read_text()
    assert not any(line.startswith(("row cal_error_slowest", "row cal_error_fastest")) for line in lines)


def test_a_slow_run_at_its_own_temperature_shows_no_crossing_row(tmp_path):
    # signoff judged both crossing rows and function_typical on this run at -40 C.
    build = build_folder(tmp_path, "cal_slow_-40C_1MHZ", name="slow_-40C_1MHZ")
    judged = Path(str(build) + ".log").read_text()
    assert "row cal_error_slowest" in judged and "row function_typical" in judged
    _, lines = keep_run.report("cal", 2, "slow", "-40", build, CONFIG)
    assert [line.split(",")[0] for line in lines[3:]] == ["row cal_error", "row cal_error_stretch", "row precal_spread",
                                                          "row cal_cycles", "row attenuation", "row peaking"]
    assert lines[4] == "row cal_error_stretch, missed: -2.567 % (at least -2, at most 2) at slow band=2.0 temp=-40.0"


def test_a_slow_run_at_85c_shows_only_its_crossing_row(tmp_path):
    build = build_folder(tmp_path, "cal_slow_85C_1MHZ", name="slow_85C_1MHZ")
    _, lines = keep_run.report("cal", 2, "slow", "85", build, CONFIG)
    assert lines[3:] == ["row cal_error_slowest, met: -0.55 % (at least -5, at most 5) at slow band=2.0 temp=85.0"]


def test_a_binding_row_without_a_verdict_fails(tmp_path):
    build = build_folder(tmp_path, "cal_typical_27C_1MHZ")
    log = Path(str(build) + ".log")
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("row attenuation")))
    with pytest.raises(keep_run.RunError, match="no verdict on row attenuation"):
        keep_run.report("cal", 2, "typical", "27", build, CONFIG)


def test_a_failed_bench_fails(tmp_path):
    build = build_folder(tmp_path, "cal_typical_27C_1MHZ",
                         edit=lambda text: text.split("trim = ")[0] + "cal bench failed: DONE never rose\n")
    with pytest.raises(keep_run.RunError, match="cal bench failed: DONE never rose"):
        keep_run.report("cal", 2, "typical", "27", build, CONFIG)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("atten_5mhz_db = 41.99\n", ""),
    lambda text: text.replace("error_pct = 0.632", "error_pct = 0.6x2"),
    lambda text: text.replace("extracted: core\n", ""),
    lambda text: "",
])
def test_a_bench_without_its_figures_or_views_fails(tmp_path, edit):
    build = build_folder(tmp_path, "cal_typical_27C_1MHZ", edit=edit)
    with pytest.raises(keep_run.RunError):
        keep_run.report("cal", 2, "typical", "27", build, CONFIG)


def test_a_run_with_no_bench_output_fails(tmp_path):
    with pytest.raises(keep_run.RunError, match="no cal run"):
        keep_run.report("cal", 2, "typical", "27", tmp_path / "build/cal/none", CONFIG)


def test_attenuation_takes_the_bands_name(tmp_path):
    # In the 5 MHz band the bench prints the attenuation at 25 MHz; 5 MHz is that band's cutoff.
    assert keep_run.figure_names("cal", 3)[4] == "atten_25mhz_db"
    assert keep_run.figure_names("cal", 2)[4] == "atten_5mhz_db"
    assert keep_run.figure_names("cal", 0)[4] == "atten_500khz_db"


# The whole run, with a stand-in for signoff sim

FAKE_SIGNOFF = """#!/bin/sh
# stand-in for signoff sim: the bench's lines go to its command.log as they come, signoff's at the end
run="$1/spec/cal/typical_band_3.0_temp_27.0"
mkdir -p "$run"
printf 'cal bench: typical corner, 5MHZ band, 27 C, 0.5 pF load\\nextracted: core\\nschematic: bias, comparator\\n' > "$run/command.log"
printf 'logic: 6.032 us: reset released, band 3, offset trim starts\\n' >> "$run/command.log"
sleep 2
cat "$2" >> "$run/command.log"
printf 'cal typical band=3.0 temp=27.0: code=30\\nrow cal_error, met on the schematic: 0.4 %% (at least -5, at most 5) at typical\\n'
printf 'row cal_cycles, missed on the schematic: 299 cycles (at most 256) at typical\\n'
exit 1
"""

FIVE_MHZ_FIGURES = """code = 30
fc_hz = 5.02e+06
error_pct = 0.400
peaking_db = 0.000
atten_25mhz_db = 41.50
output_cm_v = 0.9800
"""


def run_main(tmp_path, monkeypatch, capsys, figures):
    signoff = tmp_path / "signoff"
    signoff.write_text(FAKE_SIGNOFF)
    signoff.chmod(0o755)
    (tmp_path / "figures.txt").write_text(figures)
    monkeypatch.setattr(keep_run, "POLL_S", 0.2)
    build = tmp_path / "build/cal/typical_27C_5MHZ"
    build.parent.mkdir(parents=True)
    arguments = ["cal", "5MHZ", "typical", "27", str(build), str(tmp_path / "run/cal/typical_27C_5MHZ"), "--",
                 str(signoff), str(build), str(tmp_path / "figures.txt")]
    try:
        keep_run.main(arguments)
        status = 0
    except SystemExit as error:
        status = error.code
    return status, capsys.readouterr()


def test_a_5mhz_run_prints_its_own_figures_and_no_row(tmp_path, monkeypatch, capsys):
    # signoff exits 1 on the 1 MHz band's cycle row, which does not bind in this band.
    status, printed = run_main(tmp_path, monkeypatch, capsys, FIVE_MHZ_FIGURES)
    assert status == 0, printed.err
    lines = printed.out.splitlines()
    assert "  logic: 6.032 us: reset released, band 3, offset trim starts" in lines
    assert "cal: 5MHZ band, typical corner, 27 C: code 30, fc_hz 5.02e+06, error_pct 0.4, peaking_db 0, " \
           "atten_25mhz_db 41.5, output_cm_v 0.98" in lines
    assert "cal: no row of the specification binds at this band, corner and temperature" in lines
    assert not any(line.startswith("row ") for line in lines)
    assert not any("code = 30" in line for line in lines)
    assert (tmp_path / "run/cal/typical_27C_5MHZ/figures.txt").exists()


def test_a_failed_bench_exits_non_zero(tmp_path, monkeypatch, capsys):
    status, printed = run_main(tmp_path, monkeypatch, capsys, "cal bench failed: DONE never rose\n")
    assert status not in (0, None)
    assert "cal bench failed: DONE never rose" in str(status)
    assert not (tmp_path / "run/cal/typical_27C_5MHZ").exists()


def test_a_bench_that_printed_no_figure_exits_non_zero(tmp_path, monkeypatch, capsys):
    status, _ = run_main(tmp_path, monkeypatch, capsys, FIVE_MHZ_FIGURES.replace("atten_25mhz_db", "atten_5mhz_db"))
    assert "gave no result" in str(status)


def test_progress_is_shown_before_the_run_ends(tmp_path, monkeypatch):
    # The stand-in sleeps 2 s after the logic's first line.
    signoff = tmp_path / "signoff"
    signoff.write_text(FAKE_SIGNOFF)
    signoff.chmod(0o755)
    (tmp_path / "figures.txt").write_text(FIVE_MHZ_FIGURES)
    monkeypatch.setattr(keep_run, "POLL_S", 0.2)
    import subprocess
    import time
    build = tmp_path / "build"
    shown = []

    class Out:
        def write(self, text):
            if "logic:" in text:
                shown.append(time.monotonic())

        def flush(self):
            pass
    process = subprocess.Popen([str(signoff), str(build), str(tmp_path / "figures.txt")], stdout=subprocess.DEVNULL)
    keep_run.follow(process, build, "cal", out=Out())
    assert len(shown) == 1 and time.monotonic() - shown[0] > 1.5
