"""ne_ebufn_2's disable arcs against a second simulation, and its disabled Z against the hand calculation.

signoff's arcs check does not simulate three_state_disable entries, so the Liberty's disable
tables are held here to plain decks (tests/cases/ebufn_2_disable_*.sp) that release Z against a
50 kOhm resistor and time it from TE_B at half swing to Z 10 % of the swing away from where the
driver held it at that instant, which is the characteriser's definition. They share no code with
the characteriser's sessions and measures.
"""

import pytest

from conftest import CASES, ROOT, extracted, liberty_cell
from nesttwig.char import bench, liberty, zcap
from nesttwig.char.spice import read_corners

CELL = "ne_ebufn_2"
SLEW, LOAD = 200e-12, 30e-15
CORNERS = read_corners(ROOT / "signoff" / "ne.limits.toml")
SHARE = 0.02


def netlist():
    return extracted(CELL)


def liberty_pin(corner):
    return liberty_cell(corner, CELL).first("pin", "Z")


def disable_delays(corner):
    """(cell_rise, cell_fall) of the TE_B disable arc at the reference point, in seconds."""
    timings = [timing for timing in liberty_pin(corner).all("timing")
               if timing.get("timing_type") == "three_state_disable"]
    if len(timings) != 1:
        pytest.fail(f"{CELL} has {len(timings)} disable timing groups, not one")
    return tuple(timings[0].first(f"cell_{edge}").at(SLEW / liberty.NS, LOAD / liberty.PF) * liberty.NS
                 for edge in ("rise", "fall"))


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    found = {}
    for corner in CORNERS:
        for edge in ("rise", "fall"):
            folder = tmp_path_factory.mktemp(f"{corner.name}_{edge}")
            figures = bench.run(CASES / f"ebufn_2_disable_{edge}.sp", netlist(), CELL, corner, folder, SLEW, LOAD)
            found[corner.name, edge] = figures[f"disable_{edge}"]
    return found


@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_disable_tables_match_a_second_simulation(decks, corner):
    rise, fall = disable_delays(corner)
    assert decks[corner.name, "rise"] == pytest.approx(rise, rel=SHARE)
    assert decks[corner.name, "fall"] == pytest.approx(fall, rel=SHARE)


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
