"""Tests of the model sweep record: figures read from signoff sim's lines into the tables."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_sweep_record as record  # noqa: E402

MODEL_LINE = ("model slow band=1.0 temp=-40.0: trim=30, code=20, tail_ua=0.22942, model_fc_hz=5.0236e+05, "
              "transistor_fc_hz=5.0668e+05, model_cal_error_pct=0.472, model_fc_code0_hz=3.536e+05, "
              "model_fc_code63_hz=7.9419e+05, error_pct=-0.853, run_s=281")
FIGURES = ", ".join(["code=30", "model_fc_hz=1.0143e+06"]
                    + ["hd3_%dmvpp_dbc=%g" % (a, -80 + a / 10) for a in (50, 100, 200, 300, 450, 600)]
                    + ["hd3_fc%03d_dbc=%g" % (k, -70 - k) for k in (5, 10, 20, 30, 50)]
                    + ["long_hd%d_dbc=%g" % (k, -100 - k) for k in (2, 3, 4, 5)])
RECORDS_LINE = "model_records typical band=2.0: " + FIGURES


def test_model_line_read_with_its_band_and_temperature():
    run = record.read_run("running x\n" + MODEL_LINE + "\nrow model_agreement, met\n", "model")
    assert run["corner"] == "slow" and run["band"] == 1 and run["temp"] == -40.0
    assert run["figures"]["code"] == 20
    assert run["figures"]["error_pct"] == pytest.approx(-0.853)


def test_other_bench_lines_are_not_taken():
    assert record.read_run(RECORDS_LINE, "model") is None
    assert record.read_run(MODEL_LINE, "model_records") is None


def test_garbled_figure_fails():
    with pytest.raises(record.RecordError):
        record.read_run(MODEL_LINE.replace("code=20", "code=twenty"), "model")


def test_tables_from_a_folder_with_one_failed_run(tmp_path):
    (tmp_path / "model_slow_band1_-40C.txt").write_text(MODEL_LINE + "\n")
    (tmp_path / "model_fast_band1_85C.txt").write_text("model bench failed: comparator_trim.sp: 'Error:'\n")
    (tmp_path / "records_typical_band2_27C.txt").write_text(RECORDS_LINE + "\n")
    text = record.write_record(tmp_path, "abc1234", "2026-12-23")
    assert "500 kHz" in text and "-0.85%" in text and "+0.47%" in text
    assert "failed: model bench failed" in text
    assert "-75.0 / -70.0 / -60.0 / -50.0 / -35.0 / -20.0 dBc" in text
    assert "-102.0 / -103.0 / -104.0 / -105.0 dBc" in text


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(record.RecordError):
        record.write_record(tmp_path, "abc1234", "2026-12-23")
