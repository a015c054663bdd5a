"""Compactor: a stick diagram of the SKY130 part to a drawing on the row-cell template.

Every component and twig vertex is a node with an x and a y, and every shape hangs off nodes at
fixed offsets, so each rule of the table between two shapes becomes a difference constraint. The
template fixes y for the rails and the bands, and each device stays inside its row's diffusion
band, where a device narrower than the band may move. One pass solves y and then one
solves x, each by longest paths from the origin over the stick diagram's own constraints, the
twigs' straightness and the spacings between shapes that face each other in the other axis,
ordered as the suggested places order them; a pass is solved again while its solution leaves
shapes of one net in a notch. The width is then rounded up to whole sites. A nested cell is
compacted once on its own, and each instance of it becomes one rigid block of its shapes, placed
in x as a single node, normal or mirrored about a vertical axis.
"""

import argparse
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from nesttwig.sticks import SticksError, read_file, reach
from nesttwig.sticks.check import ORIGIN, relations, search
from nesttwig.sticks.model import Branch, ComponentGroup, Point, Reference, clone
from nesttwig.sticks.parse import references
from nesttwig.tech import TechnologyError
from nesttwig.tech.rules import rule
from nesttwig.tech import template as t
from nesttwig.tech.sky130 import COLORS, CONTACTS, SKY130, device, instance_sign, turn, turned_box

from . import parts


class CompactError(Exception):
    pass


AXES = ("X", "Y")
LOW = {"X": "LEFT", "Y": "BOTTOM"}
HIGH = {"X": "RIGHT", "Y": "TOP"}
OTHER = {"X": "Y", "Y": "X"}
SIDE = {"X": (0, 2), "Y": (1, 3)}

# template: rails and body labels
RAILS = {"VGND": ("ground", 0), "VPWR": ("power", t.HEIGHT)}
BODIES = {"VNB": ("ground", 0), "VPB": ("power", t.HEIGHT)}
DIRECTIONS = {"input": "input", "output": "output", "tristate": "tristate", "inout": "bidirectional"}

# signal pins: an li1 bar that holds two met1 tracks with an mcon on each wherever it stands
PIN_HALF_WIDTH = rule("li.1") // 2
PIN_HALF_HEIGHT = t.MET1_PITCH + rule("mcon.1") // 2

CUTS = ("mvndc", "mvpdc", "pc", "mcon")
DIFFUSIONS = ("mvndiff", "mvpdiff")
CONDUCTORS = ("poly", "locali", "metal1")


def _spacings():
    table = {}

    def add(first, second, name):
        table[(first, second)] = table[(second, first)] = name

    for first in DIFFUSIONS:
        for second in DIFFUSIONS:
            add(first, second, "diff/tap.15a")
        add("poly", first, "poly.4")
        add("pc", first, "licon.14")
    for first in ("mvndc", "mvpdc", "pc"):
        for second in ("mvndc", "mvpdc", "pc"):
            add(first, second, "licon.2")
    add("gate", "mvndc", "licon.11")
    add("gate", "mvpdc", "licon.11")
    add("poly", "poly", "poly.2")
    add("locali", "locali", "li.3")
    add("mcon", "mcon", "mcon.2")
    add("metal1", "metal1", "met1.2")
    return table


SPACINGS = _spacings()
NOTCH_ROUNDS = 20              # solutions of one pass at most
SETTLE_ROUNDS = 4              # x passes after the first, for insets and the width in sites
COLORS_BY_LAYER = {layer: width for layer, width in COLORS.values()}

# x: distance from each cell edge, half of the layer's spacing so that any neighbour keeps it
# of a poly contact, the NPC that Magic grows around it, which it merges only inside one cell
EDGE_MARGINS = {
    "mvndiff": t.DIFF_EDGE, "mvpdiff": t.DIFF_EDGE, "poly": rule("poly.2") // 2, "locali": rule("li.3") // 2,
    "metal1": rule("met1.2") // 2, "mcon": rule("mcon.2") // 2,
    "mvndc": rule("licon.2") // 2, "mvpdc": rule("licon.2") // 2,
    "pc": rule("npc.2") // 2 + rule("npc enclosure of poly contact"),
}

# x: insets of MV n-diffusion from the cell edge. Magic regrows HVNTM around the diffusion and
# closes gaps of up to twice its closing in a row, so two facing insets whose sum leaves a gap
# between that and hvntm.2 fail in abutment; every inset stays at or under half the closed sum, or
# far enough out that no inset of the least size can make up the sum.
HVNTM_GROW = rule("hvntm enclosure of MV n-diffusion")
HVNTM_CLOSED = 2 * HVNTM_GROW + 2 * rule("hvntm closing of gaps")         # 1060: closed
HVNTM_OPEN = 2 * HVNTM_GROW + rule("hvntm.2")                               # 1070: clear of hvntm.2
NDIFF_INSET_NEAR = HVNTM_CLOSED // 2                                        # 530
NDIFF_INSET_FAR = HVNTM_OPEN - t.DIFF_EDGE                                  # 885

