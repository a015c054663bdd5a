"""Writer for the text form of the Sticks Standard. Reading its output gives an equal cell."""

import re

from .model import EDGES, Branch, Chain, Coordinate, Edge, Field, Point, Reference
from .parse import OPERATORS
from .scan import FIELDS, KEYWORDS, MAX_DIGITS, SPECIAL

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")
STEP = "  "


def _name(name):
    if not isinstance(name, str) or not NAME.match(name) or name in KEYWORDS:
        raise ValueError(f"{name!r} can't be written as a Sticks name")
    return name


def _number(value):
    if not isinstance(value, int) or isinstance(value, bool):
        raise ValueError(f"{value!r} can't be written as a Sticks number")
    if len(str(abs(value))) > MAX_DIGITS:
        raise ValueError(f"{value} has more than the {MAX_DIGITS} digits that the reader takes")
    return str(value)


def _param(value):
    if isinstance(value, str) and len(value) == 1 and value in SPECIAL:
        return value
    return _number(value) if not isinstance(value, str) else _name(value)


def _params(params):
    if params is None:
        return ""
    return " (" + " ".join(_param(value) for value in params) + ")"


def _point(point):
    return f"{_number(point[0])},{_number(point[1])}"


def _path(path):
    words = []
    for entry in path:
        if isinstance(entry, Reference):
            words.append(_name(entry.component) + (f".{_name(entry.connector)}" if entry.connector else ""))
        elif isinstance(entry, Point):
            words.append(_point((entry.x, entry.y)))
        elif isinstance(entry, Branch):
            words.append(f"({_path(entry.path)})")
        else:
            raise ValueError(f"{entry!r} is no twig entry")
    return " ".join(words)


def _term(term):
    if isinstance(term, Chain):
        return f"({_chain(term)})"
    if isinstance(term, Edge) and term.keyword in EDGES:
        return term.keyword
    if isinstance(term, Coordinate):
        return _number(term.value)
    if isinstance(term, Field) and term.axis in (None, *FIELDS):
        text = _name(term.component) + (f".{term.axis}" if term.axis else "")
        if term.displacement is not None:
            number = _number(term.displacement)
            text += number if number.startswith("-") else "+" + number
        return text
    raise ValueError(f"{term!r} is no constraint term")


def _chain(chain):
    text = _term(chain.terms[0])
    for operator, term in zip(chain.operators, chain.terms[1:]):
        if operator not in OPERATORS:
            raise ValueError(f"{operator!r} is no constraint operator")
        text += f" {operator} {_term(term)}"
    return text


def _cell(cell, depth):
    indent, inner = STEP * depth, STEP * (depth + 1)
    if cell.kind not in ("CELL", "MACRO"):
        raise ValueError(f"{cell.kind!r} is neither CELL nor MACRO")
    lines = [f"{indent}{cell.kind} {_name(cell.name)} {_number(cell.scale[0])} {_number(cell.scale[1])}"]
    for child in cell.cells:
        lines += _cell(child, depth + 1)

    lines.append(f"{indent}COMPONENTS")
    for group in cell.groups:
        declarations = []
        for component in group.components:
            text = _name(component.name)
            if component.orientation:
                orientation = component.orientation
                if orientation.mirror not in ("N", "M"):
                    raise ValueError(f"{orientation.mirror!r} is no mirror key")
                text += f" {orientation.mirror} {_number(orientation.x)} {_number(orientation.y)}"
            declarations.append(f"{text} {_point(component.point)}")
        type_name = group.type if group.type in ("POINT", "CONNECTOR") else _name(group.type)
        lines.append(f"{inner}{type_name}{_params(group.params)}: {', '.join(declarations)};")

    lines.append(f"{indent}TWIGS")
    for twig in cell.twigs:
        name = f"{_name(twig.name)} " if twig.name else ""
        lines.append(f"{inner}{_name(twig.color)}{_params(twig.params)}: {name}= {_path(twig.path)};")

    lines.append(f"{indent}CONSTRAINTS")
    for constraint in cell.constraints:
        lines.append(f"{inner}{_chain(constraint.chain)};")
    lines.append(f"{indent}END")
    return lines


def write(cells):
    return "".join(line + "\n" for cell in cells for line in _cell(cell, 0))
