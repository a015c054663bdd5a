"""The stick files of the cells: MACRO interfaces against their drawings, and ne_inv_1."""

import dataclasses

import pytest

from nesttwig.layout import build, macro
from nesttwig.tech import template as t
from nesttwig.sticks import read, read_file, reach, solve, violations, write
from nesttwig.tech.sky130 import SKY130

ROOT = build.ROOT
MACROS = [name for name, drawer in build.cells().items() if drawer == "generator"]


def sticks(name):
    return ROOT / "cells" / name / f"{name}.sticks"


def drawn(name):
    return macro.from_drawing(build.draw(name)[0])


def edited(name, old, new):
    text = sticks(name).read_text()
    assert text.count(old) == 1
    [cell] = read(text.replace(old, new), SKY130)
    return cell


# MACRO cells

@pytest.mark.parametrize("name", MACROS)
def test_macro_matches_its_drawing(name):
    [cell] = read_file(sticks(name), SKY130)
    reach([cell], SKY130)
    interface = macro.from_sticks(cell)
    assert interface.differences(drawn(name)) == []
    assert violations(cell, edges=macro.fixed_edges(cell)) == []


def test_every_cell_has_a_stick_file():
    assert sorted(path.parent.name for path in (ROOT / "cells").glob("*/*.sticks")) == sorted(build.cells())


@pytest.mark.parametrize("old, new, found", [
    ("RIGHT = 480;", "RIGHT = 576;", "width 2880 nm against 2400 nm"),
    ("RIGHT = 480;", "RIGHT = 384;", "width 1920 nm against 2400 nm"),
    ("TOP = 814;", "TOP = 815;", "height 4075 nm against 4070 nm"),
    ("HI 240,480", "HI 240,481", "pin HI"),
    ("HI 240,480", "HI 241,480", "pin HI"),
    ("CONNECTOR (output): HI 240,480, LO 396,267;", "CONNECTOR (output): HI 240,480;\nCONNECTOR (input): LO 396,267;",
     "pin LO"),
    ("li1: LO = LO;", "met1: LO = LO;", "pin LO"),
    ("CONNECTOR (ground): VGND 240,0, VNB 48,0;", "CONNECTOR (ground): VGND 240,0;", "pin VNB only on the second side"),
])
def test_macro_that_differs_from_its_drawing(old, new, found):
    differences = macro.from_sticks(edited("ne_conb_1", old, new)).differences(drawn("ne_conb_1"))
    assert len(differences) == 1 and found in differences[0]


def test_differences_in_both_orders():
    wide = macro.from_sticks(edited("ne_fill_1", "RIGHT = 96;", "RIGHT = 192;"))
    assert wide.differences(drawn("ne_fill_1")) == ["width 960 nm against 480 nm"]
    assert drawn("ne_fill_1").differences(wide) == ["width 480 nm against 960 nm"]


def test_macro_with_an_open_edge():
    with pytest.raises(macro.MacroError, match="does not tie RIGHT"):
        macro.from_sticks(edited("ne_fill_1", "RIGHT = 96;", "VGND.X < RIGHT;"))


def test_macro_edge_tied_through_a_connector():
    cell = edited("ne_fill_1", "RIGHT = 96;", "RIGHT = VGND.X + 48; VGND.X = 48;")
    assert macro.from_sticks(cell).differences(drawn("ne_fill_1")) == []


def test_connector_on_two_colours():
    with pytest.raises(macro.MacroError, match="VGND is on twigs of li1 and met1"):
        macro.from_sticks(edited("ne_fill_1", "met1: VGND = VGND;", "met1: VGND = VGND;\nli1: = VGND;"))


def test_a_cell_is_no_macro():
    [cell] = read_file(sticks("ne_inv_1"), SKY130)
    with pytest.raises(macro.MacroError, match="is a CELL"):
        macro.from_sticks(cell)


def test_place_off_the_nm_grid():
    [cell] = read("MACRO m 1 3 COMPONENTS CONNECTOR (power): p 1 0; TWIGS CONSTRAINTS LEFT = 0; RIGHT = 3; "
                  "BOTTOM = 0; TOP = 3; END", SKY130)
    with pytest.raises(macro.MacroError, match="no whole number of nm"):
        macro.from_sticks(cell)


def test_drawing_with_a_pin_twice():
    drawing = build.generator("ne_fill_1").draw()
    drawing.port("VGND", "metal1", (0, 0, 10, 10), use="ground", direction="bidirectional")
    with pytest.raises(macro.MacroError, match="VGND has more than one shape"):
        macro.from_drawing(drawing)


def test_drawing_with_an_unnamed_kind():
    drawing = build.generator("ne_fill_1").draw()
    drawing.ports[0] = dataclasses.replace(drawing.ports[0], direction="output")
    with pytest.raises(macro.MacroError, match="which no connector type names"):
        macro.from_drawing(drawing)


def test_drawing_with_a_pin_on_another_layer():
    drawing = build.generator("ne_conb_1").draw()
    drawing.ports[-1] = dataclasses.replace(drawing.ports[-1], layer="metal2")
    with pytest.raises(macro.MacroError, match="is on metal2"):
        macro.from_drawing(drawing)


# ne_inv_1

@pytest.fixture(scope="module")
def inverter():
    [cell] = read_file(sticks("ne_inv_1"), SKY130)
    return cell


def test_inverter_reads_and_checks(inverter):
    reach([inverter], SKY130)
    solve(inverter)
    assert violations(inverter) == []
    box = {"LEFT": 0, "RIGHT": 3 * t.SITE // 5, "BOTTOM": 0, "TOP": t.HEIGHT // 5}
    assert violations(inverter, edges=box) == []


def test_inverter_round_trip(inverter):
    assert read(write([inverter]), SKY130) == [inverter]


def test_inverter_drawing_holds_its_components_at_their_compacted_places():
    drawing, result = build.draw("ne_inv_1")
    painted = set(drawing.paint)
    for group in result.cell.groups:
        if group.type == "CONNECTOR":
            continue
        for component in group.components:
            x, y = (5 * value for value in component.point)
            for layer, box in SKY130.shapes(group.type, component.orientation):
                assert (layer, (box[0] + x, box[1] + y, box[2] + x, box[3] + y)) in painted, (component.name, layer)


def test_inverter_connectors_are_its_pins():
    result = build.draw("ne_inv_1")[1]
    pins = drawn("ne_inv_1").pins
    connectors = {component.name: (5 * component.point[0], 5 * component.point[1], group.params[0])
                  for group in result.cell.groups if group.type == "CONNECTOR" for component in group.components}
    assert connectors == {name: (pin.x, pin.y, pin.kind) for name, pin in pins.items()}


def test_inverter_moved_gate_breaks_a_constraint(inverter):
    places = {name: component.point for name, component in inverter.components().items()}
    places["gc"] = (places["gc"][0], places["mp"][1] + 1)
    assert [violation.relation.text for violation in violations(inverter, places)] == ["gc.Y < mp.Y", "gc.Y < A.Y"]
