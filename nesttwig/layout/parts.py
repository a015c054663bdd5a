"""Pieces that every generator draws on the template: rails, wells, contacts and transistors."""

from nesttwig.tech.sky130 import SKY130

from nesttwig.tech import template as t
from .magic import Drawing


def new_cell(name, sites, well=True, substrate_label=True):
    """A cell with its rails, li1 rails, rail contacts and n-well band."""
    width = sites * t.SITE
    cell = Drawing(name, width, t.HEIGHT)

    # met1 and li1 rails
    for y, net, use in ((0, "VGND", "ground"), (t.HEIGHT, "VPWR", "power")):
        cell.box("metal1", 0, y - t.RAIL_WIDTH // 2, width, y + t.RAIL_WIDTH // 2)
        cell.box("locali", 0, y - t.LI_RAIL_HALF, width, y + t.LI_RAIL_HALF)
        for x in t.columns(width):
            half = t.rule("mcon.1") // 2
            cell.box("mcon", x - half, y - half, x + half, y + half)
        cell.port(net, "metal1", (0, y - t.RAIL_WIDTH // 2, width, y + t.RAIL_WIDTH // 2),
                  use=use, direction="bidirectional", abutment=True)

    if well:
        cell.box("nwell", 0, t.NWELL_BOTTOM, width, t.NWELL_TOP)

    # labels for the well and substrate pins of a tapless cell
    if substrate_label:
        half = t.rule("li.1") // 2
        x = t.LI1_OFFSET
        cell.box("pwell", x - half, -half, x + half, half)
        cell.port("VNB", "pwell", (x - half, -half, x + half, half), use="ground", direction="bidirectional")
        cell.port("VPB", "nwell", (x - half, t.HEIGHT - half, x + half, t.HEIGHT + half),
                  use="power", direction="bidirectional")
    return cell


def contact_column(cell, kind, x_left, bottom, top):
    """A diffusion contact 0.17 um wide, inset from the diffusion's ends by licon.5c."""
    inset = t.rule("licon.5c")
    cell.box(kind, x_left, bottom + inset, x_left + t.rule("licon.1"), top - inset)
    return (x_left, bottom + inset, x_left + t.rule("licon.1"), top - inset)


def mos_row(cell, channel, gates, bottom, top, x_start):
    """A row of MV transistors in series along x, sharing diffusion, contacted between gates.

    gates lists the gate x positions (left edges); the diffusion runs from x_start to a contact
    past the last gate. Returns the contact boxes, left to right.
    """
    diff, contact = {"n": ("mvndiff", "mvndc"), "p": ("mvpdiff", "mvpdc")}[channel]
    licon = t.rule("licon.1")
    gap = t.rule("licon.11")
    edge = t.rule("licon.5c")

    contacts = []
    x_contact = x_start + edge
    contacts_x = [x_contact]
    for gate in gates:
        contacts_x.append(gate + t.GATE_LENGTH + gap)
    x_end = contacts_x[-1] + licon + edge
    cell.box(diff, x_start, bottom, x_end, top)
    for gate in gates:
        cell.box("poly", gate, bottom - t.rule("poly.8"), gate + t.GATE_LENGTH, top + t.rule("poly.8"))
    for x in contacts_x:
        contacts.append(contact_column(cell, contact, x, bottom, top))
    return contacts


def poly_contact(cell, x_centre, y_bottom):
    """A poly contact with its poly pad and li1 cover; returns the li1 box."""
    half = t.rule("licon.1") // 2
    box = (x_centre - half, y_bottom, x_centre + half, y_bottom + t.rule("licon.1"))
    pad = t.rule("licon.8a")
    cell.box("poly", box[0] - t.rule("licon.8"), box[1] - pad, box[2] + t.rule("licon.8"), box[3] + pad)
    cell.box("pc", *box)
    li = (box[0], box[1] - t.rule("li.5"), box[2], box[3] + t.rule("li.5"))
    cell.box("locali", *li)
    return li


def component(cell, component_type, x, y, orientation=None):
    """A component of the SKY130 part with its origin at (x, y); returns its connector places."""
    for layer, box in SKY130.shapes(component_type, orientation):
        cell.box(layer, box[0] + x, box[1] + y, box[2] + x, box[3] + y)
    return {name: (place[0] + x, place[1] + y) for name, place in SKY130.places(component_type, orientation).items()}
