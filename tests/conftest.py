"""Shared paths, a tolerance helper and the loader of study scripts for the tests."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def near(expected, rel=1e-3):
    # Set abs to zero: pytest.approx otherwise keeps an absolute floor of 1e-12, a whole picosecond
    # or femtofarad here.
    return pytest.approx(expected, rel=rel, abs=0)


def load_study(name):
    """A script of studies/ as a module."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "studies" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module
