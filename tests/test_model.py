"""Tests of the filter model's parameter reading, fits and search.

Each is checked against a case with a known answer, tight enough to catch a factor of two or a
swapped sign, and each reader must fail on a missing or garbled input.
"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import filter_model as fm  # noqa: E402
import model_decks as md  # noqa: E402
import spice  # noqa: E402

DIVIDER_RUN = CASES / "divider_dc_typical.txt"
CORNER = {"corner": "typical", "header": "/corner/header.spice", "netlist": "/corner/cells.spice", "vdd": 3.3}


def divider_run(monkeypatch, tmp_path, text):
    """The taps as divider_taps finds them when ngspice prints text; the deck it ran is kept."""
    decks = []

    def run(deck, folder, name, tolerate=None):
        decks.append((deck, name))
        return text
    monkeypatch.setattr(md.spice, "run", run)
    return md.divider_taps(CORNER, tmp_path), decks


# Divider taps

def test_taps_come_from_the_divider_run(monkeypatch, tmp_path):
    taps, decks = divider_run(monkeypatch, tmp_path, DIVIDER_RUN.read_text())
    assert taps == pytest.approx({"lo": 0.89995928094, "hi": 0.90906026866, "bh": 0.90800440073,
                                  "bl": 0.89890341339, "bh5": 0.90665737828, "bl5": 0.89755639143})

    # the project's divider_dc deck under this corner's header
    (deck, name), = decks
    assert name == "divider_dc"
    assert deck.startswith(md.plain_header(CORNER))
    assert "xdivider en lo hi bh bl bh5 bl5 vdd 0 divider" in deck


def test_step_levels_are_anti_phase(monkeypatch, tmp_path):
    taps, _ = divider_run(monkeypatch, tmp_path, DIVIDER_RUN.read_text())
    (rest_p, rest_n), (step_p, step_n) = fm.step_levels(taps, 2, 3.3)
    assert step_p - rest_p == pytest.approx(0.0091010 * 3.3, rel=1e-4)
    assert rest_n - step_n == pytest.approx(0.0091010 * 3.3, rel=1e-4)
    assert (rest_n - rest_p) / (step_p - rest_p) / 2 == pytest.approx(0.44199, abs=1e-4)


def test_five_megahertz_band_takes_its_own_taps(monkeypatch, tmp_path):
    taps, _ = divider_run(monkeypatch, tmp_path, DIVIDER_RUN.read_text())
    (_, rest_n), (_, step_n) = fm.step_levels(taps, 3, 3.3)
    assert rest_n == pytest.approx(0.90665737828 * 3.3)
    assert step_n == pytest.approx(0.89755639143 * 3.3)


@pytest.mark.parametrize("edit", [lambda text: text.replace("bl5_fraction = 8.9755639143e-01\n", ""),
                                  lambda text: text + "lo_fraction = 8.9995928094e-01\n",
                                  lambda text: text.replace("hi_fraction = 9.0906026866e-01", "hi_fraction = 8.0906026866e-01"),
                                  lambda text: text.replace("bh_fraction = 9.0800440073e-01", "bh_fraction = 9.08OO440073e-01"),
                                  lambda text: ""])
def test_taps_missing_repeated_garbled_or_out_of_order_fail(monkeypatch, tmp_path, edit):
    with pytest.raises((fm.ModelError, md.spice.SimulationError)):
        divider_run(monkeypatch, tmp_path, edit(DIVIDER_RUN.read_text()))


def test_sample_instant_per_band():
    assert fm.sample_time(2) == pytest.approx(312.5e-9)
    assert fm.sample_time(0) == pytest.approx(3.125e-6)
    assert fm.sample_time(3) == pytest.approx(62.5e-9)


# Comparator trim table

def test_trim_table_from_comparator_trim_output():
    table = fm.parse_trim_table((CASES / "model_comparator_trim.txt").read_text())
    assert len(table) == 64
    assert table[0] == pytest.approx(-21.8556)
    assert table[40] == pytest.approx(6.67019)
    assert np.all(np.diff(table) > 0.6) and np.all(np.diff(table) < 0.8)


def test_garbled_trim_table_fails():
    with pytest.raises(fm.ModelError):
        fm.parse_trim_table((CASES / "model_comparator_trim_garbled.txt").read_text())


def test_trim_table_with_a_code_missing_fails():
    lines = (CASES / "model_comparator_trim.txt").read_text().splitlines()
    with pytest.raises(fm.ModelError):
        fm.parse_trim_table("\n".join(line for line in lines if not line.startswith("code 17 ")))


def test_empty_trim_table_fails():
    with pytest.raises(fm.ModelError):
        fm.parse_trim_table("")


# gm against tail current

def test_power_law_fit_recovers_a_known_law():
    currents = np.array([0.35e-6, 0.47e-6, 0.6e-6, 0.73e-6, 0.85e-6])
    gms = 14e-6 * (currents / 0.6e-6) ** 0.86
    fit = fm.fit_power_law(currents, gms)
    assert fit["gm_exponent"] == pytest.approx(0.86, abs=1e-6)
    assert fit["gm_ref"] * (0.6e-6 / fit["i_ref"]) ** fit["gm_exponent"] == pytest.approx(14e-6, rel=1e-6)
    assert fit["fit_residual_pct"] < 1e-6


@pytest.mark.parametrize("currents, gms", [([1e-6], [1e-5]), ([1e-6, 1e-6], [1e-5, 2e-5]),
                                           ([1e-6, -2e-6], [1e-5, 2e-5]), ([1e-6, 2e-6], [1e-5, float("nan")])])
def test_power_law_fit_refuses_bad_points(currents, gms):
    with pytest.raises(fm.ModelError):
        fm.fit_power_law(currents, gms)


def test_gain_splits_gm_and_output_conductance():
    fit = {"gm_ref": 10e-6, "i_ref": 1e-6, "gm_exponent": 1.0}
    caps = {"c1": 3e-12, "c2": 2.7e-12, "c3": 0.6e-12}
    card = fm.model_parameters(fit, 0.98, caps, 0.5e-12, 0.55, 0.0)
    assert card["gm_ref"] == pytest.approx(9.8e-6)
    assert card["gm_ref"] * (1 + card["gout_fraction"]) == pytest.approx(10e-6)
    with pytest.raises(fm.ModelError):
        fm.model_parameters(fit, 1.2, caps, 0.5e-12, 0.55, 0.0)
    with pytest.raises(fm.ModelError):
        fm.model_parameters(fit, 0.98, dict(caps, c2=-1e-12), 0.5e-12, 0.55, 0.0)


# Searches as the logic runs them

def test_trim_finds_the_code_whose_threshold_meets_the_output():
    thresholds = -21.7 + 0.7 * np.arange(64)
    for output in (-15.0, -0.3, 0.0, 12.4):
        trim = fm.trim_search(output, thresholds)
        assert thresholds[trim] <= output + 0.7 and output - 0.7 <= thresholds[trim]
    assert fm.trim_search(12.4, thresholds) > fm.trim_search(-12.4, thresholds)


def test_trim_rails_beyond_its_reach():
    thresholds = -21.7 + 0.7 * np.arange(64)
    assert fm.trim_search(40.0, thresholds) == 63
    assert fm.trim_search(-40.0, thresholds) == 0


def test_code_search_clears_the_bit_when_the_filter_is_fast():
    for crossing in (0, 1, 17, 37, 62):
        code, history = fm.code_search(lambda code: code > crossing)
        assert code == crossing
        assert len(history) == 6
    assert fm.code_search(lambda code: True)[0] == 0
    assert fm.code_search(lambda code: False)[0] == 63


def test_code_search_starts_at_the_msb():
    _, history = fm.code_search(lambda code: code > 40)
    assert [code for code, _ in history] == [32, 48, 40, 44, 42, 41]


# Core copy with inner nodes

def test_probe_core_brings_out_the_inner_nodes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* core\n.subckt core inp inn outp outn nbias vdd vss\n"
                       + (ROOT / "circuits/core.sp").read_text().split(".subckt core inp inn outp outn nbias vdd vss\n")[1])
    text = md.probe_core(netlist)
    assert ".subckt core_probe inp inn outp outn nbias vdd vss n1p n1n n2p n2n" in text
    assert text.count("sg13_hv_nmos") == 8
    assert text.rstrip().endswith(".ends core_probe")


def test_probe_core_without_a_core_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias iref nref ncas vdd vss\n.ends bias\n")
    with pytest.raises(Exception):
        md.probe_core(netlist)


# The compiled model against the ladder's own equations

def run_model(tmp_path, card, analysis):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed to test the model")
    osdi = tmp_path / "gemsaf_filter.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/gemsaf_filter.va"), "-o", str(osdi)], check=True, capture_output=True)
    deck = tmp_path / "model.sp"
    deck.write_text(f"""* model test