# y: the band that each layer must stay in; poly and poly contacts keep clear of the taps that a
# tap cell of the mirrored row puts on the shared rail line
REGIONS = {
    "mvndiff": (t.NDIFF_BOTTOM, t.NDIFF_TOP),
    "mvpdiff": (t.PDIFF_BOTTOM, t.PDIFF_TOP),
    "mvndc": (t.NDIFF_BOTTOM, t.NDIFF_TOP),
    "mvpdc": (t.PDIFF_BOTTOM, t.PDIFF_TOP),
    "pc": (t.PTAP_TOP + rule("licon.9 + psdm.5a"), t.POLY_CONTACT_TOP),
    "poly": (t.PTAP_TOP + rule("poly.5"), t.NTAP_BOTTOM - rule("poly.5")),
    "locali": (-t.LI_RAIL_HALF, t.HEIGHT + t.LI_RAIL_HALF),
    "mcon": (-rule("mcon.1") // 2, t.HEIGHT + rule("mcon.1") // 2),
    "metal1": (-t.RAIL_WIDTH // 2, t.HEIGHT + t.RAIL_WIDTH // 2),
}


@dataclass
class Reason:
    """Why an edge of a constraint graph exists, for the report of an infeasible cell."""

    text: str
    statement: bool = False     # a constraint of the stick file

    def describe(self):
        return self.text


@dataclass
class Vertex:
    anchor: dict        # axis: (node, offset in nm)
    what: str
    written: tuple      # (x, y) in nm in the places of the file, at the drawn widths and lengths
    terminal: tuple = None      # (device, connector) of a device's connector


@dataclass
class Shape:
    layer: str
    low: dict           # axis: (node, offset) of the low edge
    high: dict
    owner: str          # component or twig that draws it
    net: object = None
    group: object = None        # diffusion group
    what: str = ""
    rail: bool = False          # spans the whole width; judged in y only


@dataclass
class Block:
    """A compacted nested cell, in its own coordinates, for placing as instances."""
    cell: object
    work: object        # its _Compactor after the run
    shapes: list        # (Shape, low, high): spans in nm per axis
    ports: dict         # signal connector: (x, y) in nm
    colors: dict        # signal connector: colours of the twigs that end on it
    marks: dict         # device, contact or point: (x, y) in nm



@dataclass
class Compacted:
    cell: object        # the stick cell with the compacted places as its suggestions
    drawing: object
    places: dict        # component: (x, y) in nm
    width: int          # nm
    marks: dict = None  # device, contact, point and instance, with INSTANCE.NAME parts: (x, y) in nm


class _Sets:
    """Union-find over hashable keys."""

    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        root = key
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[key] != root:
            self.parent[key], key = root, self.parent[key]
        return root

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


class _Compactor:
    def __init__(self, cell, nested=False, compacted=None, drawn=None):
        if cell.kind != "CELL":
            raise CompactError(f"{cell.name} is a {cell.kind}; its generator draws it")
        self.cell = cell
        # the template's places lie on the 5 nm grid, and the write-back must be able to name them
        unit = Fraction(10 * cell.scale[0], cell.scale[1])
        if unit.denominator != 1 or t.GRID % unit:
            raise CompactError(f"cell {cell.name}: one unit of scale {cell.scale[0]} {cell.scale[1]} is {float(unit):g} nm, "
                               f"and the template's places need a unit that divides the {t.GRID} nm grid")
        self.unit = int(unit)
        self.nested = nested    # a nested cell's signal connectors are points, not pin bars
        self.blocks = {}        # instance: (Block, sign of x)
        self.compacted = {} if compacted is None else compacted     # nested cell's id: its Block
        self.drawn = drawn or {}        # component's id: its type in the file, where a width map renamed it
        self.bent = []          # segments that are not straight in the file's places
        self.file_places = {name: component.point for name, component in cell.components().items()}
        self.port_colors = {}   # signal connector of a nested cell: colours that end on it
        self.kinds = {}         # component: device, contact, pin, rail, body, point
        self.groups = {}
        self.anchors = {}       # component: axis: (node, offset)
        self.values = {"X": {ORIGIN: 0}, "Y": {ORIGIN: 0}}
        self.edges = {"X": [], "Y": []}
        self.shapes = []
        self.nets = _Sets()
        self.diffusion = _Sets()
        self.segments = []
        self.points = {}        # node: Point of a twig path
        self.own = {}           # device: its diffusion
        self.channels = {}      # device: its gates over the diffusion
        self.gated = {}         # net: devices whose gate it is
        self.tied = set()       # pairs of cuts that are one cut
        self.bridges = []       # shapes that the y pass keeps over a notch, to be kept there in x
        self.parents = {}       # axis: node: the edge that set its place in the last solution

        self._components()
        self._twigs()
        self.steps = self._steps()
        self.step_ends = [{wide[:2], narrow[:2]} for wide, narrow in self.steps.items()]
        self.stepped = set()    # pairs of column cuts of a width step, by id
        self.column_cuts = {}   # (device, terminal, x offset): the cut of that column
        self._join_blocks()
        if self.nets.find(("net", "VGND")) == self.nets.find(("net", "VPWR")):
            raise CompactError(f"cell {self.cell.name}: its twigs join VGND and VPWR")
        self._constraints()
        self._shapes()
        self._step_cuts()
        self._ties()

    # components

    def nm(self, number):
        return number * self.unit

    def _components(self):
        for group in self.cell.groups:
            for component in group.components:
                name = component.name
                self.groups[name] = group
                x, y = (self.nm(value) for value in component.point)
                if group.cell is not None:
                    self._instance(name, group, component, x, y)
                elif group.type == "CONNECTOR":
                    self._connector(name, group.params[0], x, y)
                elif group.type == "POINT":
                    self._free(name, "point", x, y)
                elif group.type in CONTACTS:
                    self._free(name, "contact", x, y)
                else:
                    found = device(group.type)
                    move = turn(component.orientation)
                    if move(0, 1)[0] != 0:
                        raise CompactError(f"cell {self.cell.name}: {name} is turned so that its gates run along x; "
                                           "every device of a row keeps its gates along y")
                    self.kinds[name] = "device"
                    self.anchors[name] = {"X": (name, 0), "Y": (name, 0)}
                    self.values["X"][name] = x
                    self.values["Y"][name] = y

        missing = [name for name in (*RAILS, *BODIES) if self.kinds.get(name) not in ("rail", "body")]
        if missing:
            raise CompactError(f"cell {self.cell.name} lacks the supply connector(s) {', '.join(missing)}; "
                               "every row cell has VPWR, VGND, VPB and VNB")

    def _instance(self, name, group, component, x, y):
        sign = _placed(self.cell, group, component)
        if id(group.cell) not in self.compacted:
            self.compacted[id(group.cell)] = _block(group.cell, self.compacted, self.drawn)
        self.kinds[name] = "instance"
        self.blocks[name] = (self.compacted[id(group.cell)], sign)
        self.anchors[name] = {"X": (name, 0), "Y": (ORIGIN, 0)}
        self.values["X"][name] = x

    def _free(self, name, kind, x, y):
        self.kinds[name] = kind
        self.anchors[name] = {"X": (name, 0), "Y": (name, 0)}
        self.values["X"][name] = x
        self.values["Y"][name] = y

    def _connector(self, name, kind, x, y):
        if kind in DIRECTIONS:
            self._free(name, "port" if self.nested else "pin", x, y)
            return
        for kinds, role in ((RAILS, "rail"), (BODIES, "body")):
            if name in kinds:
                if kinds[name][0] != kind:
                    raise CompactError(f"cell {self.cell.name}: {name} is a {kind} connector; the template makes it "
                                       f"{kinds[name][0]}")
                self.kinds[name] = role
                fixed = t.LI1_OFFSET if role == "body" else None
                self.anchors[name] = {"X": (ORIGIN, fixed), "Y": (ORIGIN, kinds[name][1])}
                return
        raise CompactError(f"cell {self.cell.name}: the template has no rail or well for the {kind} connector {name}; "
                           f"it has {', '.join((*RAILS, *BODIES))}")

    # twigs

    def _vertex(self, entry, twig, twig_index, count):
        if isinstance(entry, Point):
            node = f"twig {twig_index + 1} point {count}"
            self._free(node, "vertex", self.nm(entry.x), self.nm(entry.y))
            self.points[node] = entry
            return (Vertex(self.anchors[node], f"point {entry.x},{entry.y}", (self.nm(entry.x), self.nm(entry.y))),
                    ("point", node))

        name, connector = entry.component, entry.connector
        kind = self.kinds[name]
        if kind == "instance":
            block, sign = self.blocks[name]
            if twig.color not in block.colors.get(connector, ()):
                found = " and ".join(sorted(block.colors.get(connector, ()))) or "no twig"
                raise CompactError(f"cell {self.cell.name}: the {twig.color} twig at {twig.place} ends on "
                                   f"{name}.{connector}, where {found} of cell {block.cell.name} ends; join it "
                                   "there in that colour")
            cx, cy = block.ports[connector]
            inner = block.work
            wx, wy = (inner.nm(value) for value in inner.file_places[connector])
            written = (self.nm(self.file_places[name][0]) + sign * wx, wy)
            return (Vertex({"X": (name, sign * cx), "Y": (ORIGIN, cy)}, f"{name}.{connector}", written),
                    ("port", name, connector))
        if kind == "port":
            self.port_colors.setdefault(name, set()).add(twig.color)
        joins = {"pin": ("li1",), "rail": ("li1", "met1")}.get(kind)
        if joins is not None and twig.color not in joins:
            raise CompactError(f"cell {self.cell.name}: the {twig.color} twig at {twig.place} ends on {name}, which "
                               f"only {' and '.join(joins)} can reach; join it through a contact")
        if kind == "body":
            raise CompactError(f"cell {self.cell.name}: a twig joins {name}, which only labels the "
                               f"{'substrate' if name == 'VNB' else 'n-well'}")
        if kind == "rail":
            return None, ("net", name)
        component = self.component(name)
        x, y = (self.nm(value) for value in self.file_places[name])
        if kind == "device":
            group = self.groups[name]
            dx, dy = SKY130.places(group.type, component.orientation)[connector]
            wx, wy = SKY130.places(self.drawn.get(id(component), group.type), component.orientation)[connector]
            x_node, x_offset = self.anchors[name]["X"]
            y_node, y_offset = self.anchors[name]["Y"]
            return (Vertex({"X": (x_node, x_offset + dx), "Y": (y_node, y_offset + dy)}, f"{name}.{connector}",
                           (x + wx, y + wy), (name, connector)),
                    ("terminal", name, connector))
        return Vertex(self.anchors[name], name, (x, y)), (("net", name) if kind in ("pin", "port") else name)

    def component(self, name):
        return self.cell.components()[name]

    def _twigs(self):
        for index, twig in enumerate(self.cell.twigs):
            key = ("twig", index)
            width = self.nm(twig.params[0]) if twig.params is not None else self._least_width(twig)
            where = f"{twig.color} twig{' ' + twig.name if twig.name else ''} at {twig.place}"
            counter = [0]

            def walk(path, previous):
                for entry in path:
                    if isinstance(entry, Branch):
                        if previous is None:
                            raise CompactError(f"cell {self.cell.name}: the {where} opens with a branch")
                        walk(entry.path, previous)
                        continue
                    counter[0] += 1
                    vertex, net = self._vertex(entry, twig, index, counter[0])
                    self.nets.join(key, net)
                    rail = entry.component if vertex is None else None
                    if twig.color in ("ndiff", "pdiff") and isinstance(entry, Reference):
                        self.diffusion.join(key, entry.component)
                    current = (vertex, rail)
                    if previous is not None:
                        self.segments.append((previous, current, twig, width, where, index))
                    previous = current

            walk(twig.path, None)

    def _least_width(self, twig):
        """A poly twig on gates is as wide as the shortest of them is long, so that it leaves no
        notch beside a gate and covers no contact column; every other twig takes its colour's
        least width."""
        lengths = [10 * device(self.groups[reference.component].type).length for reference in references(twig.path)
                   if reference.connector == "gate" and self.kinds[reference.component] == "device"]
        if twig.color == "poly" and lengths:
            return min(lengths)
        return COLORS[twig.color][1]

    # constraint graph edges

    def edge(self, axis, low, high, weight, text, statement=False):
        """low.node + low.offset + weight <= high.node + high.offset"""
        self.edges[axis].append((low[0], high[0], low[1] + weight - high[1], Reason(text, statement), False))

    def equal(self, axis, first, second, text):
        self.edge(axis, first, second, 0, text)
        self.edge(axis, second, first, 0, text)

    def _constraints(self):
        for axis in AXES:
            self.values[axis].setdefault(LOW[axis], 0)
            self.values[axis].setdefault(HIGH[axis], 0)
            self.equal(axis, (ORIGIN, 0), (LOW[axis], 0), f"{LOW[axis]} is the origin")
        self.equal("Y", (ORIGIN, t.HEIGHT), ("TOP", 0), f"TOP is the template's height, {t.HEIGHT} nm")
        self.edge("X", ("LEFT", 0), ("RIGHT", 0), 0, "LEFT <= RIGHT")

        for relation in relations(self.cell):
            axis = relation.axis
            low = self._term(relation.low, axis, relation)
            high = self._term(relation.high, axis, relation)
            if low is None or high is None:
                continue
            step = self.unit if relation.operator == "<" else 0
            weight = self.nm(relation.low_offset) - self.nm(relation.high_offset) + step
            text = relation.describe()
            self.edge(axis, low, high, weight, text, statement=True)
            if relation.operator == "=":
                self.edge(axis, high, low, -weight, text, statement=True)

    def _term(self, node, axis, relation):
        if node == ORIGIN or node in (*LOW.values(), *HIGH.values()):
            return (node, 0)
        anchor = self.anchors[node][axis]
        if anchor[1] is None:
            if relation.place is None:
                return None
            raise CompactError(f"cell {self.cell.name}: {relation.describe()} places {node}.X, but {node} stands for "
                               "its whole rail, whose X is the rail's centre")
        return anchor

    # shapes

    def _shapes(self):
        for name, kind in self.kinds.items():
            if kind == "device":
                self._device(name)
            elif kind == "contact":
                self._contact(name)
            elif kind == "pin":
                box = (-PIN_HALF_WIDTH, -PIN_HALF_HEIGHT, PIN_HALF_WIDTH, PIN_HALF_HEIGHT)
                self._rigid("locali", box, name, self.anchors[name], self.nets.find(("net", name)), f"pin {name}")
        for segment in self.segments:
            self._segment(*segment)
        if self.bent:
            raise CompactError(f"cell {self.cell.name}: {len(self.bent)} twig segment(s) run in both x and y in the "
                               "places of the file; add a point at each bend: " + "; ".join(self.bent))
        for name, (block, sign) in self.blocks.items():
            self._place_block(name, block, sign)

        for y, name in ((0, "VGND"), (t.HEIGHT, "VPWR")):
            net = self.nets.find(("net", name))
            # the mcons of a rail stand in every site; each is taken as a band across the cell
            for layer, half in (("locali", t.LI_RAIL_HALF), ("metal1", t.RAIL_WIDTH // 2), ("mcon", rule("mcon.1") // 2)):
                self.shapes.append(Shape(layer, {"X": (ORIGIN, 0), "Y": (ORIGIN, y - half)},
                                         {"X": (ORIGIN, 0), "Y": (ORIGIN, y + half)}, name, net,
                                         what=f"{name} {layer} rail", rail=True))

    def _join_blocks(self):
        """An instance's nets join the outer ones through its signal connectors and rails."""
        for name, (block, sign) in self.blocks.items():
            inner = block.work
            for connector, kind in inner.kinds.items():
                if kind == "port":
                    self.nets.join(("inner", name, inner.nets.find(("net", connector))), ("port", name, connector))
                elif kind == "rail":
                    self.nets.join(("inner", name, inner.nets.find(("net", connector))), ("net", connector))

    def _place_block(self, name, block, sign):
        """The block's shapes hang off the instance's x, and its diffusion stays its own."""
        for shape, low, high in block.shapes:
            if sign < 0:
                low, high = {"X": -high["X"], "Y": low["Y"]}, {"X": -low["X"], "Y": high["Y"]}
            net = None if shape.net is None else self.nets.find(("inner", name, shape.net))
            group = None if shape.group is None else ("inner", name, shape.group)
            self.shapes.append(Shape(shape.layer, {"X": (name, low["X"]), "Y": (ORIGIN, low["Y"])},
                                     {"X": (name, high["X"]), "Y": (ORIGIN, high["Y"])}, name, net, group,
                                     what=f"{name} {shape.what}"))

    def _rigid(self, layer, box, owner, anchor, net, what, group=None):
        low = {axis: (anchor[axis][0], anchor[axis][1] + box[SIDE[axis][0]]) for axis in AXES}
        high = {axis: (anchor[axis][0], anchor[axis][1] + box[SIDE[axis][1]]) for axis in AXES}
        shape = Shape(layer, low, high, owner, net, group, what)
        self.shapes.append(shape)
        return shape

    def _device(self, name):
        group = self.groups[name]
        orientation = self.component(name).orientation
        for layer, box, terminal in SKY130.parts(group.type, orientation):
            if terminal == "diffusion":
                self.own[name] = self._rigid(layer, box, name, self.anchors[name], None, f"{name} diffusion",
                                             group=self.diffusion.find(name))
                continue
            net = self.nets.find(("terminal", name, terminal))
            centre = (box[0] + box[2]) // 2
            narrow = self.steps.get((name, terminal, centre)) if layer in CUTS else None
            if narrow is not None and device(self.groups[narrow[0]].type).finger == device(group.type).finger:
                narrow = None
            if narrow is None:
                shape = self._rigid(layer, box, name, self.anchors[name], net, f"{name} {terminal} {layer}")
            else:
                shape = self._narrowed(layer, box, name, net, terminal, narrow)
            if layer in CUTS:
                self.column_cuts[(name, terminal, centre)] = shape
        gate = self.nets.find(("terminal", name, "gate"))
        self.gated.setdefault(gate, []).append(name)
        move = turn(orientation)
        self.channels[name] = [self._rigid("gate", turned_box(move, box), name, self.anchors[name], gate, f"{name} gate")
                               for box in device(group.type).channels()]

    def _steps(self):
        """Columns that a diffusion twig shares between two devices: (wider device, terminal,
        column's x offset) to (narrower device, terminal, its column's x offset). Two columns of one
        width stand on each other unless a step elsewhere moves one of them."""
        found = {}
        for twig in self.cell.twigs:
            if twig.color not in ("ndiff", "pdiff"):
                continue
            ends = [entry for entry in twig.path if isinstance(entry, Reference)]
            for first, second in zip(ends, ends[1:]):
                if first.component == second.component or any(
                        self.kinds.get(end.component) != "device" or end.connector not in ("source", "drain")
                        for end in (first, second)):
                    continue
                # only a column that the file draws level, the two devices side by side
                levels = {self.nm(self.file_places[end.component][1]) + SKY130.places(
                    self.drawn.get(id(self.component(end.component)), self.groups[end.component].type),
                    self.component(end.component).orientation)[end.connector][1] for end in (first, second)}
                if len(levels) > 1:
                    continue
                widths = [device(self.groups[end.component].type).finger for end in (first, second)]
                wide, narrow = (first, second) if widths[0] >= widths[1] else (second, first)
                columns = []
                for end in (wide, narrow):
                    dx, _ = SKY130.places(self.groups[end.component].type,
                                          self.component(end.component).orientation)[end.connector]
                    columns.append((end.component, end.connector, dx))
                found[columns[0]] = columns[1]
        return found

    def _narrowed(self, layer, box, name, net, terminal, narrow):
        """The cut of a wide device's column that it shares with a narrower one: as tall as the
        narrow device's cut, at the narrow device's y, so that the diffusion steps inside the column."""
        other, _, _ = narrow
        half = device(self.groups[other].type).finger * 5 - rule("licon.5c")
        node, offset = self.anchors[other]["Y"]
        shape = Shape(layer, {"X": (name, box[0]), "Y": (node, offset - half)},
                      {"X": (name, box[2]), "Y": (node, offset + half)}, name, net, None,
                      f"{name} {terminal} {layer} at the width step to {other}")
        self.shapes.append(shape)
        return shape

    def _step_cuts(self):
        """The two cuts of a width step make one contact area: they may overlap or touch, or keep
        licon.2 apart, but are never tied to one place."""
        for wide, narrow in self.steps.items():
            pair = (self.column_cuts[wide], self.column_cuts[narrow])
            self.stepped.add((id(pair[0]), id(pair[1])))
            self.stepped.add((id(pair[1]), id(pair[0])))

    def _contact(self, name):
        net = self.nets.find(name)
        for layer, box in SKY130.shapes(self.groups[name].type):
            group = self.diffusion.find(name) if layer in DIFFUSIONS else None
            self._rigid(layer, box, name, self.anchors[name], net, f"{name} {layer}", group=group)

    def _segment(self, start, end, twig, width, where, index):
        (first, first_rail), (second, second_rail) = start, end
        if first is None and second is None:
            raise CompactError(f"cell {self.cell.name}: the {where} runs from one rail to another")

        # a twig that ends on a rail drops straight onto it
        if first is None:
            y = RAILS[first_rail][1]
            first = Vertex({"X": second.anchor["X"], "Y": (ORIGIN, y)}, first_rail, (second.written[0], y))
        if second is None:
            y = RAILS[second_rail][1]
            second = Vertex({"X": first.anchor["X"], "Y": (ORIGIN, y)}, second_rail, (first.written[0], y))

        # straight or not, and the order along it, as the file draws it
        suggested = [dict(zip(AXES, vertex.written)) for vertex in (first, second)]
        same = {axis: suggested[0][axis] == suggested[1][axis] for axis in AXES}
        if not (same["X"] or same["Y"]):
            self.bent.append(f"the {where} from {first.what} to {second.what}")
            return
        text = f"the {where} keeps {first.what} and {second.what}"

        # the two columns of a width step stand apart in x by what the step needs
        if same["X"] and {first.terminal, second.terminal} in self.step_ends:
            same["X"] = False
            for vertex, place in zip((first, second), suggested):
                place["X"] = self.file_places[vertex.terminal[0]][0]
        ordered = {}
        for axis in AXES:
            if same[axis]:
                self.equal(axis, first.anchor[axis], second.anchor[axis], f"{text} in line")
                ordered[axis] = (first, second)
            else:
                ordered[axis] = (first, second) if suggested[0][axis] < suggested[1][axis] else (second, first)
                self.edge(axis, ordered[axis][0].anchor[axis], ordered[axis][1].anchor[axis], 0, f"{text} in order")

        # the segment's box, in the order that the edges above keep; a path ends half its width
        # past each vertex
        half = width // 2
        low, high = {}, {}
        for axis in AXES:
            lower, upper = ordered[axis]
            low[axis] = (lower.anchor[axis][0], lower.anchor[axis][1] - half)
            high[axis] = (upper.anchor[axis][0], upper.anchor[axis][1] + half)
        layer = COLORS[twig.color][0]
        key = ("twig", index)
        net = self.nets.find(key)
        group = self.diffusion.find(key) if layer in DIFFUSIONS else None
        shape = Shape(layer, low, high, f"twig {index + 1}", net, group, what=f"{twig.color} twig at {twig.place}")

        self.shapes.append(shape)

    def _ties(self):
        """Cuts of one net that the suggested places put on top of each other become one cut."""
        cuts = [shape for shape in self.shapes if shape.layer in CUTS]
        for index, first in enumerate(cuts):
            for second in cuts[index + 1:]:
                if first.owner == second.owner or first.layer != second.layer or first.net != second.net:
                    continue
                if (id(first), id(second)) in self.stepped:
                    continue
                if all(self.span(first, axis) == self.span(second, axis) for axis in AXES):
                    self.tied.add((id(first), id(second)))
                    self.tied.add((id(second), id(first)))
                    for axis in AXES:
                        self.equal(axis, first.low[axis], second.low[axis],
                                   f"{first.what} and {second.what} are one cut")

    # passes

    def at(self, anchor, axis):
        node, offset = anchor
        return self.values[axis][node] + offset

    def span(self, shape, axis):
        return self.at(shape.low[axis], axis), self.at(shape.high[axis], axis)

    def joined(self, first, second):
        """True for two shapes of one layer that may merge: conductors of one net, diffusion of
        one group, or the two cuts of a width step."""
        if first.layer != second.layer:
            return False
        if (id(first), id(second)) in self.stepped:
            return True
        if first.layer in CONDUCTORS:
            return first.net == second.net
        return first.layer in DIFFUSIONS and first.group == second.group

    def exempt(self, first, second):
        """True when no spacing applies between the two shapes."""
        layers = {first.layer, second.layer}
        if (id(first), id(second)) in self.tied:
            return True
        if layers == {"poly"} | (layers & set(DIFFUSIONS)) and len(layers) == 2:
            poly, diffusion = (first, second) if first.layer == "poly" else (second, first)
            return any(self.over_gate(poly, diffusion, name) for name in self.gated.get(poly.net, ()))
        return False

    def over_gate(self, poly, diffusion, name):
        """True when the poly lies within a gate column of the device, and the diffusion is the
        device's own or shares its diffusion without reaching past it in y or across a gate, so
        that the poly only crosses the device's own channel."""
        own = self.own[name]
        channels = [self.span(channel, "X") for channel in self.channels[name]]
        if diffusion is not own:
            if diffusion.group != own.group:
                return False
            low, high = self.span(diffusion, "Y")
            own_low, own_high = self.span(own, "Y")
            if low < own_low or own_high < high:
                return False

            # diffusion that runs through a gate would join the device's source and drain
            left, right = self.span(diffusion, "X")
            if any(left < channel_left and channel_right < right for channel_left, channel_right in channels):
                return False
        left, right = self.span(poly, "X")
        return any(channel_left <= left and right <= channel_right for channel_left, channel_right in channels)

    def pass_(self, axis):
        other = OTHER[axis]
        edges = list(self.edges[axis])

        def add(low, high, weight, text):
            edges.append((low[0], high[0], low[1] + weight - high[1], Reason(text), False))

        # bands and cell edges
        for shape in self.shapes:
            if shape.layer == "gate" or shape.rail:
                continue
            if axis == "X":
                margin = EDGE_MARGINS[shape.layer]
                add(("LEFT", 0), shape.low["X"], margin, f"{shape.what} keeps {margin} nm from LEFT")
                add(shape.high["X"], ("RIGHT", 0), margin, f"{shape.what} keeps {margin} nm from RIGHT")
            else:
                bottom, top = REGIONS[shape.layer]
                if bottom is not None:
                    add((ORIGIN, bottom), shape.low["Y"], 0, f"{shape.what} stays above y = {bottom} nm")
                add(shape.high["Y"], (ORIGIN, top), 0, f"{shape.what} stays below y = {top} nm")

        # signal pins between the first and the last free met1 track
        tracks = t.met1_tracks()
        for name, kind in self.kinds.items():
            if kind == "pin" and axis == "Y":
                add((ORIGIN, tracks[0]), self.anchors[name]["Y"], 0, f"pin {name} stays on the met1 tracks")
                add(self.anchors[name]["Y"], (ORIGIN, tracks[-1]), 0, f"pin {name} stays on the met1 tracks")

        # bridges of the y pass
        if axis == "X":
            for shape, anchors, text in self.bridges:
                self.cover(shape, anchors, axis, text, add)

        # spacings between shapes that face each other
        shapes = [shape for shape in self.shapes if not (shape.rail and axis == "X")]
        pairs = []
        for index, first in enumerate(shapes):
            for second in shapes[index + 1:]:
                name = SPACINGS.get((first.layer, second.layer))
                if name is None or first.owner == second.owner:
                    continue
                space = rule(name)
                if self.joined(first, second):
                    pairs.append((first, second, space, name))
                    self.merging(first, second, axis, space, name, add)
                    continue
                if self.exempt(first, second) or self.gap(first, second, other) >= space:
                    continue
                low, high = self.order(first, second, axis)
                if low is None:
                    continue
                add(low.high[axis], high.low[axis], space, f"{name} ({space} nm) from {low.what} to {high.what}")

        # Shapes of one net that overlap now get no edge, since most stay together through their
        # twigs; a pair that the solution moves into a notch gets one, and the pass runs again.
        before = self.values[axis]
        for _ in range(NOTCH_ROUNDS):
            found = self.solve(axis, edges)
            self.values[axis] = found
            drifted = [pair for pair in pairs if self.notched(*pair[:3], axis)]
            self.values[axis] = before
            if not drifted:
                self.values[axis] = found
                return
            for first, second, space, name in drifted:
                self.merging(first, second, axis, space, name, add, settle=True)
        raise CompactError(f"cell {self.cell.name} can't be compacted in {axis}: shapes of one net still meet closer "
                           f"than their rule after {NOTCH_ROUNDS} rounds")

    def solve(self, axis, edges):
        nodes = sorted({edge[0] for edge in edges} | {edge[1] for edge in edges} | set(self.values[axis]), key=str)
        found, parent, cycle = search(nodes, edges)
        if cycle:
            total = sum(edge[2] for edge in cycle)
            raise CompactError(f"cell {self.cell.name} can't be compacted in {axis}: these constraints and rules "
                               f"form a cycle of +{total} nm: " + "; ".join(edge[3].describe() for edge in cycle))
        self.parents[axis] = parent
        origin = found[ORIGIN]
        return {node: value - origin for node, value in found.items()}

    def notched(self, first, second, space, axis):
        """True when the current places leave two shapes of one net closer than their rule without
        overlapping along an edge."""
        along, across = self.gap(first, second, axis), self.gap(first, second, OTHER[axis])
        if across >= space or along >= space or (along < 0 and across < 0) or self.bridge(first, second):
            return False
        if across < 0:
            return along > 0
        return axis == "X" and (along >= 0 or across > 0)

    def merging(self, first, second, axis, space, name, add, settle=False):
        """Two shapes that may merge must overlap along an edge or keep their rule apart, because
        the rule forbids a notch or a corner between them as it forbids a gap between two nets.
        A pair side by side that the current places put under half the rule apart is made to
        touch, one further apart keeps the rule, and one whose gap a third shape of theirs fills
        is left alone. A pair that meets corner to corner or stands diagonally keeps the rule in
        x, and so does a pair stacked in y with a gap that the y pass left. A pair that overlaps
        now is left alone unless settle is set, when a solution has moved it into a notch, and it
        is then made to touch."""
        other = OTHER[axis]
        along, across = self.gap(first, second, axis), self.gap(first, second, other)
        if across >= space:
            return
        low, high = sorted((first, second), key=lambda shape: self.rank(shape, axis))
        touch = f"{name} ({space} nm) notch: {low.what} and {high.what} touch"
        apart = f"{name} ({space} nm) from {low.what} to {high.what} of one net"
        if along < 0 and across < 0:
            if settle:
                add(high.low[axis], low.high[axis], 0, touch)
            return
        # a pair that a third shape of theirs joins needs no spacing, and a bridge over a notch
        # must stay there for as long as the pair relies on it
        found = None if settle else self.bridge(first, second)
        if along >= space:
            if found is None and (across < 0 or axis == "X"):
                add(low.high[axis], high.low[axis], space, apart)
            return
        if found is not None:
            shape, anchors = found
            text = f"{shape.what} fills the gap between {low.what} and {high.what}"
            self.cover(shape, anchors, axis, text, add)
            if axis == "Y":
                self.bridges.append((shape, anchors, text))
            return

        # side by side in this axis
        if across < 0:
            if 2 * along < space:
                add(high.low[axis], low.high[axis], 0, touch)
            else:
                add(low.high[axis], high.low[axis], space, apart)
            return

        # stacked in the other axis, or diagonal; only the x pass, the last, settles them
        if axis == "Y":
            return
        if along < 0 and across == 0:
            least = min(-along, COLORS_BY_LAYER.get(first.layer, 0))
            add(high.low[axis], low.high[axis], least, f"{name} ({space} nm): {low.what} and {high.what} share an edge")
            return
        add(low.high[axis], high.low[axis], space, apart)

    def cover(self, shape, anchors, axis, text, add):
        low_edge, high_edge = anchors[axis]
        add(shape.low[axis], low_edge, 0, text)
        add(high_edge, shape.high[axis], 0, text)

    def gap(self, first, second, axis):
        """The gap between the two shapes in the axis, negative where they overlap; a rail spans
        every x."""
        if axis == "X" and (first.rail or second.rail):
            return -t.HEIGHT
        first_low, first_high = self.span(first, axis)
        second_low, second_high = self.span(second, axis)
        return max(second_low - first_high, first_low - second_high)

    def rank(self, shape, axis):
        low, high = self.span(shape, axis)
        return (low + high, shape.what)

    def bridge(self, first, second):
        """A third shape of theirs that covers the box between the two shapes, in each axis their
        overlap or the gap between them, with the anchors of that box's edges; None if there is
        none."""
        box, anchors = {}, {}
        for axis in AXES:
            if axis == "X" and (first.rail or second.rail):
                shape = second if first.rail else first
                box[axis], anchors[axis] = self.span(shape, axis), (shape.low[axis], shape.high[axis])
                continue
            lows = sorted((first, second), key=lambda shape: self.at(shape.low[axis], axis))
            highs = sorted((first, second), key=lambda shape: self.at(shape.high[axis], axis))
            inner = (self.at(lows[1].low[axis], axis), self.at(highs[0].high[axis], axis))
            if inner[0] < inner[1]:
                box[axis], anchors[axis] = inner, (lows[1].low[axis], highs[0].high[axis])
            else:
                box[axis], anchors[axis] = (inner[1], inner[0]), (highs[0].high[axis], lows[1].low[axis])
        for shape in self.shapes:
            if shape.rail or shape is first or shape is second or not self.joined(shape, first):
                continue
            if all(self.span(shape, axis)[0] <= box[axis][0] and box[axis][1] <= self.span(shape, axis)[1]
                   for axis in AXES):
                return shape, anchors
        return None

    def order(self, first, second, axis):
        """The pair in the order that the current places give; None in y for a pair that overlaps
        in both axes, which the x pass separates."""
        if first.rail or second.rail:
            rail, shape = (first, second) if first.rail else (second, first)
            below = self.at(rail.low["Y"], "Y") > 0
            return (shape, rail) if below else (rail, shape)
        first_low, first_high = self.span(first, axis)
        second_low, second_high = self.span(second, axis)
        if first_high <= second_low:
            return first, second
        if second_high <= first_low:
            return second, first
        if axis == "Y":
            return None, None
        if (first_low + first_high, first.what) <= (second_low + second_high, second.what):
            return first, second
        return second, first

    def run(self):
        self.pass_("Y")
        self.pass_("X")

        # An inset that moves out can bring the other side's into the window, and a statement that
        # ties RIGHT to a shape moves the shape with it once the width is rounded up to whole
        # sites, so both are settled together.
        tied = any(edge[0] == "RIGHT" for edge in self.edges["X"])
        for _ in range(SETTLE_ROUNDS):
            width = self.width()
            moved = self.hvntm_insets(width)
            if tied and self.values["X"]["RIGHT"] != width:
                self.edge("X", (ORIGIN, 0), ("RIGHT", 0), width, f"RIGHT stands on a site edge, {width} nm")
                moved = True
            if not moved:
                break
            self.pass_("X")
        else:
            raise CompactError(f"cell {self.cell.name}: its n-diffusion insets and its width in whole sites have not "
                               f"settled after {SETTLE_ROUNDS} rounds of the x pass")
        if width == 0:
            raise CompactError(f"cell {self.cell.name} has nothing to place")
        if width > t.MAX_WIDTH:
            raise CompactError(f"cell {self.cell.name} would be {width} nm wide, more than the {t.MAX_WIDTH} nm "
                               f"({t.MAX_WIDTH // t.SITE} sites) that a cell may have, so that taps at its ends reach "
                               f"all of its diffusion within LU.2; its width is set by " + self.widest())
        return width

    def width(self):
        return -(-self.values["X"]["RIGHT"] // t.SITE) * t.SITE

    def widest(self):
        """The stick file's constraints on the longest path to RIGHT, or every step of it when it
        holds none."""
        steps, node, seen = [], "RIGHT", set()
        parent = self.parents.get("X", {})
        while node in parent and node not in seen:
            seen.add(node)
            steps.append(parent[node][3])
            node = parent[node][0]
        steps.reverse()
        named = [reason for reason in steps if reason.statement] or steps
        return "; ".join(reason.describe() for reason in named)

    def insets(self, width):
        """(left, right) insets of the MV n-diffusion from the cell edges, None without any."""
        spans = [self.span(shape, "X") for shape in self.shapes if shape.layer == "mvndiff"]
        if not spans:
            return None
        return min(low for low, _ in spans), width - max(high for _, high in spans)

    def hvntm_insets(self, width):
        """Moves each n-diffusion inset that lies between NDIFF_INSET_NEAR and NDIFF_INSET_FAR out
        to the far one; True if it added edges."""
        insets = self.insets(width)
        if insets is None:
            return False
        left, right = insets
        moved = False
        for shape in self.shapes:
            if shape.layer != "mvndiff":
                continue
            if NDIFF_INSET_NEAR < left < NDIFF_INSET_FAR:
                self.edge("X", ("LEFT", 0), shape.low["X"], NDIFF_INSET_FAR,
                          f"{shape.what} keeps {NDIFF_INSET_FAR} nm from LEFT, since an inset of {left} nm could "
                          f"leave an HVNTM gap under hvntm.2 beside a neighbour")
                moved = True
            if NDIFF_INSET_NEAR < right < NDIFF_INSET_FAR:
                self.edge("X", shape.high["X"], ("RIGHT", 0), NDIFF_INSET_FAR,
                          f"{shape.what} keeps {NDIFF_INSET_FAR} nm from RIGHT, since an inset of {right} nm could "
                          f"leave an HVNTM gap under hvntm.2 beside a neighbour")
                moved = True
        return moved

    # results

    def marks(self, width):
        """Places of the devices, contacts, points, instances and a nested cell's signal connectors, with
        the parts of each instance as INSTANCE.NAME."""
        found = {}
        for name, kind in self.kinds.items():
            if kind in ("device", "contact", "point", "instance", "port"):
                found[name] = self.place(name, width)
            if kind == "instance":
                block, sign = self.blocks[name]
                x = self.at(self.anchors[name]["X"], "X")
                for part, (px, py) in block.marks.items():
                    found[f"{name}.{part}"] = (x + sign * px, py)
        return found

    def place(self, name, width):
        anchor = self.anchors[name]
        x = width // 2 if anchor["X"][1] is None and anchor["X"][0] == ORIGIN else self.at(anchor["X"], "X")
        return x, self.at(anchor["Y"], "Y")

    def units(self, value):
        number = Fraction(value, self.unit)
        if number.denominator != 1:
            raise CompactError(f"cell {self.cell.name}: {value} nm is no whole number of its units")
        return int(number)


def _block(cell, compacted, drawn):
    """Compact a nested cell on its own and keep its shapes and connector places."""
    work = _Compactor(cell, nested=True, compacted=compacted, drawn=drawn)
    width = work.run()
    shapes = []
    for shape in work.shapes:
        if shape.rail:
            continue
        low = {axis: work.at(shape.low[axis], axis) for axis in AXES}
        high = {axis: work.at(shape.high[axis], axis) for axis in AXES}
        shapes.append((shape, low, high))
    ports = {name: work.place(name, width) for name, kind in work.kinds.items() if kind == "port"}
    unjoined = [name for name in ports if name not in work.port_colors]
    if unjoined:
        raise CompactError(f"cell {cell.name}: no twig ends on its connector(s) {', '.join(unjoined)}")
    marks = work.marks(width)
    _write_back(work, cell, width)
    return Block(cell, work, shapes, ports, {name: frozenset(colors) for name, colors in work.port_colors.items()},
                 marks)


def _write_back(work, cell, width):
    """The compacted places become the suggested ones."""
    for name, component in cell.components().items():
        component.point = tuple(work.units(value) for value in work.place(name, width))
    for node, point in work.points.items():
        point.x, point.y = work.units(work.values["X"][node]), work.units(work.values["Y"][node])


def compact(cell, types=None):
    """Compact a checked stick cell; the cell itself is left as it was. types, a width map, maps
    (cell name, component name) to the device type that the component takes instead of its
    drawn one, of the same channel and finger count; the cell name is that of the nested cell
    where the component is nested."""
    cell = clone(cell)
    nested = instanced(cell)
    drawn = _retype([cell, *nested], types or {})

    # nested cells deepest first, so that a long chain of instances needs no recursion; every
    # instance's placement is judged before any of them is compacted
    for outer in [cell, *reversed(nested)]:
        for group in outer.groups:
            for component in group.components if group.cell is not None else ():
                _placed(outer, group, component)
    compacted = {}
    for inner in nested:
        compacted[id(inner)] = _block(inner, compacted, drawn)
    work = _Compactor(cell, compacted=compacted, drawn=drawn)
    width = work.run()

    drawing = parts.new_cell(cell.name, width // t.SITE)
    for shape in work.shapes:
        if shape.layer == "gate" or shape.rail:
            continue
        x1, x2 = work.span(shape, "X")
        y1, y2 = work.span(shape, "Y")
        drawing.box(shape.layer, x1, y1, x2, y2)

    places = {name: work.place(name, width) for name in work.kinds if work.kinds[name] != "vertex"}
    for name, kind in work.kinds.items():
        if kind == "pin":
            x, y = places[name]
            box = (x - PIN_HALF_WIDTH, y - PIN_HALF_HEIGHT, x + PIN_HALF_WIDTH, y + PIN_HALF_HEIGHT)
            direction = DIRECTIONS[work.groups[name].params[0]]
            drawing.port(name, "locali", box, direction=direction, sticky=True)
    marks = work.marks(width)
    for name, place in marks.items():
        drawing.mark(name, *place)

    _write_back(work, cell, width)
    return Compacted(cell, drawing, places, width, marks)


def _placed(cell, group, component):
    """The sign of x of an instance, which must stand on the template's rows."""
    orientation, y = component.orientation, component.point[1] * Fraction(10 * cell.scale[0], cell.scale[1])
    sign = instance_sign(orientation)
    if sign is None:
        raise CompactError(f"cell {cell.name}: instance {component.name} of {group.type} has the orientation "
                           f"{orientation.mirror} {orientation.x} {orientation.y}; an instance stands on the rows "
                           "of the template, so it is placed only as N 1 0 or mirrored as M 0 1")
    if y != 0:
        raise CompactError(f"cell {cell.name}: instance {component.name} of {group.type} stands at y = {y} nm; an "
                           "instance shares the rows and rails of the template, so its Y is 0")
    return sign


def _retype(cells, types):
    """Give each component of the width map its new type, in a group of its own beside its drawn
    one; the drawn types by component's id."""
    drawn, found = {}, set()
    for cell in cells:
        for group in list(cell.groups):
            for component in list(group.components):
                key = (cell.name, component.name)
                if key not in types:
                    continue
                found.add(key)
                new = types[key]
                try:
                    old, replaced = device(group.type), device(new)
                except TechnologyError as error:
                    raise CompactError(f"width map of {key[0]}.{key[1]}: {error}") from None
                if (replaced.prefix, replaced.fingers) != (old.prefix, old.fingers):
                    raise CompactError(f"width map of {key[0]}.{key[1]}: {new} is not a device of the drawn "
                                       f"{group.type}'s channel and {old.fingers} finger(s)")
                drawn[id(component)] = group.type
                group.components.remove(component)
                cell.groups.insert(cell.groups.index(group) + 1, ComponentGroup(new, None, [component], group.place))
                if not group.components:
                    cell.groups.remove(group)
    missing = sorted(set(types) - found)
    if missing:
        raise CompactError("width map names no component of the cell at " +
                           ", ".join(f"{cell}.{component}" for cell, component in missing))
    return drawn


def instanced(cell):
    """Every cell that the cell's instances reach, each after the cells that its own instances use."""
    order, done = [], {id(cell)}
    stack = [(cell, iter(cell.groups))]
    while stack:
        group = next(stack[-1][1], None)
        if group is None:
            order.append(stack.pop()[0])
        elif group.cell is not None and id(group.cell) not in done:
            done.add(id(group.cell))
            stack.append((group.cell, iter(group.cell.groups)))
    return order[:-1]


def compact_file(path, name=None):
    """Read a stick file and compact its cell of that name (its only top-level cell by default)."""
    cells = read_file(path, SKY130)
    reach(cells, SKY130)
    if name is None:
        if len(cells) != 1:
            raise CompactError(f"{path} holds {len(cells)} top-level cells; name the one to compact")
        return compact(cells[0])
    found = [cell for cell in cells if cell.name == name]
    if not found:
        raise CompactError(f"{path} holds no top-level cell {name}")
    return compact(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nesttwig.layout.compact",
                                     description="Compact stick files and print each cell's width.")
    parser.add_argument("files", nargs="+", type=Path)
    args = parser.parse_args(argv)
    status = 0
    for path in args.files:
        try:
            result = compact_file(path)
        except (CompactError, SticksError, OSError) as error:
            print(f"{path}: error: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{path}: {result.cell.name} {result.width / 1000:.2f} um ({result.width // t.SITE} sites)")
    return status


if __name__ == "__main__":
    sys.exit(main())
