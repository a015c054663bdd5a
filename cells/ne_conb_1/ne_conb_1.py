"""ne_conb_1: tie cell, HI = 1 and LO = 0, with no gate tied straight to a rail.

A diode-connected n-channel device holds node n1 at VGND, which turns on the p-channel device
that drives HI from VPWR. HI then turns on the n-channel device that drives LO from VGND.
"""

from nesttwig.layout import parts
from nesttwig.tech import template as t

NAME = "ne_conb_1"
SITES = 5
WN = 420
WP = 420


def draw():
    cell = parts.new_cell(NAME, SITES)
    licon = t.rule("licon.1")
    gap = t.rule("licon.11")
    li5 = t.rule("li.5")
    span = 2 * t.rule("licon.5c") + 3 * licon + 4 * gap + 2 * t.GATE_LENGTH
    start = (cell.width - span) // 2
    gate1 = start + t.rule("licon.5c") + licon + gap
    gate2 = gate1 + t.GATE_LENGTH + 2 * gap + licon

    # transistors: n-row n1 | g1 | VGND | HI | LO, p-row VPWR | g1 | HI
    nbottom, ntop = t.NDIFF_BOTTOM, t.NDIFF_BOTTOM + WN
    pbottom, ptop = t.PDIFF_TOP - WP, t.PDIFF_TOP
    n1, ground, low = parts.mos_row(cell, "n", [gate1, gate2], nbottom, ntop, start)
    power, high = parts.mos_row(cell, "p", [gate1], pbottom, ptop, start)
    cell.box("poly", gate1, ntop, gate1 + t.GATE_LENGTH, pbottom)

    # gate contacts between the rows
    y_contact = ntop + t.rule("licon.14")
    pad1 = parts.poly_contact(cell, gate1 + t.GATE_LENGTH // 2, y_contact)
    pad2 = parts.poly_contact(cell, gate2 + t.GATE_LENGTH // 2, y_contact)
    cell.box("poly", gate2, ntop, gate2 + t.GATE_LENGTH, pad2[3] - t.rule("li.5") + t.rule("licon.8a"))

    # rails
    cell.box("locali", ground[0], -t.LI_RAIL_HALF, ground[2], ground[3] + li5)
    cell.box("locali", power[0], power[1] - li5, power[2], t.HEIGHT + t.LI_RAIL_HALF)

    # n1: drain of the diode-connected device to its own gate
    cell.box("locali", n1[0], n1[1] - li5, n1[2], pad1[3])
    cell.box("locali", n1[0], pad1[1], pad1[2], pad1[3])

    # HI: p-channel drain down to the gate of the LO device
    bottom = ground[3] + li5 + t.rule("li.3")
    high_strip = (high[0], bottom, high[2], high[3] + li5)
    cell.box("locali", *high_strip)
    cell.box("locali", high[0], bottom, pad2[2], pad2[3])

    # LO: n-channel drain, carried up into the free p-channel region
    top = t.met1_tracks()[4] + t.rule("mcon.1") // 2
    low_strip = (low[0], low[1] - li5, low[2], top)
    cell.box("locali", *low_strip)

    cell.port("HI", "locali", high_strip, direction="output")
    cell.port("LO", "locali", low_strip, direction="output")
    return cell
