"""Read the .mag files that the build writes, and check a stick cell's constraints on the layout.

The reader merges each Magic type's rectangles into connected regions and keeps the labels and
the FIXED_BBOX property, all in nm. A label only says which object is which: a transistor's place
is the centre of its gates, a contact's the centre of its cut, a connector's the centre of its port
label, and only a POINT takes the place of its own mark. An instance of a nested cell takes the
place of its mark, and the parts of the instance are marked INSTANCE.NAME; each instance is held
to the nested cell's own constraints, read back in the nested cell's coordinates.
"""

import re
from dataclasses import dataclass
from fractions import Fraction
from functools import cached_property
from pathlib import Path

from nesttwig.sticks.check import violations
from nesttwig.tech import TechnologyError
from nesttwig.tech.rules import rule
from nesttwig.tech.sky130 import device, instance_sign, turn, turned_box

TECH = "sky130A"
MAGSCALE = (1, 2)
UNIT = 5                # nm in one internal unit at magscale 1 2

GATES = {"NHV": "mvnmos", "PHV": "mvpmos"}
CUTS = {"PC": ("polycont", "licon.1"), "NDC": ("mvndiffc", "licon.1"), "PDC": ("mvpdiffc", "licon.1"),
        "MC": ("viali", "mcon.1")}

# the quarter turns that keep gates running along y
DRAWN = {("N", 1, 0), ("N", -1, 0), ("M", 0, 1), ("M", 0, -1)}

SECTION = re.compile(r"<< (\S+) >>")
INTEGER = r"(-?[0-9]+)"
RECT = re.compile(r"rect" + 4 * (" " + INTEGER))
RLABEL = re.compile(r"rlabel (\S+)( s)?" + 4 * (" " + INTEGER) + r" ([0-9]+) (\S.*)")
PORT = re.compile(r"port ([0-9]+) \S+( \S+)*")
STRING = re.compile(r"string (\S+)(?: (.*))?")


class MagError(Exception):
    pass


@dataclass
class Region:
    type: str
    rects: list             # (x1, y1, x2, y2) in nm

    @cached_property
    def box(self):
        return (min(r[0] for r in self.rects), min(r[1] for r in self.rects),
                max(r[2] for r in self.rects), max(r[3] for r in self.rects))

    @property
    def size(self):
        return (self.box[2] - self.box[0], self.box[3] - self.box[1])

    @property
    def centre(self):
        return _centre(self.box)

    @cached_property
    def solid(self):
        """True when the region fills its bounding box."""
        return _area(self.rects) == self.size[0] * self.size[1]

    def contains(self, point):
        return any(r[0] <= point[0] <= r[2] and r[1] <= point[1] <= r[3] for r in self.rects)


@dataclass
class Label:
    layer: str
    box: tuple              # nm
    text: str
    line: int
    port: int | None = None

    @property
    def mark(self):
        """A zero-size label without a port, which names the component at its point."""
        return self.port is None and self.box[0] == self.box[2] and self.box[1] == self.box[3]

    @property
    def centre(self):
        return _centre(self.box)


@dataclass
class Layout:
    name: str | None
    regions: dict           # Magic type: [Region]
    labels: list
    bbox: tuple | None      # FIXED_BBOX in nm
    source: str = "<text>"


def _centre(box):
    return (Fraction(box[0] + box[2], 2), Fraction(box[1] + box[3], 2))


def _area(rects):
    """Area of the union of the rectangles, one vertical slab at a time."""
    xs = sorted({x for r in rects for x in (r[0], r[2])})
    total = 0
    for left, right in zip(xs, xs[1:]):
        spans = sorted((r[1], r[3]) for r in rects if r[0] <= left and r[2] >= right)
        covered, top = 0, None
        for bottom, high in spans:
            if top is None or bottom > top:
                covered += high - bottom
                top = high
            elif high > top:
                covered += high - top
                top = high
        total += covered * (right - left)
    return total


def _touch(a, b):
    # a shared corner alone does not join two rectangles, as in Magic
    across = min(a[2], b[2]) - max(a[0], b[0])
    along = min(a[3], b[3]) - max(a[1], b[1])
    return across >= 0 and along >= 0 and (across > 0 or along > 0)


