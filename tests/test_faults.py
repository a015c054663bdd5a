"""Planted faults: each patch under tests/faults, applied to a copy, must make a test fail."""

import shutil
import subprocess
import sys

from conftest import ROOT

FAULTS = ROOT / "tests" / "faults"


def planted(tmp_path, patch):
    copy = tmp_path / "copy"
    for folder in ("nesttwig", "tests"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / patch)], cwd=copy, check=True,
                   capture_output=True)
    return copy


def pytest_in(copy, target):
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", target], cwd=copy,
                          env={"PYTHONPATH": str(copy), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)


def test_checker_that_drops_a_constraint_is_caught(tmp_path):
    copy = planted(tmp_path, "checker_drops_constraint.patch")
    assert "terms[1:-1]" in (copy / "nesttwig/sticks/check.py").read_text()
    done = pytest_in(copy, "tests/test_sticks_check.py")
    assert done.returncode == 1, done.stdout
    assert "FAILED tests/test_sticks_check.py::test_scanned_place_of_tored_breaks_the_example" in done.stdout
