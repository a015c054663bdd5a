"""The SKY130 rule table that the template, the technology part and the compactor read.

Every value is in nm (nm2 for an area) and names its rule as the kit's decks print it. A Magic or
KLayout rule is read back out of the deck text by nesttwig.tech.deck, and so is a value of
Magic's GDS output section, which is cited by its layer and operation. A rule of the rule manual
that no deck codes is marked "manual"; it is read back through a deck rule that adds it up with
another, where there is one, and the built cells are tested against it.
"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Rule:
    name: str           # rule name as the deck prints it
    value: int          # nm, or nm2 for an area
    deck: str           # magic (DRC section), klayout, cif (Magic's gdsii output style) or manual
    text: str           # magic, klayout: fragment of the rule's line; cif: the layer's header line;
                        # manual: the rule manual's wording
    operation: str = "" # cif: the keyword of the line that carries the value
    field: int = 1      # cif: word of that line that carries the value
    parts: tuple = ()   # names of the rules that this one adds up


TABLE = [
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

    # poly and gate
    Rule("poly.1a", 150, "magic", "poly width"),
    Rule("poly.2", 210, "magic", "poly spacing <"),
    Rule("poly.4", 75, "magic", "poly spacing to Diffusion"),
    Rule("poly.7", 250, "magic", "N-Diffusion overhang of nFET"),
    Rule("poly.8", 130, "magic", "poly overhang of transistor"),
    Rule("poly.13", 500, "magic", "MV NMOS minimum length"),
    Rule("poly.5", 55, "magic", "poly spacing to diffusion tap"),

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
    Rule("licon.9", 110, "manual", "poly licon spacing to psdm"),
    Rule("psdm.5a", 125, "manual", "psdm enclosure of p-diffusion"),
    Rule("licon.9 + psdm.5a", 235, "magic", "poly contact spacing to P-diffusion", parts=("licon.9", "psdm.5a")),

    # local interconnect and metal 1
    Rule("li.1", 170, "magic", "Local interconnect width"),
    Rule("li.3", 170, "magic", "Local interconnect spacing"),
    Rule("li.5", 80, "magic", "Local interconnect overlap of diffusion contact"),
    Rule("li.6", 56100, "magic", "Local interconnect minimum area"),
    Rule("mcon.1", 170, "magic", "mcon.width"),
    Rule("mcon.2", 190, "magic", "mcon.spacing"),
    Rule("met1.1", 140, "magic", "Metal1 width"),
    Rule("met1.2", 140, "magic", "Metal1 spacing"),
    Rule("met1.4", 30, "magic", "Metal1 overlap of local interconnect contact <"),
    Rule("met1.5", 60, "magic", "Metal1 overlap of local interconnect contact < %d in one direction"),
    Rule("met1.6", 83000, "magic", "Metal1 minimum area"),

    # marker and implant layers
    Rule("hvi.1", 600, "klayout", "min. hvi width"),
    Rule("hvi.2a", 700, "klayout", "min. hvi spacing"),
    Rule("hvntm.1", 700, "klayout", "min. hvntm width"),
    Rule("hvntm.2", 700, "klayout", "min. hvntm spacing"),
    Rule("nsdm.1", 380, "klayout", "min. nsdm spacing in periphery"),
    Rule("nsdm.2", 380, "klayout", "min. nsdm width in periphery"),
    Rule("psdm.1", 380, "klayout", "min. psdm spacing in periphery"),
    Rule("psdm.2", 380, "klayout", "min. psdm width in periphery"),
    Rule("npc.2", 270, "klayout", "min. npc spacing"),

    # latch-up: the deck gives these in um in its message
    Rule("LU.2", 15000, "magic", "N-diff distance to P-tap must be"),
    Rule("LU.3", 15000, "magic", "P-diff distance to N-tap must be"),

    # layers that Magic derives when it writes GDS
    Rule("hvntm enclosure of MV n-diffusion", 185, "cif", "layer HVNTM", "grow"),
    Rule("hvntm clearance of MV p-tap", 185, "cif", "templayer hvntm_block *mvpsd", "grow"),
    Rule("hvntm closing of gaps", 345, "cif", "layer HVNTM", "shrink"),
    Rule("nsdm enclosure of n-diffusion", 125, "cif", "templayer baseNSDM", "bloat-or", 3),
    Rule("hvi enclosure of MV diffusion", 185, "cif", "or alldiffmv,mvvar", "grow"),
    Rule("hvi least width around a small p-tap", 840, "cif", "templayer small_ptap_mv thkox_area", "grow-min"),
    Rule("npc enclosure of poly contact", 100, "cif", "layer NPC pc", "grow"),
]

RULES = {rule.name: rule for rule in TABLE}


def rule(name):
    return RULES[name].value
