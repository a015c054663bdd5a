"""Cell functions, arcs, the slowest side state, Liberty reading and the committed views, without ngspice."""

import re

import pytest

from nesttwig.char import __main__ as char_main, characterise as ch, datasheet, liberty, specify, verilog
from nesttwig.char.arcs import find_arcs, slowest
from nesttwig.char.spice import Corner
from conftest import ROOT, near

MODULE = """module {name} (
    input  wire A0,
    input  wire A1,
    input  wire S,
    output wire X,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    assign X = {expression};
endmodule
"""


def model(tmp_path, expression, name="mux"):
    path = tmp_path / f"{name}.v"
    path.write_text(MODULE.format(name=name, expression=expression))
    return verilog.read(path)


# functions

def test_cells_read_from_their_models():
    inverter = verilog.read(ROOT / "cells/ne_inv_1/ne_inv_1.v")
    assert (inverter.inputs, [output.name for output in inverter.outputs]) == (["A"], ["Y"])
    assert [inverter.value("Y", {"A": level}) for level in (0, 1)] == [1, 0]
    tie = verilog.read(ROOT / "cells/ne_conb_1/ne_conb_1.v")
    assert [verilog.liberty_text(output.function) for output in tie.outputs] == ["1", "0"]
    assert verilog.read(ROOT / "cells/ne_tapvpwrvgnd_1/ne_tapvpwrvgnd_1.v").supplies == ["VPWR", "VGND"]


def test_multiplexer_function_in_liberty_form(tmp_path):
    mux = model(tmp_path, "S ? A1 : A0")
    text = verilog.liberty_text(mux.output("X").function)
    assert text == "(S&A1) | (!S&A0)"
    for levels in mux.states():
        assert mux.value("X", levels) == (levels["A1"] if levels["S"] else levels["A0"])


@pytest.mark.parametrize("expression, function, off", [("S ? 1'bz : A0", "A0", "S"), ("S ? A1 : 1'bz", "A1", "!S")])
def test_three_state_split(tmp_path, expression, function, off):
    output = model(tmp_path, expression).output("X")
    assert (verilog.liberty_text(output.function), verilog.liberty_text(output.three_state)) == (function, off)


PRIMITIVE = MODULE.replace("    assign X = {expression};", "    {expression}")


@pytest.mark.parametrize("line, function, off", [
    ("bufif0 (X, A0, S);", "A0", "S"),
    ("bufif1 drive (X, A0, S);", "A0", "!S"),
    ("notif0 (X, A1, S);", "!A1", "S"),
    ("notif1 (X, A1, S);", "!A1", "!S"),
    ("buf (X, A0);", "A0", None),
    ("not (X, S);", "!S", None),
])
def test_primitives(tmp_path, line, function, off):
    path = tmp_path / "primitive.v"
    path.write_text(PRIMITIVE.format(name="primitive", expression=line))
    output = verilog.read(path).output("X")
    assert verilog.liberty_text(output.function) == function
    assert (off if output.three_state is None else verilog.liberty_text(output.three_state)) == off


@pytest.mark.parametrize("lines, message", [
    ("bufif0 (X, A0);", "takes 3 port names"),
    ("bufif0 (X, A0 & A1, S);", "takes 3 port names"),
    ("not (X, S, A0);", "takes 2 port names"),
    ("bufif0 (X, A0, S);\n    assign X = A1;", "driven twice"),
    ("bufif0 (X, A0, B);", "no inputs"),
])
def test_garbled_primitives_fail(tmp_path, lines, message):
    path = tmp_path / "primitive.v"
    path.write_text(PRIMITIVE.format(name="primitive", expression=lines))
    with pytest.raises(verilog.FunctionError, match=message):
        verilog.read(path)


@pytest.mark.parametrize("expression, message", [
    ("A0 & ", "expected a term"),
    ("A0 $ A1", "cannot read"),
    ("A0 & B", "no inputs"),
    ("(A0 | A1", "expected \\)"),
])
def test_garbled_expressions_fail(tmp_path, expression, message):
    with pytest.raises(verilog.FunctionError, match=message):
        model(tmp_path, expression)


