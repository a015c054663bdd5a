"""ne_tapvpwrvgnd_1: ties the n-well to VPWR and the substrate to VGND. Two sites, so that the
n-tap keeps the well overlap of diff/tap.19 on both sides at the end of a row.
"""

from nesttwig.layout import parts
from nesttwig.tech import template as t

NAME = "ne_tapvpwrvgnd_1"
SITES = 2


def draw():
    cell = parts.new_cell(NAME, SITES, substrate_label=False)
    cell.lef_class = "CORE WELLTAP"
    left = (cell.width - t.TAP_WIDTH) // 2
    half = t.TAP_HALF_HEIGHT
    licon = t.rule("licon.1")

    for y, tap, contact in ((0, "mvpsd", "mvpsc"), (t.HEIGHT, "mvnsd", "mvnsc")):
        cell.box(tap, left, y - half, left + t.TAP_WIDTH, y + half)
        centre = cell.width // 2
        cell.box(contact, centre - licon // 2, y - licon // 2, centre + licon // 2, y + licon // 2)
    return cell
