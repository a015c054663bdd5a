"""Shared paths and a tolerance helper for the tests."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def near(expected, rel=1e-3):
    # Set abs to zero: pytest.approx otherwise keeps an absolute floor of 1e-12, a whole picosecond
    # or femtofarad here.
    return pytest.approx(expected, rel=rel, abs=0)
