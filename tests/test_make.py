"""Tests of the Makefile's arguments, on a copy of the files it needs"""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def clean_tree(folder):
    """A fresh tree with the Makefile and the logic's sources, as a clone holds them."""
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    return folder


def make(folder, *arguments, environment=None):
    """Run make in folder, without the make flags of any make that runs these tests."""
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "MAKEOVERRIDES")}
    env.update(environment or {})
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=300)


# Command-line variables

@pytest.mark.parametrize("temp", ["-40", "27"])
def test_logic_builds_with_temp_on_the_command_line(tmp_path, temp):
    # iverilog takes TEMP as its temporary folder, so an exported TEMP=27 stops it at once.
    tree = clean_tree(tmp_path)
    result = make(tree, "rtl", "TEMP=%s" % temp)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tree / "build/rtl/gemsaf_cal.vvp").stat().st_size > 0


def test_arguments_do_not_reach_the_recipes(tmp_path):
    tree = clean_tree(tmp_path)
    with open(tree / "Makefile", "a") as makefile:
        makefile.write("\nshow-env:\n\t@echo \"TEMP=[$$TEMP] CORNER=[$$CORNER] BAND=[$$BAND] MAKEFLAGS=[$$MAKEFLAGS]\"\n")
    result = make(tree, "show-env", "TEMP=27", "CORNER=slow", "BAND=5MHZ")
    assert result.returncode == 0, result.stderr
    assert "TEMP=[] CORNER=[] BAND=[]" in result.stdout
    assert "27" not in result.stdout.split("MAKEFLAGS=")[1]


# Argument checks

@pytest.mark.parametrize("goal", ["cal", "noise", "hd3"])
@pytest.mark.parametrize("argument, message", [
    ("CORNER=slow typical", "CORNER 'slow typical' is not one word"),
    ("CORNER=nokit", "CORNER 'nokit' is unknown"),
    ("BAND=1MHZ 5MHZ", "BAND '1MHZ 5MHZ' is not one word"),
    ("BAND=2MHZ", "BAND '2MHZ' is unknown"),
    ("TEMP=200", "TEMP 200 C is outside the range of the kit models, -40 to 125 C"),
    ("TEMP=-41", "TEMP -41 C is outside"),
    ("TEMP=125.5", "TEMP 125.5 C is outside"),
    ("TEMP=27 85", "TEMP '27 85' is not one word"),
    ("TEMP=hot", "TEMP 'hot' is not a number"),
    ("TEMP=2-7", "TEMP 2-7 is not a number"),
])
def test_a_wrong_argument_stops_make_before_anything_is_written(tmp_path, goal, argument, message):
    tree = clean_tree(tmp_path)
    result = make(tree, goal, argument)
    assert result.returncode == 2
    assert message in result.stderr
    assert sorted(path.name for path in tree.iterdir()) == ["Makefile", "rtl"]


@pytest.mark.parametrize("temp", ["-40", "0", "27", "85", "125", "-12.5"])
def test_temperatures_in_the_models_range_pass(tmp_path, temp):
    tree = clean_tree(tmp_path)
    result = make(tree, "check-args", "CORNER=slow", "BAND=5MHZ", "TEMP=%s" % temp)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "arguments: slow corner, %s C, 5MHZ band" % temp


def test_the_corner_gives_the_temperature_when_temp_is_not_given(tmp_path):
    # An environment's TEMP names a temporary folder, not the bench's temperature.
    tree = clean_tree(tmp_path)
    result = make(tree, "check-args", "CORNER=fast", environment={"TEMP": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "arguments: fast corner, 85 C, 1MHZ band"


# drift

@pytest.mark.parametrize("argument, message", [
    ("TEMP=27", "TEMP '27' does not apply to drift"),
    ("CORNER=nokit", "CORNER 'nokit' is unknown"),
    ("BAND=2MHZ", "BAND '2MHZ' is unknown"),
    ("BAND=1MHZ 5MHZ", "BAND '1MHZ 5MHZ' is not one word"),
])
def test_drift_refuses_a_wrong_argument_before_anything_is_written(tmp_path, argument, message):
    tree = clean_tree(tmp_path)
    result = make(tree, "drift", argument)
    assert result.returncode == 2
    assert message in result.stderr
    assert sorted(path.name for path in tree.iterdir()) == ["Makefile", "rtl"]


def drift_commands(tmp_path, *arguments):
    """The commands that make drift would run, on a tree with the extraction's sources."""
    tmp_path.mkdir()
    tree = clean_tree(tmp_path)
    for name in ("layout/core.py", "circuits/core.sp"):
        (tree / name).parent.mkdir(exist_ok=True)
        shutil.copy(ROOT / name, tree / name)
    result = make(tree, "-n", "drift", *arguments)
    assert result.returncode == 0, result.stderr
    commands = result.stdout.replace("\\\n", " ").splitlines()
    return [line for line in commands if "signoff sim" in line][0]


def test_drift_runs_every_band_unless_one_is_given(tmp_path):
    command = drift_commands(tmp_path / "every")
    assert "--corner typical" in command and "--at band" not in command
    command = drift_commands(tmp_path / "one", "CORNER=slow", "BAND=5MHZ")
    assert "--corner slow" in command and "--at band=3" in command
