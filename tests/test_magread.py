"""The .mag reader and the layout constraint check, on a cell that Magic painted."""

import pytest

from nesttwig.layout.magread import MagError, check, parse, places, read
from nesttwig.sticks import read as read_sticks, read_file
from nesttwig.tech.sky130 import SKY130
from conftest import CASES

MAG = CASES / "sky130_magread_pair.mag"
STICKS = CASES / "sky130_magread_pair.sticks"


def replaced(text, changes):
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def layout(tmp_path, *changes, name="sky130_magread_pair"):
    path = tmp_path / f"{name}.mag"
    path.write_text(replaced(MAG.read_text(), changes))
    return path


def cell(*changes):
    [found] = read_sticks(replaced(STICKS.read_text(), changes), SKY130)
    return found


# places read back

def test_pair_places_and_constraints_check_out():
    [pair] = read_file(STICKS, SKY130)
    assert places(pair, read(MAG)) == {name: component.point for name, component in pair.components().items()}
    assert check(pair, MAG) == []


@pytest.mark.parametrize("moved, x", [("rect 207 115 307 245", 257), ("rect 205 115 305 245", 255)])
def test_gate_one_step_off_breaks_the_pitch(tmp_path, moved, x):
    found = check(cell(), layout(tmp_path, ("rect 206 115 306 245", moved)))
    assert [(v.relation.text, v.low_value, v.high_value) for v in found] == [("ma.X+156 = mb.X", 256, x)]


@pytest.mark.parametrize("first, second, ma, mb", [("ma", "mb", 100, 256), ("mb", "ma", 256, 100)])
def test_same_devices_go_to_the_nearest_gates(tmp_path, first, second, ma, mb):
    # each mark 70 units from one gate and 86 from the other, the right-hand one written first
    marks = f"rlabel space 186 180 186 180 0 {second}\nrlabel space 170 180 170 180 0 {first}"
    path = layout(tmp_path, ("rlabel mvnmos 100 180 100 180 0 ma\nrlabel space s 256 180 256 180 0 mb", marks))
    found = places(cell(), read(path))
    assert (found["ma"], found["mb"]) == ((ma, 180), (mb, 180))


def test_strips_merge_into_regions():
    text = ("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< locali >>\n"
            "rect 0 0 10 2\nrect 0 2 4 6\nrect 0 6 10 8\nrect 10 8 12 10\nrect 20 0 22 2\nrect 21 1 23 3\n<< end >>\n")
    regions = parse(text).regions["locali"]
    assert sorted((region.box, region.solid) for region in regions) == [
        ((0, 0, 50, 40), False), ((50, 40, 60, 50), True), ((100, 0, 115, 15), False)]


def test_place_in_whole_units_only():
    [tiny] = read_sticks("CELL tiny 1 1 COMPONENTS POINT: p 2,0; TWIGS CONSTRAINTS END", SKY130)
    mag = "magic\ntech sky130A\nmagscale 1 2\n<< labels >>\nrlabel space {} 0 {} 0 0 p\n<< end >>\n"
    assert places(tiny, parse(mag.format(4, 4))) == {"p": (2, 0)}
    with pytest.raises(MagError, match="15 nm, which is no whole number"):
        places(tiny, parse(mag.format(3, 3)))


# files that can't be read

def test_missing_file_fails(tmp_path):
    with pytest.raises(MagError, match="can't read"):
        read(tmp_path / "sky130_magread_pair.mag")


@pytest.mark.parametrize("old, new, message", [
    ("<< end >>\n", "", "ends before << end >>"),
    ("rect 50 115 150 245", "rect 50 115 150", "four integers"),
    ("rect 50 115 150 245", "rect 50 115 150 2x5", "four integers"),
    ("magscale 1 2", "magscale 1 1", "magscale must be 1 2"),
    ("tech sky130A", "tech nokit", "technology must be sky130A"),
    ("rlabel space 416 720 416 720 0 p", "flabel space 416 720 416 720 0 p", "expected an rlabel or port"),
    ("<< labels >>\n", "<< labels >>\nport 7 nsew\n", "must follow the rlabel"),
    ("<< properties >>", "use other other_0\n<< properties >>", "cell uses are not read"),
    ("<< end >>\n", "<< end >>\nrect 0 0 1 1\n", "text after << end >>"),
    ("magic\n", "", "not a Magic file"),
    ("timestamp ", "timestamp x", "timestamp must be one integer"),
    ("rect 50 115 150 245", "rect 150 115 50 245", "empty mvnmos rect"),
    ("rlabel space 416 720 416 720 0 p", "rlabel space 416 720 415 720 0 p", "turned inside out"),
    ("string FIXED_BBOX 0 0 480 814", "string FIXED_BBOX 0 0 480", "FIXED_BBOX must be four integers"),
])
def test_unreadable_layout_fails(tmp_path, old, new, message):
    with pytest.raises(MagError, match=message):
        read(layout(tmp_path, (old, new)))


# places that can't be found

@pytest.mark.parametrize("old, new, message", [
    ("rlabel polycont 100 360 100 360 0 gc\n", "", "gc has no name label"),
    ("port 1 nsew signal input\n", "", "A has no port label"),
    ("rlabel space 416 720 416 720 0 p", "rlabel space 416 720 416 720 0 p\nrlabel space 0 0 0 0 0 p", "p has 2 labels where one name label belongs"),
    ("rlabel polycont 100 360 100 360 0 gc", "rlabel space 100 300 100 300 0 gc", r"gc \(PC\) has no single polycont"),
    ("<< polycont >>\nrect 83 343 117 377", "<< polycont >>\nrect 83 343 118 377", "is 175 x 170 nm"),
    ("rlabel mvnmos 100 180 100 180 0 ma", "rlabel space 178 180 178 180 0 ma", "equally near its label"),
    ("rlabel space s 256 180 256 180 0 mb", "rlabel space 110 180 110 180 0 mb", "ma and mb both take the mvnmos"),
    ("rect 206 390 306 730", "rect 207 390 307 730", r"mp \(PHV_W340_F2\): the gates nearest its label"),
])
def test_layout_without_a_place_fails(tmp_path, old, new, message):
    with pytest.raises(MagError, match=message):
        check(cell(), layout(tmp_path, (old, new)))


@pytest.mark.parametrize("old, new, message", [
    ("NHV_W065: ma", "NHV_W060: ma", r"ma \(NHV_W060\) needs 1 mvnmos gate of 500 x 600 nm"),
    ("mp M 0 -1", "mp N 0 1", "orientation N 0 1"),
    ("COMPONENTS\n", "CELL inner 1 2 COMPONENTS POINT: q 0,0; TWIGS CONSTRAINTS END\nCOMPONENTS\ninner: u 0,0;\n",
     "u has no name label"),
])
def test_stick_cell_that_the_layout_cant_place_fails(old, new, message):
    with pytest.raises(MagError, match=message):
        check(cell((old, new)), MAG)


def test_check_needs_the_cells_own_file_and_its_bbox(tmp_path):
    with pytest.raises(MagError, match="holds cell other, not sky130_magread_pair"):
        check(cell(), layout(tmp_path, name="other"))
    with pytest.raises(MagError, match="no FIXED_BBOX"):
        check(cell(), layout(tmp_path, ("string FIXED_BBOX 0 0 480 814\n", "")))
