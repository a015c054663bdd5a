"""The compactor's width map and the straightness of segments judged in the file's places."""

import pytest

from nesttwig.layout.compact import CompactError, compact
from nesttwig.sticks import read, read_file, violations, write
from nesttwig.tech import template as t
from nesttwig.tech.sky130 import SKY130
from conftest import ROOT

INVERTER = ROOT / "cells/ne_inv_1/ne_inv_1.sticks"
MUX = ROOT / "cells/ne_mux2_1/ne_mux2_1.sticks"


def cell(path=INVERTER):
    return read_file(path, SKY130)[0]


def held(result):
    [back] = read(write([result.cell]), SKY130)
    edges = {"LEFT": 0, "BOTTOM": 0, "RIGHT": result.width // 5, "TOP": t.HEIGHT // 5}
    return violations(back, edges=edges)


def test_width_map_renames_the_device():
    result = compact(cell(), {("ne_inv_1", "mp"): "PHV_W120"})
    types = {component.name: group.type for group in result.cell.groups for component in group.components}
    assert types["mp"] == "PHV_W120" and types["mn"] == "NHV_W065"
    assert result.width == 3 * t.SITE and held(result) == []


def test_source_cell_keeps_its_types():
    source = cell()
    compact(source, {("ne_inv_1", "mn"): "NHV_W042"})
    assert "NHV_W042" not in write([source])


def test_equal_lengths_keep_every_segment_straight():
    result = compact(cell(), {("ne_inv_1", "mn"): "NHV_W065_L100", ("ne_inv_1", "mp"): "PHV_W170_L100"})
    assert result.width >= 3 * t.SITE and held(result) == []


def test_nested_component_is_named_by_its_cell():
    result = compact(cell(MUX), {("ne_mux2_1_path", "mp"): "PHV_W150", ("ne_mux2_1_path", "tp"): "PHV_W150"})
    path = next(inner for inner in result.cell.groups if inner.cell is not None).cell
    types = {component.name: group.type for group in path.groups for component in group.components}
    assert types["mp"] == types["tp"] == "PHV_W150" and result.width == 16 * t.SITE


# width steps: the input inverter and the transmission gate share their drain column

@pytest.mark.parametrize("component, kind, layer, narrow", [
    ("mn", "NHV_W050", "mvndc", 500), ("tp", "PHV_W120", "mvpdc", 1200), ("mp", "PHV_W120", "mvpdc", 1200)])
def test_narrower_device_on_either_side_of_a_shared_column(component, kind, layer, narrow):
    result = compact(cell(MUX), {("ne_mux2_1_path", component): kind})
    assert held(result) == []
    cuts = sorted(box for found, box in result.drawing.paint if found == layer and box[3] - box[1] == narrow - 120)
    # each data path's shared column holds two cuts of the narrower device's length, 80 nm apart
    pairs = [(first, second) for first, second in zip(cuts, cuts[1:]) if second[0] - first[0] == 80]
    assert len(pairs) == 2


@pytest.mark.parametrize("types, message", [
    ({("ne_inv_1", "mq"): "NHV_W065"}, "names no component of the cell at ne_inv_1.mq"),
    ({("ne_mux2_1", "mn"): "NHV_W065"}, "names no component of the cell at ne_mux2_1.mn"),
    ({("ne_inv_1", "mn"): "PHV_W065"}, "is not a device of the drawn NHV_W065's channel"),
    ({("ne_inv_1", "mn"): "NHV_W130_F2"}, "1 finger"),
    ({("ne_inv_1", "mn"): "NHV_W065_L45"}, "under the least length"),
    ({("ne_inv_1", "gc"): "NHV_W065"}, "PC is no component"),
])
def test_wrong_width_map_fails(types, message):
    with pytest.raises(CompactError, match=message):
        compact(cell(), types)


def test_two_bent_segments_are_listed_at_once():
    text = INVERTER.read_text().replace("Y 222,417;", "Y 230,417;")
    with pytest.raises(CompactError) as error:
        compact(read(text, SKY130)[0])
    message = str(error.value)
    assert "2 twig segment(s) run in both x and y" in message
    assert "li1 twig Y at 15:1 from mn.drain to Y" in message and "li1 twig Y at 15:1 from Y to mp.drain" in message