def test_garbled_models_fail(tmp_path):
    with pytest.raises(verilog.FunctionError, match="no Verilog model"):
        verilog.read(tmp_path / "none.v")
    path = tmp_path / "twice.v"
    path.write_text(MODULE.format(name="twice", expression="A0;\n    assign X = A1"))
    with pytest.raises(verilog.FunctionError, match="driven twice"):
        verilog.read(path)
    path.write_text(MODULE.format(name="none", expression="A0").replace("assign X = A0;", ""))
    with pytest.raises(verilog.FunctionError, match="is not driven"):
        verilog.read(path)
    path.write_text(MODULE.format(name="inout", expression="A0").replace("input  wire S", "inout  wire S"))
    with pytest.raises(verilog.FunctionError, match="inout that is no supply"):
        verilog.read(path)


# arcs

def test_inverter_has_one_negative_arc():
    (arc,) = find_arcs(verilog.read(ROOT / "cells/ne_inv_1/ne_inv_1.v"))
    assert (arc.related, arc.pin, arc.kind, arc.sense) == ("A", "Y", "combinational", "negative_unate")
    assert [case.after for case in arc.cases_for(1)] == [1]


def test_multiplexer_arcs_and_side_states(tmp_path):
    arcs = {arc.related: arc for arc in find_arcs(model(tmp_path, "S ? A1 : A0"))}
    assert {name: arc.sense for name, arc in arcs.items()} == {"A0": "positive_unate", "A1": "positive_unate", "S": "non_unate"}
    assert [case.side for case in arcs["A0"].cases_for(1)] == [(("A1", 0), ("S", 0)), (("A1", 1), ("S", 0))]
    # S falls X when it rises with A0=1 A1=0, and when it falls with A0=0 A1=1
    assert sorted((case.start, case.side) for case in arcs["S"].cases_for(0)) == [
        (0, (("A0", 1), ("A1", 0))), (1, (("A0", 0), ("A1", 1)))]


def test_three_state_arc_edges(tmp_path):
    arcs = {arc.kind: arc for arc in find_arcs(model(tmp_path, "S ? A1 : 1'bz")) if arc.related == "S"}
    disable = arcs["three_state_disable"]
    # Liberty's disable rise table is the output leaving 0; A0 is free, so two states each.
    assert [case.before for case in disable.cases_for(1)] == [0, 0]
    assert [case.after for case in arcs["three_state_enable"].cases_for(1)] == [1, 1]


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_slowest_in_both_orders(order):
    delays = {"slow": 2.0, "fast": 1.0}
    assert slowest({name: delays[name] for name in order}) == "slow"


def test_slowest_of_nothing_fails():
    with pytest.raises(ValueError):
        slowest({})


class Scripted(ch.Characteriser):
    """Delays set by hand for each side state, with no ngspice."""

    def __init__(self, logic, delays):
        self.logic, self.delays = logic, delays
        self.grid = ch.Grid((1.0, 2.0, 3.0), (10.0, 20.0, 30.0), (2.0, 20.0))

    def measure_arc(self, arc, case, slew, load):
        delay = self.delays(case, slew, load)
        return {"delay": delay, "transition": 2 * delay}


def test_only_enable_arcs_take_the_enable_grid():
    buffer = verilog.read(ROOT / "tests/cases/switch_ebuf.v")
    scripted = Scripted(buffer, lambda case, slew, load: slew + load)
    scripted.enable_grid = ch.Grid((1.0, 1.5, 2.0, 3.0), (10.0, 15.0, 20.0, 30.0), (2.0, 20.0))
    entries = {arc.kind: scripted.characterise_arc(arc, between=True) for arc in find_arcs(buffer)}
    assert entries["three_state_enable"]["loads"] == [10.0, 15.0, 20.0, 30.0]
    assert entries["three_state_enable"]["slews"] == [1.0, 1.5, 2.0, 3.0]
    assert len(entries["three_state_enable"]["tables"]["cell_rise"]) == 4
    for kind in ("combinational", "three_state_disable"):
        assert entries[kind]["loads"] == [10.0, 20.0, 30.0]
    # a plane is interpolated exactly, on either grid
    assert entries["three_state_enable"]["between"]["rise"]["delay"]["share_of_allowed"] == 0


