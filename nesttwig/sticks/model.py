"""The cell model that the reader builds and the writer prints.

Numbers are kept as written, in the cell's own units; `hundredths` applies the header's scale.
Places and the links that the reader resolves (parent cell, referenced cell, connector names) are
left out of equality, so two cells are equal when they would print the same.
"""

from dataclasses import dataclass, field, replace
from fractions import Fraction

EDGES = {"LEFT": "X", "RIGHT": "X", "BOTTOM": "Y", "TOP": "Y"}


@dataclass(frozen=True)
class Place:
    line: int
    column: int

    def __str__(self):
        return f"{self.line}:{self.column}"


def _place():
    return field(default=None, compare=False, repr=False)


@dataclass
class Orientation:
    mirror: str             # N or M
    x: int
    y: int


@dataclass
class Component:
    name: str
    point: tuple
    orientation: Orientation | None = None
    place: Place = _place()


@dataclass
class ComponentGroup:
    type: str               # POINT, CONNECTOR, a cell's name or a component of the technology
    params: tuple | None    # tokens between the parentheses, None when there are none
    components: list
    place: Place = _place()
    cell: "Cell" = field(default=None, compare=False, repr=False)
    connectors: tuple = field(default=(), compare=False, repr=False)


# twig paths

@dataclass
class Reference:
    component: str
    connector: str | None = None
    place: Place = _place()


@dataclass
class Point:
    x: int
    y: int
    place: Place = _place()


@dataclass
class Branch:
    path: list
    place: Place = _place()


@dataclass
class Twig:
    color: str
    params: tuple | None
    name: str | None
    path: list              # Reference, Point and Branch, a branch leaving the entry before it
    place: Place = _place()


# constraints

@dataclass
class Field:
    component: str
    axis: str | None        # X, Y, or None to take the axis of the statement
    displacement: int | None = None
    place: Place = _place()


@dataclass
class Edge:
    keyword: str            # LEFT, RIGHT, BOTTOM, TOP
    place: Place = _place()


@dataclass
class Coordinate:
    value: int
    place: Place = _place()


@dataclass
class Chain:
    terms: list             # Field, Edge, Coordinate or a parenthesised Chain
    operators: list         # <, > or =, one fewer than terms
    place: Place = _place()


@dataclass
class Constraint:
    chain: Chain
    axis: str = field(default=None, compare=False)
    place: Place = _place()


@dataclass
class Cell:
    kind: str               # CELL or MACRO
    name: str
    scale: tuple            # (a, b): a number n stands for a*n/b hundredths of a micron
    cells: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    twigs: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    place: Place = _place()
    parent: "Cell" = field(default=None, compare=False, repr=False)
    source: str = field(default=None, compare=False, repr=False)

    def components(self):
        return {component.name: component for group in self.groups for component in group.components}

    def hundredths(self, number):
        return Fraction(self.scale[0] * number, self.scale[1])

    def path(self):
        names, cell = [], self
        while cell is not None:
            names.append(cell.name)
            cell = cell.parent
        return "/".join(reversed(names))


def walk(cells):
    """Every cell of a list and every cell defined inside them, outer cells first."""
    for cell in cells:
        yield cell
        yield from walk(cell.cells)


def clone(cell):
    """A copy of a cell with every cell that it reaches (its parents, the cells defined in them and
    the cells of its instances), linked among themselves as the originals are. The cells are copied
    one by one rather than by copy.deepcopy, whose recursion a long chain of instances overflows."""
    reached, stack = {}, [cell]
    while stack:
        found = stack.pop()
        if id(found) in reached:
            continue
        reached[id(found)] = found
        stack += found.cells
        stack += [group.cell for group in found.groups if group.cell is not None]
        if found.parent is not None:
            stack.append(found.parent)

    copies = {key: replace(original, cells=[], groups=[], twigs=[], constraints=[])
              for key, original in reached.items()}
    for key, original in reached.items():
        copied = copies[key]
        copied.parent = copies[id(original.parent)] if original.parent is not None else None
        copied.cells = [copies[id(child)] for child in original.cells]
        copied.groups = [replace(group, components=[replace(component, orientation=component.orientation and
                                                            replace(component.orientation))
                                                    for component in group.components],
                                 cell=copies[id(group.cell)] if group.cell is not None else None)
                         for group in original.groups]
        copied.twigs = [replace(twig, path=_path(twig.path)) for twig in original.twigs]
        copied.constraints = [replace(constraint, chain=_chain(constraint.chain)) for constraint in original.constraints]
    return copies[id(cell)]


def _path(path):
    return [replace(entry, path=_path(entry.path)) if isinstance(entry, Branch) else replace(entry) for entry in path]


def _chain(chain):
    return replace(chain, terms=[_chain(term) if isinstance(term, Chain) else replace(term) for term in chain.terms],
                   operators=list(chain.operators))
