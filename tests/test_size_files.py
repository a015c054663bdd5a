"""Size files, their points, and one point of each cell built and extracted."""

import re
import shutil
import subprocess
import time

import pytest

from nesttwig import size
from nesttwig.layout import build, magread
from nesttwig.layout.compact import CompactError, compact
from nesttwig.size import SizeError, box
from nesttwig.sticks import read_file
from nesttwig.tech.sky130 import SKY130
from conftest import ROOT

CELLS = ("ne_inv_1", "ne_mux2_1", "ne_buf_4", "ne_ebufn_2")
DRAWN = {
    "ne_inv_1": {"n": (65, 0), "p": (170, 0)},
    "ne_mux2_1": {"in_n": (65, 0), "in_p": (170, 0), "tg_n": (65, 0), "tg_p": (170, 0),
                  "sel_n": (65, 0), "sel_p": (170, 0), "out_n": (65, 0), "out_p": (158, 0)},
    "ne_buf_4": {"n1": (65, 0), "p1": (170, 0), "n2": (65, 0), "p2": (150, 0)},
    "ne_ebufn_2": {"ni": (59, 0), "pi": (168, 0), "ns": (62, 0), "ps": (168, 0)},
}

# one group of each cell 0.05 um narrower, at a width that compacts today
STEPPED = {"ne_inv_1": ("n", 60), "ne_mux2_1": ("sel_n", 60), "ne_buf_4": ("n1", 60), "ne_ebufn_2": ("ns", 57)}

CONFIG = """kind = "cells"
kit = "sky130"
[library]
cells = ["{cell}"]
layout = "{built}/gds/{{cell}}.gds"
schematic = "{folder}/cells/{{cell}}.cdl"
"""


@pytest.fixture
def root(tmp_path, monkeypatch):
    """A copy of the compacted cells' folders that the size files take for the repository."""
    for cell in CELLS:
        shutil.copytree(ROOT / "cells" / cell, tmp_path / "cells" / cell)
    monkeypatch.setattr(box, "ROOT", tmp_path)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is in {path} {text.count(old)} times"
    path.write_text(text.replace(old, new))


def stick_cell(name):
    [cell] = [found for found in read_file(ROOT / "cells" / name / f"{name}.sticks", SKY130) if found.name == name]
    return cell


# the size files as committed

@pytest.mark.parametrize("cell", CELLS)
def test_size_file_loads_with_the_drawn_point(cell):
    found = size.load(cell)
    assert found.cell == cell and found.drawn() == DRAWN[cell]
    assert all(group.least == 42 and group.steps == (0, 10) for group in found.groups.values())


def test_groups_of_the_multiplexer_hold_both_data_paths():
    groups = size.load("ne_mux2_1").groups
    assert groups["in_n"].components == (("ne_mux2_1_path", "mn"),) and groups["in_n"].devices == ("MN0", "MN1")
    assert groups["tg_p"].devices == ("MT0P", "MT1P") and groups["out_p"].width == 158


def test_ceilings_name_their_rules():
    ceilings = {(cell, name): (group.greatest, group.ceiling_rule) for cell in CELLS
                for name, group in size.load(cell).groups.items() if group.ceiling_rule}
    assert ceilings == {("ne_buf_4", "p2"): (160, "poly.2"), ("ne_ebufn_2", "pi"): (169, "poly.4"),
                        ("ne_ebufn_2", "ps"): (169, "poly.4")}


@pytest.mark.parametrize("cell, group", [(cell, group) for cell in CELLS for group in DRAWN[cell]])
def test_every_group_compacts_at_its_greatest(cell, group):
    found = size.load(cell)
    point = found.drawn() | {group: (found.groups[group].greatest, 0)}
    assert compact(stick_cell(cell), size.types(found, point)).width > 0


# When this fails after a change to the compactor, the ceiling has moved, so raise greatest in the
# size file to the new widest width or name the new rule.
@pytest.mark.parametrize("cell, group", [("ne_buf_4", "p2"), ("ne_ebufn_2", "pi"), ("ne_ebufn_2", "ps")])
def test_ceiling_rule_refuses_one_hundredth_wider(cell, group):
    found = size.load(cell)
    ceiling = found.groups[group]
    point = found.drawn() | {group: (ceiling.greatest + 1, 0)}
    with pytest.raises(CompactError, match=re.escape(ceiling.ceiling_rule)):
        compact(stick_cell(cell), size.types(found, point, bounded=False))


