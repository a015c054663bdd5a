"""Build command failures that need no Magic run."""

import os
import subprocess
import sys

import pytest

from nesttwig.layout import build

ROOT = build.ROOT


def run_build(tmp_path, cells, env=None):
    command = [sys.executable, "-m", "nesttwig.layout.build", "--build", str(tmp_path / "build"), *cells]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


def bare_path(tmp_path, with_magic=False):
    """A PATH of one folder holding python3 and, if asked, a magic that only fails."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "python3").symlink_to(sys.executable)
    if with_magic:
        magic = folder / "magic"
        magic.write_text("#!/bin/sh\nexit 1\n")
        magic.chmod(0o755)
    return str(folder)


def test_unknown_cell(tmp_path):
    result = run_build(tmp_path, ["nokit_cell"])
    assert result.returncode != 0
    assert "nokit_cell" in result.stderr


def test_magic_missing(tmp_path):
    env = dict(os.environ, PATH=bare_path(tmp_path))
    result = run_build(tmp_path, ["ne_fill_1"], env)
    assert result.returncode != 0
    assert "magic is not on PATH" in result.stderr


def test_pdk_root_unset(tmp_path):
    # The stand-in magic fails on any run, so a build that skips the PDK_ROOT check can't pass.
    env = dict(os.environ, PATH=bare_path(tmp_path, with_magic=True))
    env.pop("PDK_ROOT", None)
    result = run_build(tmp_path, ["ne_fill_1"], env)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


def test_generator_file_missing(monkeypatch, tmp_path):
    monkeypatch.setattr(build, "ROOT", tmp_path)
    with pytest.raises(build.BuildError, match="generator of ne_fill_1 is missing"):
        build.generator("ne_fill_1")
