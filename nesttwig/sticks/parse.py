"""Reader for the text form of the Sticks Standard.

The parser follows the Standard's BNF for parsing and keeps every number as written. A second
pass resolves names once the whole file is read, because a cell may use a cell defined after it:
component types go to the nearest cell of that name in the definition hierarchy, else to the
technology, and every twig and constraint must name components and connectors that exist.
"""

from pathlib import Path

from nesttwig.tech import TechnologyError

from .model import (EDGES, Branch, Cell, Chain, Component, ComponentGroup, Constraint, Coordinate, Edge, Field,
                    Orientation, Place, Point, Reference, Twig, walk)
from .scan import FIELDS, SticksError, scan

OPERATORS = ("<", ">", "=")
MAX_DEPTH = 100


class _Parser:
    def __init__(self, text, source):
        self.tokens = scan(text, source)
        self.at = 0
        self.source = source
        self.depth = 0

    def deeper(self, token, step):
        self.depth += step
        if self.depth > MAX_DEPTH:
            self.fail(f"cells, branches and groups nest more than {MAX_DEPTH} deep", token)

    # tokens

    def peek(self, ahead=0):
        return self.tokens[min(self.at + ahead, len(self.tokens) - 1)]

    def fail(self, message, token=None):
        token = token or self.peek()
        raise SticksError(message, token.line, token.column, self.source)

    def found(self, token):
        if token.kind == "end":
            return "the end of the file"
        return f"{token.kind} {token.value}" if token.kind != "special" else f"'{token.value}'"

    def take(self, kind, value=None, what=None):
        token = self.peek()
        if token.kind != kind or value is not None and token.value != value:
            self.fail(f"expected {what or value or kind}, found {self.found(token)}")
        self.at += 1
        return token

    def next_is(self, kind, value=None):
        token = self.peek()
        return token.kind == kind and (value is None or token.value == value)

    def place(self, token=None):
        token = token or self.peek()
        return Place(token.line, token.column)

    # cells

    def file(self):
        cells = []
        while not self.next_is("end"):
            cells.append(self.cell(None))
        return cells

    def cell(self, parent):
        opening = self.peek()
        if not (opening.kind == "keyword" and opening.value in ("CELL", "MACRO")):
            self.fail(f"expected CELL or MACRO, found {self.found(opening)}")
        self.at += 1
        name = self.take("name", what="a cell name").value
        scale = (self.take("number", what="the scale's a").value, self.take("number", what="the scale's b").value)
        if scale[0] <= 0 or scale[1] <= 0:
            self.fail(f"cell {name} has the scale {scale[0]} {scale[1]}; a and b must be positive", opening)
        cell = Cell(opening.value, name, scale, place=self.place(opening), parent=parent, source=self.source)
        self.deeper(opening, 1)
        try:
            while self.peek().kind == "keyword" and self.peek().value in ("CELL", "MACRO"):
                cell.cells.append(self.cell(cell))
            self.take("keyword", "COMPONENTS")
            self.components(cell)
            self.take("keyword", "TWIGS")
            self.twigs(cell)
            self.take("keyword", "CONSTRAINTS")
            self.constraints(cell)
            self.take("keyword", "END")
            self.deeper(opening, -1)
        except SticksError as error:
            cut = self.next_is("end") and (error.line, error.column) == (self.peek().line, self.peek().column)
            if cut and not getattr(error, "cut", False):
                error = SticksError(f"the file ends inside cell {name}, opened at {cell.place}: {error.message}",
                                    error.line, error.column, self.source)
                error.cut = True
                raise error from None
            raise
        return cell

    def params(self):
        if not self.next_is("special", "("):
            return None
        opening = self.take("special", "(")
        values, depth = [], 1
        while True:
            token = self.peek()
            if token.kind == "end":
                self.fail(f"the parameter list opened at {opening.line}:{opening.column} is never closed")
            if token.kind == "keyword":
                self.fail(f"keyword {token.value} inside the parameter list opened at {opening.line}:{opening.column}")
            self.at += 1
            if token.value == "(" and token.kind == "special":
                depth += 1
            elif token.value == ")" and token.kind == "special":
                depth -= 1
                if not depth:
                    return tuple(values)
            values.append(token.value)

    # components

    def components(self, cell):
        while self.peek().kind == "name" or self.peek().kind == "keyword" and self.peek().value in ("POINT", "CONNECTOR"):
            start = self.peek()
            self.at += 1
            group = ComponentGroup(start.value, self.params(), [], place=self.place(start))
            self.take("special", ":")
            group.components.append(self.declaration())
            while not self.next_is("special", ";"):
                group.components.append(self.declaration())
            self.take("special", ";")
            cell.groups.append(group)

    def declaration(self):
        name = self.take("name", what="a component name or ';'")
        orientation = None
        if self.next_is("name") and self.peek().value in ("N", "M"):
            mirror = self.take("name").value
            orientation = Orientation(mirror, self.take("number", what="the rotation's x").value,
                                      self.take("number", what="the rotation's y").value)
        point = self.point(f"the place of {name.value}")
        return Component(name.value, point, orientation, place=self.place(name))

    def point(self, what):
        return (self.take("number", what=f"{what} (x)").value, self.take("number", what=f"{what} (y)").value)

    # twigs

    def twigs(self, cell):
        while self.next_is("name"):
            start = self.take("name")
            params = self.params()
            self.take("special", ":")
            name = self.take("name").value if self.next_is("name") else None
            self.take("special", "=", what="'=' or a twig name")
            path = self.path()
            self.take("special", ";", what="';' or a twig entry")
            cell.twigs.append(Twig(start.value, params, name, path, place=self.place(start)))

    def path(self):
        entries = []
        start = self.peek()
        while True:
            token = self.peek()
            if token.kind == "special" and token.value == "(":
                if not entries:
                    self.fail("a branch must follow the point that it leaves")
                self.at += 1
                self.deeper(token, 1)
                branch = Branch(self.path(), place=self.place(token))
                self.take("special", ")", what="')' or a twig entry")
                self.deeper(token, -1)
                entries.append(branch)
            elif token.kind == "name":
                self.at += 1
                connector = None
                if self.next_is("special", "."):
                    self.at += 1
                    connector = self.take("name", what="a connector name").value
                entries.append(Reference(token.value, connector, place=self.place(token)))
            elif token.kind == "number":
                x, y = self.point("a twig point")
                entries.append(Point(x, y, place=self.place(token)))
            else:
                break
        if not entries:
            self.fail("a twig path needs at least one point", start)
        return entries

    # constraints

    def constraints(self, cell):
        while not self.next_is("keyword", "END"):
            if self.next_is("end"):
                self.fail("expected a constraint or END")
            start = self.peek()
            chain = self.chain()
            self.take("special", ";", what="';' or an operator")
            constraint = Constraint(chain, place=self.place(start))
            constraint.axis = self.axis(chain, start)
            cell.constraints.append(constraint)

    def chain(self):
        start = self.peek()
        terms, operators = [self.term()], []
        while self.next_is("special") and self.peek().value in OPERATORS:
            operators.append(self.take("special").value)
            terms.append(self.term())
        return Chain(terms, operators, place=self.place(start))

    def term(self):
        token = self.peek()
        if token.kind == "special" and token.value == "(":
            self.at += 1
            self.deeper(token, 1)
            chain = self.chain()
            self.take("special", ")", what="')' or an operator")
            self.deeper(token, -1)
            return chain
        if token.kind == "keyword" and token.value in EDGES:
            self.at += 1
            return Edge(token.value, place=self.place(token))
        if token.kind == "number":
            self.at += 1
            return Coordinate(token.value, place=self.place(token))
        if token.kind != "name":
            self.fail(f"expected a component, an edge keyword, a number or '(', found {self.found(token)}")
        self.at += 1
        axis = None
        if self.next_is("special", "."):
            self.at += 1
            field = self.peek()
            if not (field.kind == "name" and field.value in FIELDS):
                self.fail(f"expected X or Y, found {self.found(field)}")
            self.at += 1
            axis = field.value
        displacement = None
        if self.next_is("special") and self.peek().value in "+-":
            sign = 1 if self.take("special").value == "+" else -1
            displacement = sign * self.take("number", what="the displacement").value
        elif self.next_is("number") and self.peek().text.startswith("-"):
            displacement = self.take("number").value
        return Field(token.value, axis, displacement, place=self.place(token))

    def axis(self, chain, start):
        found = None
        for term in leaves(chain):
            axis = term.axis if isinstance(term, Field) else EDGES.get(getattr(term, "keyword", None))
            if axis and found and axis != found:
                raise SticksError(f"this constraint compares {found} fields and can't also name a {axis} field",
                                  term.place.line, term.place.column,
                                  self.source)
            found = found or axis
        if found is None and any(operators(chain)):
            self.fail("the constraint names no axis: give a field (.X or .Y) or an edge keyword", start)
        return found


