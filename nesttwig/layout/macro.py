"""The interface of a MACRO cell, from its stick file and from its generator's drawing.

A MACRO's stick file fixes LEFT, RIGHT, BOTTOM and TOP to numbers, which give the cell's size,
and places each pin as a connector at the centre of the pin's shape, moved down and left onto
the 5 nm grid. A connector's parameter gives the pin's direction or use, and a twig on it gives
its layer. The two interfaces are compared field by field.
"""

from dataclasses import dataclass
from fractions import Fraction

from nesttwig.sticks.check import solve, tied
from nesttwig.sticks.model import EDGES
from nesttwig.sticks.parse import references
from nesttwig.tech.sky130 import COLORS

from nesttwig.tech import template as t


class MacroError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    x: int              # nm
    y: int
    kind: str           # input, output, inout, power or ground
    color: str | None   # twig colour of the pin's layer; None for a well or substrate label


@dataclass(frozen=True)
class Interface:
    width: int          # nm
    height: int
    pins: dict          # name: Pin

    def differences(self, other):
        """Each field in which the other interface differs, as text."""
        found = []
        for field, mine, theirs in (("width", self.width, other.width), ("height", self.height, other.height)):
            if mine != theirs:
                found.append(f"{field} {mine} nm against {theirs} nm")
        for name in sorted(set(self.pins) | set(other.pins)):
            if name not in other.pins or name not in self.pins:
                found.append(f"pin {name} only on the {'first' if name in self.pins else 'second'} side")
            elif self.pins[name] != other.pins[name]:
                found.append(f"pin {name}: {self.pins[name]} against {other.pins[name]}")
        return found


def nm(cell, number):
    value = Fraction(number * cell.scale[0] * 10, cell.scale[1])
    if value.denominator != 1:
        raise MacroError(f"MACRO {cell.name}: {number} in its units is no whole number of nm")
    return int(value)


def fixed_edges(cell):
    """LEFT, RIGHT, BOTTOM and TOP in the cell's units; each must be tied to a number by '='."""
    # contradictory ties are a circular constraint, which solve reports
    solve(cell)
    fixed = tied(cell)
    edges = {}
    for edge, axis in EDGES.items():
        if edge not in fixed[axis]:
            raise MacroError(f"MACRO {cell.name} does not tie {edge} to a number, so its size is open")
        edges[edge] = fixed[axis][edge]
    return edges


def from_sticks(cell):
    if cell.kind != "MACRO":
        raise MacroError(f"{cell.name} is a CELL, not a MACRO")
    edges = fixed_edges(cell)
    colors = {}
    for twig in cell.twigs:
        for reference in references(twig.path):
            colors.setdefault(reference.component, set()).add(twig.color)
    pins = {}
    for group in cell.groups:
        for component in group.components:
            color = colors.get(component.name, {None})
            if len(color) != 1:
                raise MacroError(f"MACRO {cell.name}: connector {component.name} is on twigs of "
                                 f"{' and '.join(sorted(color))}")
            x, y = component.point
            pins[component.name] = Pin(nm(cell, x - edges["LEFT"]), nm(cell, y - edges["BOTTOM"]),
                                       group.params[0], color.pop())
    return Interface(nm(cell, edges["RIGHT"] - edges["LEFT"]), nm(cell, edges["TOP"] - edges["BOTTOM"]), pins)


KINDS = {("signal", "input"): "input", ("signal", "output"): "output", ("signal", "bidirectional"): "inout",
         ("power", "bidirectional"): "power", ("ground", "bidirectional"): "ground"}
# pin layers: twig colours, and the well and substrate labels, which have none
LAYERS = {layer: color for color, (layer, _) in COLORS.items()} | {"nwell": None, "pwell": None}


def snapped(low, high):
    return (low + high) // 2 // t.GRID * t.GRID


def from_drawing(drawing):
    pins = {}
    for port in drawing.ports:
        if port.name in pins:
            raise MacroError(f"{drawing.name}: pin {port.name} has more than one shape")
        kind = KINDS.get((port.use, port.direction))
        if kind is None:
            raise MacroError(f"{drawing.name}: pin {port.name} is {port.use} {port.direction}, which no connector type names")
        if port.layer not in LAYERS:
            raise MacroError(f"{drawing.name}: pin {port.name} is on {port.layer}, which no twig colour names")
        x1, y1, x2, y2 = port.box
        pins[port.name] = Pin(snapped(x1, x2), snapped(y1, y2), kind, LAYERS[port.layer])
    return Interface(drawing.width, drawing.height, pins)
