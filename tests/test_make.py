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
