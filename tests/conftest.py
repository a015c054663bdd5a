"""Shared paths, a tolerance helper, the built files that tests read and the loader of study scripts."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"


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


def extracted(cell):
    """The netlist that `signoff extract` wrote for a built cell; the build runs before pytest."""
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"no extracted netlist of {cell} at {path}; `make` writes it once the cell is drawn")
    return path


def liberty_cell(corner, cell):
    """A cell's group in the committed Liberty of a corner."""
    from nesttwig.char import liberty

    path = ROOT / "lib" / f"{liberty.library_name(corner)}.lib"
    if not path.is_file():
        pytest.fail(f"no Liberty at {path}")
    found = liberty.read(path).first("cell", cell)
    if found is None:
        pytest.fail(f"{path} has no cell {cell}")
    return found