def test_enable_grid_has_the_common_points_and_more():
    assert set(ch.SLEWS) < set(ch.ENABLE_SLEWS) and set(ch.LOADS) < set(ch.ENABLE_LOADS)
    grid = ch.Grid.for_cell("ne_ebufn_2", slews=ch.ENABLE_SLEWS, loads=ch.ENABLE_LOADS)
    assert grid.reference == ch.Grid.for_cell("ne_ebufn_2").reference
    assert grid.reference[1] in grid.loads and grid.reference[0] in grid.slews


@pytest.mark.parametrize("slow_first", [True, False])
def test_table_takes_the_slowest_side_state(tmp_path, slow_first):
    mux = model(tmp_path, "S ? A1 : A0")
    arc = next(arc for arc in find_arcs(mux) if arc.related == "A0")
    slow = next(case for case in arc.cases if dict(case.side)["A1"] == (0 if slow_first else 1))
    scripted = Scripted(mux, lambda case, slew, load: slew + load + (5.0 if case == slow else 0.0))
    entry = scripted.characterise_arc(arc)
    for edge in ("rise", "fall"):
        assert entry["tables"][f"cell_{edge}"] == [[slew + load + (5.0 if slow.after == (edge == "rise") else 0.0)
                                                    for load in (10.0, 20.0, 30.0)] for slew in (1.0, 2.0, 3.0)]


def test_states_slowest_at_any_probe_point_are_swept(tmp_path):
    mux = model(tmp_path, "S ? A1 : A0")
    arc = next(arc for arc in find_arcs(mux) if arc.related == "A0")
    first, second = arc.cases_for(1)

    # first is slower at light loads, second at heavy ones
    def delays(case, slew, load):
        return load * (1.0 if case == first else 2.0) + (25.0 if case == first else 0.0)

    entry = Scripted(mux, delays).characterise_arc(arc)
    assert entry["chosen"]["rise"] == [first.label("A0"), second.label("A0")]
    assert entry["tables"]["cell_rise"][0] == [35.0, 45.0, 60.0]


# Liberty

