"""The nest-twig row-cell template.

Every row cell is 4.07 um tall and a whole number of 0.48 um sites wide. The rails, the n-well,
the implant bands, the HVNTM band and the HVI marker have fixed edges in y, so that any two cells
abut in any flip. The numbers below are derived from the rules in RULES, each of which names its
rule in the kit's decks; tests/test_template.py reads those values back out of the deck text.
All lengths are integers in nm and lie on the 5 nm grid.
"""

from dataclasses import dataclass

GRID = 5


@dataclass(frozen=True)
class Rule:
    name: str       # rule name as the deck prints it
    value: int      # nm
    deck: str       # "magic" (sky130A.tech) or "klayout" (sky130A_mr.drc)
    text: str       # a fragment of the deck line that carries the rule


RULES = {rule.name: rule for rule in [
    # wells
    Rule("nwell.1", 840, "magic", "N-well width"),
    Rule("nwell.8", 2000, "magic", "Spacing of HV nwell to HV nwell"),
    Rule("diff/tap.9", 340, "magic", "N-Diffusion spacing to N-well"),
    Rule("diff/tap.11", 130, "magic", "P-tap spacing to N-well"),
    Rule("diff/tap.17", 330, "magic", "N-well overlap of P-Diffusion"),
    Rule("diff/tap.19", 330, "magic", "N-well overlap of MV N-tap"),

    # diffusion and taps
    Rule("diff/tap.14", 290, "magic", "MV Diffusion width"),
    Rule("diff/tap.15a", 300, "magic", "MV Diffusion spacing"),
    Rule("diff/tap.15b", 370, "magic", "MV P-Diffusion to MV N-tap spacing"),
    Rule("diff/tap.3", 270, "magic", "MV Diffusion to MV tap spacing"),
    Rule("psd.10b", 70110, "magic", "P-tap minimum area"),

    # gate
    Rule("poly.13", 500, "magic", "MV NMOS minimum length"),
    Rule("poly.7", 250, "magic", "N-Diffusion overhang of nFET"),
    Rule("poly.8", 130, "magic", "poly overhang of transistor"),
    Rule("poly.2", 210, "magic", "poly spacing"),

    # contacts
    Rule("licon.1", 170, "magic", "N-diffusion contact width"),
    Rule("licon.2", 170, "magic", "Diffusion contact spacing"),
    Rule("licon.5a", 40, "magic", "N-diffusion overlap of N-diffusion contact <"),
    Rule("licon.5c", 60, "magic", "N-diffusion overlap of N-diffusion contact < %d in one direction"),
    Rule("licon.7", 120, "magic", "P-tap overlap of P-tap contact"),
    Rule("licon.8", 50, "magic", "poly overlap of poly contact <"),
    Rule("licon.8a", 80, "magic", "poly overlap of poly contact < %d in one direction"),
    Rule("licon.11", 55, "magic", "Diffusion contact to gate"),
    Rule("licon.14", 190, "magic", "poly contact spacing to diffusion"),
    Rule("licon.9 + psdm.5a", 235, "magic", "poly contact spacing to P-diffusion"),

    # local interconnect and metal 1
    Rule("li.1", 170, "magic", "Local interconnect width"),
    Rule("li.3", 170, "magic", "Local interconnect spacing"),
    Rule("li.5", 80, "magic", "Local interconnect overlap of diffusion contact"),
    Rule("mcon.1", 170, "magic", "mcon.width"),
    Rule("mcon.2", 190, "magic", "mcon.spacing"),
    Rule("met1.1", 140, "magic", "Metal1 width"),
    Rule("met1.2", 140, "magic", "Metal1 spacing"),
    Rule("met1.4", 30, "magic", "Metal1 overlap of local interconnect contact <"),
    Rule("met1.5", 60, "magic", "Metal1 overlap of local interconnect contact < %d in one direction"),

    # marker and implant layers
    Rule("hvi.1", 600, "klayout", "min. hvi width"),
    Rule("hvi.2a", 700, "klayout", "min. hvi spacing"),
    Rule("hvntm.1", 700, "klayout", "min. hvntm width"),
    Rule("hvntm.2", 700, "klayout", "min. hvntm spacing"),
    Rule("nsdm.1", 380, "klayout", "min. nsdm spacing in periphery"),
    Rule("nsdm.2", 380, "klayout", "min. nsdm width in periphery"),
    Rule("psdm.1", 380, "klayout", "min. psdm spacing in periphery"),
    Rule("psdm.2", 380, "klayout", "min. psdm width in periphery"),

    # latch-up: the deck gives these in um in its message
    Rule("LU.2", 15000, "magic", "N-diff distance to P-tap must be"),
    Rule("LU.3", 15000, "magic", "P-diff distance to N-tap must be"),
]}

