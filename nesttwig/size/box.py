"""Size files: the width groups of a compacted cell and the box in which each group may be sized.

A size file (cells/NAME/NAME.size.toml) puts every device of the cell in exactly one width group,
naming its stick components and the CDL devices that they are, and bounds the group's finger
width and length step. The drawn widths and lengths are read from the stick file, and loading
holds the CDL to them. A point gives every group a finger width and a length step, and becomes
the compactor's width map, an edited stick text or an edited CDL.
"""

import re
import tomllib
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from nesttwig.sticks import SticksError, read, read_file, scan
from nesttwig.tech import TechnologyError
from nesttwig.tech.rules import TABLE
from nesttwig.tech.sky130 import DEVICES, LEAST_FINGER, LEAST_LENGTH, NAME, SKY130, device

ROOT = Path(__file__).resolve().parents[2]

STEP = 5                # hundredths of a micron of gate length for each step
STEPS = 10              # steps 0 to 10 are 0.50 to 1.00 um
PREFIXES = {"n": "NHV", "p": "PHV"}
CHANNELS = {"NHV": "n", "PHV": "p"}
MODELS = {"sky130_fd_pr__nfet_g5v0d10v5": "n", "sky130_fd_pr__pfet_g5v0d10v5": "p"}
RULES = {rule.name for rule in TABLE}

FILE_KEYS = {"cell", "group"}
GROUP_KEYS = {"channel", "components", "devices", "fingers", "least", "greatest", "ceiling_rule", "steps"}
REQUIRED_KEYS = GROUP_KEYS - {"ceiling_rule", "steps"}

# a device line's parameters; ad, as, pd and ps are refused because a new width would leave them stale
DEVICE_PARAMETERS = {"w", "l", "m", "nf"}


class SizeError(Exception):
    pass


@dataclass(frozen=True)
class Group:
    name: str
    channel: str            # n or p
    components: tuple       # (cell, component), the nested cell's name for a nested component
    devices: tuple          # CDL device names
    fingers: int            # of each component
    least: int              # hundredths of a micron a finger
    greatest: int
    ceiling_rule: str       # the rule that holds greatest under the row's column, else ""
    steps: tuple            # least and greatest length step
    width: int              # drawn, hundredths a finger
    step: int               # drawn length step


@dataclass(frozen=True)
class Size:
    cell: str
    path: Path              # the size file; the stick file and the CDL stand beside it
    groups: dict            # name: Group

    @property
    def sticks(self):
        return self.path.parent / f"{self.cell}.sticks"

    @property
    def schematic(self):
        return self.path.parent / f"{self.cell}.cdl"

    def drawn(self):
        """The point of the stick file's own widths and lengths."""
        return {name: (group.width, group.step) for name, group in self.groups.items()}


@dataclass(frozen=True)
class CdlDevice:
    name: str
    channel: str
    width: int              # hundredths, the line's w
    length: int             # hundredths
    nf: int
    fingers: int            # nf x m
    line: int               # index in the text's lines


def um(hundredths):
    """A value as a CDL line writes it (0.65, 1.7)."""
    return f"{hundredths / 100:g}"


def shown(hundredths):
    return f"{hundredths / 100:.2f}"


def length(step):
    return LEAST_LENGTH + STEP * step


def column(channel):
    """The widest finger of the channel's row, in hundredths."""
    return DEVICES[PREFIXES[channel]][3] // 10


def component_type(group, finger, step):
    total = finger * group.fingers
    gate = length(step)
    return f"{PREFIXES[group.channel]}_W{total:03d}" + (f"_L{gate}" if gate != LEAST_LENGTH else "") \
        + (f"_F{group.fingers}" if group.fingers != 1 else "")


# loading

def load(name):
    return load_file(ROOT / "cells" / name / f"{name}.size.toml", name)


