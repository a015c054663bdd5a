"""The compactor on the stick cases and ne_inv_1."""

import functools

import pytest

from nesttwig.layout import build, magread
from nesttwig.tech import template as t
from nesttwig.layout.compact import (NDIFF_INSET_FAR, NDIFF_INSET_NEAR, CompactError, _Compactor, compact, compact_file,
                                      main)
from nesttwig.sticks import CircularConstraint, SticksError, read, reach, solve, violations, write
from nesttwig.sticks.model import Point
from nesttwig.sticks.parse import entries
from nesttwig.tech.rules import rule
from nesttwig.tech.sky130 import COLORS, SKY130, device
from conftest import CASES, ROOT

UNIT = 5
INVERTER = ROOT / "cells" / "ne_inv_1" / "ne_inv_1.sticks"
UNDER_RULE = CASES / "sky130_spacing_under_rule.sticks"
TWO_INVERTERS = CASES / "sky130_two_inverters.sticks"
INVERTER_GATE = CASES / "sky130_inverter_gate.sticks"
THREE_FINGERS = CASES / "sky130_three_fingers.sticks"

# the benchmark's widths
WIDTHS = {"sky130_two_inverters": 2400, "sky130_inverter_gate": 3360, "sky130_three_fingers": 4800,
          "ne_inv_1": 3 * t.SITE}

FEASIBLE = {
    "sky130_two_inverters": (TWO_INVERTERS, ()),
    "sky130_inverter_gate": (INVERTER_GATE, ()),
    "sky130_three_fingers": (THREE_FINGERS, ()),
    "ne_inv_1": (INVERTER, ()),
    "spacing at its rule": (UNDER_RULE, (("ma.X + 273 = mb.X", "ma.X + 274 = mb.X"),)),
}

# cases of a probe that found layouts which the compactor drew wrong; studies/compactor_cases.sh
# builds each with its CDL for signoff
PROBED = ["sky130_diff_strip_gap", "sky130_diff_strip_near", "sky130_met1_bridge", "sky130_ndc_pdc_extension",
          "sky130_two_fingers", "sky130_long_stack", "sky130_odd_twigs", "sky130_stacked_pc_mc",
          "sky130_mux2_tg", "sky130_pc_edge", "sky130_four_fingers", "sky130_turn_inv", "sky130_turn_nor2",
          "sky130_contact_between", "sky130_nand3_pcs", "sky130_pin_far", "sky130_wide_twigs", "sky130_poly_top",
          "sky130_tied_pcs", "sky130_corner_drift", "sky130_mux2", "sky130_tinv", "sky130_buf4_f2", "sky130_buf4_f3",
          "sky130_buf4_shared", "sky130_buf4_f4", "sky130_buf4_x4", "sky130_mux2_w170_path"]
FEASIBLE |= {name: (CASES / f"{name}.sticks", ()) for name in PROBED}
NESTED_BUFFER = CASES / "sky130_nested_buffer.sticks"
FEASIBLE["sky130_nested_buffer"] = (NESTED_BUFFER, ())
MULTIPLEXER = ROOT / "cells" / "ne_mux2_1" / "ne_mux2_1.sticks"
FEASIBLE["ne_mux2_1"] = (MULTIPLEXER, ())
WIDTHS["ne_mux2_1"] = 16 * t.SITE
BUFFER = ROOT / "cells" / "ne_buf_4" / "ne_buf_4.sticks"
FEASIBLE["ne_buf_4"] = (BUFFER, ())
WIDTHS["ne_buf_4"] = 13 * t.SITE
THREE_STATE = ROOT / "cells" / "ne_ebufn_2" / "ne_ebufn_2.sticks"
FEASIBLE["ne_ebufn_2"] = (THREE_STATE, ())
WIDTHS["ne_ebufn_2"] = 14 * t.SITE

# drain and source columns shared by devices of two widths, where the diffusion steps
FEASIBLE["sky130_width_step"] = (CASES / "sky130_width_step.sticks", ())
WIDTHS["sky130_width_step"] = 18 * t.SITE
FEASIBLE["sky130_mux2_shared_out"] = (CASES / "sky130_mux2_shared_out.sticks", ())
WIDTHS["sky130_mux2_shared_out"] = 15 * t.SITE

SUPPLIES = "CONNECTOR (power): VPWR 0,814, VPB 0,814; CONNECTOR (ground): VGND 0,0, VNB 0,0;"