Vinp inp 0 dc 2.97 ac 0.5
Vinn inn 0 dc 2.97 ac 0.5 180
Nfilter inp inn outp outn tune 0 filter
{card}
.control
pre_osdi {osdi}
{analysis}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def read_number(output, name):
    for line in output.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    pytest.fail("%s missing from the model run" % name)


def test_model_is_a_butterworth_ladder(tmp_path):
    gm, fc = 14e-6, 1e6
    wc = 2 * math.pi * fc
    card = "Itune 0 tune dc 1u\n.model filter gemsaf_filter gm_ref=%g i_ref=1u c1=%g c2=%g c3=%g cload=0" % (gm, 1.5 * gm / wc, 4 / 3 * gm / wc, 0.5 * gm / wc)
    output = run_model(tmp_path, card, "ac dec 200 10k 50meg\nlet gain = mag(v(outp) - v(outn))\n"
                                       "meas ac fc when gain=0.70711 fall=1\nmeas ac top max gain\n"
                                       "meas ac at5 find gain at=5e6")
    assert read_number(output, "fc") == pytest.approx(fc, rel=0.005)
    assert read_number(output, "top") == pytest.approx(1.0, abs=1e-3)
    assert read_number(output, "at5") == pytest.approx(1 / math.sqrt(1 + 5 ** 6), rel=0.01)


