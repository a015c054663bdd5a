"""The logic of a cell, read from its hand-written Verilog model.

The model has ANSI ports and drives each output once, by a continuous assignment or by one of the
primitives buf, not, bufif0, bufif1, notif0 and notif1 on input names. Expressions may use !, ~,
&, |, ^, ?: and the constants 1'b0, 1'b1 and 1'bz. An output is three-state when a ?: has 1'bz on
one side; its Liberty function is the other side and its three_state condition is the select.
"""

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path


class FunctionError(Exception):
    pass


SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
TOKEN = re.compile(r"\s*(?:(1'b[01zZ])|([A-Za-z_][A-Za-z0-9_]*)|([!~&|^?:()]))")


@dataclass(frozen=True)
class Node:
    op: str                 # name, const, not, and, or, xor, mux
    args: tuple = ()
    name: str = ""


def parse_expression(text):
    tokens, at = [], 0
    while at < len(text.rstrip()):
        match = TOKEN.match(text, at)
        if not match:
            raise FunctionError(f"cannot read {text[at:].strip()!r} in the expression {text.strip()!r}")
        tokens.append(match.group(1) or match.group(2) or match.group(3))
        at = match.end()
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None or expected is not None and token != expected:
            raise FunctionError(f"expected {expected or 'a term'} in {text.strip()!r}")
        position += 1
        return token

    def ternary():
        condition = binary(0)
        if peek() == "?":
            take("?")
            high = ternary()
            take(":")
            low = ternary()
            return Node("mux", (condition, high, low))
        return condition

    levels = [("|", "or"), ("^", "xor"), ("&", "and")]

    def binary(level):
        if level == len(levels):
            return unary()
        symbol, op = levels[level]
        node = binary(level + 1)
        while peek() == symbol:
            take(symbol)
            node = Node(op, (node, binary(level + 1)))
        return node

    def unary():
        token = peek()
        if token in ("!", "~"):
            take()
            return Node("not", (unary(),))
        if token == "(":
            take("(")
            node = ternary()
            take(")")
            return node
        token = take()
        if token.startswith("1'b"):
            return Node("const", name=token[-1].lower())
        if not re.fullmatch(r"[A-Za-z_]\w*", token):
            raise FunctionError(f"unexpected {token!r} in {text.strip()!r}")
        return Node("name", name=token)

    node = ternary()
    if position != len(tokens):
        raise FunctionError(f"unexpected {tokens[position]!r} in {text.strip()!r}")
    return node


def evaluate(node, levels):
    """0, 1 or 'z' for a dict of input levels."""
    if node.op == "const":
        return node.name if node.name == "z" else int(node.name)
    if node.op == "name":
        if node.name not in levels:
            raise FunctionError(f"{node.name} is not an input")
        return levels[node.name]
    values = [evaluate(arg, levels) for arg in node.args]
    if node.op == "mux":
        if values[0] == "z":
            raise FunctionError("a select that is high impedance")
        return values[1] if values[0] else values[2]
    if "z" in values:
        raise FunctionError("high impedance inside a logic operator")
    if node.op == "not":
        return 1 - values[0]
    if node.op == "and":
        return values[0] & values[1]
    if node.op == "or":
        return values[0] | values[1]
    return values[0] ^ values[1]


def names(node):
    if node.op == "name":
        return {node.name}
    return set().union(*(names(arg) for arg in node.args)) if node.args else set()


def liberty_text(node):
    """The expression in Liberty's syntax."""
    if node.op == "const":
        if node.name == "z":
            raise FunctionError("1'bz has no Liberty function")
        return node.name
    if node.op == "name":
        return node.name
    if node.op == "not":
        inner = liberty_text(node.args[0])
        return f"!{inner}" if node.args[0].op == "name" else f"!({inner})"
    if node.op == "mux":
        select, high, low = (liberty_text(arg) for arg in node.args)
        return f"({select}&{high}) | (!{select}&{low})" if node.args[0].op == "name" else f"(({select})&{high}) | (!({select})&{low})"
    symbol = {"and": "&", "or": "|", "xor": "^"}[node.op]
    return f"({liberty_text(node.args[0])}{symbol}{liberty_text(node.args[1])})"