def edited(path, *changes):
    text = path.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    cells = read(text, SKY130)
    reach(cells, SKY130)
    return cells[0]


def stick_cell(name):
    path, changes = FEASIBLE[name]
    return edited(path, *changes)


@functools.cache
def compacted(name):
    return compact(stick_cell(name))


def points_cell(constraints):
    [cell] = read(f"CELL points 1 2 COMPONENTS {SUPPLIES} POINT: p 0,0, q 0,0, r 0,0; TWIGS CONSTRAINTS "
                  f"BOTTOM = VGND.Y = VNB.Y; TOP = VPWR.Y = VPB.Y; {constraints} END", SKY130)
    return cell


def twig_points(path):
    return entries(path, Point)


def held_tracks(box):
    """The met1 tracks on which an mcon fits inside the li1 box."""
    side = rule("mcon.1")
    if box[2] - box[0] < side:
        return []
    return [y for y in t.met1_tracks() if box[1] + side // 2 <= y <= box[3] - side // 2]


# one Magic run each

@pytest.fixture(scope="module")
def at_rule_mag(tmp_path_factory):
    mag, _, _ = build.build_drawing(compacted("spacing at its rule").drawing, tmp_path_factory.mktemp("at_rule"))
    return mag


@pytest.fixture(scope="module")
def inverter_mag(tmp_path_factory):
    mag, _, _ = build.build("ne_inv_1", tmp_path_factory.mktemp("ne_inv_1"))
    return mag


# spacing at and under its rule

def test_spacing_at_its_rule_leaves_exactly_the_rule():
    left, right = sorted(compacted("spacing at its rule").drawing.boxes("mvndiff"))
    assert right[0] - left[2] == rule("diff/tap.15a")


def test_spacing_at_its_rule_meets_its_constraints_in_the_built_layout(at_rule_mag):
    assert magread.check(stick_cell("spacing at its rule"), at_rule_mag) == []


def test_gate_one_step_left_breaks_the_spacing_constraint(at_rule_mag, tmp_path):
    x, y = compacted("spacing at its rule").places["mb"]
    [channel] = device("NHV_W065").channels()
    gate = [value // UNIT for value in (x + channel[0], y + channel[1], x + channel[2], y + channel[3])]
    moved = [gate[0] - 1, gate[1], gate[2] - 1, gate[3]]
    text = at_rule_mag.read_text()
    old = "rect " + " ".join(map(str, gate))
    assert text.count(old) == 1
    path = tmp_path / at_rule_mag.name
    path.write_text(text.replace(old, "rect " + " ".join(map(str, moved))))

    broken = magread.check(stick_cell("spacing at its rule"), path)
    assert [(found.relation.text, found.low_value, found.high_value) for found in broken] == [
        ("ma.X+274 = mb.X", 418, 417), ("gb.X = mb.X", 418, 417)]


def test_spacing_one_step_under_its_rule_is_a_cycle():
    with pytest.raises(CompactError) as error:
        compact_file(UNDER_RULE)
    for part in ("diff/tap.15a", "ma.X+273 = mb.X", "+5 nm"):
        assert part in str(error.value)


# longest paths and cycles

@pytest.mark.parametrize("to_p, to_q", [(40, 100), (100, 40)])
def test_join_follows_the_longer_path(to_p, to_q):
    places = compact(points_cell(f"{to_p} < p.X; {to_q} < q.X; p.X + 10 < r.X; q.X + 10 < r.X;")).places
    assert places["p"][0] == UNIT * (to_p + 1)
    assert places["q"][0] == UNIT * (to_q + 1)
    assert places["r"][0] == UNIT * (max(to_p, to_q) + 1 + 11)


@pytest.mark.parametrize("right, width", [(95, t.SITE), (96, t.SITE), (97, 2 * t.SITE)])
def test_width_rounds_up_to_whole_sites(right, width):
    assert compact(points_cell(f"r.X = {right};")).width == width


def test_cycle_of_stick_constraints_names_every_member():
    cell = points_cell("p.X + 10 < q.X; q.X + 20 < r.X; r.X + 30 < p.X;")
    with pytest.raises(CircularConstraint):
        solve(cell)
    with pytest.raises(CompactError, match=r"cycle of \+315 nm") as error:
        compact(cell)
    for member in ("p.X+10 < q.X", "q.X+20 < r.X", "r.X+30 < p.X"):
        assert member in str(error.value)


# write-back

@pytest.mark.parametrize("name", FEASIBLE)
def test_written_back_cell_holds_the_compacted_places(name):
    result = compacted(name)
    [back] = read(write([result.cell]), SKY130)
    assert {component: tuple(UNIT * value for value in found.point)
            for component, found in back.components().items()} == result.places
    edges = {"LEFT": 0, "BOTTOM": 0, "RIGHT": result.width // UNIT, "TOP": t.HEIGHT // UNIT}
    assert violations(back, edges=edges) == []


# listed misses: a pin or contact that a touch raised in y settles lower when the written-back cell
# is compacted again, since it no longer overlaps the shape that it touched; the widths agree
RESETTLED = {"sky130_inverter_gate", "sky130_mux2_tg", "sky130_four_fingers", "sky130_nand3_pcs",
             "sky130_corner_drift", "sky130_tinv", "sky130_buf4_f4"}


@pytest.mark.parametrize("name", [pytest.param(name, marks=pytest.mark.xfail(
    strict=True, reason="compacting the written-back cell again moves a pin or contact in y")) if name in RESETTLED
    else name for name in FEASIBLE])
def test_compacting_the_written_back_cell_again_changes_nothing(name):
    result = compacted(name)
    [back] = read(write([result.cell]), SKY130)
    again = compact(back)
    assert again.width == result.width
    assert again.places == result.places


@pytest.mark.parametrize("name", FEASIBLE)
def test_twig_points_stand_on_their_drawn_twigs(name):
    result = compacted(name)
    [back] = read(write([result.cell]), SKY130)
    assert [list(twig_points(twig.path)) for twig in back.twigs] == [
        list(twig_points(twig.path)) for twig in result.cell.twigs]
    for twig in result.cell.twigs:
        for point in twig_points(twig.path):
            x, y = UNIT * point.x, UNIT * point.y
            assert any(box[0] <= x <= box[2] and box[1] <= y <= box[3] and (box[0] + box[2] == 2 * x or
                                                                           box[1] + box[3] == 2 * y)
                       for box in result.drawing.boxes(COLORS[twig.color][0])), (twig.color, x, y)


@pytest.mark.parametrize("name", FEASIBLE)
def test_supplies_stand_for_their_rails(name):
    result = compacted(name)
    middle = result.width // 2
    assert [result.places[supply] for supply in ("VGND", "VPWR", "VNB", "VPB")] == [
        (middle, 0), (middle, t.HEIGHT), (t.LI1_OFFSET, 0), (t.LI1_OFFSET, t.HEIGHT)]


@pytest.mark.parametrize("name, width", WIDTHS.items())
def test_width(name, width):
    assert compacted(name).width == width


# drawing

@pytest.mark.parametrize("name", FEASIBLE)
def test_signal_pins_hold_two_met1_tracks(name):
    pins = [port for port in compacted(name).drawing.ports if port.use == "signal"]
    assert pins
    for pin in pins:
        assert pin.layer == "locali"
        assert len(held_tracks(pin.box)) >= 2, pin


def test_track_check_limits():
    first, second = t.met1_tracks()[:2]
    half = rule("mcon.1") // 2
    box = (0, first - half, rule("mcon.1"), second + half)
    assert held_tracks(box) == [first, second]
    assert held_tracks((box[0], box[1] + t.GRID, box[2], box[3])) == [second]
    assert held_tracks((box[0], box[1], box[2], box[3] - t.GRID)) == [first]
    assert held_tracks((box[0], box[1], box[2] - t.GRID, box[3])) == []
    assert held_tracks((0, first - half, rule("mcon.1"), first + half)) == [first]


@pytest.mark.parametrize("name", FEASIBLE)
def test_drawing_holds_every_component_at_its_place(name):
    result = compacted(name)
    painted = set(result.drawing.paint)
    for group in result.cell.groups:
        if group.type in ("CONNECTOR", "POINT") or group.cell is not None:
            continue
        for component in group.components:
            x, y = result.places[component.name]
            for layer, box in SKY130.shapes(group.type, component.orientation):
                placed = (box[0] + x, box[1] + y, box[2] + x, box[3] + y)
                if layer in ("mvndc", "mvpdc") and (layer, placed) not in painted:
                    # a column shared with a narrower device takes that device's shorter cut
                    assert any(kind == layer and found[0] == placed[0] and found[2] == placed[2]
                               and placed[1] < found[1] < found[3] < placed[3] for kind, found in painted), \
                        (component.name, layer)
                    continue
                assert (layer, placed) in painted, (component.name, layer)


# cells that can't be compacted

def test_macro_is_not_compacted():
    with pytest.raises(CompactError, match="ne_fill_1 is a MACRO; its generator draws it"):
        compact_file(ROOT / "cells" / "ne_fill_1" / "ne_fill_1.sticks")


@pytest.mark.parametrize("path, changes, message", [
    (INVERTER, [("VGND 144,0, VNB 48,0", "VGND 144,0"), ("VGND.Y = VNB.Y = 0", "VGND.Y = 0"),
                ("VNB.X = VPB.X", "VPB.X")], r"lacks the supply connector\(s\) VNB"),
    (INVERTER_GATE, [(" 300,400 456,400", " 456,400")], "run in both x and y in the places of the file"),
    (INVERTER, [("mn 144,180", "mn N 0 1 144,180")], "mn is turned so that its gates run along x"),
    (INVERTER, [("VPB 48,814;", "VPB 48,814, VDD 100,814;")], "no rail or well for the power connector VDD"),
    (INVERTER, [("li1: A = gc A;", "li1: A = gc A;\nli1: = mn.source VNB;")], "a twig joins VNB"),
    (INVERTER, [("COMPONENTS\n", "  CELL inner 1 2 COMPONENTS POINT: q 0,0; TWIGS CONSTRAINTS END\n"
                                 "COMPONENTS\ninner: u 100,400;\n")], "instance u of inner stands at y = 2000 nm"),
    (INVERTER, [("VNB.X = VPB.X", "VGND.X = VPB.X")], "VGND stands for its whole rail"),
    (INVERTER, [("ne_inv_1 1 2", "ne_inv_1 1 4")], "2.5 nm, and the template.s places need a unit that divides the 5 nm grid"),
])
def test_cell_that_cant_be_compacted(path, changes, message):
    with pytest.raises(CompactError, match=message):
        compact(edited(path, *changes))


def test_notch_that_no_place_mends():
    with pytest.raises(CompactError) as error:
        compact(edited(THREE_FINGERS, ("NHV_W126_F3", "NHV_W195_F3")))
    # the source strap stands 0.13 um above the rail, under li.3, and can't be moved
    assert "+40 nm: li.3 (170 nm) from VGND locali rail to mn source locali of one net" in str(error.value)


def one_p_channel(scale, top):
    [cell] = read(f"CELL lone {scale} COMPONENTS CONNECTOR (power): VPWR 0,{top}, VPB 0,{top}; CONNECTOR (ground): "
                  "VGND 0,0, VNB 0,0; PHV_W170: mp 50,274; TWIGS CONSTRAINTS BOTTOM = VGND.Y = VNB.Y; "
                  "TOP = VPWR.Y = VPB.Y; END", SKY130)
    return cell


def test_lone_device_in_units_of_5_nm():
    assert compact(one_p_channel("1 2", 814)).places["mp"] == (3 * t.SITE // 2, 2745)


def test_unit_off_the_template_grid_is_refused():
    # 10 nm units can't name the p-channel row at 2745 nm
    with pytest.raises(CompactError, match="divides the 5 nm grid"):
        compact(one_p_channel("1 1", 407))


# stick files and the command line

def test_file_with_two_cells_needs_a_name(tmp_path):
    path = tmp_path / "two.sticks"
    path.write_text(INVERTER.read_text() + INVERTER.read_text().replace("ne_inv_1", "ne_inv_2"))
    with pytest.raises(CompactError, match="holds 2 top-level cells; name the one to compact"):
        compact_file(path)
    with pytest.raises(CompactError, match="holds no top-level cell ne_inv_3"):
        compact_file(path, "ne_inv_3")
    assert compact_file(path, "ne_inv_2").width == WIDTHS["ne_inv_1"]


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.sticks"
    path.write_text(INVERTER.read_text().replace("TWIGS", "TWIG"))
    with pytest.raises(SticksError):
        compact_file(path)


def test_command_line_prints_widths_and_errors(tmp_path, capsys):
    path = tmp_path / "garbled.sticks"
    path.write_text(INVERTER.read_text().replace("TWIGS", "TWIG"))
    assert main([str(INVERTER)]) == 0
    assert "ne_inv_1 1.44 um (3 sites)" in capsys.readouterr().out
    assert main([str(path), str(INVERTER)]) == 1
    captured = capsys.readouterr()
    assert f"{path}: error:" in captured.err and "ne_inv_1 1.44 um" in captured.out


def test_command_line_reports_a_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "absent.sticks")]) == 1
    assert "absent.sticks: error:" in capsys.readouterr().err


# the built layout of ne_inv_1

def test_built_inverter_meets_its_stick_file(inverter_mag):
    build.check_layout("ne_inv_1", inverter_mag)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(build.BuildError, match="can't read"):
        build.check_layout("ne_inv_1", tmp_path / "ne_inv_1.mag")


def test_cut_off_layout_fails(inverter_mag, tmp_path):
    text = inverter_mag.read_text()
    path = tmp_path / "ne_inv_1.mag"
    path.write_text(text[:text.index("<< end >>")])
    with pytest.raises(build.BuildError, match="ends before << end >>"):
        build.check_layout("ne_inv_1", path)


def test_shared_column_of_unequal_devices_steps():
    # the 0.65 um device's drain column takes the 0.42 um device's cut, and the wider diffusion
    # ends poly.4 short of the narrower device's gate
    cell = edited(INVERTER_GATE, ("NHV_W065: mn 144,180, mt 300,180;", "NHV_W065: mn 144,180;\nNHV_W042: mt 300,180;"))
    result = compact(cell)
    cuts = shapes_of(result.drawing, "mvndc")
    narrow = [box for box in cuts if box[3] - box[1] == 420 - 2 * rule("licon.5c")]
    drain, source = sorted(narrow)[:2]
    assert source[0] - drain[0] == 80 and drain[1:4:2] == source[1:4:2]
    mt_gate = result.places["mt"][0] - 5 * 50
    mn_diffusion = max(box[2] for box in shapes_of(result.drawing, "mvndiff") if box[3] - box[1] == 650)
    assert mt_gate - mn_diffusion >= rule("poly.4")


# the probe's findings

def shapes_of(drawing, layer):
    return sorted(box for kind, box in drawing.paint if kind == layer)


@pytest.mark.parametrize("name", ["sky130_diff_strip_gap", "sky130_diff_strip_near"])
def test_diffusions_of_one_group_keep_their_spacing(name):
    # the 0.29 um strip between the two devices fills only part of the gap between them
    result = compacted(name)
    first, second = (place[0] for name_, place in sorted(result.places.items()) if name_ in ("mn1", "mn2"))
    boxes = [box for box in shapes_of(result.drawing, "mvndiff") if box[3] - box[1] == 650]
    assert len(boxes) == 2
    assert boxes[1][0] - boxes[0][2] == rule("diff/tap.15a")
    assert second - first == 1070 + rule("diff/tap.15a")


def test_met1_pads_of_one_net_keep_their_spacing():
    pads = [box for box in shapes_of(compacted("sky130_met1_bridge").drawing, "metal1") if box[3] - box[1] == 290]
    assert len(pads) == 2
    assert pads[1][0] - pads[0][2] >= rule("met1.2")


def test_ndc_pad_is_tall_enough_for_hvntm():
    drawing = compacted("sky130_ndc_pdc_extension").drawing
    place = compacted("sky130_ndc_pdc_extension").places["nd"]
    pad = [box for box in shapes_of(drawing, "mvndiff") if box[0] < place[0] < box[2] and box[2] - box[0] == 330]
    assert pad and pad[0][3] - pad[0][1] == 330


@pytest.mark.parametrize("name, message", [
    ("sky130_diff_across_gate", "poly.4 (75 nm) from poly twig at 14:1 to ndiff twig at 18:1"),
    ("sky130_narrow_poly", "poly.2 (210 nm) from ga poly to mp gate poly of one net"),
    ("sky130_mc_on_vgnd", "mcon.2 (190 nm) from VGND mcon rail to mg mcon"),
    ("sky130_poly_to_pin", "the poly twig at 11:1 ends on A, which only li1 can reach"),
    ("sky130_short_rails", "its twigs join VGND and VPWR"),
    ("sky130_corner_li1", "li.3 (170 nm) from li1 twig at 19:1 to li1 twig at 20:1 of one net"),
    ("sky130_poly_top3", "poly twig at 17:1 stays below y = 3810 nm"),
    ("sky130_mux2_w170", "licon.14 (190 nm) from mn0 diffusion to pb0 pc"),
])
def test_probed_cell_that_is_refused(name, message):
    with pytest.raises(CompactError) as error:
        compact_file(CASES / f"{name}.sticks")
    assert message in str(error.value)


def test_rail_takes_li1_and_met1_only():
    cell = edited(INVERTER, ("li1: VGND = mn.source VGND;", "ndiff: VGND = mn.source VGND;"))
    with pytest.raises(CompactError, match="ends on VGND, which only li1 and met1 can reach"):
        compact(cell)


def test_poly_twig_takes_the_shortest_gate():
    cell = edited(INVERTER, ("PHV_W170: mp", "PHV_W170_L100: mp"), ("li1: Y = mn.drain Y mp.drain;", "li1: Y = mn.drain Y;"))
    work = _Compactor(cell)
    [twig] = [twig for twig in cell.twigs if twig.color == "poly"]
    assert work._least_width(twig) == 500


def test_poly_contact_keeps_npc_clear_of_the_cell_edge():
    # the cut's NPC, grown by 0.10 um, must stand half of npc.2 from the edge
    result = compacted("sky130_pc_edge")
    [cut] = [box for kind, box in result.drawing.paint if kind == "pc"]
    margin = rule("npc.2") // 2 + rule("npc enclosure of poly contact")
    assert cut[0] == margin and cut[2] <= result.width - margin


def test_poly_and_poly_contacts_keep_clear_of_the_rail_taps():
    for name in FEASIBLE:
        for kind, box in compacted(name).drawing.paint:
            if kind == "poly":
                assert t.PTAP_TOP + rule("poly.5") <= box[1] and box[3] <= t.NTAP_BOTTOM - rule("poly.5"), name
            if kind == "pc":
                assert t.PTAP_TOP + rule("licon.9 + psdm.5a") <= box[1], name


def test_one_net_corner_to_corner_is_kept_apart():
    li1 = [box for kind, box in compacted("sky130_corner_drift").drawing.paint if kind == "locali"]
    for first in li1:
        for second in li1:
            gaps = (max(second[0] - first[2], first[0] - second[2]), max(second[1] - first[3], first[1] - second[3]))
            assert not (gaps[0] >= 0 and gaps[1] >= 0 and max(gaps) < rule("li.3")), (first, second)


def test_contacts_made_one_cut_read_back(tmp_path):
    result = compacted("sky130_tied_pcs")
    assert len([box for kind, box in result.drawing.paint if kind == "pc"]) == 2
    assert result.places["ga"] == result.places["gb"]
    mag, _, _ = build.build_drawing(result.drawing, tmp_path)
    assert magread.check(stick_cell("sky130_tied_pcs"), mag) == []


def test_bridge_stays_over_its_notch():
    # the li1 twigs between the source straps and the rails are kept there in x as well as in y
    drawing = compacted("sky130_buf4_x4").drawing
    [strap] = [box for kind, box in drawing.paint if kind == "locali" and box[3] == 3955 and box[2] - box[0] > 2000]
    bridges = [box for kind, box in drawing.paint if kind == "locali" and box[1] <= 3955 and box[3] >= 3985]
    assert any(box[0] <= strap[0] and strap[2] <= box[2] for box in bridges)


@pytest.mark.parametrize("old, new, refused", [
    ("PHV_W280_F2", "PHV_W300_F2", None),
    ("PHV_W280_F2", "PHV_W302_F2", "li.3 (170 nm) from VGND locali rail to mn2 source locali of one net"),
    ("NHV_W114_F2", "NHV_W122_F2", None),
    ("NHV_W114_F2", "NHV_W124_F2", "li.3 (170 nm) from VGND locali rail to mn2 source locali of one net"),
])
def test_widest_fingers_whose_source_strap_keeps_off_the_rail(old, new, refused):
    # the devices move within their bands, so fingers of 1.50 um (p-channel, flipped) and 0.61 um
    # (n-channel) leave li.3 between the n-channel source strap and its rail, and one hundredth
    # more a finger leaves 10 nm less
    cell = edited(CASES / "sky130_buf4_f2.sticks", (old, new))
    if refused is None:
        result = compact(cell)
        straps = [box for kind, box in result.drawing.paint if kind == "locali" and box[2] - box[0] > 1000]
        assert all(box[1] >= t.LI_RAIL_HALF + rule("li.3") or box[1] <= t.LI_RAIL_HALF for box in straps)
    else:
        with pytest.raises(CompactError, match="cycle of \\+10 nm") as error:
            compact(cell)
        assert refused in str(error.value)


# instances of a nested cell

@pytest.mark.parametrize("name, first, second", [("sky130_nested_buffer", "first", "second"),
                                                  ("ne_mux2_1", "p0", "p1")])
def test_instances_are_one_block_and_its_mirror_image(name, first, second):
    work = _Compactor(stick_cell(name))
    work.run()

    def drawn(owner, sign):
        origin = work.at((owner, 0), "X")
        found = set()
        for shape in work.shapes:
            if shape.owner == owner:
                x1, x2 = (sign * (value - origin) for value in work.span(shape, "X"))
                found.add((shape.layer, min(x1, x2), *work.span(shape, "Y"), max(x1, x2)))
        return found

    found = drawn(first, 1)
    assert found and found == drawn(second, -1)
    assert work.at((first, 0), "X") < work.at((second, 0), "X")


def test_nested_cell_is_written_back_with_its_compacted_places():
    result = compacted("sky130_nested_buffer")
    [back] = read(write([result.cell]), SKY130)
    [inner] = back.cells
    x, y = result.marks["first.mn"]
    assert inner.components()["mn"].point == ((x - result.places["first"][0]) // UNIT, y // UNIT)
    assert violations(inner) == []


def test_nested_cell_marks_every_part_of_each_instance():
    result = compacted("sky130_nested_buffer")
    first_gate, second_gate = result.marks["first.gc"], result.marks["second.gc"]
    origin_first, origin_second = result.places["first"][0], result.places["second"][0]
    assert first_gate[0] - origin_first == origin_second - second_gate[0] > 0
    assert first_gate[1] == second_gate[1]
    parts = {"gc", "mn", "mp", "A", "Y"}
    assert {name for name in result.marks if "." in name} == {f"{instance}.{part}" for instance in ("first", "second")
                                                             for part in parts}


@pytest.mark.parametrize("old, new, message", [
    ("second M 0 1 600,0", "second N -1 0 600,0", "placed only as N 1 0 or mirrored as M 0 1"),
    ("second M 0 1 600,0", "second M 0 1 600,10", r"its Y is 0"),
    ("li1: A = first.A A;", "met1: A = first.A A;", r"met1 twig .* ends on first.A, where li1 of cell inverter"),
    ("li1: = down second.A;", "li1: = down;", r"no twig ends on its connector\(s\) A"),
])
def test_instance_that_is_refused(old, new, message):
    text = NESTED_BUFFER.read_text()
    if new == "li1: = down;":
        # the nested cell loses the twig to its own A
        text = text.replace("  li1: A = gc A;\n", "").replace("li1: = down second.A;", "li1: = down 456,300;")
    else:
        text = text.replace(old, new)
    with pytest.raises((CompactError, SticksError), match=message):
        cells = read(text, SKY130)
        reach(cells, SKY130)
        compact(cells[0])


@pytest.fixture(scope="module")
def nested_mag(tmp_path_factory):
    mag, _, _ = build.build_drawing(compacted("sky130_nested_buffer").drawing, tmp_path_factory.mktemp("nested"))
    return mag


def test_built_nested_cell_meets_both_stick_cells(nested_mag):
    assert magread.check(stick_cell("sky130_nested_buffer"), nested_mag) == []


def test_part_of_the_mirrored_instance_moved_breaks_the_nested_cells_constraint(nested_mag, tmp_path):
    lines = nested_mag.read_text().splitlines()
    [index] = [number for number, line in enumerate(lines) if line.endswith(" second.A")]
    words = lines[index].split()
    words[4], words[6] = str(int(words[4]) + 1), str(int(words[6]) + 1)
    lines[index] = " ".join(words)
    path = tmp_path / nested_mag.name
    path.write_text("\n".join(lines) + "\n")
    broken = [str(violation) for violation in magread.check(stick_cell("sky130_nested_buffer"), path)]
    assert broken == [f"instance second: gc.Y = A.Y (statement at 26:3): 300 against 301"]


def test_instance_without_its_mark_fails(nested_mag, tmp_path):
    lines = [line for line in nested_mag.read_text().splitlines() if not line.endswith(" second")]
    path = tmp_path / nested_mag.name
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(magread.MagError, match="second has no name label"):
        magread.check(stick_cell("sky130_nested_buffer"), path)


# n-diffusion insets from the cell edges, against Magic's regrown HVNTM in a row

@pytest.mark.parametrize("name", FEASIBLE)
def test_ndiff_insets_stay_out_of_the_hvntm_window(name):
    work = _Compactor(stick_cell(name))
    width = work.run()
    insets = work.insets(width)
    if insets is None:
        return
    for inset in insets:
        assert inset <= NDIFF_INSET_NEAR or inset >= NDIFF_INSET_FAR, (name, insets)


def test_hvntm_window_bounds():
    # two facing insets that sum to 1.065 um leave a 0.695 um gap that Magic does not close
    assert (NDIFF_INSET_NEAR, NDIFF_INSET_FAR) == (530, 885)
    assert 2 * NDIFF_INSET_NEAR < 1065 < NDIFF_INSET_FAR + t.DIFF_EDGE


@pytest.mark.parametrize("units, left", [(164, 530), (165, 885)])
def test_inset_at_and_past_the_near_bound(units, left):
    # VNB stands at x = 0.24 um, and the diffusion reaches 0.535 um left of the gate's centre
    cell = edited(INVERTER, ("VNB.X = VPB.X < mn.X", f"VNB.X + {units} < mn.X; VNB.X = VPB.X < mn.X"))
    work = _Compactor(cell)
    assert work.insets(work.run())[0] == left


def test_inset_held_in_the_window_is_refused():
    cell = edited(INVERTER, ("VNB.X = VPB.X < mn.X", "VNB.X + 166 = mn.X; VNB.X = VPB.X < mn.X"))
    with pytest.raises(CompactError, match="mn diffusion keeps 885 nm from LEFT, since an inset of 535 nm"):
        compact(cell)


def test_pair_that_failed_abutment_is_kept_apart():
    # sky130_pc_edge (left inset 0.515 um) beside sky130_three_fingers mirrored (0.55 um) failed
    # signoff's abutment on hvntm.2 before the window was kept
    work = _Compactor(stick_cell("sky130_three_fingers"))
    left, right = work.insets(work.run())
    assert left == NDIFF_INSET_FAR


# ne_mux2_1

def painted(drawing):
    import klayout.db as db
    regions = {}
    for layer, box in drawing.paint:
        regions.setdefault(layer, db.Region()).insert(db.Box(*box))
    return {layer: region.merged() for layer, region in regions.items()}


def test_mux2_1_nested_and_flat_drawings_agree():
    # the flat case draws path 1 as the mirror of path 0 by hand; the nested one adds only
    # zero-length twigs at the instances' connectors, inside shapes that both draw
    nested = painted(compacted("ne_mux2_1").drawing)
    flat = painted(compacted("sky130_mux2_w170_path").drawing)
    assert set(nested) == set(flat)
    for layer in nested:
        assert (nested[layer] ^ flat[layer]).is_empty(), layer


def test_instance_read_in_another_orientation_fails(nested_mag):
    cell = edited(NESTED_BUFFER, ("second M 0 1 600,0", "second N -1 0 600,0"))
    with pytest.raises(magread.MagError, match="instance second has the orientation N -1 0"):
        magread.check(cell, nested_mag)


@pytest.mark.parametrize("kind, direction", [("output", "output"), ("tristate", "tristate"), ("inout", "bidirectional")])
def test_connector_type_gives_the_pin_direction(tmp_path, kind, direction):
    path = tmp_path / "sky130_tinv.sticks"
    path.write_text((CASES / "sky130_tinv.sticks").read_text().replace("CONNECTOR (output): Z", f"CONNECTOR ({kind}): Z"))
    ports = {port.name: port for port in compact_file(path).drawing.ports}
    assert (ports["Z"].direction, ports["A"].direction) == (direction, "input")


def test_unknown_connector_type_fails(tmp_path):
    path = tmp_path / "sky130_tinv.sticks"
    path.write_text((CASES / "sky130_tinv.sticks").read_text().replace("CONNECTOR (output): Z", "CONNECTOR (threestate): Z"))
    with pytest.raises(SticksError, match="connector is one of"):
        compact_file(path)