def _regions(kind, rects):
    """Connected regions of one type, from Magic's horizontal strips or any other tiling."""
    parent = list(range(len(rects)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    # sweep up in y, keeping only the rectangles that still reach the current bottom edge
    active = []
    for index in sorted(range(len(rects)), key=lambda i: rects[i][1]):
        active = [other for other in active if rects[other][3] >= rects[index][1]]
        for other in active:
            if _touch(rects[index], rects[other]):
                parent[root(index)] = root(other)
        active.append(index)

    groups = {}
    for index, rect in enumerate(rects):
        groups.setdefault(root(index), []).append(rect)
    return [Region(kind, found) for found in groups.values()]


def parse(text, source="<text>", name=None):
    """A Layout from the text of a .mag file; any line that it can't place is an error."""
    header, paint, labels, properties = {}, {}, [], {}
    section, ended, last_label = None, False, None

    def fail(number, message):
        raise MagError(f"{source}:{number}: {message}")

    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        if ended:
            fail(number, "text after << end >>")

        # section openings and cell uses
        opening = SECTION.fullmatch(line)
        if opening:
            if section is None:
                _header(header, number, fail)
            section, last_label = opening[1], None
            ended = section == "end"
            continue
        word = line.split()[0]
        if word in ("use", "array", "transform", "box"):
            fail(number, f"cell uses are not read: {line!r}")

        if section is None:
            _header_line(header, line, number, fail)
        elif section == "labels":
            label = _label_line(line, number, last_label, fail)
            if label is not None:
                labels.append(label)
            last_label = label
        elif section == "properties":
            found = STRING.fullmatch(line)
            if found is None:
                fail(number, f"expected 'string KEY VALUE' in << properties >>, found {line!r}")
            properties[found[1]] = (found[2] or "", number)
        else:
            found = RECT.fullmatch(line)
            if found is None:
                fail(number, f"expected 'rect x1 y1 x2 y2' with four integers in << {section} >>, found {line!r}")
            x1, y1, x2, y2 = (UNIT * int(value) for value in found.groups())
            if x1 >= x2 or y1 >= y2:
                fail(number, f"empty {section} rect {line!r}")
            paint.setdefault(section, []).append((x1, y1, x2, y2))

    if not ended:
        raise MagError(f"{source}: the file ends before << end >>; it is cut off or not a Magic file")

    bbox = None
    if "FIXED_BBOX" in properties:
        value, number = properties["FIXED_BBOX"]
        if re.fullmatch(" ".join(4 * [INTEGER]), value) is None:
            fail(number, f"FIXED_BBOX must be four integers, not {value!r}")
        bbox = tuple(UNIT * int(part) for part in value.split())
    regions = {kind: _regions(kind, rects) for kind, rects in paint.items()}
    return Layout(name, regions, labels, bbox, source)


def _header_line(header, line, number, fail):
    words = line.split()
    if not header and words != ["magic"]:
        fail(number, f"not a Magic file: it begins {line!r}, not 'magic'")
    if words[0] not in ("magic", "tech", "magscale", "timestamp") or words[0] in header:
        fail(number, f"unexpected line before the first section: {line!r}")
    header[words[0]] = (words[1:], number)


def _header(header, number, fail):
    if "magic" not in header:
        fail(number, "not a Magic file: a section comes before the 'magic' line")
    tech = header.get("tech", ([], number))
    if tech[0] != [TECH]:
        fail(tech[1], f"the technology must be {TECH}, not {' '.join(tech[0]) or 'unset'}")
    scale = header.get("magscale", ([], number))
    if scale[0] != [str(value) for value in MAGSCALE]:
        fail(scale[1], f"magscale must be {MAGSCALE[0]} {MAGSCALE[1]} (5 nm units), "
                       f"not {' '.join(scale[0]) or 'unset'}")
    stamp = header.get("timestamp")
    if stamp is not None and (len(stamp[0]) != 1 or not stamp[0][0].isdigit()):
        fail(stamp[1], f"timestamp must be one integer, not {' '.join(stamp[0])!r}")


def _label_line(line, number, last_label, fail):
    """The label of an rlabel line; a port line marks the label before it and gives None."""
    found = RLABEL.fullmatch(line)
    if found:
        x1, y1, x2, y2 = (UNIT * int(value) for value in found.group(3, 4, 5, 6))
        if x1 > x2 or y1 > y2:
            fail(number, f"label box turned inside out: {line!r}")
        return Label(found[1], (x1, y1, x2, y2), found[8], number)
    found = PORT.fullmatch(line)
    if found:
        if last_label is None:
            fail(number, "a port line must follow the rlabel line of its label")
        last_label.port = int(found[1])
        return None
    fail(number, f"expected an rlabel or port line in << labels >>, found {line!r}")


def read(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise MagError(f"can't read {path}: {error.strerror or error}") from None
    return parse(text, str(path), path.stem)


# places

def places(cell, layout, prefix="", move=None, claimed=None):
    """The place of every component of the stick cell, from the layout, in the cell's units. An
    instance's parts are read with the prefix of their marks and moved back into the nested cell's
    own coordinates; its rails and wells take the outer cell's port labels."""
    claimed = {} if claimed is None else claimed
    found = {}
    for group in cell.groups:
        for component in group.components:
            name = prefix + component.name
            if group.type == "CONNECTOR":
                signal = group.params and group.params[0] not in ("power", "ground")
                if prefix and signal:
                    at = _label(layout, name, port=False).centre
                else:
                    at = _label(layout, component.name, port=True).centre
            else:
                mark = _label(layout, name, port=False).centre
                if group.type == "POINT" or group.cell is not None:
                    at = mark
                elif group.type in CUTS:
                    at = _cut(layout, group.type, name, mark)
                else:
                    at = _transistor(layout, group.type, component, mark, claimed, name)
            if move is not None:
                at = move(at)
            found[component.name] = tuple(_units(cell, layout, name, value) for value in at)
    return found


def _instances(cell, layout, prefix, move, claimed):
    """(path of the instance, nested cell, places in its own units) of every instance, inner ones too."""
    result = []
    for group in cell.groups:
        if group.cell is None:
            continue
        for component in group.components:
            orientation = component.orientation
            sign = instance_sign(orientation)
            if sign is None:
                raise MagError(f"{layout.source}: instance {prefix}{component.name} has the orientation "
                               f"{orientation.mirror} {orientation.x} {orientation.y}; instances are read only in "
                               "N 1 0 and M 0 1")
            origin = _label(layout, prefix + component.name, port=False).centre
            if move is not None:
                origin = move(origin)

            def inner(at, origin=origin, sign=sign, outer=move):
                x, y = at if outer is None else outer(at)
                return sign * (x - origin[0]), y - origin[1]

            path = prefix + component.name + "."
            own = places(group.cell, layout, path, inner, claimed)
            result.append((path[:-1], group.cell, own))
            result += _instances(group.cell, layout, path, inner, claimed)
    return result


def _label(layout, name, port):
    if port:
        found = [label for label in layout.labels if label.text == name and label.port is not None]
        what, kind = "port label", "a label with a port line"
    else:
        found = [label for label in layout.labels if label.text == name and label.mark]
        what, kind = "name label", "a zero-size label without a port line"
    if not found:
        raise MagError(f"{layout.source}: {name} has no {what} ({kind})")
    if len(found) > 1:
        raise MagError(f"{layout.source}: {name} has {len(found)} labels where one {what} belongs, at lines "
                       + ", ".join(str(label.line) for label in found))
    return found[0]


def _claim(layout, name, region, claimed):
    other = claimed.setdefault(id(region), name)
    if other != name:
        raise MagError(f"{layout.source}: {other} and {name} both take the {region.type} at "
                       f"{_nm(region.box)} nm")


def _cut(layout, kind, name, mark):
    cut, rule_name = CUTS[kind]
    found = [region for region in layout.regions.get(cut, []) if region.contains(mark)]
    if len(found) != 1:
        raise MagError(f"{layout.source}: {name} ({kind}) has no single {cut} region under its label at "
                       f"{_nm(mark)} nm; {len(found)} found")
    region = found[0]
    side = rule(rule_name)
    if not region.solid or region.size != (side, side):
        width, height = region.size
        shape = f"{width} x {height} nm" if region.solid else f"no plain rectangle ({width} x {height} nm around)"
        raise MagError(f"{layout.source}: {name} ({kind}): the {cut} cut at {_nm(region.box)} nm is {shape}, "
                       f"not {side} x {side} nm ({rule_name})")
    # no claim: the compactor makes contacts of one net at one place into one cut
    return region.centre


def _transistor(layout, kind, component, mark, claimed, name):
    try:
        drawn = device(kind)
    except TechnologyError as error:
        raise MagError(f"{layout.source}: {name}: {error}") from None
    orientation = component.orientation
    if orientation is not None and (orientation.mirror, orientation.x, orientation.y) not in DRAWN:
        raise MagError(f"{layout.source}: {name} has the orientation {orientation.mirror} {orientation.x} "
                       f"{orientation.y}; the layout is read only in N 1 0, N -1 0, M 0 1 and M 0 -1")
    move = turn(orientation)

    # the k gates of the device's size nearest the label
    gate = GATES[drawn.prefix]
    channels = [turned_box(move, box) for box in drawn.channels()]
    size = (channels[0][2] - channels[0][0], channels[0][3] - channels[0][1])
    found = [region for region in layout.regions.get(gate, []) if region.solid and region.size == size]
    if len(found) < drawn.fingers:
        raise MagError(f"{layout.source}: {name} ({kind}) needs {drawn.fingers} {gate} gate"
                       f"{'s' if drawn.fingers > 1 else ''} of "
                       f"{size[0]} x {size[1]} nm, and the layout has {len(found)}")
    distance = {id(region): (region.centre[0] - mark[0]) ** 2 + (region.centre[1] - mark[1]) ** 2
                for region in found}
    found.sort(key=lambda region: distance[id(region)])
    gates = found[:drawn.fingers]
    if len(found) > drawn.fingers and distance[id(found[drawn.fingers])] == distance[id(gates[-1])]:
        raise MagError(f"{layout.source}: {name} ({kind}): the {gate} gates at {_nm(gates[-1].box)} and "
                       f"{_nm(found[drawn.fingers].box)} nm are equally near its label at {_nm(mark)} nm")

    # their offsets from the centre of their bounding box against the device's own
    box = (min(region.box[0] for region in gates), min(region.box[1] for region in gates),
           max(region.box[2] for region in gates), max(region.box[3] for region in gates))
    centre = _centre(box)
    offsets = sorted((region.centre[0] - centre[0], region.centre[1] - centre[1]) for region in gates)
    expected = sorted(_centre(box) for box in channels)
    if offsets != expected:
        raise MagError(f"{layout.source}: {name} ({kind}): the gates nearest its label stand at "
                       f"{_nm(offsets)} nm from their centre {_nm(centre)}, not at {_nm(expected)}")
    for region in gates:
        _claim(layout, name, region, claimed)
    return centre


def _units(cell, layout, name, value):
    a, b = cell.scale
    units = Fraction(value) * b / (10 * a)
    if units.denominator != 1:
        raise MagError(f"{layout.source}: {name} stands at {float(value):g} nm, which is no whole number of "
                       f"the units of cell {cell.name} ({float(Fraction(10 * a, b)):g} nm)")
    return int(units)


def _nm(values):
    """Fractions and nested tuples of them as plain text."""
    if isinstance(values, (tuple, list)):
        return "(" + ", ".join(_nm(value) for value in values) + ")"
    return f"{float(values):g}"


# the check

def edges(cell, layout):
    """LEFT, BOTTOM, RIGHT and TOP from the FIXED_BBOX property, in the cell's units."""
    if layout.bbox is None:
        raise MagError(f"{layout.source}: no FIXED_BBOX property, so the edges of cell {cell.name} are unknown")
    return {edge: _units(cell, layout, edge, value)
            for edge, value in zip(("LEFT", "BOTTOM", "RIGHT", "TOP"), layout.bbox)}


def check(cell, path):
    """Every constraint of the stick cell that the places in the .mag at path break."""
    layout = read(path)
    if layout.name != cell.name:
        raise MagError(f"{layout.source} holds cell {layout.name}, not {cell.name}")
    claimed = {}
    found = places(cell, layout, claimed=claimed)
    broken = violations(cell, found, edges(cell, layout))
    for path, inner, own in _instances(cell, layout, "", None, claimed):
        broken += [InstanceViolation(path, violation) for violation in violations(inner, own)]
    return broken


@dataclass
class InstanceViolation:
    instance: str
    violation: object

    def __str__(self):
        return f"instance {self.instance}: {self.violation}"