@dataclass
class Output:
    name: str
    expression: Node
    function: Node = None       # the driven value
    three_state: Node = None    # true where the output floats


@dataclass
class CellLogic:
    name: str
    inputs: list
    outputs: list
    supplies: list
    assigns: dict = field(default_factory=dict)

    def output(self, name):
        return next(output for output in self.outputs if output.name == name)

    def states(self):
        """Every input vector, as dicts, in counting order with the first input as the high bit."""
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, levels))

    def value(self, output, levels):
        return evaluate(self.output(output).expression, levels)


def split_three_state(expression):
    if expression.op == "mux":
        select, high, low = expression.args
        if high == Node("const", name="z") and low.op != "const":
            return low, select
        if low == Node("const", name="z") and high.op != "const":
            return high, Node("not", (select,))
    return expression, None


PRIMITIVE = re.compile(r"\b(bufif0|bufif1|notif0|notif1|buf|not)\b\s*(?:\w+\s*)?\(([^)]*)\)\s*;")

# the expression that each primitive drives: {0} its input, {1} its control
PRIMITIVES = {"buf": "{0}", "not": "!{0}", "bufif0": "{1} ? 1'bz : {0}", "bufif1": "{1} ? {0} : 1'bz",
              "notif0": "{1} ? 1'bz : !{0}", "notif1": "{1} ? !{0} : 1'bz"}


def primitive(path, kind, terminals):
    """(output, expression) of one primitive instance."""
    names = [terminal.strip() for terminal in terminals.split(",")]
    count = 2 if kind in ("buf", "not") else 3
    if len(names) != count or not all(re.fullmatch(r"[A-Za-z_]\w*", name) for name in names):
        raise FunctionError(f"{path}: cannot read {kind} ({terminals.strip()}): the model takes {count} port names")
    return names[0], PRIMITIVES[kind].format(*names[1:], "")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FunctionError(f"no Verilog model at {path}")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S)
    module = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if not module:
        raise FunctionError(f"{path}: no module with an ANSI port list")
    name, header, body = module.groups()
    inputs, outputs, supplies = [], [], []
    for declaration in filter(None, (part.strip() for part in header.split(","))):
        words = declaration.split()
        if len(words) < 2 or words[0] not in ("input", "output", "inout"):
            raise FunctionError(f"{path}: cannot read the port {declaration!r}")
        port = words[-1]
        if port in SUPPLIES:
            supplies.append(port)
        elif words[0] == "input":
            inputs.append(port)
        elif words[0] == "output":
            outputs.append(port)
        else:
            raise FunctionError(f"{path}: {port} is an inout that is no supply")
    body = re.sub(r"\bspecify\b.*?\bendspecify\b", "", body, flags=re.S)
    assigns = {}
    driven = re.findall(r"\bassign\s+(\w+)\s*=\s*([^;]*);", body)
    driven += [primitive(path, *found) for found in re.findall(PRIMITIVE, body)]
    for target, expression in driven:
        if target in assigns:
            raise FunctionError(f"{path}: {target} is driven twice")
        assigns[target] = parse_expression(expression)
    logic = CellLogic(name, inputs, [], supplies, assigns)
    for port in outputs:
        if port not in assigns:
            raise FunctionError(f"{path}: the output {port} is not driven")
        unknown = names(assigns[port]) - set(inputs)
        if unknown:
            raise FunctionError(f"{path}: {port} reads {', '.join(sorted(unknown))}, which are no inputs")
        function, off = split_three_state(assigns[port])
        logic.outputs.append(Output(port, assigns[port], function, off))
    for output in logic.outputs:
        for levels in logic.states():
            evaluate(output.expression, levels)
    return logic