# loading

@pytest.mark.parametrize("cell, old, new, message", [
    ("ne_inv_1", '"ne_inv_1.mn"', '"ne_inv_1.mq"', "no component mq in cell ne_inv_1"),
    ("ne_mux2_1", '"ne_mux2_1_path.mn"', '"ne_mux2_1.mn"', "no component mn in cell ne_mux2_1 "),
    ("ne_mux2_1", '"ne_mux2_1_path.mn"', '"ne_mux2_1_pad.mn"', "places no cell ne_mux2_1_pad"),
    ("ne_inv_1", '"ne_inv_1.mn"', '"ne_inv_1.gc"', "ne_inv_1.gc is a PC, not a device"),
    ("ne_inv_1", '"ne_inv_1.mn"', '"mn"', "'mn' is not written CELL.COMPONENT"),
    ("ne_inv_1", '["MN0"]', '["MN9"]', "no device MN9 in the CDL"),
    ("ne_inv_1", "least = 42\ngreatest = 65", "least = 41\ngreatest = 65", "least 0.41 um a finger is under 0.42 um"),
    ("ne_inv_1", "greatest = 65", "greatest = 66", "greatest 0.66 um a finger is wider than the n-channel column"),
    ("ne_inv_1", "greatest = 170", "greatest = 171", "greatest 1.71 um a finger is wider than the p-channel column"),
    ("ne_buf_4", 'ceiling_rule = "poly.2"\n', "", "so ceiling_rule must name the rule that sets it, not ''"),
    ("ne_buf_4", '"poly.2"', '"poly.99"', "not 'poly.99'"),
    ("ne_inv_1", "greatest = 65", 'greatest = 65\nceiling_rule = "poly.2"', "ceiling_rule 'poly.2' must go"),
    ("ne_inv_1", "greatest = 65", 'greatest = 60\nceiling_rule = "poly.2"', "the drawn 0.65 um a finger is outside"),
    ("ne_inv_1", "least = 42\ngreatest = 65", "least = 65\ngreatest = 64", "the drawn 0.65 um a finger is outside"),
    ("ne_inv_1", "steps = [0, 10]\n\n", "steps = [-1, 10]\n\n", "length step -1 is outside 0 to 10"),
    ("ne_inv_1", "steps = [0, 10]\n\n", "steps = [0, 11]\n\n", "length step 11 is outside 0 to 10"),
    ("ne_inv_1", "steps = [0, 10]\n\n", "steps = [10, 0]\n\n", "the drawn length step 0 is outside steps 10 to 0"),
    ("ne_inv_1", "steps = [0, 10]\n\n", "steps = [0]\n\n", "steps is a list of the least and greatest"),
    ("ne_inv_1", 'channel = "n"', 'channel = "p"', "ne_inv_1.mn is an n-channel device, and the group is p-channel"),
    ("ne_inv_1", 'channel = "n"', 'channel = "x"', "channel is n or p, not 'x'"),
    ("ne_buf_4", '"MN4"]\nfingers = 4', '"MN4"]\nfingers = 2', "ne_buf_4.mn2 has 4 finger"),
    ("ne_buf_4", '["MN1", "MN2", "MN3", "MN4"]', '["MN1", "MN2", "MN3"]',
     "the components draw 4 finger.s. in all, and the CDL devices MN1, MN2, MN3 hold 3"),
    ("ne_ebufn_2", '["ne_ebufn_2.mna", "ne_ebufn_2.mnt"]', '["ne_ebufn_2.mna", "ne_ebufn_2.ne1"]',
     "ne_ebufn_2.ne1 is drawn 0.62 um a finger at L = 0.50 um, and ne_ebufn_2.mna 0.59 um"),
    ("ne_mux2_1", '["MT0N", "MT1N"]', '["MT0N", "MN1"]', "MN1 is in both group in_n and group tg_n"),
    ("ne_mux2_1", '"ne_mux2_1_path.tn"', '"ne_mux2_1_path.mn"',
     "ne_mux2_1_path.mn is in both group in_n and group tg_n"),
    ("ne_ebufn_2", '"ne_ebufn_2.mnt"]', '"ne_ebufn_2.mna"]', "ne_ebufn_2.mna is named twice in group ni"),
    ("ne_inv_1", 'devices = ["MN0"]\nfingers = 1\n', 'devices = ["MN0"]\n', "group n: no fingers"),
    ("ne_inv_1", 'devices = ["MN0"]\nfingers = 1\n', 'devices = ["MN0"]\nfingers = "one"\n',
     "fingers must be a whole number, not 'one'"),
    ("ne_inv_1", 'devices = ["MN0"]\nfingers = 1\n', 'devices = ["MN0"]\nfingers = 1\nwidest = 65\n',
     "group n: unknown key.s. widest"),
    ("ne_inv_1", 'cell = "ne_inv_1"', 'cell = "ne_inv_1"\ncells = ["ne_inv_1"]',
     "unknown key.s. cells; a size file has"),
    ("ne_inv_1", 'cell = "ne_inv_1"', 'cell = "ne_inv_1"\n[group.x', "not a TOML file"),
])
def test_wrong_size_file_fails(root, cell, old, new, message):
    edit(root / "cells" / cell / f"{cell}.size.toml", old, new)
    with pytest.raises(SizeError, match=message):
        size.load(cell)


