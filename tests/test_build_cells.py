"""The library's cells as the build finds them in cells/ and signoff/ne.toml."""

import re
import shutil

import pytest

from nesttwig.layout import build
from nesttwig.layout.build import BuildError
from conftest import ROOT

DRAWN = {
    "ne_tapvpwrvgnd_1": "generator",
    "ne_fill_1": "generator",
    "ne_conb_1": "generator",
    "ne_inv_1": "compactor",
    "ne_mux2_1": "compactor",
    "ne_buf_4": "compactor",
    "ne_ebufn_2": "compactor",
}
LISTED = ('cells = ["ne_tapvpwrvgnd_1", "ne_fill_1", "ne_conb_1", "ne_inv_1", "ne_mux2_1", "ne_buf_4", '
          '"ne_ebufn_2"]')


@pytest.fixture
def root(tmp_path, monkeypatch):
    """A copy of cells/ and signoff/ne.toml that the build takes for the repository."""
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "ne.toml", tmp_path / "signoff" / "ne.toml")
    monkeypatch.setattr(build, "ROOT", tmp_path)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


def add_folder(root, name):
    """A folder with a schematic only, listed in signoff/ne.toml."""
    (root / "cells" / name).mkdir()
    shutil.copy(root / "cells" / "ne_inv_1" / "ne_inv_1.cdl", root / "cells" / name / f"{name}.cdl")
    edit(root / "signoff" / "ne.toml", '"ne_ebufn_2"]', f'"ne_ebufn_2", "{name}"]')


# the library as committed

def test_cells_are_the_folders_in_the_order_of_the_configuration():
    found = build.cells()
    assert found == DRAWN
    assert list(found) == list(DRAWN)
    assert build.tap_cell() == "ne_tapvpwrvgnd_1"


def test_list_prints_the_cells(capsys):
    assert build.main(["--list"]) == 0
    assert capsys.readouterr().out == " ".join(DRAWN) + "\n"


@pytest.mark.parametrize("argv", [[], ["--list", "ne_inv_1"]])
def test_list_or_cells(argv):
    with pytest.raises(SystemExit) as stopped:
        build.main(argv)
    assert stopped.value.code == 2


def test_copy_lists_the_same_cells(root):
    assert build.cells() == DRAWN


# folders

def test_folder_with_both_a_cell_and_a_generator(root):
    shutil.copy(root / "cells" / "ne_fill_1" / "ne_fill_1.py", root / "cells" / "ne_inv_1" / "ne_inv_1.py")
    with pytest.raises(BuildError, match="ne_inv_1 has both a CELL ne_inv_1 in ne_inv_1.sticks"):
        build.cells()
    with pytest.raises(BuildError, match="has both"):
        build.draw("ne_inv_1")


def test_folder_with_neither_sticks_nor_generator(root):
    add_folder(root, "ne_nand2_1")
    with pytest.raises(BuildError, match="ne_nand2_1 has neither a stick file ne_nand2_1.sticks"):
        build.cells()


def test_macro_without_its_generator(root):
    (root / "cells" / "ne_fill_1" / "ne_fill_1.py").unlink()
    with pytest.raises(BuildError, match="ne_fill_1 has neither a CELL ne_fill_1 in ne_fill_1.sticks nor a generator"):
        build.cells()
    with pytest.raises(BuildError, match="nothing draws its MACRO"):
        build.draw("ne_fill_1")


def test_generator_without_its_stick_file(root):
    (root / "cells" / "ne_conb_1" / "ne_conb_1.sticks").unlink()
    with pytest.raises(BuildError, match="generator ne_conb_1.py but no stick file ne_conb_1.sticks"):
        build.cells()


def test_stick_file_whose_cell_has_another_name(root):
    edit(root / "cells" / "ne_inv_1" / "ne_inv_1.sticks", "CELL ne_inv_1 ", "CELL ne_inv_2 ")
    with pytest.raises(BuildError, match="holds no cell named ne_inv_1, only ne_inv_2"):
        build.cells()


def test_garbled_stick_file(root):
    edit(root / "cells" / "ne_buf_4" / "ne_buf_4.sticks", "CELL ne_buf_4 ", "CELL ne_buf_4 ( ")
    with pytest.raises(BuildError, match=r"ne_buf_4: .*ne_buf_4\.sticks:1:"):
        build.cells()


def test_cell_without_a_folder(root):
    with pytest.raises(BuildError, match="no folder .*ne_nand2_1 for a cell named ne_nand2_1"):
        build.drawn_by("ne_nand2_1")


# signoff/ne.toml against the folders

def test_folder_not_in_the_configuration(root):
    (root / "cells" / "ne_nand2_1").mkdir()
    with pytest.raises(BuildError) as error:
        build.cells()
    message = str(error.value)
    assert "lists the cells ne_tapvpwrvgnd_1, ne_fill_1, ne_conb_1, ne_inv_1, ne_mux2_1, ne_buf_4, ne_ebufn_2 " in message
    assert re.search(r"holds the folders ne_buf_4, .*, ne_mux2_1, ne_nand2_1, ne_tapvpwrvgnd_1;", message)


def test_configured_cell_without_a_folder(root):
    edit(root / "signoff" / "ne.toml", '"ne_ebufn_2"]', '"ne_ebufn_2", "ne_nand2_1"]')
    with pytest.raises(BuildError, match="ne_ebufn_2, ne_nand2_1 but .* holds the folders ne_buf_4, "):
        build.cells()


def test_folder_removed_but_configured(root):
    shutil.rmtree(root / "cells" / "ne_fill_1")
    with pytest.raises(BuildError, match="lists the cells .*ne_fill_1.* but .* holds the folders ne_buf_4, ne_conb_1, "
                                         "ne_ebufn_2, ne_inv_1, ne_mux2_1, ne_tapvpwrvgnd_1;"):
        build.cells()


def test_missing_configuration(root):
    (root / "signoff" / "ne.toml").unlink()
    with pytest.raises(BuildError, match="no library configuration at .*ne.toml"):
        build.cells()
    with pytest.raises(BuildError, match="no library configuration"):
        build.tap_cell()


def test_missing_configuration_fails_the_list(root, capsys):
    (root / "signoff" / "ne.toml").unlink()
    assert build.main(["--list"]) == 2
    found = capsys.readouterr()
    assert found.out == ""
    assert "no library configuration" in found.err


@pytest.mark.parametrize("old, new, message", [
    (LISTED, LISTED[:-1], "ne.toml: "),
    ("[library]", "[cells]", "has no \\[library\\] table"),
    (LISTED, "cells = []", "cells must be a list of cell names"),
    (LISTED, 'cells = "ne_inv_1"', "cells must be a list of cell names"),
    ('"ne_ebufn_2"]', '"ne_ebufn_2", "ne_inv_1"]', "lists ne_inv_1 more than once"),
    ('tap = "ne_tapvpwrvgnd_1"', 'tap = "ne_tapvpwrvgnd_2"', "tap 'ne_tapvpwrvgnd_2' is not one of its cells"),
    ('tap = "ne_tapvpwrvgnd_1"\n', "", "tap None is not one of its cells"),
])
def test_garbled_configuration(root, old, new, message):
    edit(root / "signoff" / "ne.toml", old, new)
    with pytest.raises(BuildError, match=message):
        build.cells()


def test_tap_cell_follows_the_configuration(root):
    edit(root / "signoff" / "ne.toml", 'tap = "ne_tapvpwrvgnd_1"', 'tap = "ne_fill_1"')
    assert build.tap_cell() == "ne_fill_1"
