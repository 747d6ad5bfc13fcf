"""Tests of the drift bench's measurements

The span and the signed drift are checked against known answers, tight enough to catch a factor of
two or a lost sign, and in both orders of unequal cutoffs. The bench's readers must fail on a
missing or garbled .ac record and on an analysis temperature other than the one asked for, and a
small RC deck shows that the bench's temperature card overrides a corner header's.
"""
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import drift
import gemsaf_bench as gb
import measure
import spice

CASES = ROOT / "tests/cases"


def butterworth_record(folder, fc, start=10e3, stop=50e6, points_per_decade=40):
    """An .ac record of an ideal third-order Butterworth, written as wrdata writes it."""
    decades = math.log10(stop / start)
    freq = np.geomspace(start, stop, int(round(decades * points_per_decade)) + 1)
    mag = 1.0 / np.sqrt(1.0 + (freq / fc) ** 6)
    np.savetxt(Path(folder, "ac.txt"), np.column_stack([freq, mag]))


def analysis_output(*temperatures):
    """ngspice's analysis lines for an op and an .ac at the given temperatures."""
    return "".join("Doing analysis at TEMP = %.6f and TNOM = 27.000000\nNo. of Data Rows : 1\n" % temp
                   for temp in temperatures)


# Span

def test_span_of_known_pair():
    assert measure.drift_span_pct([1.0e6, 1.05e6]) == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize("cutoffs", [[1.0e6, 1.05e6], [1.05e6, 1.0e6]])
def test_span_is_the_same_in_either_order(cutoffs):
    assert measure.drift_span_pct(cutoffs) == pytest.approx(5.0, abs=1e-9)


def test_span_takes_the_largest_over_the_smallest():
    # the ratio of the ends, not of the first and last
    assert measure.drift_span_pct([1.02e6, 0.95e6, 1.1e6]) == pytest.approx(100 * (1.1 / 0.95 - 1), abs=1e-9)


def test_span_catches_a_factor_of_two():
    # a cutoff read an octave off is a 100% span, not a few percent
    assert measure.drift_span_pct([1.0e6, 2.0e6]) == pytest.approx(100.0, abs=1e-9)
    assert measure.drift_span_pct([0.5e6, 1.05e6]) == pytest.approx(110.0, abs=1e-9)


def test_span_of_equal_cutoffs_is_zero():
    assert measure.drift_span_pct([1.0e6, 1.0e6]) == 0.0


@pytest.mark.parametrize("cutoffs, message", [
    (None, "missing"),
    ([], "empty"),
    ([1.0e6], "fewer than the 2"),
    ([1.0e6, 0.0], "positive"),
    ([1.0e6, -1.05e6], "positive"),
    ([1.0e6, float("nan")], "non-finite"),
    (["1e6", "fast"], "not numeric"),
])
def test_span_refuses_bad_input(cutoffs, message):
    with pytest.raises(ValueError, match=message):
        measure.drift_span_pct(cutoffs)


# Signed drift

def test_drift_from_cold_to_hot_keeps_its_sign():
    assert measure.drift_pct(1.0e6, 1.05e6) == pytest.approx(5.0, abs=1e-9)
    assert measure.drift_pct(1.05e6, 1.0e6) == pytest.approx(-100 / 21, abs=1e-9)


def test_falling_drift_and_span_differ():
    # 1.2292 MHz cold and 0.8542 MHz hot: the span is taken over the smaller, the drift over the cold end
    assert measure.drift_pct(1.2292e6, 0.8542e6) == pytest.approx(-30.507, abs=1e-3)
    assert measure.drift_span_pct([1.2292e6, 0.8542e6]) == pytest.approx(43.901, abs=1e-3)


@pytest.mark.parametrize("fc_from, fc_to", [(0.0, 1e6), (1e6, -1e6), (None, 1e6), (1e6, float("inf"))])
def test_drift_refuses_bad_input(fc_from, fc_to):
    with pytest.raises(ValueError):
        measure.drift_pct(fc_from, fc_to)


# Analysis temperature

@pytest.mark.parametrize("wanted", [-40, 0, 70, 85])
def test_temperature_read_back(wanted):
    assert drift.temperature_used(analysis_output(wanted, wanted), wanted) == wanted


def test_temperature_other_than_asked_fails():
    # the corner header's own 27 C, as when the bench's card is lost
    with pytest.raises(spice.SimulationError, match="ran at 27 C, not at the -40 C"):
        drift.temperature_used(analysis_output(27, 27), -40)


def test_temperature_of_the_other_end_fails():
    with pytest.raises(spice.SimulationError, match="ran at 85 C, not at the -40 C"):
        drift.temperature_used(analysis_output(85), -40)


def test_two_temperatures_in_one_run_fail():
    with pytest.raises(spice.SimulationError, match="not at one temperature"):
        drift.temperature_used(analysis_output(-40, 27), -40)