def test_group_left_out_fails(root):
    path = root / "cells/ne_inv_1/ne_inv_1.size.toml"
    path.write_text(path.read_text().split("[group.p]")[0])
    with pytest.raises(SizeError, match="device component.s. ne_inv_1.mp of ne_inv_1.sticks are in no group"):
        size.load("ne_inv_1")


def test_cdl_device_left_out_fails(root):
    extra = "MP9 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5"
    edit(root / "cells/ne_inv_1/ne_inv_1.cdl", ".ENDS", f"{extra}\n.ENDS")
    with pytest.raises(SizeError, match="CDL device.s. MP9 are in no group"):
        size.load("ne_inv_1")


@pytest.mark.parametrize("old, new, message", [
    ("w=0.65", "w=0.6", "MN0 has w=0.6 in the CDL for 1 finger.s., and ne_inv_1.mn is drawn 0.65 um"),
    ("w=0.65 l=0.5", "w=0.65 l=0.55", "MN0 has l=0.55 in the CDL, and ne_inv_1.mn is drawn at L = 0.50 um"),
    ("w=0.65 l=0.5", "w=0.65 l=0.45", "MN0 has l=0.45, a length under 0.50 um"),
    ("VNB sky130_fd_pr__nfet", "VNB sky130_fd_pr__pfet", "MN0 is a p-channel device in the CDL"),
    ("VNB sky130_fd_pr__nfet_g5v0d10v5", "VNB sky130_fd_pr__nfet_01v8", "no thick-oxide device of the part"),
    ("w=0.65 l=0.5", "l=0.5", "MN0 has no w="),
    ("w=0.65", "w=0.65u", "w=0.65u is no number of microns"),
    ("w=0.65", "w=0.655", "no positive whole number of hundredths"),
    ("w=0.65", "w=inf", "no positive whole number of hundredths"),
    ("w=0.65", "w=-0.65", "no positive whole number of hundredths"),
    ("m=1\nMP0", "ad=0.1\nMP0", "parameter 'ad=0.1' is none of"),
    ("m=1\nMP0", "m=1\nXI0 Y A VGND ne_inv_1\nMP0", "unparsed line 'XI0"),
    ("m=1\nMP0", "m=1\nMN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5\nMP0", "device MN0 again"),
    (".SUBCKT ne_inv_1", ".SUBCKT ne_inv_2", "subcircuit ne_inv_2, and the CDL is of ne_inv_1"),
    (".ENDS ne_inv_1", "", ".SUBCKT ne_inv_1 has no .ENDS"),
])
def test_wrong_cdl_fails(root, old, new, message):
    edit(root / "cells/ne_inv_1/ne_inv_1.cdl", old, new)
    with pytest.raises(SizeError, match=message):
        size.load("ne_inv_1")


