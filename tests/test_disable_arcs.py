"""ne_ebufn_2's disable arcs against a second simulation, and its disabled Z against the hand calculation.

signoff's arcs check does not simulate three_state_disable entries, so the Liberty's disable
tables are held here to plain decks (tests/cases/ebufn_2_disable_*.sp) that release Z against a
50 kOhm resistor, step at most 1 ps, and time Z from TE_B at half swing to 10 % of the swing away
from its level at that instant, which ngspice's measure interpolates between time points. That is
the characteriser's definition, and the decks share no code with its sessions and measures.
"""

import pytest

from conftest import CASES, ROOT, extracted, liberty_cell
from nesttwig.char import bench, liberty, zcap
from nesttwig.char.spice import read_corners

CELL = "ne_ebufn_2"
SLEW, LOAD = 200e-12, 30e-15
CORNERS = read_corners(ROOT / "signoff" / "ne.limits.toml")
SHARE = 0.02

# the grid's first point, where a 20 ps TE_B edge couples into Z while it is still driven
LIGHT_SLEW, LIGHT_LOAD = 20e-12, 2e-15
TYPICAL = next(corner for corner in CORNERS if corner.name == "tt_025C_3v30")

# the specification's bound on a table against its re-simulation
BOUND_SHARE, BOUND_SECONDS = 0.05, 2e-12


def netlist():
    return extracted(CELL)


def liberty_pin(corner):
    return liberty_cell(corner, CELL).first("pin", "Z")


def disable_delays(corner, slew=SLEW, load=LOAD):
    """(cell_rise, cell_fall) of the TE_B disable arc at one point, in seconds."""
    timings = [timing for timing in liberty_pin(corner).all("timing")
               if timing.get("timing_type") == "three_state_disable"]
    if len(timings) != 1:
        pytest.fail(f"{CELL} has {len(timings)} disable timing groups, not one")
    return tuple(timings[0].first(f"cell_{edge}").at(slew / liberty.NS, load / liberty.PF) * liberty.NS
                 for edge in ("rise", "fall"))


def simulate(folder, corner, edge, slew, load):
    """The deck's disable delay of one edge, in seconds."""
    return bench.run(CASES / f"ebufn_2_disable_{edge}.sp", netlist(), CELL, corner, folder, slew, load)[f"disable_{edge}"]


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    return {(corner.name, edge): simulate(tmp_path_factory.mktemp(f"{corner.name}_{edge}"), corner, edge, SLEW, LOAD)
            for corner in CORNERS for edge in ("rise", "fall")}


@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_disable_tables_match_a_second_simulation(decks, corner):
    rise, fall = disable_delays(corner)
    assert decks[corner.name, "rise"] == pytest.approx(rise, rel=SHARE)
    assert decks[corner.name, "fall"] == pytest.approx(fall, rel=SHARE)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_disable_tables_hold_the_bound_under_the_fastest_edge(tmp_path, edge):
    # Z still moves by coupling while TE_B crosses half swing, so the level that the 10 % counts
    # from must be read at that instant and not at the time point before it.
    table = disable_delays(TYPICAL, LIGHT_SLEW, LIGHT_LOAD)[("rise", "fall").index(edge)]
    simulated = simulate(tmp_path, TYPICAL, edge, LIGHT_SLEW, LIGHT_LOAD)
    assert abs(table - simulated) <= max(BOUND_SHARE * simulated, BOUND_SECONDS)


def test_disable_edges_differ_enough_to_show_a_swap(decks):
    # Z leaving 0 is released into the pull to VPWR, Z leaving VDD into the pull to VGND; the two
    # differ by more than twice the bound above, so a swapped pair of tables would fail it.
    for corner in CORNERS:
        rise, fall = decks[corner.name, "rise"], decks[corner.name, "fall"]
        assert abs(rise - fall) / min(rise, fall) > 2 * SHARE


@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_liberty_z_capacitance_against_the_hand_calculation(corner):
    # The characteriser averages Z's capacitance over the disabled states (A low and high with
    # TE_B high), so the hand calculation is averaged over the same two states.
    levels = [{"AN": 1, "TE": 0, "TE_B": 1}, {"AN": 0, "TE": 0, "TE_B": 1}]
    by_hand = sum(zcap.calculate(netlist(), "Z", state, corner).total for state in levels) / len(levels)
    pin = liberty_pin(corner)
    for name in ("rise_capacitance", "fall_capacitance"):
        assert pin.number(name) * liberty.PF == pytest.approx(by_hand, rel=0.30)
