"""Tests of the ngspice runner's streaming of progress lines"""
import os
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import spice  # noqa: E402


class Stamped:
    """A stdout that keeps each line with the time it was written."""

    def __init__(self):
        self.lines = []

    def write(self, text):
        for line in text.splitlines():
            if line:
                self.lines.append((time.monotonic(), line))

    def flush(self):
        pass


def fake_ngspice(folder, body):
    script = Path(folder, "ngspice")
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    return {"PATH": "%s:%s" % (folder, os.environ["PATH"])}


def test_progress_lines_are_printed_while_ngspice_runs(tmp_path, monkeypatch):
    for name, value in fake_ngspice(tmp_path, "echo 'Circuit: * deck'\necho 'logic: 6.031 us: reset released'\n"
                                    "sleep 2\necho 'logic: 21.9 us: DONE, code 28'\necho 'No. of Data Rows : 10'\n").items():
        monkeypatch.setenv(name, value)
    out = Stamped()
    monkeypatch.setattr(sys, "stdout", out)
    output = spice.run("* deck\n.end\n", tmp_path / "run", "deck")
    finished = time.monotonic()

    # only the logic's lines, the first one long before ngspice ends
    shown = [line for _, line in out.lines if not line.startswith("running ")]
    assert shown == ["logic: 6.031 us: reset released", "logic: 21.9 us: DONE, code 28"]
    assert finished - out.lines[1][0] > 1.5

    # the whole output in the log and in the result
    assert (tmp_path / "run/deck.log").read_text() == output
    assert output.splitlines() == ["Circuit: * deck", "logic: 6.031 us: reset released", "logic: 21.9 us: DONE, code 28",
                                   "No. of Data Rows : 10"]


def test_stderr_reaches_the_error_scan(tmp_path, monkeypatch):
    for name, value in fake_ngspice(tmp_path, "echo 'logic: 6 us: reset released'\necho 'Error: no such vector' >&2\n").items():
        monkeypatch.setenv(name, value)
    with pytest.raises(spice.SimulationError, match="Error:"):
        spice.run("* deck\n.end\n", tmp_path / "run", "deck")
    assert "Error: no such vector" in (tmp_path / "run/deck.log").read_text()


def test_a_failed_ngspice_fails(tmp_path, monkeypatch):
    for name, value in fake_ngspice(tmp_path, "echo 'logic: 6 us: reset released'\nexit 3\n").items():
        monkeypatch.setenv(name, value)
    with pytest.raises(spice.SimulationError, match="ngspice exited 3"):
        spice.run("* deck\n.end\n", tmp_path / "run", "deck")


def test_error_output_never_splits_a_line_of_the_output(tmp_path, monkeypatch):
    body = ("printf 'code 52 thresh'\necho 'Note: vtrim1: dc value used for op' >&2\n"
            "printf 'old 15.8 mV\\n'\necho 'code 53 threshold 16.5 mV'\n")
    for name, value in fake_ngspice(tmp_path, body).items():
        monkeypatch.setenv(name, value)
    output = spice.run("* deck\n.end\n", tmp_path / "run", "deck")
    assert output.splitlines() == ["code 52 threshold 15.8 mV", "code 53 threshold 16.5 mV",
                                   "Note: vtrim1: dc value used for op"]
    assert (tmp_path / "run/deck.log").read_text() == output
