"""Constraints of a cell as a difference graph, solved by longest paths.

Each constraint statement expands into relations between neighbouring terms; a parenthesised
group stands for every term inside it. A relation `u + du < v + dv` becomes the edge u -> v of
weight du - dv + 1, which asks v >= u + weight, so `<` means at least one unit of the cell's own
numbers. `=` gives an edge each way. LEFT, RIGHT, BOTTOM and TOP are nodes with every component
between them (not strictly, so that a component may sit on an edge), and a bare number is a
distance from an origin node. A cycle of positive weight can't be met and is reported with
every relation on it.
"""

import collections
from dataclasses import dataclass
from numbers import Real

from nesttwig.tech import TechnologyError

from .model import EDGES, Chain, Coordinate, Edge, Field, walk
from .parse import leaves, references
from .scan import SticksError

ORIGIN = "(origin)"      # no Sticks name can look like this
LOW = {"X": "LEFT", "Y": "BOTTOM"}
HIGH = {"X": "RIGHT", "Y": "TOP"}


class CircularConstraint(SticksError):
    def __init__(self, cell, cycle):
        self.cell, self.cycle = cell, cycle
        first = next((relation.place for relation in cycle if relation.place), None)
        steps = "; ".join(relation.describe() for relation in cycle)
        total = sum(relation.weight for relation in cycle)
        super().__init__(f"circular constraint in cell {cell.path()}, the cycle adds up to +{total}: {steps}",
                         first.line if first else None, first.column if first else None, cell.source)


@dataclass
class Relation:
    """One pair of neighbouring terms: low + low_offset op high + high_offset."""

    low: str                # node: component name, edge keyword or the origin
    low_offset: int
    operator: str           # <, = or, for the edges' own relations, <=
    high: str
    high_offset: int
    axis: str
    text: str               # the pair as written, for reports
    place: object           # the statement's place; None for the edges' own relations

    @property
    def weight(self):
        return self.low_offset - self.high_offset + (1 if self.operator == "<" else 0)

    def describe(self):
        where = f" (statement at {self.place})" if self.place else " (implied by the cell's edges)"
        return self.text + where

    def holds(self, low_value, high_value):
        low_value, high_value = low_value + self.low_offset, high_value + self.high_offset
        if self.operator == "<":
            return low_value < high_value
        return low_value <= high_value if self.operator == "<=" else low_value == high_value


@dataclass
class Violation:
    relation: Relation
    low_value: object
    high_value: object

    def __str__(self):
        return f"{self.relation.describe()}: {self.low_value} against {self.high_value}"


def _node(term, axis):
    if isinstance(term, Field):
        return term.component, term.displacement or 0, f"{term.component}.{term.axis or axis}" + _shift(term.displacement)
    if isinstance(term, Edge):
        return term.keyword, 0, term.keyword
    return ORIGIN, term.value, str(term.value)


def _shift(displacement):
    if displacement is None:
        return ""
    return f"+{displacement}" if displacement >= 0 else str(displacement)


def relations(cell):
    """Every relation of the cell's constraints and of its edges, for both axes."""
    found = []
    for constraint in cell.constraints:
        if constraint.axis is not None:
            found += _chain(constraint.chain, constraint.axis, constraint.place)
    for name in cell.components():
        for axis in ("X", "Y"):
            field = f"{name}.{axis}"
            found.append(Relation(LOW[axis], 0, "<=", name, 0, axis, f"{LOW[axis]} <= {field}", None))
            found.append(Relation(name, 0, "<=", HIGH[axis], 0, axis, f"{field} <= {HIGH[axis]}", None))
    return found


def _chain(chain, axis, place):
    found = []
    for term in chain.terms:
        if isinstance(term, Chain):
            found += _chain(term, axis, place)
    for left, operator, right in zip(chain.terms, chain.operators, chain.terms[1:]):
        for low in _members(left):
            for high in _members(right):
                if operator == ">":
                    low, high, operator_here = high, low, "<"
                else:
                    operator_here = operator
                low_node, low_offset, low_text = _node(low, axis)
                high_node, high_offset, high_text = _node(high, axis)
                found.append(Relation(low_node, low_offset, operator_here, high_node, high_offset, axis,
                                      f"{low_text} {operator_here} {high_text}", place))
    return found


def _members(term):
    return list(leaves(term)) if isinstance(term, Chain) else [term]


def _edges(relations, axis):
    edges = []
    for relation in relations:
        if relation.axis != axis:
            continue
        edges.append((relation.low, relation.high, relation.weight, relation, False))
        if relation.operator == "=":
            edges.append((relation.high, relation.low, -relation.weight, relation, True))
    return edges


