"""A hand calculation of a disabled three-state output's capacitance, from an extracted netlist and the kit's models.

The output net and every net that a conducting device joins to it move together as the output
swings, and every other net stands still. Each drain or source junction on a moving net is averaged
over the swing from 0 to VDD, each gate overlap on a moving net is cgdo or cgso times W, a
conducting device adds Cox W L of channel, and each capacitor from a moving net to a still one
counts in full. A device whose gate sits at a rail conducts only while the output is more than a
threshold from that rail, so its channel and the nets behind it count over (VDD - |vth0|) / VDD of
the swing; the body effect is left out. The parts are kept apart so that a comparison can show
which of them matters.
"""

import ast
import functools
import math
import operator
import re
from dataclasses import dataclass, field
from pathlib import Path

from .spice import SUPPLY_LEVELS, model_lines

EPSILON_0 = 8.85418e-12         # BSIM4's own value, F/m
SIZES = ("w", "l", "ad", "as", "pd", "ps")
NUMBER = r"(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class ZcapError(Exception):
    pass


def spice_number(word):
    match = re.fullmatch(rf"([-+]?{NUMBER})(meg|[tgkmunpfa]?)[a-z]*", word.lower())
    if not match:
        raise ZcapError(f"{word!r} is no number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def statements(text):
    """SPICE statements with comment lines dropped, inline comments cut and continuation lines joined."""
    found = []
    for line in text.splitlines():
        line = re.split(r";|\s\$", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not found:
                raise ZcapError(f"a continuation line opens the text: {line.strip()}")
            found[-1] += " " + line.lstrip()[1:]
        else:
            found.append(line.strip())
    return found


def assignments(text):
    """{name: value text} of `name = value` pairs; a value runs up to the next name and its `=`."""
    marks = list(re.finditer(r"(?:^|\s)([A-Za-z_]\w*)\s*=(?!=)\s*", text))
    if text.strip() and (not marks or text[:marks[0].start()].strip()):
        raise ZcapError(f"cannot read the assignments {text.strip()!r}")
    ends = [mark.start() for mark in marks[1:]] + [len(text)]
    return {mark.group(1).lower(): text[mark.end():end].strip() for mark, end in zip(marks, ends)}


# netlist

@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    sizes: dict                 # w, l, ad, as, pd, ps as written (the kit scales them), and the multiplier m


@dataclass
class Netlist:
    path: Path
    ports: list
    devices: list
    capacitors: list            # (net, net, farads)


def net_of(node):
    # An "rc" extraction splits a net into pieces named NET__k, and every piece is the net here.
    return node.lower().split("__")[0]


def read_netlist(path):
    """A flat netlist of one .subckt, as `signoff extract` writes it."""
    path = Path(path)
    if not path.is_file():
        raise ZcapError(f"no netlist at {path}")
    ports, devices, capacitors, ended = None, [], [], False
    for line in statements(path.read_text(errors="replace")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise ZcapError(f"{path} holds more than one .subckt; the netlist must be flat")
            ports = [net_of(word) for word in words[2:] if "=" not in word]
        elif keyword == ".ends":
            ended = True
        elif keyword in (".global", ".end"):
            continue
        elif ports is None or ended:
            raise ZcapError(f"{path}: {line!r} lies outside the .subckt")
        elif keyword[0] in "xm":
            devices.append(read_device(path, line))
        elif keyword[0] == "c":
            if len(words) != 4:
                raise ZcapError(f"{path}: cannot read the capacitor {line!r}")
            capacitors.append((net_of(words[1]), net_of(words[2]), spice_number(words[3])))
        elif keyword[0] == "r":
            # The net pieces of an rc extraction are joined by name, so the resistors add nothing.
            if len(words) != 4:
                raise ZcapError(f"{path}: cannot read the resistor {line!r}")
        else:
            raise ZcapError(f"{path}: cannot read {line!r}")
    if ports is None or not ended:
        raise ZcapError(f"{path} holds no whole .subckt")
    return Netlist(path, ports, devices, capacitors)


def read_device(path, line):
    head = re.split(r"\s+(?=[A-Za-z_]\w*\s*=)", line, maxsplit=1)
    words = head[0].split()
    if len(words) != 6:
        raise ZcapError(f"{path}: the device {line!r} has not four terminals and a model")
    values = {key: spice_number(value) for key, value in assignments(head[1] if len(head) > 1 else "").items()}
    missing = [key for key in SIZES if key not in values]
    if missing:
        raise ZcapError(f"{path}: the device {words[0]} lacks {', '.join(missing)}")
    if values.get("nf", 1) != 1:
        raise ZcapError(f"{path}: the device {words[0]} has nf = {values['nf']:g}; each finger must be its own device")
    sizes = {key: values[key] for key in SIZES} | {"m": values.get("m", 1.0)}
    return Device(words[0], *(net_of(word) for word in words[1:5]), words[5].lower(), sizes)


# models

class Card:
    """One binned model card, its values evaluated against the corner's global parameters."""

    def __init__(self, name, polarity, values, kit):
        self.name, self.polarity, self.values, self.kit = name, polarity, values, kit

    def value(self, *names):
        """The first of names that the card gives; the others are BSIM4's aliases."""
        for name in names:
            if name in self.values:
                return self.kit.evaluate(self.values[name], f"{name} of {self.name}")
        raise ZcapError(f"the model {self.name} at {self.kit.process} gives none of {', '.join(names)}")


class Kit:
    """The corner's global parameters and the MOS model cards that the kit's subcircuits use."""

    def __init__(self, process, library=None):
        self.process = process
        self.parameters, self.cards, self.inner, self.scale = {}, {}, {}, None
        self.evaluated, self.evaluating = {}, set()
        texts = []
        for line in model_lines(process, library):
            include = re.fullmatch(r'\.inc(?:lude)?\s+"?([^"]+)"?', line.strip(), re.I)
            texts.append(Path(include.group(1)).read_text(errors="replace") if include else line)
        self.read("\n".join(texts))
        if self.scale is None:
            raise ZcapError(f"the kit's {process} models set no scale option")

    def read(self, text):
        subcircuit = None
        for line in statements(text):
            keyword = line.split()[0].lower()
            if keyword == ".subckt":
                subcircuit = line.split()[1].lower()
            elif keyword == ".ends":
                subcircuit = None
            elif keyword == ".param" and subcircuit is None:
                self.parameters |= assignments(line.split(None, 1)[1] if len(line.split()) > 1 else "")
            elif keyword in (".option", ".options"):
                for value in re.findall(r"\bscale\s*=\s*(\S+)", line, re.I):
                    scale = spice_number(value)
                    if self.scale not in (None, scale):
                        raise ZcapError(f"the kit's {self.process} models set two scales")
                    self.scale = scale
            elif keyword == ".model":
                words = line.split(None, 3)
                name, polarity = words[1].lower(), words[2].lower()
                if polarity in ("nmos", "pmos"):
                    base = name.split(".")[0]
                    self.cards.setdefault(base, []).append((name, polarity, assignments(words[3] if len(words) > 3 else "")))
            elif keyword[0] == "m" and subcircuit is not None and len(line.split()) > 5:
                self.inner.setdefault(subcircuit, line.split()[5].lower())

    def card(self, device):
        """The bin of device's model that holds its W and L."""
        base = self.inner.get(device.model, device.model)
        cards = self.cards.get(base)
        if not cards:
            raise ZcapError(f"the kit's {self.process} models have no MOS model {device.model}")
        width, length = (round(device.sizes[key] * self.scale * 1e12) for key in "wl")
        found = []
        for name, polarity, values in cards:
            bounds = {key: round(self.evaluate(values.get(key, default), f"{key} of {name}") * 1e12)
                      for key, default in (("lmin", "0"), ("lmax", "1"), ("wmin", "0"), ("wmax", "1"))}
            if bounds["lmin"] <= length < bounds["lmax"] and bounds["wmin"] <= width < bounds["wmax"]:
                found.append(Card(name, polarity, values, self))
        if len(found) != 1:
            names = ", ".join(card.name for card in found) or "none"
            raise ZcapError(f"{device.name}: W {device.sizes['w']:g} and L {device.sizes['l']:g} fall in "
                            f"{len(found)} bins of {base} ({names})")
        return found[0]

    def evaluate(self, text, where):
        text = re.sub(rf"(?<![\w.])({NUMBER})(meg|[tgkmunpfa])[a-z]*\b",
                      lambda match: repr(spice_number(match.group(0))), text.lower())
        try:
            tree = ast.parse(text.replace("{", "(").replace("}", ")").replace("^", "**").strip(), mode="eval")
            return float(self.term(tree.body, where))
        except (SyntaxError, TypeError, ValueError, ZeroDivisionError, OverflowError) as error:
            raise ZcapError(f"cannot evaluate {where}, {text.strip()!r}: {error}") from None

    def parameter(self, name, where):
        if name not in self.evaluated:
            if name not in self.parameters:
                raise ZcapError(f"{where} reads {name}, which the kit's {self.process} models never set")
            if name in self.evaluating:
                raise ZcapError(f"the parameter {name} depends on itself")
            self.evaluating.add(name)
            self.evaluated[name] = self.evaluate(self.parameters[name], f"the parameter {name}")
            self.evaluating.discard(name)
        return self.evaluated[name]

    def term(self, node, where):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name):
            return self.parameter(node.id, where)
        if isinstance(node, ast.UnaryOp) and type(node.op) in UNARY:
            return UNARY[type(node.op)](self.term(node.operand, where))
        if isinstance(node, ast.BinOp) and type(node.op) in BINARY:
            return BINARY[type(node.op)](self.term(node.left, where), self.term(node.right, where))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS and not node.keywords:
            return FUNCTIONS[node.func.id](*(self.term(arg, where) for arg in node.args))
        raise ZcapError(f"cannot evaluate {where}: {ast.unparse(node)!r}")


UNARY = {ast.USub: operator.neg, ast.UAdd: operator.pos}
BINARY = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
          ast.Pow: operator.pow}
# The corners switch Monte Carlo off, so a random function gives its nominal value.
FUNCTIONS = {"agauss": lambda nominal, *_: nominal, "gauss": lambda nominal, *_: nominal, "exp": math.exp,
             "sqrt": math.sqrt, "log": math.log, "abs": abs, "min": min, "max": max, "pow": math.pow}


@functools.lru_cache(maxsize=4)
def kit(process, library=None):
    return Kit(process, library)


# the calculation

@dataclass
class Parts:
    """Farads that the output sees, by origin."""
    junctions: float = 0.0      # drain and source junctions on the output net
    overlaps: float = 0.0       # gate overlaps on the output net
    channel: float = 0.0        # Cox W L of each conducting device, over its share of the swing
    inner: float = 0.0          # junctions, overlaps and wiring of the nets that conducting devices join to the output,
                                # over the least share of the conducting devices
    share: float = 1.0          # of the swing, over which the conducting devices conduct
    wiring: float = 0.0         # capacitors from the output net to still nets
    conducting: list = field(default_factory=list)

    @property
    def total(self):
        return self.junctions + self.overlaps + self.channel + self.inner + self.wiring


def swing_average(grading, potential, vdd):
    """Charge over swing of a junction whose reverse bias goes from 0 to vdd, per farad at zero bias."""
    if abs(1 - grading) < 1e-9:
        return potential * math.log(1 + vdd / potential) / vdd
    return potential * ((1 + vdd / potential) ** (1 - grading) - 1) / ((1 - grading) * vdd)


def junction(card, side, area, perimeter, width, vdd):
    """BSIM4's area, sidewall and gate-edge junction of one side ("d" or "s"), averaged over the swing.

    The values are those at the model's tnom. The kit's thick-oxide models have a tnom of 30 C, and
    their tcj would raise cj by up to 7 % at 100 C."""
    def named(quantity, kind):
        return card.value(f"{quantity}{kind}{side}", f"{quantity}{kind}s", f"{quantity}{kind}")

    permod = card.value("permod")
    sidewall = perimeter - width if permod == 1 else perimeter
    if sidewall < 0:
        raise ZcapError(f"{card.name}: a perimeter of {perimeter:.4g} m is shorter than its gate edge of {width:.4g} m")
    farads = 0.0
    for kind, size in (("", area), ("sw", sidewall), ("swg", width)):
        farads += named("cj", kind) * size * swing_average(named("mj", kind), named("pb", kind), vdd)
    return farads


def conducts(card, level):
    return level == (1 if card.polarity == "nmos" else 0)


def conducting_share(card, vdd):
    """The share of a 0 to vdd swing over which a device with its gate at the on rail conducts."""
    return max(0.0, (vdd - abs(card.value("vth0"))) / vdd)


def calculate(netlist, output, levels, corner, library=None):
    """Parts of the capacitance on output with the gate nets at levels (net: 0 or 1) and the supplies at their rails."""
    circuit = read_netlist(netlist)
    models = kit(corner.process, str(library) if library else None)
    output = output.lower()
    supplies = {port.lower(): level for port, level in SUPPLY_LEVELS.items()}
    levels = supplies | {net.lower(): level for net, level in levels.items()}
    held = (set(circuit.ports) | set(supplies)) - {output}
    cards = {}

    def card(device):
        if device.name not in cards:
            cards[device.name] = models.card(device)
        return cards[device.name]

    def touching(nets):
        return [device for device in circuit.devices if device.drain in nets or device.source in nets]

    if not touching({output}):
        raise ZcapError(f"{circuit.path}: no device has a drain or source on {output}")

    # nets that move with the output
    moving, conducting = {output}, []
    grown = True
    while grown:
        grown = False
        for device in touching(moving):
            if device.gate in moving:
                continue
            if device.gate not in levels:
                raise ZcapError(f"no level is given for {device.gate}, the gate of {device.name}")
            if not conducts(card(device), levels[device.gate]) or device in conducting:
                continue
            conducting.append(device)
            for net in (device.drain, device.source):
                if net in held:
                    raise ZcapError(f"{output} is driven: {device.name} joins it to {net}")
                if net not in moving:
                    moving.add(net)
                    grown = True

    gated = [device.name for device in circuit.devices if device.gate in moving]
    if gated:
        raise ZcapError(f"{', '.join(gated)} has its gate on a net that moves with {output}")

    parts = Parts(conducting=[device.name for device in conducting])
    if conducting:
        parts.share = min(conducting_share(card(device), corner.vdd) for device in conducting)
    for device in touching(moving):
        found = card(device)
        scale, count = models.scale, device.sizes["m"]
        width = device.sizes["w"] * scale
        for side, net, area, perimeter in (("d", device.drain, "ad", "pd"), ("s", device.source, "as", "ps")):
            if net not in moving:
                continue
            depletion = count * junction(found, side, device.sizes[area] * scale ** 2, device.sizes[perimeter] * scale,
                                         width, corner.vdd)
            overlap = count * found.value(f"cg{side}o") * width
            if net == output:
                parts.junctions += depletion
                parts.overlaps += overlap
            else:
                parts.inner += parts.share * (depletion + overlap)
        if device in conducting:
            oxide = found.value("epsrox") * EPSILON_0 / found.value("toxe")
            share = conducting_share(found, corner.vdd)
            parts.channel += share * count * oxide * width * device.sizes["l"] * scale

    for first, second, farads in circuit.capacitors:
        for net, other in ((first, second), (second, first)):
            if net in moving and other not in moving:
                if net == output:
                    parts.wiring += farads
                else:
                    parts.inner += parts.share * farads
    return parts
