"""ne_inv_1 drawn on the template: one n-channel and one p-channel gate in a column."""

from nesttwig.layout import parts, template as t

NAME = "ne_inv_1"
SITES = 3
WN = 650
WP = 1700


def draw():
    cell = parts.new_cell(NAME, SITES)
    gate = cell.width // 2 - t.GATE_LENGTH // 2

    # transistors
    nbottom, ntop = t.NDIFF_BOTTOM, t.NDIFF_BOTTOM + WN
    pbottom, ptop = t.PDIFF_TOP - WP, t.PDIFF_TOP
    nsource, ndrain = parts.mos_row(cell, "n", [gate], nbottom, ntop, t.DIFF_EDGE)
    psource, pdrain = parts.mos_row(cell, "p", [gate], pbottom, ptop, t.DIFF_EDGE)
    cell.box("poly", gate, ntop, gate + t.GATE_LENGTH, pbottom)

    # sources to the rails
    li5 = t.rule("li.5")
    cell.box("locali", nsource[0], -t.LI_RAIL_HALF, nsource[2], nsource[3] + li5)
    cell.box("locali", psource[0], psource[1] - li5, psource[2], t.HEIGHT + t.LI_RAIL_HALF)

    # output: drains joined by one li1 strip reaching the right-hand track column
    y_column = t.columns(cell.width)[-1] + t.rule("mcon.1") // 2
    output = (ndrain[0], ndrain[1] - li5, y_column, pdrain[3] + li5)
    cell.box("locali", *output)

    # input: poly contact between the channels, li1 strip over three met1 tracks
    x_in = cell.width // 2
    pad = parts.poly_contact(cell, x_in, ntop + t.rule("licon.14"))
    tracks = [y for y in t.met1_tracks() if pad[1] - 400 <= y <= pad[3] + 400]
    half = t.rule("mcon.1") // 2
    pin_in = (pad[0], tracks[0] - half, pad[2], tracks[-1] + half)
    cell.box("locali", *pin_in)

    cell.port("A", "locali", pin_in, direction="input")
    cell.port("Y", "locali", output, direction="output")
    return cell