def leaves(chain):
    for term in chain.terms:
        if isinstance(term, Chain):
            yield from leaves(term)
        else:
            yield term


def operators(chain):
    yield from chain.operators
    for term in chain.terms:
        if isinstance(term, Chain):
            yield from operators(term)


# names

def _resolve(cells, technology, source):
    def fail(message, place):
        raise SticksError(message, place.line if place else None, place.column if place else None, source)

    def unique(scope):
        seen = {}
        for cell in scope:
            if cell.name in seen:
                fail(f"cell {cell.name} is defined twice in one scope (first at {seen[cell.name].place})", cell.place)
            seen[cell.name] = cell

    def lookup(cell, name):
        scope = cell
        while scope is not None:
            found = next((child for child in scope.cells if child.name == name), None)
            if found:
                return found
            scope = scope.parent
        return next((top for top in cells if top.name == name), None)

    unique(cells)
    for cell in walk(cells):
        unique(cell.cells)

    for cell in walk(cells):
        names, groups = {}, {}
        for group in cell.groups:
            _resolve_group(cell, group, lookup, walk(cells), technology, fail)
            for component in group.components:
                groups[component.name] = group
                if component.name in names:
                    fail(f"component {component.name} is declared twice in cell {cell.name} "
                         f"(first at {names[component.name].place})", component.place)
                if component.orientation and (component.orientation.x, component.orientation.y) == (0, 0):
                    fail(f"component {component.name} is rotated towards 0 0, which is no direction", component.place)
                if component.orientation and group.cell is None and technology is not None \
                        and technology.knows(group.type):
                    _technology_check(lambda: technology.orientation(group.type, component.orientation),
                                      component.place, fail)
                names[component.name] = component

        for twig in cell.twigs:
            if technology is None:
                fail(f"twig colour {twig.color} needs a technology", twig.place)
            _technology_check(lambda: technology.twig(twig.color, twig.params, cell.scale), twig.place, fail)
            for reference in references(twig.path):
                if reference.component not in names:
                    fail(f"twig names component {reference.component}, which cell {cell.name} does not declare",
                         reference.place)
                group = groups[reference.component]
                if reference.connector is None and group.connectors:
                    fail(f"{reference.component} has the connectors {', '.join(group.connectors)}; the twig must name one",
                         reference.place)
                if reference.connector is not None and reference.connector not in group.connectors:
                    held = f"has only {', '.join(group.connectors)}" if group.connectors else "has no connectors"
                    fail(f"{reference.component} ({group.type}) {held}, not {reference.connector}", reference.place)

        for constraint in cell.constraints:
            for term in leaves(constraint.chain):
                if isinstance(term, Field) and term.component not in names:
                    fail(f"constraint names component {term.component}, which cell {cell.name} does not declare",
                         term.place)

    _no_recursion(cells, fail)