@pytest.mark.parametrize("old, new, message", [
    ("NHV_W065: mn", "NHV_W065_L45: mn", "under the least length of 0.50 um"),
    ("NHV_W065: mn", "NHV_W065_L52: mn", "a length of 0.52 um is no whole step of 0.05 um"),
    ("NHV_W065: mn", "NHV_W065_L105: mn", "a length of 1.05 um is step 11, outside 0 to 10"),
    ("CELL ne_inv_1", "CELL ne_inv_2", "no CELL ne_inv_1 in"),
    ("TWIGS", "TWIG", "stick file of ne_inv_1"),
])
def test_wrong_stick_file_fails(root, old, new, message):
    edit(root / "cells/ne_inv_1/ne_inv_1.sticks", old, new)
    with pytest.raises(SizeError, match=message):
        size.load("ne_inv_1")


@pytest.mark.parametrize("missing, message", [
    ("ne_inv_1.size.toml", "no size file at"), ("ne_inv_1.sticks", "no stick file of ne_inv_1"),
    ("ne_inv_1.cdl", "no CDL of ne_inv_1"),
])
def test_missing_file_fails(root, missing, message):
    (root / "cells/ne_inv_1" / missing).unlink()
    with pytest.raises(SizeError, match=message):
        size.load("ne_inv_1")


def test_size_file_of_another_cell_fails(root):
    shutil.copy(root / "cells/ne_inv_1/ne_inv_1.size.toml", root / "cells/ne_buf_4/ne_buf_4.size.toml")
    with pytest.raises(SizeError, match="the size file of ne_buf_4 names the cell ne_inv_1"):
        size.load("ne_buf_4")


# points

def test_types_of_a_point():
    found = size.load("ne_mux2_1")
    types = size.types(found, found.drawn() | {"in_p": (150, 2), "out_n": (42, 10)})
    assert types[("ne_mux2_1_path", "mp")] == "PHV_W150_L60" and types[("ne_mux2_1", "mxn")] == "NHV_W042_L100"
    assert types[("ne_mux2_1_path", "tp")] == "PHV_W170" and len(types) == 8
    buffer = size.load("ne_buf_4")
    assert size.types(buffer, buffer.drawn() | {"n2": (60, 1)})[("ne_buf_4", "mn2")] == "NHV_W240_L55_F4"


@pytest.mark.parametrize("change, bounded, message", [
    ({"p2": (161, 0)}, True, "group p2: 1.61 um a finger is outside 0.42 to 1.60 um"),
    ({"p2": (171, 0)}, False, "group p2: 1.71 um a finger is outside 0.42 to 1.70 um"),
    ({"n1": (41, 0)}, True, "group n1: 0.41 um a finger is outside 0.42 to 0.65 um"),
    ({"n1": (65, 11)}, True, "length step 11 is outside 0 to 10"),
    ({"n1": (65, -1)}, False, "length step -1 is outside 0 to 10"),
    ({"n1": (65.0, 0)}, True, "whole numbers, not .65.0, 0."),
    ({"n1": 65}, True, "whole numbers, not 65"),
    ({"n3": (65, 0)}, True, "names no group n3"),
])
def test_point_outside_its_box_fails(change, bounded, message):
    found = size.load("ne_buf_4")
    with pytest.raises(SizeError, match=message):
        size.types(found, found.drawn() | change, bounded=bounded)


def test_point_past_the_ceiling_is_taken_unbounded():
    found = size.load("ne_buf_4")
    assert size.types(found, found.drawn() | {"p2": (170, 0)}, bounded=False)[("ne_buf_4", "mp2")] == "PHV_W680_F4"


def test_point_without_every_group_fails():
    found = size.load("ne_buf_4")
    with pytest.raises(SizeError, match="gives no width for group.s. p1, p2"):
        size.types(found, {"n1": (65, 0), "n2": (65, 0)})


def changed_lines(old, new):
    old, new = old.split("\n"), new.split("\n")
    assert len(old) == len(new)
    return {new[index].split()[0]: new[index] for index in range(len(old)) if old[index] != new[index]}


