"""The SKY130 technology part: thick-oxide transistors, contacts and the twig colours of our cells.

A transistor component is named for its device, width, length and finger count (NHV_W120_L60_F2).
Its fingers lie side by side along x in the normal orientation, with a contacted diffusion column
at each end and between each pair of gates, so the device carries its own contacts. A device of
several fingers also joins its gates with a poly bar above the diffusion, its source columns with
an li1 strap below, and its drain columns with an li1 strap above. Shapes and connector places
are in nm from the component's origin, the centre of the device, and are turned by the
component's orientation.
"""

import re
from dataclasses import dataclass
from fractions import Fraction

from nesttwig.tech import template
from nesttwig.tech.rules import rule

from . import Technology, TechnologyError, integers, shown

GRID = template.GRID

DEVICES = {
    # prefix: (channel, diffusion twig colour, Magic types of diffusion and contact, column height)
    "NHV": ("n", "ndiff", ("mvndiff", "mvndc"), template.NDIFF_HEIGHT),     # nfet_g5v0d10v5
    "PHV": ("p", "pdiff", ("mvpdiff", "mvpdc"), template.PDIFF_HEIGHT),     # pfet_g5v0d10v5
}
NAME = re.compile(r"(NHV|PHV)_W([0-9]{1,6})(?:_L([0-9]{1,6}))?(?:_F([0-9]{1,6}))?")
LEAST_FINGER = 42           # hundredths: the narrowest model bin of both devices
LEAST_LENGTH = rule("poly.13") // 10

# Magic grows HVNTM around MV n-diffusion when it writes GDS and checks hvntm.1 on what it grew,
# so n-diffusion that stands alone must be at least hvntm.1 less that growth on both sides
LEAST_NDIFF = max(rule("diff/tap.14"), rule("hvntm.1") - 2 * rule("hvntm enclosure of MV n-diffusion"))

# colour: (Magic type, minimum width in nm)
COLORS = {
    "ndiff": ("mvndiff", LEAST_NDIFF),
    "pdiff": ("mvpdiff", rule("diff/tap.14")),
    "poly": ("poly", rule("poly.1a")),
    "li1": ("locali", rule("li.1")),
    "met1": ("metal1", rule("met1.1")),
}

CONNECTOR_TYPES = ("input", "output", "tristate", "inout", "power", "ground")

# quarter turns: the direction of the +x axis and where it takes (x, y)
TURNS = {
    (1, 0): lambda x, y: (x, y),
    (0, 1): lambda x, y: (-y, x),
    (-1, 0): lambda x, y: (-x, -y),
    (0, -1): lambda x, y: (y, -x),
}


