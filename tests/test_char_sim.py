"""The characteriser in ngspice, against hand calculations on ideal-switch cells and a second run."""

import math
import re

import pytest

from nesttwig.char import characterise as ch, liberty, specify, verilog
from nesttwig.char.measure import MeasureError
from nesttwig.char.spice import STEP_CAP, Bench, Session, SpiceError, printed_currents, read_corners, read_waves
from conftest import CASES, ROOT, near

TT = read_corners(ROOT / "signoff/ne.limits.toml")[0]
VDD = TT.vdd
PS, FF = 1e-12, 1e-15
GRID = ch.Grid((20 * PS, 40 * PS), (10 * FF, 20 * FF), (20 * PS, 10 * FF))


def characterise(name, folder, grid=GRID, **attributes):
    logic = verilog.read(CASES / f"{name}.v")
    characteriser = ch.Characteriser(logic, CASES / f"{name}.spice", TT, folder, grid=grid)
    for key, value in attributes.items():
        setattr(characteriser, key, value)
    return logic, characteriser.characterise()


def table(result, related, kind, name):
    arc = next(arc for arc in result.arcs if (arc["related"], arc["kind"]) == (related, kind))
    return arc["tables"][name]


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    return characterise("switch_inv", tmp_path_factory.mktemp("switch_inv"))[1]


@pytest.fixture(scope="module")
def buffer(tmp_path_factory):
    return characterise("switch_ebuf", tmp_path_factory.mktemp("switch_ebuf"))


# ideal-switch inverter: pull-up 10 kOhm, pull-down 5 kOhm, 5 fF inside on Y, 3 fF on A

def test_delay_is_ln2_rc_for_each_edge(inverter):
    # The switch flips at the input's 50 % point, so the delay is the RC's alone.
    for name, ohms in (("cell_rise", 10e3), ("cell_fall", 5e3)):
        for column, load in enumerate(GRID.loads):
            assert table(inverter, "A", "combinational", name)[0][column] == near(math.log(2) * ohms * (load + 5 * FF), rel=0.01)


def test_transition_is_ln4_rc_for_each_edge(inverter):
    for name, ohms in (("rise_transition", 10e3), ("fall_transition", 5e3)):
        for column, load in enumerate(GRID.loads):
            assert table(inverter, "A", "combinational", name)[0][column] == near(math.log(4) * ohms * (load + 5 * FF), rel=0.01)


def test_internal_energy_is_the_inner_capacitor_on_the_rising_edge(inverter):
    rise = table(inverter, "A", "combinational", "rise_energy")
    fall = table(inverter, "A", "combinational", "fall_energy")
    assert rise[0][0] == near(5 * FF * VDD ** 2, rel=0.02)
    assert abs(fall[0][0]) < 0.02 * 5 * FF * VDD ** 2


def test_input_capacitance_is_charge_over_swing(inverter):
    assert inverter.capacitance["A"]["rise"] == near(3 * FF, rel=0.01)
    assert inverter.capacitance["A"]["fall"] == near(3 * FF, rel=0.01)


def test_leakage_is_the_resistor_from_vpwr(inverter):
    for state in inverter.leakage:
        assert state["watts"] == near(VDD ** 2 / 1e6, rel=0.01)
    assert sorted(state["when"] for state in inverter.leakage) == ["!A", "A"]


def test_only_the_slowest_points_of_a_single_state_arc_are_run(inverter):
    arc = inverter.arcs[0]
    assert arc["chosen"] == {"fall": ["A=0->1"], "rise": ["A=1->0"]}
    # four grid points for each edge, and a rising and a falling edge for the capacitance
    assert inverter.runs == 2 * 4 + 2


# ideal-switch three-state buffer: 10 kOhm each way, 2 fF inside on Z

def test_enable_arc_starts_at_the_other_rail(buffer):
    logic, result = buffer
    for name in ("cell_rise", "cell_fall"):
        for column, load in enumerate(GRID.loads):
            assert table(result, "TE", "three_state_enable", name)[0][column] == near(math.log(2) * 10e3 * (load + 2 * FF), rel=0.01)