# Magic's GDS output section has no rule names, so these are cited by their layer and the
# operation that carries the value.
CIF_RULES = {
    "hvntm enclosure of MV n-diffusion": (185, "layer HVNTM", "grow"),
    "hvntm clearance of MV p-tap": (185, "templayer hvntm_block *mvpsd", "grow"),
    "nsdm enclosure of n-diffusion": (125, "templayer baseNSDM", "grow"),
    "hvi enclosure of MV diffusion": (185, "or alldiffmv,mvvar", "grow"),
    "hvi least width around a small p-tap": (840, "templayer small_ptap_mv thkox_area", "grow-min"),
}


def rule(name):
    return RULES[name].value


def cif(name):
    return CIF_RULES[name][0]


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

# taps, centred on the rail lines so that flipped rows see the same shape
TAP_HALF_HEIGHT = rule("licon.1") // 2 + rule("licon.7")      # 205
PTAP_TOP = TAP_HALF_HEIGHT
NTAP_BOTTOM = HEIGHT - TAP_HALF_HEIGHT

# taps in neighbouring rows may sit one site apart in x, and must then keep diff/tap.3
TAP_WIDTH = SITE - rule("diff/tap.3")

# n-channel region: clear of the p-tap, and of the mirrored row's HVNTM across VGND
HVNTM_BOTTOM = max(PTAP_TOP + cif("hvntm clearance of MV p-tap"), rule("hvntm.2") // 2)
NDIFF_BOTTOM = max(HVNTM_BOTTOM + cif("hvntm enclosure of MV n-diffusion"),
                   PTAP_TOP + rule("diff/tap.15b"))
NDIFF_HEIGHT = 650
NDIFF_TOP = NDIFF_BOTTOM + NDIFF_HEIGHT
HVNTM_TOP = NDIFF_TOP + cif("hvntm enclosure of MV n-diffusion")

# n-well: a mirrored row across VGND puts its well 2 * NWELL_BOTTOM away (nwell.8)
NWELL_BOTTOM = max(NDIFF_TOP + rule("diff/tap.9"), rule("nwell.8") // 2)
NWELL_TOP = HEIGHT + TAP_HALF_HEIGHT + rule("diff/tap.19")

# p-channel region: below the n-tap by the MV diffusion-to-tap spacing
PDIFF_BOTTOM = NWELL_BOTTOM + rule("diff/tap.17")
PDIFF_TOP = NTAP_BOTTOM - rule("diff/tap.3")
PDIFF_HEIGHT = PDIFF_TOP - PDIFF_BOTTOM

# implants: NSDM below the well edge, PSDM above it, and the tap's own implants around the rails
TAP_IMPLANT_HALF = TAP_HALF_HEIGHT + cif("nsdm enclosure of n-diffusion")
NSDM_BOTTOM = TAP_IMPLANT_HALF
NSDM_TOP = NWELL_BOTTOM
PSDM_BOTTOM = NWELL_BOTTOM
PSDM_TOP = HEIGHT - TAP_IMPLANT_HALF

# thick-oxide marker: from below the p-tap's own HVI, which Magic widens to 0.84 um, to the top of
# the n-well band (nwell.9)
HVI_BOTTOM = -max(TAP_HALF_HEIGHT + cif("hvi enclosure of MV diffusion"), cif("hvi least width around a small p-tap") // 2)
HVI_TOP = NWELL_TOP

# horizontal: diffusion far enough from each cell edge that Magic's own HVNTM and HVI, grown
# around it, stay inside the cell; that is more than half of diff/tap.15a
DIFF_EDGE = max(rule("diff/tap.15a") // 2, cif("hvntm enclosure of MV n-diffusion"))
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