def test_cdl_of_a_point_changes_only_the_group_lines():
    found = size.load("ne_buf_4")
    text = found.schematic.read_text()
    changed = changed_lines(text, size.cdl(found, found.drawn() | {"p2": (140, 2)}, text))
    assert sorted(changed) == ["MP1", "MP2", "MP3", "MP4"]
    assert all(line.endswith("w=1.4 l=0.6 m=1") for line in changed.values())


def test_cdl_of_a_nested_group_changes_both_paths():
    found = size.load("ne_mux2_1")
    text = found.schematic.read_text()
    changed = changed_lines(text, size.cdl(found, found.drawn() | {"in_n": (50, 10)}, text))
    assert sorted(changed) == ["MN0", "MN1"] and all("w=0.5 l=1 " in line for line in changed.values())


def test_cdl_of_fingers_in_one_line_takes_the_whole_width(root):
    path = root / "cells/ne_buf_4/ne_buf_4.cdl"
    lines = [line for line in path.read_text().split("\n") if not re.match(r"MN[234] ", line)]
    path.write_text("\n".join(lines).replace("MN1 X AB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1",
                                             "MN1 X AB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.3 l=0.5 nf=2 m=2"))
    edit(root / "cells/ne_buf_4/ne_buf_4.size.toml", '["MN1", "MN2", "MN3", "MN4"]', '["MN1"]')
    found = size.load("ne_buf_4")
    text = size.cdl(found, found.drawn() | {"n2": (60, 0)}, path.read_text())
    assert "MN1 X AB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 nf=2 m=2" in text


def test_cdl_of_another_cell_fails():
    found = size.load("ne_buf_4")
    with pytest.raises(SizeError, match="subcircuit ne_inv_1, and the CDL is of ne_buf_4"):
        size.cdl(found, found.drawn(), (ROOT / "cells/ne_inv_1/ne_inv_1.cdl").read_text())


def test_write_cdl_writes_into_any_folder(tmp_path):
    found = size.load("ne_inv_1")
    path = size.write_cdl(found, {"n": (60, 0), "p": (170, 4)}, tmp_path / "cells")
    assert path == tmp_path / "cells/ne_inv_1.cdl"
    assert "w=0.6 l=0.5 m=1" in path.read_text() and "w=1.7 l=0.7 m=1" in path.read_text()


# write-back

def bare(text):
    return re.sub(r"\b[NP]HV_W\w+|\b[wl]=\S+", "", text)


def test_write_back_changes_only_types_and_sizes(root):
    found = size.load("ne_buf_4")
    sticks, cdl = found.sticks.read_text(), found.schematic.read_text()
    point = found.drawn() | {"n1": (60, 0), "p2": (140, 2)}
    size.write_back(found, point)

    assert bare(found.sticks.read_text()) == bare(sticks) and bare(found.schematic.read_text()) == bare(cdl)
    assert sorted(changed_lines(sticks, found.sticks.read_text()).values()) == [
        "NHV_W060: mn1 144,180;", "PHV_W560_L60_F4: mp2 M 0 -1 700,549;"]
    assert sorted(changed_lines(cdl, found.schematic.read_text())) == ["MN0", "MP1", "MP2", "MP3", "MP4"]
    assert size.load("ne_buf_4").drawn() == point


def test_write_back_splits_a_statement_of_two_groups(root):
    found = size.load("ne_mux2_1")
    before = found.sticks.read_text()
    point = found.drawn() | {"in_n": (60, 0)}
    size.write_back(found, point)
    after = found.sticks.read_text()
    assert after == before.replace("NHV_W065: mn 144,180, tn 300,180;", "NHV_W060: mn 144,180;\nNHV_W065: tn 300,180;")
    assert size.load("ne_mux2_1").drawn() == point


def test_write_back_keeps_the_indent_of_a_split_statement(root):
    path = root / "cells/ne_mux2_1/ne_mux2_1.sticks"
    edit(path, "NHV_W065: mn 144,180, tn 300,180;", "  NHV_W065: mn 144,180,\n    tn 300,180;")
    found = size.load("ne_mux2_1")
    size.write_back(found, found.drawn() | {"tg_n": (55, 0)})
    assert "  NHV_W065: mn 144,180;\n  NHV_W055: tn 300,180;" in path.read_text()