def test_disable_arc_follows_the_stated_pull(buffer):
    # The driven level sits on the divider of 10 kOhm and the pull; after the edge the pull alone
    # moves Z, and the measure is taken a tenth of the swing from that level.
    _, result = buffer
    pull = ch.DISABLE_PULL_OHMS
    level = VDD * pull / (pull + 10e3)
    for column, load in enumerate(GRID.loads):
        expected = pull * (load + 2 * FF) * math.log(level / (level - ch.DISABLE_THRESHOLD * VDD))
        for name in ("cell_rise", "cell_fall"):
            assert table(result, "TE", "three_state_disable", name)[0][column] == near(expected, rel=0.02)


def test_three_state_arcs_and_senses(buffer):
    _, result = buffer
    found = {(arc["related"], arc["kind"]): arc["sense"] for arc in result.arcs}
    assert found == {("A", "combinational"): "positive_unate", ("TE", "three_state_enable"): "positive_unate",
                     ("TE", "three_state_disable"): "negative_unate"}
    disable = next(arc for arc in result.arcs if arc["kind"] == "three_state_disable")
    assert set(disable["tables"]) == {"cell_rise", "cell_fall"}


def test_disabled_output_capacitance(buffer):
    _, result = buffer
    assert result.capacitance["Z"]["rise"] == near(2 * FF, rel=0.02)
    assert result.capacitance["Z"]["fall"] == near(2 * FF, rel=0.02)


def test_disable_measure_with_no_pull_fails(tmp_path):
    with pytest.raises(MeasureError, match="never"):
        characterise("switch_ebuf", tmp_path, disable_pull_ohms=math.inf)


def test_three_state_liberty_and_specify(buffer, tmp_path):
    logic, result = buffer
    path = tmp_path / "switch.lib"
    liberty.write(path, TT, [(logic, result, 1.0)], "a test")
    cell = liberty.read(path).first("cell", "switch_ebuf")
    pin = cell.first("pin", "Z")
    assert (pin.get("function"), pin.get("three_state")) == ("A", "!TE")
    assert float(pin.get("capacitance")) == near(2e-3, rel=0.02)
    delays = dict((related, values) for related, _, values in specify.paths(cell))
    # Verilog takes 1, 2, 3, 6 or 12 delays on a path
    assert (len(delays["A"]), len(delays["TE"])) == (2, 6)
    enable = table(result, "TE", "three_state_enable", "cell_rise")
    disable_rise = table(result, "TE", "three_state_disable", "cell_rise")
    disable_fall = table(result, "TE", "three_state_disable", "cell_fall")
    # 0-1, 1-0, 0-z, z-1, 1-z, z-0, read at the library's reference point
    point = (ch.REFERENCE_SLEW * 1e-9, ch.REFERENCE_LOAD * 1e-15)
    assert delays["TE"][0] == near(ch.interpolate(GRID, enable, *point) * 1e9, rel=1e-4)
    assert delays["TE"][2] == near(ch.interpolate(GRID, disable_rise, *point) * 1e9, rel=1e-4)
    assert delays["TE"][4] == near(ch.interpolate(GRID, disable_fall, *point) * 1e9, rel=1e-4)


# thick-oxide cells

def inverter_netlist(folder):
    """ne_inv_1's CDL as a SPICE netlist, with each device called as the kit's subcircuit."""
    text = (ROOT / "cells/ne_inv_1/ne_inv_1.cdl").read_text()
    path = folder / "ne_inv_1.spice"
    path.write_text(re.sub(r"(?m)^M", "XM", text))
    return path


def test_step_cap_against_1ps_at_the_reference_point(tmp_path):
    logic = verilog.read(ROOT / "cells/ne_inv_1/ne_inv_1.v")
    netlist = inverter_netlist(tmp_path)
    grid = ch.Grid.for_cell("ne_inv_1")
    found = {}
    for cap in (STEP_CAP, 1 * PS):
        characteriser = ch.Characteriser(logic, netlist, TT, tmp_path / f"step{cap / PS:g}", grid=grid, step_cap=cap)
        with Session(characteriser.bench, characteriser.folder, step_cap=cap) as session:
            characteriser.session = session
            for arc in ch.find_arcs(logic):
                for case in arc.cases:
                    found[cap, case.after] = characteriser.measure_arc(arc, case, *grid.reference)
    for edge in (0, 1):
        for quantity in ("delay", "transition"):
            fine, coarse = found[1 * PS, edge][quantity], found[STEP_CAP, edge][quantity]
            assert abs(coarse - fine) <= max(0.005 * fine, 0.5 * PS), (edge, quantity, coarse, fine)


