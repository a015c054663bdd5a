"""The nest-twig row-cell template.

Every row cell is 4.07 um tall and a whole number of 0.48 um sites wide. The rails, the n-well,
the implant bands, the HVNTM band and the HVI marker have fixed edges in y, so that any two cells
abut in any flip. The numbers below are derived from the rule table in nesttwig/tech/rules.py.
All lengths are integers in nm and lie on the 5 nm grid.
"""

from dataclasses import dataclass

from nesttwig.tech.rules import rule

GRID = 5


# rows and tracks
HEIGHT = 4070
SITE = 480
RAIL_WIDTH = 480
LI_RAIL_HALF = rule("li.1") // 2               # li1 rail 0.17 um wide, centred on the rail line
MET1_PITCH = 370
MET1_OFFSET = 185
LI1_PITCH = 480
LI1_OFFSET = 240
MET2_PITCH = 480
MET2_OFFSET = 240
TAP_DISTANCE = rule("LU.2")

# widest row cell: with taps abutting both ends, no diffusion is further than LU.2 from one
MAX_WIDTH = 2 * TAP_DISTANCE // SITE * SITE

# taps, centred on the rail lines so that flipped rows see the same shape
TAP_HALF_HEIGHT = rule("licon.1") // 2 + rule("licon.7")      # 205
PTAP_TOP = TAP_HALF_HEIGHT
NTAP_BOTTOM = HEIGHT - TAP_HALF_HEIGHT

# taps in neighbouring rows may sit one site apart in x, and must then keep diff/tap.3
TAP_WIDTH = SITE - rule("diff/tap.3")

# n-channel region: clear of the p-tap, and of the mirrored row's HVNTM across VGND
HVNTM_BOTTOM = max(PTAP_TOP + rule("hvntm clearance of MV p-tap"), rule("hvntm.2") // 2)
NDIFF_BOTTOM = max(HVNTM_BOTTOM + rule("hvntm enclosure of MV n-diffusion"),
                   PTAP_TOP + rule("diff/tap.15b"))
NDIFF_HEIGHT = 650
NDIFF_TOP = NDIFF_BOTTOM + NDIFF_HEIGHT
HVNTM_TOP = NDIFF_TOP + rule("hvntm enclosure of MV n-diffusion")

# n-well: a mirrored row across VGND puts its well 2 * NWELL_BOTTOM away (nwell.8)
NWELL_BOTTOM = max(NDIFF_TOP + rule("diff/tap.9"), rule("nwell.8") // 2)
NWELL_TOP = HEIGHT + TAP_HALF_HEIGHT + rule("diff/tap.19")

# p-channel region: below the n-tap by the MV diffusion-to-tap spacing
PDIFF_BOTTOM = NWELL_BOTTOM + rule("diff/tap.17")
PDIFF_TOP = NTAP_BOTTOM - rule("diff/tap.3")
PDIFF_HEIGHT = PDIFF_TOP - PDIFF_BOTTOM

# implants: NSDM and PSDM meet psdm.5a below the p-channel region, which leaves the gate contacts
# between the regions licon.9 clear of PSDM; the tap's own implants sit around the rails
TAP_IMPLANT_HALF = TAP_HALF_HEIGHT + rule("nsdm enclosure of n-diffusion")
IMPLANT_BOUNDARY = PDIFF_BOTTOM - rule("psdm.5a")
NSDM_BOTTOM = TAP_IMPLANT_HALF
NSDM_TOP = IMPLANT_BOUNDARY
PSDM_BOTTOM = IMPLANT_BOUNDARY
PSDM_TOP = HEIGHT - TAP_IMPLANT_HALF

# highest top edge of a poly contact's cut
POLY_CONTACT_TOP = IMPLANT_BOUNDARY - rule("licon.9")

# thick-oxide marker: from below the p-tap's own HVI, which Magic widens to 0.84 um, to the top of
# the n-well band (nwell.9)
HVI_BOTTOM = -max(TAP_HALF_HEIGHT + rule("hvi enclosure of MV diffusion"), rule("hvi least width around a small p-tap") // 2)
HVI_TOP = NWELL_TOP

# horizontal: diffusion far enough from each cell edge that Magic's own HVNTM and HVI, grown
# around it, stay inside the cell; that is more than half of diff/tap.15a
DIFF_EDGE = max(rule("diff/tap.15a") // 2, rule("hvntm enclosure of MV n-diffusion"))
GATE_LENGTH = rule("poly.13")


@dataclass(frozen=True)
class Band:
    layer: str
    gds: tuple
    bottom: int
    top: int


# layers that the stream step draws across the full width of every row cell
BANDS = [
    Band("hvi", (75, 20), HVI_BOTTOM, HVI_TOP),
    Band("hvntm", (125, 20), HVNTM_BOTTOM, HVNTM_TOP),
    Band("nsdm", (93, 44), NSDM_BOTTOM, NSDM_TOP),
    Band("psdm", (94, 20), PSDM_BOTTOM, PSDM_TOP),
]

# the tap cell's own implants around its taps
TAP_BANDS = [
    Band("psdm", (94, 20), -TAP_IMPLANT_HALF, TAP_IMPLANT_HALF),
    Band("nsdm", (93, 44), HEIGHT - TAP_IMPLANT_HALF, HEIGHT + TAP_IMPLANT_HALF),
]


def met1_tracks():
    """y of every met1 track that the rails leave free."""
    tracks = []
    y = MET1_OFFSET
    while y < HEIGHT:
        if y - rule("met1.1") // 2 >= RAIL_WIDTH // 2 + rule("met1.2") and \
                y + rule("met1.1") // 2 <= HEIGHT - RAIL_WIDTH // 2 - rule("met1.2"):
            tracks.append(y)
        y += MET1_PITCH
    return tracks


def columns(width):
    """x of every li1 and met2 track in a cell of this width."""
    return list(range(LI1_OFFSET, width, LI1_PITCH))


def check_grid():
    names = [name for name, value in globals().items() if name.isupper() and isinstance(value, int)]
    return [name for name in names if globals()[name] % GRID]
