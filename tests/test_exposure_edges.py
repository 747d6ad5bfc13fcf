"""Tests of the exposure bench's edge reading"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import exposure
import spice

TIME = np.linspace(0, 10e-9, 1001)


def triangle(centre, peak, half_width):
    return np.clip(peak * (1 - np.abs(TIME - centre) / half_width), 0, None)


def test_excursion_of_a_known_triangle():
    values = triangle(5e-9, 4.0, 2e-9)
    height, duration = exposure.excursion(TIME, values, np.ones(len(TIME), bool), 3.6)
    assert height == pytest.approx(0.4, abs=1e-3)
    assert duration == pytest.approx(2 * 2e-9 * 0.4 / 4.0, rel=1e-2)


def test_excursion_below_zero_counts_by_magnitude():
    values = -triangle(5e-9, 4.2, 2e-9)
    height, duration = exposure.excursion(TIME, values, np.ones(len(TIME), bool), 3.6)
    assert height == pytest.approx(0.6, abs=1e-3)
    assert duration == pytest.approx(2 * 2e-9 * 0.6 / 4.2, rel=1e-2)


@pytest.mark.parametrize("first, second", [(3.9, 4.1), (4.1, 3.9)])
def test_excursion_takes_the_higher_of_two_either_order(first, second):
    values = triangle(3e-9, first, 1e-9) + triangle(7e-9, second, 1e-9)
    height, _ = exposure.excursion(TIME, values, np.ones(len(TIME), bool), 3.6)
    assert height == pytest.approx(0.5, abs=1e-3)


def test_excursion_keeps_to_its_mask():
    values = triangle(3e-9, 3.8, 1e-9) + triangle(7e-9, 4.4, 1e-9)
    height, _ = exposure.excursion(TIME, values, TIME < 5e-9, 3.6)
    assert height == pytest.approx(0.2, abs=1e-3)


def test_no_excursion_gives_zero():
    assert exposure.excursion(TIME, triangle(5e-9, 3.5, 1e-9), np.ones(len(TIME), bool), 3.6) == (0.0, 0.0)


def test_excursion_in_an_empty_phase_fails():
    with pytest.raises(spice.SimulationError):
        exposure.excursion(TIME, TIME, np.zeros(len(TIME), bool), 3.6)


def phase_entry(vgs, edge_v, edge_s):
    return {"vgs": vgs, "vgd": 0.0, "t_vgs": 1.0, "t_vgd": 1.0, "vgs_settled": 3.6, "vgd_settled": 0.0,
            "band": 2, "edge_v": edge_v, "edge_s": edge_s}


def test_merge_keeps_the_higher_edge_either_order():
    low = {"d": {"trim": phase_entry(3.7, 0.1, 2e-9)}}
    high = {"d": {"trim": phase_entry(3.8, 0.2, 1e-9)}}
    for first, second in ((low, high), (high, low)):
        total = exposure.merge(exposure.merge({}, first), second)
        assert (total["d"]["trim"]["edge_v"], total["d"]["trim"]["edge_s"]) == (0.2, 1e-9)


def test_exposure_rows_give_the_highest_edge():
    phases = {phase: phase_entry(0.1, 0.0, 0.0) for phase in exposure.PHASES}
    phases["trim"] = phase_entry(3.75, 0.15, 0.8e-9)
    result = {"corner_name": "cold", "rating_v": 3.3,
              "devices": [{"instance": "xip.xcomp.xinvn", "block": "comparator", "role": "Output inverter",
                           "leaf": "xinvn", "phases": phases}]}
    rows = exposure.exposure_rows([result])
    assert rows[0][6] == "150 mV for 0.80 ns"
