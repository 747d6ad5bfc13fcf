"""Tests of the logic bench's checks and readers.

A record written here by the band timing, with known comparator decisions, must pass; one edge
moved, one decision swapped or one input missing must fail.
"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import gemsaf_bench as gb  # noqa: E402
import logic  # noqa: E402
import spice  # noqa: E402

BAND = 3
TRIM_COMPS = (True, False, True, True, False, False)
CODE_COMPS = (False, True, True, False, True, False)


def good_record(band=BAND):
    """Logic levels after each edge and comp at each edge, as the logic runs the band."""
    sample_cycles, rests, start = gb.BAND_TIMING[band]
    done_edge = gb.CYCLES_TO_DONE[band]
    count = done_edge + 4
    after = {name: np.zeros(count, dtype=bool) for name in logic.OUTPUTS}
    comp = [None] * count
    trim = np.full(count, 32)
    code = np.full(count, 32)

    # offset trim
    decided = 0
    for k, kept in enumerate(TRIM_COMPS):
        edge_a = start - 36 + 6 * k
        bit = 1 << (5 - k)
        comp[edge_a + 6] = kept
        decided |= bit if kept else 0
        trim[edge_a + 7:] = decided | (bit >> 1)

    # search
    decided, edge_r = 0, start
    for j, high in enumerate(CODE_COMPS):
        bit = 1 << (5 - j)
        rise, sample = edge_r + rests[j], edge_r + rests[j] + sample_cycles
        after["step"][rise:sample] = True
        comp[sample] = high
        decided |= 0 if high else bit
        code[sample + 1:] = decided | (bit >> 1)
        edge_r = sample

    for k in range(6):
        after["trim%d" % k] = (trim >> k) & 1 == 1
        after["code%d" % k] = (code >> k) & 1 == 1
    after["band_sel%d" % band][:] = True
    after["zero"][:start] = True
    after["half"][done_edge - 1:] = True
    after["done"][done_edge:] = True
    after["cal"][:done_edge] = True
    after["comp_en"][:done_edge] = True
    return after, comp, {"trim": int(trim[-1]), "code": int(code[-1])}


def linear_cutoffs(target, code_at_target):
    """Cutoffs rising 1.4% a code, at the target midway between code_at_target and the next."""
    return {code: target * (1 + 0.014 * (code - code_at_target - 0.5)) for code in range(64)}


def check(after, comp, expected, cutoffs=None):
    cutoffs = cutoffs or linear_cutoffs(gb.BANDS[BAND][1], expected["code"])
    return logic.check_band(BAND, after, comp, expected, cutoffs)


def test_the_band_timing_record_passes():
    after, comp, expected = good_record()
    assert expected == {"trim": 44, "code": 37}
    assert check(after, comp, expected) == []


def test_every_band_timing_record_passes():
    for band in gb.BANDS:
        after, comp, expected = good_record(band)
        cutoffs = linear_cutoffs(gb.BANDS[band][1], expected["code"])
        assert logic.check_band(band, after, comp, expected, cutoffs) == []


def test_a_release_one_edge_late_fails():
    after, comp, expected = good_record()
    rise = int(np.nonzero(after["step"])[0][0])
    after["step"][rise] = False
    failures = check(after, comp, expected)
    assert any("step rose" in text for text in failures)


def test_a_search_bit_kept_on_a_high_comp_fails():
    after, comp, expected = good_record()
    sample_cycles, rests, start = gb.BAND_TIMING[BAND]
    second_sample = start + rests[0] + rests[1] + 2 * sample_cycles
    comp[second_sample] = False
    assert any("search trial 1 decided" in text for text in check(after, comp, expected))


def test_a_trim_bit_cleared_on_a_high_comp_fails():
    after, comp, expected = good_record()
    start = gb.BAND_TIMING[BAND][2]
    comp[start - 36 + 6] = False
    assert any("trim trial 0 decided" in text for text in check(after, comp, expected))


def test_done_one_cycle_late_fails():
    after, comp, expected = good_record()
    after["done"][gb.CYCLES_TO_DONE[BAND]] = False
    assert any("DONE after" in text for text in check(after, comp, expected))


def test_a_code_two_away_from_the_model_fails_and_one_away_passes():
    after, comp, expected = good_record()
    assert check(after, comp, dict(expected, code=expected["code"] + 1)) == []
    assert any("the model's decisions call for" in text for text in check(after, comp, dict(expected, code=expected["code"] - 2)))
    assert any("the model's decisions call for" in text for text in check(after, comp, dict(expected, code=expected["code"] + 2)))


def test_a_cutoff_beyond_five_percent_fails_on_either_side():
    after, comp, expected = good_record()
    target = gb.BANDS[BAND][1]
    for shift in (-6, 6):
        cutoffs = linear_cutoffs(target * (1 + shift / 100), expected["code"])
        failures = check(after, comp, expected, cutoffs)
        assert any("the model's cutoff at code" in text for text in failures)


def test_cutoff_at_takes_the_half_lsb_midway():
    cutoffs = {code: 1e6 + 1e4 * code for code in range(64)}
    assert logic.cutoff_at(cutoffs, 10) == pytest.approx(1.105e6)
    assert logic.cutoff_at(cutoffs, 63) > cutoffs[63]


def test_tail_law_recovers_a_straight_line():
    tails = {(code, 0): 1e-6 + 2.5e-8 * code for code in (0, 16, 32, 48, 63)}
    law = logic.tail_law(tails)
    assert law["zero_a"] == pytest.approx(1e-6)
    assert law["step_a"] == pytest.approx(2.5e-8)
    assert law["residual_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("tails", [{(0, 0): 1e-6}, {(0, 0): 2e-6, (63, 0): 1e-6}])
def test_tail_law_refuses_one_code_or_a_falling_line(tails):
    with pytest.raises(spice.SimulationError):
        logic.tail_law(tails)


def test_cutoffs_read_in_full_and_refused_when_one_is_missing():
    text = "\n".join("model_cutoff %d %.9g" % (code, 1e6 + code) for code in range(64))
    assert logic.read_cutoffs(text)[63] == pytest.approx(1e6 + 63)
    with pytest.raises(spice.SimulationError):
        logic.read_cutoffs("\n".join(text.splitlines()[:-1]))


def test_record_reads_levels_after_each_edge(tmp_path):
    # edges at whole periods, the release half a period before one; comp moves on edge 2
    vlogic = 1.2
    period = gb.CLOCK_NS * 1e-9
    time = np.arange(0, logic.RELEASE_NS * 1e-9 + 10 * period, 0.25e-9)
    columns = {name: np.zeros_like(time) for name in logic.RECORD}
    columns["clk"] = np.where((time % period) < period / 2, vlogic, 0.0)
    columns["done"] = np.where(time > logic.RELEASE_NS * 1e-9 + 2.7 * period, vlogic, 0.0)
    columns["comp"] = np.where(time > logic.RELEASE_NS * 1e-9 + 1.5 * period, vlogic, 0.0)
    data = np.column_stack([value for name in logic.RECORD for value in (time, columns[name])])
    np.savetxt(tmp_path / "logic.txt", data)
    after, comp = logic.read_record(tmp_path, vlogic)
    assert list(after["done"][:5]) == [False, False, False, True, True]
    assert comp[1] is False and comp[2] is None and comp[3] is True


def test_garbled_record_fails(tmp_path):
    np.savetxt(tmp_path / "logic.txt", np.zeros((10, 3)))
    with pytest.raises(spice.SimulationError):
        logic.read_record(tmp_path, 1.2)


def test_time_reversals_counted_with_the_largest_step_back():
    output = ("Error: time reversal (7.063035e-06->7.063030319e-06) in Icarus Shim VPI!\n"
              "other line\n"
              "Error: time reversal (6.688080e-06->6.688074475e-06) in Icarus Shim VPI!\n")
    count, largest = logic.time_reversals(output)
    assert count == 2
    assert largest == pytest.approx(5.525e-12, rel=1e-3)
    assert logic.time_reversals("no reports\n") == (0, 0.0)


def test_garbled_time_reversal_report_fails():
    with pytest.raises(spice.SimulationError):
        logic.time_reversals("Error: time reversal (7.06e-06->?) in Icarus Shim VPI!\n")


def test_tolerated_lines_are_left_out_of_the_error_scan_only(tmp_path, monkeypatch):
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\necho 'Error: time reversal (2e-06->1e-06) in Icarus Shim VPI!'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", "%s:%s" % (tmp_path, __import__("os").environ["PATH"]))
    output = spice.run("* deck\n.end\n", tmp_path, "deck", tolerate=logic.REVERSAL)
    assert "time reversal" in output
    with pytest.raises(spice.SimulationError):
        spice.run("* deck\n.end\n", tmp_path, "deck")


def test_band_list_reads_the_bands_in_the_order_given():
    assert logic.band_list("3,0,2") == [3, 0, 2]


@pytest.mark.parametrize("text", ["", "0,0", "4", "-1", "one", "0,,1"])
def test_band_list_refuses_a_garbled_list(text):
    with pytest.raises(spice.SimulationError):
        logic.band_list(text)