def test_model_gain_and_offset_follow_their_parameters(tmp_path):
    card = "Itune 0 tune dc 2u\n.model filter gemsaf_filter gm_ref=14u i_ref=1u gm_exponent=1 gout_fraction=0.25 vos=10m c1=3p c2=2.7p c3=0.5p"
    output = run_model(tmp_path, card, "op\nlet out_mv = 1000*(v(outp) - v(outn))\necho \"out_mv = $&out_mv\"")
    assert read_number(output, "out_mv") == pytest.approx(-10 * 0.8, rel=1e-3)


def test_tune_current_sets_the_cutoff(tmp_path):
    gm, fc = 14e-6, 1e6
    wc = 2 * math.pi * fc
    ladder = "gm_ref=%g i_ref=1u gm_exponent=1 c1=%g c2=%g c3=%g cload=0" % (gm, 1.5 * gm / wc, 4 / 3 * gm / wc, 0.5 * gm / wc)
    analysis = "ac dec 200 10k 50meg\nlet gain = mag(v(outp) - v(outn))\nmeas ac fc when gain=0.70711 fall=1"
    found = {}
    for current in ("1u", "2u", "0.5u"):
        card = "Itune 0 tune dc %s\n.model filter gemsaf_filter %s" % (current, ladder)
        found[current] = read_number(run_model(tmp_path, card, analysis), "fc")
    assert found["1u"] == pytest.approx(fc, rel=0.005)
    assert found["2u"] == pytest.approx(2 * fc, rel=0.005)
    assert found["0.5u"] == pytest.approx(fc / 2, rel=0.005)


def test_decision_delay_adds_the_release_and_takes_the_fast_ramp_in_the_5mhz_band():
    delays = {"delay_ns": 4.5, "delay5_ns": 3.7, "up_rise_ns": 0.4}
    assert md.decision_delay(delays, 2) == pytest.approx(4.9e-9)
    assert md.decision_delay(delays, 3) == pytest.approx(4.1e-9)


@pytest.mark.parametrize("broken", [{"delay_ns": -1.0}, {"up_rise_ns": 0.0}, {"delay_ns": 80.0}])
def test_a_delay_that_is_no_delay_fails(broken):
    delays = dict({"delay_ns": 4.5, "delay5_ns": 3.7, "up_rise_ns": 0.4}, **broken)
    with pytest.raises(Exception):
        md.decision_delay(delays, 2)


def test_trim_chunks_bisect_each_code_once_with_its_bits():
    import model_decks as md
    codes = [code for start in range(md.TRIM_CHUNKS) for code in range(start, fm.TRIM_CODES, md.TRIM_CHUNKS)]
    assert sorted(codes) == list(range(fm.TRIM_CODES))
    control = md.trim_chunk_control([5], 3.3)
    assert "alter vtrim0 dc = 3.3" in control and "alter vtrim2 dc = 3.3" in control
    assert "alter vtrim1 dc = 0" in control and "alter vtrim5 dc = 0" in control
    assert control.count("repeat 24") == 1 and 'echo "code 5 threshold $threshold mV"' in control


def test_flags_are_set_at_the_top_of_the_control_block():
    text = "* deck\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    assert md.with_flags(text, ["delay_only"], "deck") == "* deck\nv1 a 0 1\n.control\nset delay_only\nop\n.endc\n.end\n"
    assert md.with_flags(text, [], "deck") == text


@pytest.mark.parametrize("text", ["* deck\nv1 a 0 1\n.end\n", "* deck\n.control\nop\n.endc\n.control\nop\n.endc\n"])
def test_flags_without_a_single_control_block_fail(text):
    with pytest.raises(spice.SimulationError):
        md.with_flags(text, ["delay_only"], "deck")


def test_comparator_delay_deck_leaves_its_other_cases_out_on_delay_only():
    text = (ROOT / "benches/comparator_delay.sp").read_text()
    flagged = md.with_flags(text.split("\n", 1)[1], ["delay_only"], "comparator_delay")
    assert flagged.index("set delay_only") < flagged.index("if $?delay_only")
    assert "set common_modes = ( 1.3 )" in text and "foreach cm $common_modes" in text