@pytest.mark.parametrize("commented", ["NHV_W065: mn 144,180, [ gate ] tn 300,180;",
                                       "NHV_W065: [ gate ] mn 144,180, tn 300,180;",
                                       "NHV_W065: mn 144,180, tn 300,180 [ gate ];",
                                       "NHV_W065 [ gate ]: mn 144,180, tn 300,180;"])
def test_split_across_a_comment_fails(root, commented):
    path = root / "cells/ne_mux2_1/ne_mux2_1.sticks"
    edit(path, "NHV_W065: mn 144,180, tn 300,180;", commented)
    found = size.load("ne_mux2_1")
    with pytest.raises(SizeError, match="holds '.*gate.*' between its components"):
        size.write_back(found, found.drawn() | {"in_n": (60, 0)})
    assert "[ gate ]" in path.read_text()


def test_sticks_of_a_text_without_the_component_fails():
    found = size.load("ne_buf_4")
    text = (ROOT / "cells/ne_buf_4/ne_buf_4.sticks").read_text().replace("mp2", "mpx")
    with pytest.raises(SizeError, match="no component mp2 in cell ne_buf_4"):
        size.sticks(found, found.drawn(), text)


def test_write_back_outside_the_box_fails_and_writes_nothing(root):
    found = size.load("ne_buf_4")
    sticks = found.sticks.read_text()
    with pytest.raises(SizeError, match="outside 0.42 to 1.60 um"):
        size.write_back(found, found.drawn() | {"p2": (170, 0)})
    assert found.sticks.read_text() == sticks


# build and extract

@pytest.fixture(scope="module", params=CELLS)
def built(request, tmp_path_factory):
    """The cell compacted and built at its stepped point, and the seconds that it took."""
    cell = request.param
    found = size.load(cell)
    group, width = STEPPED[cell]
    point = found.drawn() | {group: (width, found.groups[group].step)}
    folder = tmp_path_factory.mktemp(cell)
    (folder / "built").mkdir()
    start = time.monotonic()
    result = compact(stick_cell(cell), size.types(found, point))
    mag, _, _ = build.build_drawing(result.drawing, folder / "built")
    assert magread.check(result.cell, mag) == []
    return found, point, folder, time.monotonic() - start


def extract(found, folder, built):
    config = folder / "signoff" / "size.toml"
    config.parent.mkdir(parents=True)
    config.write_text(CONFIG.format(cell=found.cell, built=built.resolve(), folder=folder.resolve()))
    start = time.monotonic()
    done = subprocess.run(["signoff", "extract", "signoff/size.toml", found.cell], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    return done, folder / "build" / "extracted" / f"{found.cell}.spice", time.monotonic() - start


def test_point_builds_and_extracts_against_its_cdl(built):
    found, point, folder, seconds = built
    size.write_cdl(found, point, folder / "point" / "cells")
    done, netlist, extracted = extract(found, folder / "point", folder / "built")
    assert done.returncode == 0, (done.stdout + done.stderr)[-600:]
    assert netlist.is_file() and f".subckt {found.cell}" in netlist.read_text().lower()
    group, width = STEPPED[found.cell]
    stepped = [line for line in netlist.read_text().split("\n") if f" w={box.um(width)} l=" in line]
    assert len(stepped) == len(found.groups[group].devices)
    print(f"{found.cell}: built in {seconds:.1f} s, extracted in {extracted:.1f} s")


def test_point_is_refused_against_the_drawn_cdl(built):
    found, point, folder, _ = built
    size.write_cdl(found, found.drawn(), folder / "drawn" / "cells")
    done, netlist, _ = extract(found, folder / "drawn", folder / "built")
    output = done.stdout + done.stderr
    assert done.returncode != 0 and not netlist.exists()
    assert "does not match the schematic" in output, output[-600:]
    devices = found.groups[STEPPED[found.cell][0]].devices
    assert any(f"{device} is" in output for device in devices), output[-600:]