@dataclass(frozen=True)
class Device:
    prefix: str
    width: int          # hundredths, all fingers together
    length: int         # hundredths
    fingers: int

    @property
    def finger(self):
        return self.width // self.fingers

    @property
    def diffusion(self):
        return DEVICES[self.prefix][1]

    @property
    def pitch(self):
        """Centre to centre of two gates with a contacted column between them, in nm."""
        return 10 * self.length + 2 * rule("licon.11") + rule("licon.1")

    def columns(self):
        """x of every diffusion column, left to right; even columns are source, odd ones drain."""
        return [(2 * index - self.fingers) * self.pitch // 2 for index in range(self.fingers + 1)]

    def gates(self):
        return [(2 * index - self.fingers + 1) * self.pitch // 2 for index in range(self.fingers)]

    def connectors(self):
        """The places in nm of each connector, the connector's own place first, and the colours
        that reach it. With an even count the right end column is a second place of the source."""
        columns = self.columns()
        if self.fingers % 2:
            source, drain, drain_colors = [columns[0]], columns[-1], (self.diffusion, "li1")
        else:
            source, drain, drain_colors = [columns[0], columns[-1]], columns[1], ("li1",)
        return {
            "source": (tuple((x, 0) for x in source), (self.diffusion, "li1")),
            "drain": (((drain, 0),), drain_colors),
            "gate": (((self.gates()[0], 0),), ("poly",)),
        }

    def shapes(self):
        return [(layer, box) for layer, box, _ in self.parts()]

    def parts(self):
        """Every shape with the terminal that it carries: source, drain, gate, or diffusion for the
        diffusion itself, which spans both."""
        diffusion, contact = DEVICES[self.prefix][2]
        half_width = 5 * self.finger
        half_length = 5 * self.length
        half_cut = rule("licon.1") // 2
        columns = self.columns()
        parts = []

        # diffusion, gates and contacted columns
        end = half_cut + rule("licon.5c")
        parts.append((diffusion, (columns[0] - end, -half_width, columns[-1] + end, half_width), "diffusion"))
        overhang = half_width + rule("poly.8")
        for gate in self.gates():
            parts.append(("poly", (gate - half_length, -overhang, gate + half_length, overhang), "gate"))
        cut = half_width - rule("licon.5c")
        cover = cut + rule("li.5")
        for index, x in enumerate(columns):
            terminal = ("source", "drain")[index % 2]
            parts.append((contact, (x - half_cut, -cut, x + half_cut, cut), terminal))
            parts.append(("locali", (x - half_cut, -cover, x + half_cut, cover), terminal))
        if self.fingers == 1:
            return parts

        # gates joined above, sources strapped below and drains above
        gates = self.gates()
        bar = (gates[0] - half_length, overhang, gates[-1] + half_length, overhang + rule("poly.1a"))
        parts.append(("poly", bar, "gate"))
        near, far = cover + rule("li.3"), cover + rule("li.3") + rule("li.1")
        for first, sign in ((0, -1), (1, 1)):
            terminal = ("source", "drain")[first]
            joined = columns[first::2]
            if len(joined) < 2:
                continue
            strap = (joined[0] - half_cut, near, joined[-1] + half_cut, far)
            parts.append(("locali", strap if sign > 0 else (strap[0], -far, strap[2], -near), terminal))
            for x in joined:
                reach = (x - half_cut, cover, x + half_cut, near)
                parts.append(("locali", reach if sign > 0 else (reach[0], -near, reach[2], -cover), terminal))
        return parts

    def channels(self):
        """The box of each gate over the diffusion, in nm from the origin."""
        half_width, half_length = 5 * self.finger, 5 * self.length
        return [(gate - half_length, -half_width, gate + half_length, half_width) for gate in self.gates()]


def _contact(cut_type, pad_type, pad, cover):
    """A cut with its pad and its li1 cover, each given by its half sizes."""
    half_cut = rule("licon.1") // 2
    return [(pad_type, (-pad[0], -pad[1], pad[0], pad[1])), (cut_type, (-half_cut, -half_cut, half_cut, half_cut)),
            ("locali", (-cover[0], -cover[1], cover[0], cover[1]))]


def _contacts():
    """Each contact's colours that reach its centre, and its shapes."""
    half_cut = rule("licon.1") // 2
    li_cover = (half_cut, half_cut + rule("li.5"))
    diffusion = (half_cut + rule("licon.5c"), half_cut + rule("licon.5c"))
    n_diffusion = (max(diffusion[0], LEAST_NDIFF // 2), max(diffusion[1], LEAST_NDIFF // 2))
    poly = (half_cut + rule("licon.8"), half_cut + rule("licon.8a"))
    metal = (rule("mcon.1") // 2 + rule("met1.5"), rule("mcon.1") // 2 + rule("met1.5"))
    return {
        "NDC": (("ndiff", "li1"), _contact("mvndc", "mvndiff", n_diffusion, li_cover)),
        "PDC": (("pdiff", "li1"), _contact("mvpdc", "mvpdiff", diffusion, li_cover)),
        "PC": (("poly", "li1"), _contact("pc", "poly", poly, li_cover)),
        "MC": (("li1", "met1"), _contact("mcon", "metal1", metal, li_cover)),
    }


CONTACTS = _contacts()


def device(component_type):
    """The device that a transistor name stands for; the name's limits are errors that name it."""
    match = NAME.fullmatch(component_type)
    if match is None:
        raise TechnologyError(f"{component_type} is no component of the SKY130 technology")
    prefix, width, length, fingers = match[1], int(match[2]), int(match[3] or LEAST_LENGTH), int(match[4] or 1)
    column = DEVICES[prefix][3] // 10
    if fingers < 1:
        raise TechnologyError(f"{component_type}: a device has at least one finger")
    if length < LEAST_LENGTH:
        raise TechnologyError(f"{component_type}: L = {length / 100:.2f} um is under the least length "
                              f"of {LEAST_LENGTH / 100:.2f} um (poly.13)")
    if width % fingers:
        raise TechnologyError(f"{component_type}: W = {width / 100:.2f} um does not divide into {fingers} "
                              "fingers of whole hundredths of a micron")
    finger = width // fingers
    if finger < LEAST_FINGER:
        raise TechnologyError(f"{component_type}: a finger of {finger / 100:.2f} um is under "
                              f"{LEAST_FINGER / 100:.2f} um, the narrowest model bin")
    if finger > column:
        raise TechnologyError(f"{component_type}: a finger of {finger / 100:.2f} um is wider than one "
                              f"{DEVICES[prefix][0]}-channel column of the template ({column / 100:.2f} um)")

    # one name for each device: W in at least three digits, and no _L50 or _F1
    canonical = f"{prefix}_W{width:03d}" + (f"_L{length}" if length != LEAST_LENGTH else "") \
        + (f"_F{fingers}" if fingers != 1 else "")
    if component_type != canonical:
        raise TechnologyError(f"{component_type} is written {canonical}")
    return Device(prefix, width, length, fingers)


def turn(orientation):
    """The map of (x, y) in nm that the orientation stands for; None is the normal orientation.

    The component is mirrored about the (1, 1) vector first when the key is M, and then turned so
    that the +x axis would point along the rotation key. Only quarter turns are drawn."""
    if orientation is None:
        return TURNS[(1, 0)]
    if orientation.mirror not in ("N", "M"):
        raise TechnologyError(f"orientation {orientation.mirror} is neither N nor M")
    x, y = orientation.x, orientation.y
    if (x == 0) == (y == 0):
        raise TechnologyError(f"orientation {orientation.mirror} {x} {y}: a SKY130 component turns only by "
                              "quarter turns, so one of the two numbers must be 0")
    rotate = TURNS[((x > 0) - (x < 0), (y > 0) - (y < 0))]
    if orientation.mirror == "M":
        return lambda px, py: rotate(py, px)
    return rotate


# instances of a nested cell stand on the template's rows, as drawn or mirrored about a vertical axis
INSTANCE_SIGNS = {None: 1, ("N", 1, 0): 1, ("M", 0, 1): -1}


def instance_sign(orientation):
    """The sign of x of an instance in the orientation, or None where it would leave the rows."""
    key = None if orientation is None else (orientation.mirror, orientation.x, orientation.y)
    return INSTANCE_SIGNS.get(key)


def turned_box(move, box):
    x1, y1 = move(box[0], box[1])
    x2, y2 = move(box[2], box[3])
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Sky130(Technology):
    name = "SKY130"

    def knows(self, component_type):
        # every NHV_ and PHV_ name is ours, so that a misspelt one gets its own message
        return component_type in CONTACTS or re.match(r"(NHV|PHV)_", component_type) is not None

    def component(self, component_type, params):
        if params is not None:
            raise TechnologyError(f"{component_type} takes no parameters, not {shown(params)}; "
                                  "its size is in its name")
        if component_type in CONTACTS:
            return ()
        if NAME.fullmatch(component_type) is None:
            raise TechnologyError(f"{component_type} is no SKY130 transistor: write NHV_Wnnn or PHV_Wnnn, "
                                  "with _Lnn and _Fk where needed (NHV_W120_L60_F2)")
        return tuple(device(component_type).connectors())

    def connector(self, params):
        kinds = list(params or ())
        if len(kinds) != 1 or kinds[0] not in CONNECTOR_TYPES:
            raise TechnologyError(f"a SKY130 connector is one of {', '.join(CONNECTOR_TYPES)}, not {shown(params)}")

    def twig(self, color, params, scale=(1, 1)):
        if color not in COLORS:
            raise TechnologyError(f"twig colour {color} is not one of {', '.join(COLORS)}")
        if params is None:
            return
        width = integers(params, f"a {color} twig")
        if len(width) != 1:
            raise TechnologyError(f"a {color} twig takes one width, not {shown(params)}")
        nm = Fraction(width[0] * 10 * scale[0], scale[1])
        least = COLORS[color][1]
        if nm < least:
            raise TechnologyError(f"a {color} twig of {float(nm) / 1000:g} um is narrower than {least / 1000:g} um")
        if nm.denominator != 1 or nm % (2 * GRID):
            raise TechnologyError(f"a {color} twig of {float(nm) / 1000:g} um has the edges of a centred path off "
                                  f"the {GRID} nm grid")

    def reaches(self, component_type, connector):
        if component_type in CONTACTS:
            return CONTACTS[component_type][0]
        connectors = device(component_type).connectors()
        if connector not in connectors:
            raise TechnologyError(f"{component_type} has no connector {connector}")
        return connectors[connector][1]

    def places(self, component_type, orientation=None):
        """Each connector's place in nm from the component's origin; a contact joins at its centre."""
        return {name: found[0] for name, found in self.every_place(component_type, orientation).items()}

    def every_place(self, component_type, orientation=None):
        """Each connector's places in nm, its own place first and then the places that carry the
        same terminal (the far end of an even-count device's source)."""
        if component_type in CONTACTS:
            return {}
        move = turn(orientation)
        return {name: [move(*place) for place in found] for name, (found, _) in device(component_type).connectors().items()}

    def orientation(self, component_type, orientation):
        turn(orientation)

    def shapes(self, component_type, orientation=None):
        """(Magic type, box in nm from the origin) for every shape of the component."""
        return [(layer, box) for layer, box, _ in self.parts(component_type, orientation)]

    def parts(self, component_type, orientation=None):
        """(Magic type, box, terminal) for every shape; a contact's shapes carry no terminal."""
        if component_type in CONTACTS:
            found = [(layer, box, None) for layer, box in CONTACTS[component_type][1]]
        else:
            found = device(component_type).parts()
        move = turn(orientation)
        return [(layer, turned_box(move, box), terminal) for layer, box, terminal in found]


SKY130 = Sky130()