def test_thick_oxide_three_state_inverter(tmp_path):
    logic, result = characterise("ne_tinv_schematic", tmp_path)
    found = {(arc["related"], arc["kind"]): arc["sense"] for arc in result.arcs}
    assert found == {("A", "combinational"): "negative_unate", ("TE", "three_state_enable"): "positive_unate",
                     ("TE", "three_state_disable"): "negative_unate"}
    for arc in result.arcs:
        for values in arc["tables"].values():
            assert all(math.isfinite(value) for row in values for value in row)
    assert 0 < result.capacitance["Z"]["rise"] < 5 * FF
    assert {state["when"] for state in result.leakage} == {"!A&!TE", "!A&TE", "A&!TE", "A&TE"}

    # Leaving 0 and leaving 1 differ by more than a factor of two here, so a swap in the
    # specify order shows.
    path = tmp_path / "tinv.lib"
    liberty.write(path, TT, [(logic, result, 1.0)], "a test")
    cell = liberty.read(path).first("cell", "ne_tinv_schematic")
    delays = {related: values for related, _, values in specify.paths(cell)}
    point = (ch.REFERENCE_SLEW * 1e-9, ch.REFERENCE_LOAD * 1e-15)
    leaving = {name: ch.interpolate(GRID, table(result, "TE", "three_state_disable", name), *point) * 1e9
               for name in ("cell_rise", "cell_fall")}
    assert max(leaving.values()) > 2 * min(leaving.values())
    assert delays["TE"][2] == near(leaving["cell_rise"], rel=1e-4)
    assert delays["TE"][4] == near(leaving["cell_fall"], rel=1e-4)


# inputs that must fail

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match="no netlist"):
        Bench("switch_inv", tmp_path / "none.spice", TT, ["A"], ["Y"])