def solve(cell):
    """Least places for every node on both axes, with the origin at 0 (or the low edge at 0 when no
    statement names a number). Raises CircularConstraint on a cycle of positive weight."""
    found = relations(cell)
    places = {}
    for axis in ("X", "Y"):
        edges = _edges(found, axis)
        nodes = sorted({node for edge in edges for node in edge[:2]} | {LOW[axis], HIGH[axis]})
        value, _, cycle = search(nodes, edges)
        if cycle:
            raise CircularConstraint(cell, _relations(cycle))
        anchor = ORIGIN if ORIGIN in value else LOW[axis]
        places[axis] = {node: place - value[anchor] for node, place in value.items()}
    return places


def longest_paths(nodes, edges):
    """Longest paths from a source joined to every node by a zero edge, or None when a positive
    cycle makes them unbounded."""
    value, _, cycle = search(nodes, edges)
    return None if cycle else value


def positive_cycle(nodes, edges):
    """The relations of one positive cycle, in order; the edges' equalities are walked the way the
    cycle goes."""
    cycle = search(nodes, edges)[2]
    if cycle is None:
        raise ValueError("the constraints hold no positive cycle")
    return _relations(cycle)


def _relations(cycle):
    return [_turned(relation) if backward else relation for _, _, _, relation, backward in cycle]


def search(nodes, edges):
    """Longest paths, relaxed from a queue that starts in depth-first finishing order, so an
    acyclic graph settles in one sweep. Returns (value, parent, cycle): parent maps each node that
    was raised to the edge that last raised it, and cycle is None or the edges of a positive cycle.

    A positive cycle shows as a cycle of the parent edges, and any cycle of them is positive. They
    are searched, in time linear in the nodes, once a path grows to as many edges as there are
    nodes and then after every further sweep's worth of relaxations, so the search adds no more
    than a constant to each relaxation."""
    outgoing = {node: [] for node in nodes}
    for edge in edges:
        outgoing[edge[0]].append(edge)

    order, seen = [], set()
    for root in nodes:
        if root in seen:
            continue
        seen.add(root)
        stack = [(root, iter(outgoing[root]))]
        while stack:
            node, pending = stack[-1]
            edge = next(pending, None)
            if edge is None:
                order.append(node)
                stack.pop()
            elif edge[1] not in seen:
                seen.add(edge[1])
                stack.append((edge[1], iter(outgoing[edge[1]])))
    order.reverse()

    value = dict.fromkeys(nodes, 0)
    length = dict.fromkeys(nodes, 0)
    parent = {}
    queue, queued = collections.deque(order), set(order)
    count, next_search = 0, None
    while queue:
        node = queue.popleft()
        queued.discard(node)
        for edge in outgoing[node]:
            target, weight = edge[1], edge[2]
            if value[node] + weight <= value[target]:
                continue
            value[target] = value[node] + weight
            length[target] = length[node] + 1
            parent[target] = edge
            count += 1
            if next_search is None and length[target] >= len(nodes):
                next_search = count
            if target not in queued:
                queued.add(target)
                queue.append(target)
        if next_search is not None and count >= next_search:
            cycle = _parent_cycle(parent)
            if cycle:
                return value, parent, cycle
            next_search = count + len(nodes)
    return value, parent, None


def _parent_cycle(parent):
    """The edges of a cycle of the parent graph in the order that they run, or None."""
    state = {}
    for start in parent:
        trail, at = [], start
        while at in parent and at not in state:
            state[at] = trail
            trail.append(at)
            at = parent[at][0]
        if at in state and state[at] is trail:
            loop = trail[trail.index(at):]
            return [parent[node] for node in reversed(loop)]
    return None


def _turned(relation):
    """An equality walked from its high side to its low side."""
    return Relation(relation.high, relation.high_offset, "=", relation.low, relation.low_offset, relation.axis,
                    relation.text, relation.place)


def reach(cells, technology, source=None):
    """Report the first twig that names a connector its colour can't join, with its place."""
    for cell in walk(cells):
        groups = {component.name: group for group in cell.groups for component in group.components}
        for twig in cell.twigs:
            for reference in references(twig.path):
                group = groups[reference.component]
                if group.cell is not None or group.type in ("POINT", "CONNECTOR"):
                    continue
                place = reference.place
                at = (place.line, place.column) if place else (None, None)
                try:
                    colors = technology.reaches(group.type, reference.connector)
                except TechnologyError as error:
                    raise SticksError(str(error), *at, source) from None
                if colors is not None and twig.color not in colors:
                    joined = reference.component + (f".{reference.connector}" if reference.connector else "")
                    raise SticksError(f"the {twig.color} twig can't join {joined} ({group.type}), which only "
                                      f"{' and '.join(colors)} can reach", *at, source)