def _resolve_group(cell, group, lookup, all_cells, technology, fail):
    if cell.kind == "MACRO" and group.type != "CONNECTOR":
        fail(f"MACRO {cell.name} may declare only connectors, not {group.type}", group.place)
    if group.type == "POINT":
        if group.params is not None:
            fail("a POINT takes no parameters", group.place)
        return
    if group.type == "CONNECTOR":
        if technology is None:
            fail("connector types need a technology", group.place)
        _technology_check(lambda: technology.connector(group.params), group.place, fail)
        return
    found = lookup(cell, group.type)
    if found is not None:
        if group.params is not None:
            fail(f"an instance of cell {found.name} takes no parameters", group.place)
        group.cell = found
        group.connectors = tuple(component.name for inner in found.groups if inner.type == "CONNECTOR"
                                 for component in inner.components)
        return
    if technology is not None and technology.knows(group.type):
        group.connectors = _technology_check(lambda: technology.component(group.type, group.params), group.place, fail)
        return
    elsewhere = next((other for other in all_cells if other.name == group.type), None)
    if elsewhere is not None:
        fail(f"cell {group.type} is defined inside {elsewhere.parent.path()} and can't be used in {cell.path()}",
             group.place)
    known = f" or in the {technology.name} technology" if technology is not None else ""
    fail(f"component type {group.type} is no cell in scope{known}", group.place)


def _technology_check(call, place, fail):
    try:
        return call()
    except TechnologyError as error:
        fail(str(error), place)


def entries(path, kind):
    """Every entry of a twig path of that kind, branches included."""
    for entry in path:
        if isinstance(entry, Branch):
            yield from entries(entry.path, kind)
        elif isinstance(entry, kind):
            yield entry


def references(path):
    return entries(path, Reference)


def _no_recursion(cells, fail):
    # depth-first with an explicit stack, since a chain of instances may be long
    done = set()
    for start in walk(cells):
        if id(start) in done:
            continue
        trail, stack = [start], [iter(start.groups)]
        while stack:
            group = next(stack[-1], None)
            if group is None:
                done.add(id(trail.pop()))
                stack.pop()
                continue
            used = group.cell
            if used is None or id(used) in done:
                continue
            at = next((index for index, cell in enumerate(trail) if cell is used), None)
            if at is not None:
                loop = " > ".join(cell.name for cell in trail[at:] + [used])
                fail(f"cell {used.name} contains itself: {loop}", group.place)
            trail.append(used)
            stack.append(iter(used.groups))


def read(text, technology, source=None):
    """Every top-level cell of a Sticks file, with names resolved against the technology."""
    cells = _Parser(text, source).file()
    _resolve(cells, technology, source)
    return cells


def read_file(path, technology):
    return read(decode(Path(path).read_bytes(), str(path)), technology, str(path))


def decode(data, source=None):
    """The text of a stick file, which must be UTF-8; a byte that is not is refused at its line and
    column, counted in characters as the scanner counts them."""
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        before = data[:error.start].decode("utf-8")
        line = before.count("\n") + 1
        column = len(before) - (before.rfind("\n") + 1) + 1
        raise SticksError(f"byte 0x{data[error.start]:02x} is not UTF-8; a stick file is UTF-8 text",
                          line, column, source) from None
