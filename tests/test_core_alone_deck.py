"""Tests of the core-alone deck's load"""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def subckt_ports(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError("%s defines no subcircuit %s" % (path, name))


def test_core_alone_carries_the_comparator_as_drawn():
    deck = (ROOT / "benches/core_alone_ac.sp").read_text().splitlines()
    assert ".include $ROOT/circuits/comparator.sp" in deck
    calls = [line.split() for line in deck if line.split() and line.split()[-1] == "comparator"]
    assert len(calls) == 1
    ports = dict(zip(subckt_ports(ROOT / "circuits/comparator.sp", "comparator"), calls[0][1:-1]))
    assert len(ports) == len(calls[0]) - 2

    # on the core's outputs, powered down, trim code 32
    assert (ports["inp"], ports["inn"], ports["en"], ports["vss"]) == ("outp", "outn", "0", "0")
    assert [ports["trim%d" % bit] for bit in range(5, -1, -1)] == ["trim5", "0", "0", "0", "0", "0"]
    assert "Vtrim5 trim5 0 {vdd}" in deck


def test_core_alone_has_no_copy_of_the_comparator_input():
    deck = (ROOT / "benches/core_alone_ac.sp").read_text()
    assert "sg13_hv_pmos" not in deck