def check(cell):
    """Solve the constraints of the cell and of every cell defined inside it."""
    for inner in cell.cells:
        check(inner)
    return solve(cell)


def tied(cell):
    """Every node that a run of '=' relations ties to a number, with its value, for each axis."""
    found = {}
    for axis in ("X", "Y"):
        # union-find: parent[node] = (other, value of node less value of other)
        parent = {}

        def root(node):
            trail, offset = [], 0
            while node in parent and parent[node][0] != node:
                trail.append(node)
                node, step = parent[node]
                offset += step
            # point the whole trail at the root, keeping each node's own offset
            remaining = offset
            for visited in trail:
                step = parent[visited][1]
                parent[visited] = (node, remaining)
                remaining -= step
            return node, offset

        for relation in relations(cell):
            if relation.axis != axis or relation.operator != "=":
                continue
            low, low_offset = root(relation.low)
            high, high_offset = root(relation.high)
            if low != high:
                # low node + low_offset + relation.low_offset = high node + high_offset + relation.high_offset
                parent[low] = (high, high_offset + relation.high_offset - low_offset - relation.low_offset)
        origin, origin_offset = root(ORIGIN)
        found[axis] = {}
        for node in list(parent):
            top, offset = root(node)
            if top == origin and node != ORIGIN:
                found[axis][node] = offset - origin_offset
    return found


def _place(node, axis, places, edges=None):
    if node == ORIGIN:
        return 0
    if edges is not None and node in edges:
        return edges[node]
    return places[node][0 if axis == "X" else 1]


def _tightest_edges(found, places):
    """Each low edge at the greatest and each high edge at the least place that its relations to
    the placed components and to numbers allow; 0 for an edge with no such relation."""
    upper, lower = {edge: [] for edge in EDGES}, {edge: [] for edge in EDGES}
    for relation in found:
        if (relation.low in EDGES) == (relation.high in EDGES):
            continue
        step = 1 if relation.operator == "<" else 0
        if relation.low in EDGES:
            edge = relation.low
            limit = _place(relation.high, relation.axis, places) + relation.high_offset - relation.low_offset
            upper[edge].append(limit - step)
            if relation.operator == "=":
                lower[edge].append(limit)
        else:
            edge = relation.high
            limit = _place(relation.low, relation.axis, places) + relation.low_offset - relation.high_offset
            lower[edge].append(limit + step)
            if relation.operator == "=":
                upper[edge].append(limit)

    edges = {}
    for edge in EDGES:
        if edge in LOW.values():
            edges[edge] = min(upper[edge]) if upper[edge] else max(lower[edge], default=0)
        else:
            edges[edge] = max(lower[edge]) if lower[edge] else min(upper[edge], default=0)
    return edges


def violations(cell, places=None, edges=None):
    """Every relation that the given places break. places maps each component to (x, y) in the
    cell's own units and defaults to the suggested places of the file; edges maps LEFT, RIGHT,
    BOTTOM and TOP to values and defaults to the tightest places that the relations of each edge
    to the placed components and to numbers allow (the bounding box when there are no others)."""
    components = cell.components()
    if places is None:
        places = {name: component.point for name, component in components.items()}
    for name, place in places.items():
        if not (isinstance(place, (tuple, list)) and len(place) == 2 and all(
                isinstance(value, Real) and not isinstance(value, bool) for value in place)):
            raise ValueError(f"place of {name} in cell {cell.name} is not a pair of numbers: {place!r}")
    if set(places) != set(components):
        missing, unknown = sorted(set(components) - set(places)), sorted(set(places) - set(components))
        raise ValueError(f"places of cell {cell.name}: " + "; ".join(
            part for part in (f"missing {', '.join(missing)}" if missing else "",
                              f"no such component {', '.join(unknown)}" if unknown else "") if part))
    found = relations(cell)
    if edges is None:
        edges = _tightest_edges(found, places)
    if set(edges) != set(EDGES) or not all(isinstance(value, Real) and not isinstance(value, bool)
                                           for value in edges.values()):
        raise ValueError(f"edges of cell {cell.name} must give exactly LEFT, RIGHT, BOTTOM and TOP, as numbers")

    broken = []
    for relation in found:
        low = _place(relation.low, relation.axis, places, edges)
        high = _place(relation.high, relation.axis, places, edges)
        if not relation.holds(low, high):
            broken.append(Violation(relation, low + relation.low_offset, high + relation.high_offset))
    return broken