@pytest.mark.parametrize("text, message", [
    ("* nothing here\n", "no .subckt"),
    (".subckt switch_inv A VGND VNB VPB VPWR Y\nrleak VPWR VGND 1meg\n", "no .ends"),
    (".subckt switch_inv A VGND VNB VPB VPWR\n.ends\n", "lacks the pins Y"),
    (".subckt switch_inv A B VGND VNB VPB VPWR Y\n.ends\n", "neither pins nor supplies"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(SpiceError, match=message):
        Bench("switch_inv", path, TT, ["A"], ["Y"])


def test_ngspice_error_fails(tmp_path):
    # A device with no model in the kit stops ngspice; no figure may come out as zero.
    path = tmp_path / "switch_inv.spice"
    path.write_text((CASES / "switch_inv.spice").read_text().replace("cinput A VGND 3f",
                    "xbad A A VGND VNB sky130_fd_pr__nfet_nokit w=1 l=0.5"))
    logic = verilog.read(CASES / "switch_inv.v")
    with pytest.raises(SpiceError):
        ch.Characteriser(logic, path, TT, tmp_path / "run", grid=GRID).characterise()


def test_missing_models_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    bench = Bench("switch_inv", CASES / "switch_inv.spice", TT, ["A"], ["Y"])
    with pytest.raises(SpiceError, match="no libs.tech/combined/sky130.lib.spice"):
        bench.deck()


def test_unknown_corner_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\n')
    with pytest.raises(SpiceError, match="cannot read the corners"):
        read_corners(path)


def test_leakage_of_each_three_state_state(tmp_path):
    # 1 MOhm from Z to VGND draws power only while Z is driven high. The output-capacitance runs
    # before the leakage states leave a stiff pull on Z, which must not feed it here.
    path = tmp_path / "switch_ebuf.spice"
    path.write_text((CASES / "switch_ebuf.spice").read_text().replace("cinside Z VGND 2f", "cinside Z VGND 2f\nrleak Z VGND 1meg"))
    logic = verilog.read(CASES / "switch_ebuf.v")
    result = ch.Characteriser(logic, path, TT, tmp_path / "run", grid=GRID).characterise()
    watts = {state["when"]: state["watts"] for state in result.leakage}
    assert watts["A&TE"] == near(VDD ** 2 / (1e6 + 10e3), rel=0.01)
    for when in ("!A&TE", "A&!TE", "!A&!TE"):
        assert watts[when] < 1e-3 * watts["A&TE"]


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: the enable arc bends between the light-load points of the "
                   "enable grid (signoff/pending library:char:enable_between_points)")
def test_enable_arc_between_grid_points(tmp_path):
    # At 1 to 3 fF the enabled output first shares charge with the node inside the stack and
    # then pulls up, so its transition falls and rises again with load. The enable grid's extra
    # points, which hold ne_ebufn_2's tables, leave this stack at 2.7 times the bound.
    logic = verilog.read(CASES / "ne_tinv_schematic.v")
    characteriser = ch.Characteriser(logic, CASES / "ne_tinv_schematic.spice", TT, tmp_path)
    arc = next(arc for arc in ch.find_arcs(logic) if arc.kind == "three_state_enable")
    with Session(characteriser.bench, characteriser.folder) as session:
        characteriser.session = session
        entry = characteriser.characterise_arc(arc, between=True)
    shares = {(edge, quantity): worst["share_of_allowed"] for edge, found in entry["between"].items() for quantity, worst in found.items()}
    assert len(shares) == 4
    assert max(shares.values()) <= 1, shares


@pytest.mark.parametrize("lines, message", [
    (["i(vvpwr) = -1.5e-12\n"], "no current for vva"),
    (["i(vvpwr) = -1.5e-12\n", "i(vva) = nan\n"], "printed"),
    (["i(vvpwr) = -1.5e-12\n", "i(vva) = 1.0e-1x\n"], "printed"),
])
def test_garbled_operating_point_fails(lines, message):
    with pytest.raises(SpiceError, match=message):
        printed_currents(lines, ["vvpwr", "vva"])


def test_operating_point_currents_are_out_of_the_source():
    assert printed_currents(["i(vvpwr) = -1.5e-12\n", "i(VVA) = 2e-15\n"], ["vvpwr", "vva"]) == {"vvpwr": 1.5e-12, "vva": -2e-15}


@pytest.mark.parametrize("text, message", [
    (None, "wrote no"),
    (" time v(a) v(y)\n 0 0 0\n 1e-9 1 1\n 2e-9 1 1\n", "columns"),
    (" time v(a) v(y) i(va)\n 0 0 0 0\n 1e-9 1 x 0\n 2e-9 1 1 0\n", "no number"),
    (" time v(a) v(y) i(va)\n 0 0 0 0\n 1e-9 1 1 0\n 1.5e-9 1 1 0\n", "did not reach"),
    (" time v(a) v(y) i(va)\n 0 0 0 0\n 1e-9 1 nan 0\n 2e-9 1 1 0\n", "did not reach"),
])
def test_garbled_waveforms_fail(tmp_path, text, message):
    path = tmp_path / "run1.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SpiceError, match=message):
        read_waves(path, ["a", "y"], ["va"], 2e-9)


def test_waveforms_by_name(tmp_path):
    path = tmp_path / "run1.txt"
    path.write_text(" time v(a) v(y) i(va)\n 0 0 3.3 0\n 1e-9 3.3 0 -1e-6\n 2e-9 3.3 0 0\n")
    waves = read_waves(path, ["a", "y"], ["va"], 2e-9)
    assert list(waves.volts["y"]) == [3.3, 0, 0] and list(waves.amps["va"]) == [0, -1e-6, 0]


def test_select_arc_takes_the_slowest_state_at_every_point(tmp_path):
    # The grid's points are also its probe points here, so every state is swept; each entry must
    # be the slowest state's, found again by running every state.
    logic = verilog.read(CASES / "ne_mux2_schematic.v")
    grid = ch.Grid((50 * PS, 400 * PS), (5 * FF, 30 * FF), (50 * PS, 5 * FF))
    characteriser = ch.Characteriser(logic, CASES / "ne_mux2_schematic.spice", TT, tmp_path, grid=grid)
    arc = next(arc for arc in ch.find_arcs(logic) if arc.related == "S")
    with Session(characteriser.bench, characteriser.folder) as session:
        characteriser.session = session
        entry = characteriser.characterise_arc(arc)
        spread = []
        for edge, name in ((1, "cell_rise"), (0, "cell_fall")):
            cases = arc.cases_for(edge)
            assert len(cases) == 2
            for row, slew in enumerate(grid.slews):
                for column, load in enumerate(grid.loads):
                    delays = [characteriser.measure_arc(arc, case, slew, load)["delay"] for case in cases]
                    assert entry["tables"][name][row][column] == near(max(delays), rel=1e-9)
                    spread.append(abs(delays[0] - delays[1]) / max(delays))
    # the states differ enough for a wrong pick to show
    assert max(spread) > 0.1