def test_no_temperature_printed_fails():
    with pytest.raises(spice.SimulationError, match="no analysis temperature"):
        drift.temperature_used("No. of Data Rows : 401\n", -40)


def test_garbled_temperature_fails():
    with pytest.raises(spice.SimulationError, match="garbled"):
        drift.temperature_used("Doing analysis at TEMP = cold and TNOM = 27\n", -40)


def test_the_temperature_card_follows_the_header():
    # ngspice takes the last .temp card, and the corner header holds one
    corner = {"corner": "slow", "header": "/corner/header.spice", "netlist": "/corner/cells.spice",
              "vdd": 3.0, "vlogic": 1.08}
    deck = gb.static_deck(corner, 2, 20, drift.HALF, gb.AC_INPUTS, drift.analysis(85))
    lines = deck.splitlines()
    temps = [line for line in lines if line.lower().startswith(".temp")]
    assert temps == [".temp 85"]
    assert lines.index(".temp 85") > lines.index(".include /corner/header.spice")


# .ac record

@pytest.mark.parametrize("fc", [95e3, 1.0e6, 1.2292e6, 5.2e6])
def test_cutoff_of_known_record(tmp_path, fc):
    butterworth_record(tmp_path, fc)
    assert drift.cutoff(tmp_path) == pytest.approx(fc, rel=2e-3)


def test_missing_record_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no such file"):
        drift.cutoff(tmp_path)


def test_garbled_record_fails(tmp_path):
    shutil.copy(CASES / "garbled.txt", tmp_path / "ac.txt")
    with pytest.raises(spice.SimulationError, match="garbled"):
        drift.cutoff(tmp_path)


def test_empty_record_fails(tmp_path):
    (tmp_path / "ac.txt").write_text("")
    with pytest.raises(spice.SimulationError, match="no data"):
        drift.cutoff(tmp_path)


def test_short_record_fails(tmp_path):
    # a sweep that stopped at 5 MHz still crosses -3 dB in the 1 MHz band
    butterworth_record(tmp_path, 1e6, stop=5e6)
    with pytest.raises(spice.SimulationError, match="not 10000 to 5e\\+07 Hz"):
        drift.cutoff(tmp_path)


def test_record_without_a_crossing_fails(tmp_path):
    butterworth_record(tmp_path, 80e6)
    with pytest.raises(spice.SimulationError, match="never falls"):
        drift.cutoff(tmp_path)


# Codes and bands

def test_every_corner_and_band_has_a_code():
    for corner in ("typical", "slow", "fast"):
        assert sorted(drift.CODES[corner]) == sorted(gb.BANDS)
        assert all(0 <= code <= 63 for code in drift.CODES[corner].values())


def test_ranges():
    assert drift.RANGES == {0: (0, 70), 1: (-40, 85), 2: (-40, 85), 3: (-40, 85)}


def test_bands_from_the_environment():
    assert drift.band_list({}) == [0, 1, 2, 3]
    assert drift.band_list({"SIGNOFF_BAND": "3.0"}) == [3]
    with pytest.raises(spice.SimulationError, match="not one of"):
        drift.band_list({"SIGNOFF_BAND": "7"})


# ngspice

RC_DECK = """* RC lowpass with a temperature coefficient, after a corner header at 27 C
.include header.spice
Vinp inp 0 dc 1 ac 0.5
Vinn inn 0 dc 1 ac 0.5 180
Rp inp outp 1k tc1=0.005
Rn inn outn 1k tc1=0.005
Cp outp 0 159.155p
Cn outn 0 159.155p
"""


@pytest.mark.parametrize("temp", [-40, 85])
def test_ngspice_runs_at_the_temperature_asked(tmp_path, temp):
    # The resistors move the pole, so the cutoff shows that the devices saw the temperature.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed to run the RC deck")
    (tmp_path / "header.spice").write_text(".option reltol=1e-4\n.temp 27\n")
    deck = RC_DECK + drift.analysis(temp) + "\n.end\n"
    fc, used = drift.cutoff_at(deck, tmp_path, temp)
    assert used == temp
    assert fc == pytest.approx(1e6 / (1 + 0.005 * (temp - 27)), rel=2e-3)


def test_rc_span_over_the_range(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed to run the RC deck")
    (tmp_path / "header.spice").write_text(".option reltol=1e-4\n.temp 27\n")
    cutoffs = []
    for temp in (-40, 85):
        folder = tmp_path / ("%dC" % temp)
        folder.mkdir()
        shutil.copy(tmp_path / "header.spice", folder / "header.spice")
        cutoffs.append(drift.cutoff_at(RC_DECK + drift.analysis(temp) + "\n.end\n", folder, temp)[0])
    assert measure.drift_span_pct(cutoffs) == pytest.approx(100 * (1.29 / 0.665 - 1), rel=5e-3)
    assert measure.drift_pct(*cutoffs) == pytest.approx(100 * (0.665 / 1.29 - 1), rel=5e-3)