def load_file(path, name=None):
    """The size file at path, which must be of the cell name where one is given."""
    path = Path(path)
    try:
        with open(path, "rb") as file:
            table = tomllib.load(file)
    except FileNotFoundError:
        raise SizeError(f"no size file at {path}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizeError(f"{path}: not a TOML file: {error}") from None

    unknown = sorted(set(table) - FILE_KEYS)
    if unknown:
        raise SizeError(f"{path}: unknown key(s) {', '.join(unknown)}; a size file has cell and group")
    cell = table.get("cell")
    if not isinstance(cell, str) or not cell:
        raise SizeError(f"{path}: cell must name the cell")
    if name is not None and cell != name:
        raise SizeError(f"{path}: the size file of {name} names the cell {cell}")
    groups = table.get("group")
    if not isinstance(groups, dict) or not groups or not all(isinstance(value, dict) for value in groups.values()):
        raise SizeError(f"{path}: a size file needs at least one [group.NAME] table")

    stick = _Sticks(path.parent / f"{cell}.sticks", cell)
    schematic = path.parent / f"{cell}.cdl"
    if not schematic.is_file():
        raise SizeError(f"{path}: no CDL of {cell} at {schematic}")
    devices = read_cdl(schematic.read_text(), cell, schematic)

    found = {}
    owners = {}
    for group_name, entry in groups.items():
        group = _group(f"{path}: group {group_name}", group_name, entry, stick, devices)
        for part in group.components + group.devices:
            key = ".".join(part) if isinstance(part, tuple) else part
            if owners.get(key) == group_name:
                raise SizeError(f"{path}: {key} is named twice in group {group_name}")
            if key in owners:
                raise SizeError(f"{path}: {key} is in both group {owners[key]} and group {group_name}")
            owners[key] = group_name
        found[group_name] = group

    loose = [".".join(key) for key in stick.devices if ".".join(key) not in owners]
    if loose:
        raise SizeError(f"{path}: device component(s) {', '.join(loose)} of {stick.path.name} are in no group; "
                        "every device must be in exactly one")
    loose = [device_name for device_name in devices if device_name not in owners]
    if loose:
        raise SizeError(f"{path}: CDL device(s) {', '.join(loose)} are in no group; "
                        "every device must be in exactly one")
    return Size(cell, path, found)


def _group(where, name, entry, stick, devices):
    unknown = sorted(set(entry) - GROUP_KEYS)
    if unknown:
        raise SizeError(f"{where}: unknown key(s) {', '.join(unknown)}")
    missing = sorted(REQUIRED_KEYS - set(entry))
    if missing:
        raise SizeError(f"{where}: no {', '.join(missing)}")
    channel = entry["channel"]
    if not isinstance(channel, str) or channel not in PREFIXES:
        raise SizeError(f"{where}: channel is n or p, not {channel!r}")
    fingers = _integer(entry["fingers"], f"{where}: fingers")

    # stick components
    components = []
    for text in _names(entry["components"], f"{where}: components"):
        parts = text.split(".")
        if len(parts) != 2 or not all(parts):
            raise SizeError(f"{where}: component {text!r} is not written CELL.COMPONENT")
        components.append(tuple(parts))
    drawn = {key: stick.device(key, where) for key in components}
    for key, found in drawn.items():
        if CHANNELS[found.prefix] != channel:
            raise SizeError(f"{where}: {'.'.join(key)} is {_channel(CHANNELS[found.prefix])} device, "
                            f"and the group is {channel}-channel")
        if found.fingers != fingers:
            raise SizeError(f"{where}: {'.'.join(key)} has {found.fingers} finger(s), and the group {fingers}")
    first, base = components[0], drawn[components[0]]
    for key, found in drawn.items():
        if (found.finger, found.length) != (base.finger, base.length):
            raise SizeError(f"{where}: {'.'.join(key)} is drawn {shown(found.finger)} um a finger at L = "
                            f"{shown(found.length)} um, and {'.'.join(first)} {shown(base.finger)} um at "
                            f"{shown(base.length)} um")
    width = base.finger
    step = _step(base.length, f"{where}: {'.'.join(first)}")

    # CDL devices
    names = _names(entry["devices"], f"{where}: devices")
    for device_name in names:
        found = devices.get(device_name)
        if found is None:
            raise SizeError(f"{where}: no device {device_name} in the CDL")
        if found.channel != channel:
            raise SizeError(f"{where}: {device_name} is {_channel(found.channel)} device in the CDL, "
                            f"and the group's components are {channel}-channel")
        if found.width != width * found.nf:
            raise SizeError(f"{where}: {device_name} has w={um(found.width)} in the CDL for {found.nf} finger(s), "
                            f"and {'.'.join(first)} is drawn {shown(width)} um a finger")
        if found.length != base.length:
            raise SizeError(f"{where}: {device_name} has l={um(found.length)} in the CDL, and "
                            f"{'.'.join(first)} is drawn at L = {shown(base.length)} um")
    drawn_fingers = sum(fingers * stick.placed[cell] for cell, _ in components)
    listed = sum(devices[device_name].fingers for device_name in names)
    if drawn_fingers != listed:
        raise SizeError(f"{where}: the components draw {drawn_fingers} finger(s) in all, and the CDL devices "
                        f"{', '.join(names)} hold {listed}")

    # bounds
    least = _integer(entry["least"], f"{where}: least")
    greatest = _integer(entry["greatest"], f"{where}: greatest")
    widest = column(channel)
    if least < LEAST_FINGER:
        raise SizeError(f"{where}: least {shown(least)} um a finger is under {shown(LEAST_FINGER)} um, "
                        "the narrowest model bin")
    if greatest > widest:
        raise SizeError(f"{where}: greatest {shown(greatest)} um a finger is wider than the {channel}-channel "
                        f"column of {shown(widest)} um")
    if not least <= width <= greatest:
        raise SizeError(f"{where}: the drawn {shown(width)} um a finger is outside least {shown(least)} um and "
                        f"greatest {shown(greatest)} um")
    rule_name = entry.get("ceiling_rule", "")
    if not isinstance(rule_name, str):
        raise SizeError(f"{where}: ceiling_rule must be a rule's name")
    if greatest < widest and rule_name not in RULES:
        raise SizeError(f"{where}: greatest {shown(greatest)} um is under the {channel}-channel column of "
                        f"{shown(widest)} um, so ceiling_rule must name the rule that sets it, not {rule_name!r}")
    if greatest == widest and rule_name:
        raise SizeError(f"{where}: greatest is the {channel}-channel column of {shown(widest)} um, so no rule "
                        f"sets a ceiling, and ceiling_rule {rule_name!r} must go")

    steps = entry.get("steps", [step, step])
    if not isinstance(steps, list) or len(steps) != 2:
        raise SizeError(f"{where}: steps is a list of the least and greatest length step, not {steps!r}")
    steps = tuple(_integer(value, f"{where}: steps") for value in steps)
    for value in steps:
        if not 0 <= value <= STEPS:
            raise SizeError(f"{where}: length step {value} is outside 0 to {STEPS} "
                            f"({shown(length(0))} to {shown(length(STEPS))} um)")
    if not steps[0] <= step <= steps[1]:
        raise SizeError(f"{where}: the drawn length step {step} is outside steps {steps[0]} to {steps[1]}")
    return Group(name, channel, tuple(components), tuple(names), fingers, least, greatest, rule_name, steps,
                 width, step)


def _channel(channel):
    return f"{'an' if channel == 'n' else 'a'} {channel}-channel"


def _integer(value, what):
    if not isinstance(value, int) or isinstance(value, bool):
        raise SizeError(f"{what} must be a whole number, not {value!r}")
    return value


def _names(value, what):
    if not isinstance(value, list) or not value or not all(isinstance(name, str) and name for name in value):
        raise SizeError(f"{what} must be a list of names")
    return value


def _step(gate, what):
    if gate < LEAST_LENGTH:
        raise SizeError(f"{what}: a length of {shown(gate)} um is under {shown(LEAST_LENGTH)} um (poly.13)")
    step, rest = divmod(gate - LEAST_LENGTH, STEP)
    if rest:
        raise SizeError(f"{what}: a length of {shown(gate)} um is no whole step of {shown(STEP)} um from "
                        f"{shown(LEAST_LENGTH)} um")
    if step > STEPS:
        raise SizeError(f"{what}: a length of {shown(gate)} um is step {step}, outside 0 to {STEPS}")
    return step


class _Sticks:
    """A cell's stick file: every cell that it places with the number of times it is placed, and
    every component of those cells."""

    def __init__(self, path, cell):
        self.path = path
        if not path.is_file():
            raise SizeError(f"no stick file of {cell} at {path}")
        try:
            cells = read_file(path, SKY130)
        except SticksError as error:
            raise SizeError(f"stick file of {cell}: {error}") from None
        self.top = _top(cells, cell, path)
        self.cells, self.placed = _placed(self.top)
        self.types = {(name, component.name): group.type for name, found in self.cells.items()
                      for group in found.groups for component in group.components}
        self.devices = [key for key, kind in self.types.items() if NAME.fullmatch(kind)]

    def device(self, key, where):
        cell, component = key
        if cell not in self.cells:
            raise SizeError(f"{where}: {self.path.name} places no cell {cell}")
        kind = self.types.get(key)
        if kind is None:
            raise SizeError(f"{where}: no component {component} in cell {cell} of {self.path.name}")
        if not NAME.fullmatch(kind):
            raise SizeError(f"{where}: {cell}.{component} is a {kind}, not a device")
        return device(kind)


def _top(cells, name, source):
    found = [cell for cell in cells if cell.name == name]
    if not found:
        raise SizeError(f"no CELL {name} in {source}")
    return found[0]


def _placed(top):
    """{name: cell} of the top cell and every cell that it places, and the times each is placed."""
    cells, placed = {top.name: top}, {top.name: 1}

    def visit(cell, times):
        for group in cell.groups:
            if group.cell is None:
                continue
            inner = group.cell
            if cells.setdefault(inner.name, inner) is not inner:
                raise SizeError(f"cell {top.name} places two different cells named {inner.name}")
            count = times * len(group.components)
            placed[inner.name] = placed.get(inner.name, 0) + count
            visit(inner, count)

    visit(top, 1)
    return cells, placed


# CDL

def read_cdl(text, cell, source="the CDL"):
    """{name: CdlDevice} of every device line of the cell's subcircuit. Any line that is not a
    comment, a device or the subcircuit's own header and end is refused."""
    devices = {}
    inside = done = False
    for index, line in enumerate(text.split("\n")):
        words = line.split()
        where = f"{source}:{index + 1}"
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT" and len(words) >= 2 and not inside:
            inside = words[1] == cell
            done = done or inside
            if not inside:
                raise SizeError(f"{where}: subcircuit {words[1]}, and the CDL is of {cell}")
            continue
        if keyword == ".ENDS" and inside:
            inside = False
            continue
        if not inside or keyword[0] != "M":
            raise SizeError(f"{where}: unparsed line {line.strip()!r}")
        found = _device_line(words, index, where)
        if found.name in devices:
            raise SizeError(f"{where}: device {found.name} again")
        devices[found.name] = found
    if not done:
        raise SizeError(f"{source}: no .SUBCKT {cell}")
    if inside:
        raise SizeError(f"{source}: .SUBCKT {cell} has no .ENDS")
    return devices


def _device_line(words, index, where):
    if len(words) < 6 or "=" in "".join(words[:6]):
        raise SizeError(f"{where}: a device line is NAME DRAIN GATE SOURCE BODY MODEL and its parameters")
    name, model = words[0], words[5]
    if model not in MODELS:
        raise SizeError(f"{where}: {name} is a {model}, no thick-oxide device of the part "
                        f"({', '.join(MODELS)})")
    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or key not in DEVICE_PARAMETERS:
            raise SizeError(f"{where}: {name}: parameter {word!r} is none of {', '.join(sorted(DEVICE_PARAMETERS))}")
        if key in values:
            raise SizeError(f"{where}: {name} gives {key}= twice")
        values[key] = value
    for key in ("w", "l"):
        if key not in values:
            raise SizeError(f"{where}: {name} has no {key}=")
    width, gate = _hundredths(values["w"], f"{where}: {name} w"), _hundredths(values["l"], f"{where}: {name} l")
    if gate < LEAST_LENGTH:
        raise SizeError(f"{where}: {name} has l={values['l']}, a length under {shown(LEAST_LENGTH)} um (poly.13)")
    nf, multiple = (_count(values.get(key, "1"), f"{where}: {name} {key}") for key in ("nf", "m"))
    return CdlDevice(name, MODELS[model], width, gate, nf, nf * multiple, index)


def _hundredths(text, what):
    try:
        value = Decimal(text) * 100
    except InvalidOperation:
        raise SizeError(f"{what}={text} is no number of microns") from None
    if not value.is_finite() or value != value.to_integral_value() or value <= 0:
        raise SizeError(f"{what}={text} is no positive whole number of hundredths of a micron")
    return int(value)


def _count(text, what):
    if not text.isdigit() or int(text) < 1:
        raise SizeError(f"{what}={text} is no count")
    return int(text)


# points

def _check(size, point, bounded):
    """The point's (width, step) of every group, held to the group's box, or with bounded False
    to the part's limits only."""
    unknown = sorted(set(point) - set(size.groups))
    if unknown:
        raise SizeError(f"the point names no group {', '.join(unknown)} of {size.cell}")
    missing = [name for name in size.groups if name not in point]
    if missing:
        raise SizeError(f"the point gives no width for group(s) {', '.join(missing)} of {size.cell}")
    for name, group in size.groups.items():
        value = point[name]
        if not isinstance(value, (tuple, list)) or len(value) != 2 or \
                not all(isinstance(part, int) and not isinstance(part, bool) for part in value):
            raise SizeError(f"group {name}: a point gives (finger width, length step) in whole numbers, not {value!r}")
        finger, step = value
        least, greatest = (group.least, group.greatest) if bounded else (LEAST_FINGER, column(group.channel))
        first, last = group.steps if bounded else (0, STEPS)
        if not least <= finger <= greatest:
            raise SizeError(f"group {name}: {shown(finger)} um a finger is outside {shown(least)} to "
                            f"{shown(greatest)} um")
        if not first <= step <= last:
            raise SizeError(f"group {name}: length step {step} is outside {first} to {last}")
    return point


def types(size, point, bounded=True):
    """The compactor's width map of the point: (cell, component): device type."""
    _check(size, point, bounded)
    found = {}
    for name, group in size.groups.items():
        for key in group.components:
            found[key] = component_type(group, *point[name])
    return found


def cdl(size, point, text, bounded=True):
    """The CDL text with each group's device lines at the point's width and length."""
    _check(size, point, bounded)
    devices = read_cdl(text, size.cell)
    lines = text.split("\n")
    for name, group in size.groups.items():
        finger, step = point[name]
        for device_name in group.devices:
            found = devices.get(device_name)
            if found is None:
                raise SizeError(f"group {name}: no device {device_name} in the CDL of {size.cell}")
            if found.channel != group.channel:
                raise SizeError(f"group {name}: {device_name} is {found.channel}-channel in the CDL")
            line = lines[found.line]
            line, widths = re.subn(r"(?<=\s)([wW])=\S+", lambda match: f"{match[1]}={um(finger * found.nf)}", line)
            line, lengths = re.subn(r"(?<=\s)([lL])=\S+", lambda match: f"{match[1]}={um(length(step))}", line)
            if (widths, lengths) != (1, 1):
                raise SizeError(f"group {name}: the CDL line of {device_name} has no single w= and l=")
            lines[found.line] = line
    return "\n".join(lines)


def sticks(size, point, text, bounded=True):
    """The stick text with each group's components renamed to the point's device type. Only the
    type names change, except that a statement whose components now differ in type is split into
    one statement a type, on lines of their own."""
    wanted = types(size, point, bounded)
    try:
        cells = read(text, SKY130)
    except SticksError as error:
        raise SizeError(f"stick text of {size.cell}: {error}") from None
    top = _top(cells, size.cell, "the stick text")
    found, _ = _placed(top)
    tokens = scan(text)
    starts = [0] + [index + 1 for index, char in enumerate(text) if char == "\n"]
    at = {(token.line, token.column): index for index, token in enumerate(tokens)}

    def offset(token):
        return starts[token.line - 1] + token.column - 1

    edits, renamed = [], set()
    for cell_name, cell in found.items():
        for group in cell.groups:
            keys = [(cell_name, component.name) for component in group.components]
            if not any(key in wanted for key in keys):
                continue
            renamed.update(key for key in keys if key in wanted)
            names = [wanted.get(key, group.type) for key in keys]
            first = at[(group.place.line, group.place.column)]
            if len(set(names)) == 1:
                edits.append((offset(tokens[first]), offset(tokens[first]) + len(tokens[first].text), names[0]))
                continue
            edits.append(_split(text, tokens, at, offset, group, names))

    missing = sorted(set(wanted) - renamed)
    if missing:
        raise SizeError(f"no component {', '.join(component for _, component in missing)} in cell "
                        f"{', '.join(sorted({cell for cell, _ in missing}))} of the stick text")
    for start, end, new in sorted(edits, reverse=True):
        text = text[:start] + new + text[end:]
    _same_but_types(text, size.cell, found, wanted)
    return text


def _split(text, tokens, at, offset, group, names):
    """(start, end, text) that rewrites one statement as one statement for each type."""
    first = at[(group.place.line, group.place.column)]
    last = next(index for index in range(first, len(tokens))
                if tokens[index].kind == "special" and tokens[index].value == ";")
    heads = [at[(component.place.line, component.place.column)] for component in group.components]
    ends = [head - 1 for head in heads[1:]] + [last - 1]
    pieces = [text[offset(tokens[head]):offset(tokens[end]) + len(tokens[end].text)] for head, end in zip(heads, ends)]
    for end, head in zip([first, first + 1, *ends], [first + 1, *heads, last]):
        between = text[offset(tokens[end]) + len(tokens[end].text):offset(tokens[head])]
        if between.strip(" \t\r\n,"):
            raise SizeError(f"the statement at {group.place} holds {between.strip()!r} between its components, "
                            "so it can't be split by type")
    line_start = text.rfind("\n", 0, offset(tokens[first])) + 1
    indent = text[line_start:offset(tokens[first])]
    indent = indent if not indent.strip() else ""
    statements = []
    for name in dict.fromkeys(names):
        statements.append(f"{name}: " + ", ".join(piece for piece, kind in zip(pieces, names) if kind == name) + ";")
    return offset(tokens[first]), offset(tokens[last]) + 1, ("\n" + indent).join(statements)


def _same_but_types(text, name, cells, wanted):
    """Read the edited text back: every component keeps its place and takes its new type."""
    try:
        after = _top(read(text, SKY130), name, "the edited stick text")
    except (SticksError, TechnologyError) as error:
        raise SizeError(f"the edited stick text of {name} can't be read: {error}") from None
    found, _ = _placed(after)
    for cell_name, cell in cells.items():
        old = {component.name: (group.type, component.point, component.orientation)
               for group in cell.groups for component in group.components}
        new = {component.name: (group.type, component.point, component.orientation)
               for group in found[cell_name].groups for component in group.components}
        for component, (kind, point, orientation) in old.items():
            expected = (wanted.get((cell_name, component), kind), point, orientation)
            if new.get(component) != expected:
                raise SizeError(f"the edited stick text gives {cell_name}.{component} {new.get(component)}, "
                                f"not {expected}")


def write_cdl(size, point, folder):
    """Write the cell's CDL at the point into the folder as CELL.cdl."""
    path = Path(folder) / f"{size.cell}.cdl"
    text = cdl(size, point, size.schematic.read_text())
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_back(size, point):
    """Write the point into the cell's own stick file and CDL, which stand beside its size file."""
    new_sticks = sticks(size, point, size.sticks.read_text())
    new_cdl = cdl(size, point, size.schematic.read_text())
    size.sticks.write_text(new_sticks)
    size.schematic.write_text(new_cdl)
    return size.sticks, size.schematic