def test_table_interpolation_by_hand(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text('library ("small") {\n cell ("c") {\n  pin ("Y") {\n   timing () {\n'
                    '    cell_rise ("t") {\n     index_1 ("0.1, 0.3") ;\n     index_2 ("0.01, 0.03") ;\n'
                    '     values ("1, 2", \\\n "3, 5") ;\n    }\n   }\n  }\n }\n}\n')
    table = liberty.read(path).first("cell", "c").first("pin", "Y").first("timing").first("cell_rise")
    assert table.at(0.2, 0.02) == near((1 + 2 + 3 + 5) / 4)
    assert table.at(0.3, 0.01) == near(3.0)
    assert table.at(0.1, 0.03) == near(2.0)
    assert table.at(0.5, 0.01) == near(5.0)


def test_enable_arc_keeps_its_own_load_points(tmp_path):
    buffer = verilog.read(ROOT / "tests/cases/switch_ebuf.v")
    grid = ch.Grid((1e-10, 3e-10), (1e-14, 3e-14), (1e-10, 1e-14))
    arcs = []
    for arc in find_arcs(buffer):
        loads = [1e-14, 1.5e-14, 3e-14] if arc.kind == "three_state_enable" else list(grid.loads)
        shape = [[1e-9 * (1 + column) for column in range(len(loads))] for _ in grid.slews]
        tables = {"cell_rise": shape, "cell_fall": shape}
        if arc.kind != "three_state_disable":
            tables |= {"rise_transition": shape, "fall_transition": shape}
        arcs.append({"pin": arc.pin, "related": arc.related, "kind": arc.kind, "sense": arc.sense,
                     "slews": list(grid.slews), "loads": loads, "tables": tables})
    capacitance = {pin: {"rise": 1e-15, "fall": 1e-15} for pin in ("A", "TE", "Z")}
    result = ch.Result("switch_ebuf", "tt", 3.3, 25, grid, arcs=arcs, capacitance=capacitance)
    corner = Corner("tt_025C_3v30", "tt", 3.3, 25)
    liberty.write(tmp_path / "small.lib", corner, [(buffer, result, 5.0)], "a test")
    library = liberty.read(tmp_path / "small.lib")
    assert {template.name for template in library.all("lu_table_template")} == {"delay_2x2", "delay_2x3"}
    timings = {timing.get("timing_type"): timing for timing in library.first("cell", "switch_ebuf").first("pin", "Z").all("timing")}
    enable = timings["three_state_enable"].first("cell_rise")
    assert enable.at(0.1, 0.015) == near(2.0)
    assert timings["combinational"].first("cell_rise").at(0.1, 0.03) == near(2.0)


@pytest.mark.parametrize("text, message", [
    ("", "no library group"),
    ('library ("x") {\n cell ("c") {\n', "not closed"),
    ('library ("x") {\n area : 1 ;\n}\n}\n', "text after"),
])
def test_garbled_liberty_fails(tmp_path, text, message):
    path = tmp_path / "bad.lib"
    path.write_text(text)
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.read(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no Liberty"):
        liberty.read(tmp_path / "none.lib")


def test_unequal_table_fails(tmp_path):
    path = tmp_path / "short.lib"
    path.write_text('library ("x") {\n t () {\n index_1 ("1, 2") ;\n index_2 ("1, 2") ;\n values ("1, 2, 3") ;\n }\n}\n')
    with pytest.raises(liberty.LibertyError, match="3 values for 2 by 2"):
        liberty.read(path).first("t").values()


# committed views

def test_specify_delays_are_liberty_at_the_reference_point():
    library = liberty.read(ROOT / "lib/ne_tt_025C_3v30.lib")
    text = (ROOT / "verilog/ne_inv_1.v").read_text()
    found = re.findall(r"\((\w+) => (\w+)\) = \(([^)]*)\);", text)
    assert found
    timing = library.first("cell", "ne_inv_1").first("pin", "Y").first("timing")
    point = (ch.REFERENCE_SLEW, ch.REFERENCE_LOAD * 1e-3)
    rise, fall = (float(value) for value in found[0][2].split(","))
    assert rise == pytest.approx(timing.first("cell_rise").at(*point), abs=0.0006)
    assert fall == pytest.approx(timing.first("cell_fall").at(*point), abs=0.0006)


def test_view_refuses_a_model_with_specify(tmp_path):
    path = tmp_path / "timed.v"
    path.write_text(MODULE.format(name="timed", expression="A0").replace("endmodule", "specify\nendspecify\nendmodule"))
    with pytest.raises(specify.SpecifyError, match="already holds"):
        specify.view(path, None, "lib", "a test")


def test_datasheet_mismatch_is_symmetric_and_relative():
    assert datasheet.mismatch(110.0, 90.0) == near(20.0)
    assert datasheet.mismatch(90.0, 110.0) == near(20.0)


def test_datasheet_figures_are_liberty_at_the_reference_point():
    library = liberty.read(ROOT / "lib/ne_ss_100C_3v00.lib")
    timing = library.first("cell", "ne_inv_1").first("pin", "Y").first("timing")
    point = (ch.REFERENCE_SLEW, ch.REFERENCE_LOAD * 1e-3)
    rise, fall = (1000 * timing.first(name).at(*point) for name in ("cell_rise", "cell_fall"))
    row = next(line for line in (ROOT / "doc/datasheets/ne_inv_1.md").read_text().split("\n")
               if line.startswith("| A to Y | ss_100C_3v00 |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert float(cells[2]) == pytest.approx(rise, abs=0.06)
    assert float(cells[3]) == pytest.approx(fall, abs=0.06)
    assert float(cells[4]) == pytest.approx(datasheet.mismatch(rise, fall), abs=0.06)


def three_state_library(tmp_path, kinds):
    tables = {"three_state_enable": (1.0, 2.0), "three_state_disable": (3.0, 4.0)}
    timings = "".join(
        f'   timing () {{\n    related_pin : "TE_B" ;\n    timing_type : {kind} ;\n'
        + "".join(f'    cell_{edge} ("t") {{\n     index_1 ("0.1, 0.3") ;\n     index_2 ("0.01, 0.03") ;\n'
                  f'     values ("{value}, {value}", "{value}, {value}") ;\n    }}\n'
                  for edge, value in zip(("rise", "fall"), tables[kind]))
        + "   }\n" for kind in kinds)
    path = tmp_path / "switch.lib"
    path.write_text(f'library ("x") {{\n cell ("c") {{\n  pin ("Z") {{\n{timings}  }}\n }}\n}}\n')
    return liberty.read(path).first("cell", "c")


def test_datasheet_three_state_rows_keep_their_edges(tmp_path):
    group = three_state_library(tmp_path, ("three_state_disable", "three_state_enable"))
    assert datasheet.three_state_rows(group, (0.2, 0.02)) == [("TE_B to Z", 1000.0, 2000.0, 3000.0, 4000.0)]


def test_datasheet_three_state_rows_need_both_arcs(tmp_path):
    group = three_state_library(tmp_path, ("three_state_enable",))
    with pytest.raises(datasheet.DatasheetError, match="not an enable and a disable arc"):
        datasheet.three_state_rows(group, (0.2, 0.02))


def test_committed_three_state_views():
    lef = (ROOT / "lef/ne_ebufn_2.lef").read_text()
    assert re.search(r"PIN Z\s+DIRECTION OUTPUT TRISTATE ;", lef)
    assert re.search(r"PIN A\s+DIRECTION INPUT ;", lef)
    pin = liberty.read(ROOT / "lib/ne_tt_025C_3v30.lib").first("cell", "ne_ebufn_2").first("pin", "Z")
    assert (pin.get("three_state"), pin.get("function")) == ("TE_B", "A")
    model = (ROOT / "verilog/ne_ebufn_2.v").read_text()
    assert "bufif0 (Z, A, TE_B);" in model
    [delays] = re.findall(r"\(TE_B => Z\) = \(([^)]*)\);", model)
    assert len(delays.split(",")) == 6


def test_committed_datasheet_gives_the_enable_arcs():
    text = (ROOT / "doc/datasheets/ne_ebufn_2.md").read_text()
    assert "| Z | three-state output |" in text
    assert "## Enable and disable at the reference point" in text and "| TE_B to Z | tt_025C_3v30 |" in text


def test_footprint_goal_is_read_from_the_locked_limits():
    assert datasheet.footprint_goal("ne_mux2_1", ROOT / "signoff/ne.limits.toml") == ("mux2_1_area", 10, True)
    assert datasheet.footprint_goal("ne_inv_1", ROOT / "signoff/ne.limits.toml") == ("inv_1_area", 3, True)
    assert datasheet.footprint_goal("ne_conb_1", ROOT / "signoff/ne.limits.toml") is None


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "a"\nfigure = "ne_x_1.area_um2"\n', "max"),
    ('[[spec]]\nname = "a"\nfigure = "ne_x_1.area_um2"\nmax = "wide"\n', "could not convert|wide"),
    ("[[spec]\n", "ne_x_1"),
])
def test_garbled_footprint_row_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.footprint_goal("ne_x_1", path)


def test_two_footprint_rows_or_a_nameless_one_fail(tmp_path):
    row = '[[spec]]\nname = "a"\nfigure = "ne_x_1.area_um2"\nmax = 5.87\n'
    for text in (row + row, row.replace('name = "a"\n', "")):
        path = tmp_path / "limits.toml"
        path.write_text(text)
        with pytest.raises(datasheet.DatasheetError, match="cannot read"):
            datasheet.footprint_goal("ne_x_1", path)


def test_kit_arcs_of_both_senses_are_told_apart():
    point = (ch.REFERENCE_SLEW, ch.REFERENCE_LOAD * 1e-3)
    arcs = [row[0] for row in datasheet.timing_rows(datasheet.kit_cell("tt_025C_1v80", "mux2_1"), point)]
    assert "A0 to X" in arcs
    assert sorted(arc for arc in arcs if arc.startswith("S to X")) == ["S to X (negative unate)",
                                                                      "S to X (positive unate)"]


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.footprint_goal("ne_x_1", tmp_path / "none.toml")


def test_datasheet_gives_the_width_in_sites_beside_the_footprint_goal():
    text = (ROOT / "doc/datasheets/ne_inv_1.md").read_text()
    assert "The cell is 3 sites wide, 5.861 um2" in text
    assert "footprint row inv_1_area aims for 3 sites as a stretch goal" in text


# the grid between its points

def between(share, other=0.5):
    arc = {"related": "A", "pin": "Y", "between": {"rise": {"delay": {"share_of_allowed": share},
                                                             "transition": {"share_of_allowed": other}}}}
    return {("ne_inv_1", "tt_025C_3v30"): ch.Result("ne_inv_1", "tt_025C_3v30", 3.3, 25, None, arcs=[arc]),
            ("ne_fill_1", "tt_025C_3v30"): None}


@pytest.mark.parametrize("share, other, misses", [(1.0, 0.5, 0), (1.0001, 0.5, 1), (0.5, 1.0001, 1), (1.2, 1.3, 2)])
def test_between_points_bound(share, other, misses):
    lines, missed = char_main.between_report(between(share, other))
    assert len(lines) == 2 and len(missed) == misses


def test_between_point_keys_name_the_arc_kind():
    arc = {"related": "TE_B", "pin": "Z", "kind": "three_state_enable"}
    assert char_main.item_of("ne_ebufn_2", "ss_100C_3v00", arc, "rise", "delay") == "ne_ebufn_2/ss_100C_3v00/TE_B-Z/enable/rise/delay"
    assert char_main.item_of("ne_inv_1", "tt", {"related": "A", "pin": "Y"}, "fall", "delay") == "ne_inv_1/tt/A-Y/fall/delay"


PENDING_ROWS = """# open items
ne:routed                        no block yet
library:char:between:ne_inv_1/tt_025C_3v30/A-Y/rise/delay   misses by 1.2 times
"""


def run_report(tmp_path, monkeypatch, share, rows=PENDING_ROWS):
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff/pending").write_text(rows)
    monkeypatch.setattr(char_main, "ROOT", tmp_path)
    monkeypatch.setattr(char_main, "characterise_all", lambda names, build, workers: (None, [None], between(share)))
    monkeypatch.setattr(char_main, "write_views", lambda *args: None)
    return char_main.main(["ne_inv_1"])


def test_listed_between_point_miss_does_not_stop(tmp_path, monkeypatch, capsys):
    assert run_report(tmp_path, monkeypatch, 1.2) == 0
    assert "ne_inv_1/tt_025C_3v30/A-Y/rise/delay between points: 120 % of the allowed error (listed miss)" in capsys.readouterr().out


def test_unlisted_between_point_miss_stops(tmp_path, monkeypatch, capsys):
    assert run_report(tmp_path, monkeypatch, 1.2, PENDING_ROWS.replace("rise/delay", "fall/delay")) == 3
    assert "does not list" in capsys.readouterr().err


def test_listed_row_that_now_holds_stops(tmp_path, monkeypatch, capsys):
    assert run_report(tmp_path, monkeypatch, 0.9) == 3
    assert "now hold" in capsys.readouterr().err


@pytest.mark.parametrize("rows", [
    "library:char:between:ne_inv_1/tt_025C_3v30/A-Y/rise   no quantity\n",
    "library:char:between:ne_inv_1/tt_025C_3v30/A-Y/rise/delay\n",
])
def test_garbled_between_point_row_fails(tmp_path, monkeypatch, rows):
    assert run_report(tmp_path, monkeypatch, 0.9, rows) == 2


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(char_main.CharError, match="no pending list"):
        char_main.listed_misses(tmp_path / "none")


def test_characteriser_interpolation_by_hand():
    grid = ch.Grid((1.0, 3.0), (10.0, 30.0), (1.0, 10.0))
    values = [[1.0, 2.0], [3.0, 5.0]]
    assert ch.interpolate(grid, values, 2.0, 20.0) == near(11 / 4)
    assert ch.interpolate(grid, values, 3.0, 10.0) == near(3.0)
    assert ch.interpolate(grid, values, 1.0, 30.0) == near(2.0)
    assert ch.interpolate(grid, values, 5.0, 10.0) == near(5.0)


class Midpoint(Scripted):
    """Every grid point gives base; the one point between them gives base plus gap."""

    def __init__(self, logic, base, gap):
        self.logic, self.base, self.gap = logic, base, gap
        self.grid = ch.Grid((1e-10, 3e-10), (1e-14, 3e-14), (1e-10, 1e-14))

    def measure_arc(self, arc, case, slew, load):
        delay = self.base + (self.gap if (slew, load) == (2e-10, 2e-14) else 0.0)
        return {"delay": delay, "transition": delay}


@pytest.mark.parametrize("base, gap, over", [
    (100e-12, 5.25e-12, False), (100e-12, 5.27e-12, True),      # 5 % of the simulated 105.26 ps
    (100e-12, -5.01e-12, True),
    (10e-12, 1.99e-12, False), (10e-12, 2.01e-12, True),        # 2 ps where that is more
])
def test_between_points_share(base, gap, over):
    inverter = verilog.read(ROOT / "cells/ne_inv_1/ne_inv_1.v")
    (arc,) = find_arcs(inverter)
    entry = Midpoint(inverter, base, gap).characterise_arc(arc, between=True)
    share = entry["between"]["rise"]["delay"]["share_of_allowed"]
    assert (share > 1) == over


class TwoStates(Scripted):
    """Two side states, each the slowest somewhere, with the transitions at the middle point set."""

    def __init__(self, logic, first, middle):
        self.logic, self.first, self.middle = logic, first, middle
        self.grid = ch.Grid((1e-10, 3e-10), (1e-14, 3e-14), (1e-10, 1e-14))

    def measure_arc(self, arc, case, slew, load):
        is_first = case == self.first
        corner = (slew, load) == (3e-10, 3e-14)
        delay = (200e-12 if is_first else 150e-12) if not corner else (200e-12 if is_first else 250e-12)
        transition = 100e-12 if is_first else 130e-12
        if (slew, load) == (2e-10, 2e-14):
            transition = self.middle[0 if is_first else 1]
        return {"delay": delay, "transition": transition}


# The table takes 130 ps at the heavy corner and 100 ps at the other three, so 107.5 ps halfway.
@pytest.mark.parametrize("middle, over", [
    ((100e-12, 115e-12), False),
    ((115e-12, 100e-12), False),
    ((95e-12, 102.5e-12), False),
    ((95e-12, 102.3e-12), True),
    ((113.1e-12, 120e-12), False),
    ((113.2e-12, 120e-12), True),
])
def test_between_points_transition_within_the_states(tmp_path, middle, over):
    mux = model(tmp_path, "S ? A1 : A0")
    arc = next(arc for arc in find_arcs(mux) if arc.related == "A0")
    first = arc.cases_for(1)[0]
    entry = TwoStates(mux, first, middle).characterise_arc(arc, between=True)
    assert len(entry["chosen"]["rise"]) == 2
    assert entry["tables"]["rise_transition"] == [[100e-12, 100e-12], [100e-12, 130e-12]]
    assert (entry["between"]["rise"]["transition"]["share_of_allowed"] > 1) == over
