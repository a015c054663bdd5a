"""Fuzz of the compactor on mutated stick cells.

Every input is a cell of cells/ or tests/cases/sky130_* that compacts unmutated, with one to
three mutations of its model: moved places, renamed widths inside the part's bins, added and
removed constraints, swapped places, renamed nets, dropped twigs and, rarely, a chain of cells
that each place the one before as an instance. The mutant is written with the stick writer and
read back, and one that the reader refuses counts as unread. The compactor must compact the others
or refuse them with a CompactError or SticksError, and a compacted cell must write back to a stick
file that reads back equal, holds the compacted places and breaks none of its own constraints.

With --build N, the first N inputs that compact and whose mutations keep the circuit (moved and
swapped places, added and removed constraints) are built with Magic in their own folders under
built/, held to their constraints in the .mag, and judged by signoff's drc and lvs against the
source's CDL. Mutants with renamed widths are not built, because their CDL would need the same
edit, nor are instance chains, which have no CDL.

Usage, from the project's root:
    .venv/bin/python studies/fuzz_compact.py [--seed 21] [--count 10000] [--workers N] [--fresh] [--build N]
    .venv/bin/python studies/fuzz_compact.py --seed 21 --show INDEX
"""

import functools
import json
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from nesttwig.layout import build, magic, magread
from nesttwig.layout.compact import CompactError, compact, instanced
from nesttwig.sticks import SticksError, reach, read, violations, write
from nesttwig.sticks.model import Chain, ComponentGroup, Constraint, Coordinate, Edge, Field
from nesttwig.tech import template as t
from nesttwig.tech.sky130 import DEVICES, LEAST_FINGER, LEAST_LENGTH, NAME as DEVICE, SKY130

# the shared framework sits beside this script, which the tests load by its path
sys.path.insert(0, str(Path(__file__).resolve().parent))
import fuzz  # noqa: E402
from fuzz import Case, StudyError, Verdict  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build/study/fuzz_compact"
NAME = "fuzz_compact"
CHUNK = 50
COUNT = 10_000
OUTCOMES = ("compacted", "refused", "unread")

# mutations that leave the circuit as it was, so that the source's CDL still describes the cell
KEEPS_CIRCUIT = {"moved place", "added constraint", "removed constraint", "swapped places"}
CHAINS = (1, 2, 10, 50, 97, 98, 99, 100, 120)
# up to the reader's 30 digits, since a mutant is written to a stick file before it is compacted
HUGE_DIGITS = (12, 20, 29, 30)


@dataclass(frozen=True)
class Source:
    path: str               # from the project's root
    name: str               # the top-level cell
    text: str


@dataclass(frozen=True)
class Sources:
    compacted: tuple        # Source of every cell that compacts unmutated
    macros: tuple           # (path, cell)
    refused: tuple          # (path, cell, message)


PLACES = (("cells", "*/*.sticks"), ("tests/cases", "sky130_*.sticks"))


def source_files(root):
    return [path for folder, pattern in PLACES for path in sorted((root / folder).glob(pattern))]


@functools.cache
def _sources(root):
    paths = []
    for folder, pattern in PLACES:
        found = sorted((root / folder).glob(pattern))
        if not found:
            raise StudyError(f"no stick files {pattern} in {root / folder}")
        paths += found

    compacted, macros, refused = [], [], []
    for path in paths:
        relative = str(path.relative_to(root))
        text = path.read_bytes().decode("utf-8")
        try:
            cells = read(text, SKY130, relative)
            reach(cells, SKY130, relative)
        except SticksError as error:
            refused += [(relative, "", str(error))]
            continue
        for cell in cells:
            if cell.kind == "MACRO":
                macros.append((relative, cell.name))
                continue
            try:
                compact(cell)
            except (CompactError, SticksError) as error:
                refused.append((relative, cell.name, str(error)))
                continue
            except Exception as error:
                raise StudyError(f"{relative}: the compactor fails on cell {cell.name} unmutated: "
                                 f"{fuzz.fault_kind(error)}: {error}") from None
            compacted.append(Source(relative, cell.name, text))
    if not compacted:
        raise StudyError(f"no stick cell under {root} compacts")
    return Sources(tuple(compacted), tuple(macros), tuple(refused))


def sources():
    return _sources(ROOT)


# mutations of the model

def _components(cell):
    return [component for group in cell.groups for component in group.components]


def _offset(rng):
    if rng.random() < 0.8:
        return rng.choice((-1, 1)) * rng.randint(1, 60)
    return rng.choice((-1, 1)) * rng.randint(60, 400)


def moved_place(rng, cell):
    component = rng.choice(_components(cell))
    x, y = component.point
    axes = rng.choice(("X", "Y", "XY"))
    component.point = (x + _offset(rng) if "X" in axes else x, y + _offset(rng) if "Y" in axes else y)


def renamed_width(rng, cell):
    devices = [(group, component) for group in cell.groups if DEVICE.fullmatch(group.type)
               for component in group.components]
    if not devices:
        return
    group, component = rng.choice(devices)
    match = DEVICE.fullmatch(group.type)
    prefix, width = match[1], int(match[2])
    length, fingers = int(match[3] or LEAST_LENGTH), int(match[4] or 1)
    widest = DEVICES[prefix][3] // 10
    finger = width // fingers
    if rng.random() < 0.5:
        choices = [value for value in range(finger - 10, finger + 11) if LEAST_FINGER <= value <= widest]
    else:
        choices = list(range(LEAST_FINGER, widest + 1))
    choices = [value for value in choices if value != finger] or [finger]
    new = rng.choice(choices) * fingers
    kind = f"{prefix}_W{new:03d}" + (f"_L{length}" if length != LEAST_LENGTH else "") + \
        (f"_F{fingers}" if fingers != 1 else "")

    # the component leaves its group for one of its own, as the width study renames a device
    at = cell.groups.index(group)
    group.components.remove(component)
    cell.groups.insert(at + 1, ComponentGroup(kind, None, [component], group.place))
    if not group.components:
        cell.groups.remove(group)


def _number(rng):
    if rng.random() < 0.85:
        return rng.randint(-100, 400)
    return rng.choice((1, -1)) * int("9" * rng.choice(HUGE_DIGITS))


def _term(rng, cell, axis):
    names = list(cell.components())
    draw = rng.random()
    if draw < 0.75 and names:
        displacement = _number(rng) if rng.random() < 0.4 else None
        return Field(rng.choice(names), axis, displacement)
    if draw < 0.9:
        return Edge(rng.choice(("LEFT", "RIGHT") if axis == "X" else ("BOTTOM", "TOP")))
    return Coordinate(abs(_number(rng)))


def added_constraint(rng, cell):
    """A chain of two or three terms, or a third of the time a bound on the cell's width."""
    if rng.random() < 1 / 3:
        axis, operators = "X", [rng.choice(("<", "<", "="))]
        names = list(cell.components())
        low = Field(rng.choice(names), "X", _number(rng)) if names and rng.random() < 0.5 else \
            Coordinate(abs(_number(rng)))
        terms = [low, Edge("RIGHT")]
    else:
        axis = rng.choice(("X", "Y"))
        terms = [_term(rng, cell, axis) for _ in range(rng.choice((2, 2, 2, 3)))]
        operators = [rng.choice(("<", "<", "=", ">")) for _ in terms[1:]]
    cell.constraints.insert(rng.randint(0, len(cell.constraints)), Constraint(Chain(terms, operators), axis))


def removed_constraint(rng, cell):
    if cell.constraints:
        cell.constraints.pop(rng.randrange(len(cell.constraints)))


def swapped_places(rng, cell):
    components = _components(cell)
    if len(components) >= 2:
        first, second = rng.sample(components, 2)
        first.point, second.point = second.point, first.point


def renamed_net(rng, cell):
    if not cell.twigs:
        return
    twig = rng.choice(cell.twigs)
    names = sorted({other.name for other in cell.twigs if other.name} - {twig.name})
    twig.name = rng.choice([*names, f"net{rng.randint(0, 99)}", None])


def dropped_twig(rng, cell):
    if cell.twigs:
        cell.twigs.pop(rng.randrange(len(cell.twigs)))


MUTATIONS = {
    "moved place": (4, moved_place),
    "renamed width": (3, renamed_width),
    "added constraint": (3, added_constraint),
    "removed constraint": (3, removed_constraint),
    "swapped places": (2, swapped_places),
    "renamed net": (2, renamed_net),
    "dropped twig": (2, dropped_twig),
    "instance chain": (0.25, None),
}


def chain_text(cell, depth):
    """Cells that each place the one before at the origin, the first of them placing the cell;
    only the rails and wells of the template join them."""
    unit = Fraction(10 * cell.scale[0], cell.scale[1])
    top = Fraction(t.HEIGHT) / unit
    if top.denominator != 1:
        return "", cell.name
    lines, previous = [], cell.name
    for level in range(depth):
        name = f"{cell.name}_in{level}"
        lines += [f"CELL {name} {cell.scale[0]} {cell.scale[1]}", "COMPONENTS",
                  f"  CONNECTOR (power): VPWR 0,{top}, VPB 0,{top};", "  CONNECTOR (ground): VGND 0,0, VNB 0,0;",
                  f"  {previous}: inner 0,0;", "TWIGS", "CONSTRAINTS", "  BOTTOM = VGND.Y = VNB.Y;",
                  "  TOP = VPWR.Y = VPB.Y;", "END"]
        previous = name
    return "".join(line + "\n" for line in lines), previous


def generate(seed, index):
    rng = fuzz.rng(NAME, seed, index)
    source = rng.choice(sources().compacted)
    names = list(MUTATIONS)
    chosen = rng.choices(names, weights=[MUTATIONS[name][0] for name in names], k=rng.randint(1, 3))
    chosen.sort(key=lambda name: name == "instance chain")

    cells = read(source.text, SKY130)
    [cell] = [cell for cell in cells if cell.name == source.name]
    for name in chosen:
        if name != "instance chain":
            MUTATIONS[name][1](rng, cell)
    text, target = write(cells), source.name
    if "instance chain" in chosen:
        more, target = chain_text(cell, rng.choice(CHAINS))
        text += more
    keeps = set(chosen) <= KEEPS_CIRCUIT
    return Case(index, text.encode("utf-8"), tuple(chosen), {"cell": target, "source": source, "keeps": keeps},
                f"compact cell {target}, a mutant of {source.name} in {source.path}")


# judging

def judge(case):
    try:
        cells = read(case.data.decode("utf-8"), SKY130)
        reach(cells, SKY130)
    except SticksError:
        return "unread"
    [cell] = [cell for cell in cells if cell.name == case.payload["cell"]]
    try:
        result = compact(cell)
    except (CompactError, SticksError):
        return "refused"
    return held(result) or "compacted"


def compacted_cells(cell):
    """The cell and the top-level cells that its instances reach, the cell first."""
    tops, seen, stack = [], set(), [cell]
    while stack:
        found = stack.pop()
        if id(found) in seen:
            continue
        seen.add(id(found))
        top = found
        while top.parent is not None:
            top = top.parent
        if all(top is not kept for kept in tops):
            tops.append(top)
        stack += [group.cell for group in found.groups if group.cell is not None]
    return tops


def held(result):
    """A fault verdict when the written-back cell does not read back equal, moves a place or breaks
    one of its constraints, else None."""
    written = compacted_cells(result.cell)
    text = write(written)
    try:
        back = read(text, SKY130)
    except SticksError as error:
        return Verdict(fuzz.FAULT, "round trip refused", f"the reader refuses the written-back cell: {error}"[:400])
    if back != written:
        return Verdict(fuzz.FAULT, "round trip", "the written-back cells read back unequal")
    if write(back) != text:
        return Verdict(fuzz.FAULT, "round trip", "the written-back cells read back write other text")

    top = back[0]
    unit = Fraction(10 * top.scale[0], top.scale[1])
    places = {name: tuple(unit * value for value in component.point) for name, component in top.components().items()}
    if places != result.places:
        moved = sorted(name for name in places if places[name] != result.places.get(name))
        return Verdict(fuzz.FAULT, "written-back places", f"the written-back cell moves {', '.join(moved[:5])}")

    edges = {"LEFT": 0, "BOTTOM": 0, "RIGHT": result.width / unit, "TOP": t.HEIGHT / unit}
    broken = violations(top, edges=edges)
    for inner in instanced(top):
        broken += violations(inner)
    if broken:
        return Verdict(fuzz.FAULT, "broken constraint", f"{len(broken)} broken, the first {broken[0]}"[:400])
    return None


# builds

TAP = "ne_tapvpwrvgnd_1"
SIGNOFF_CONFIG = """kind = "cells"
kit = "sky130"
[library]
cells = ["{tap}", "{cell}"]
layout = "{folder}/gds/{{cell}}.gds"
schematic = "{folder}/cdl/{{cell}}.cdl"
lef = ["{folder}/lef/{{cell}}.lef", "{folder}/lef/ne_site.lef"]
tap = "{tap}"
"""


def schematic(name):
    """The CDL of a source cell, or None."""
    for path in (ROOT / "cells" / name / f"{name}.cdl", ROOT / "tests" / "cases" / f"{name}.cdl"):
        if path.is_file():
            return path
    return None


def buildable(seed, count, wanted):
    """The first indices below count whose input keeps its circuit, has a CDL and compacts."""
    found = []
    for index in range(count):
        if len(found) == wanted:
            break
        case = generate(seed, index)
        if case.payload["keeps"] and schematic(case.payload["cell"]) and judge(case) == "compacted":
            found.append(index)
    return found


def run_signoff(folder):
    return subprocess.run(["signoff", "run", "signoff/fuzz.toml", "--only", "drc,lvs"], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)


def build_one(seed, index, folder):
    """Build one input in its own folder: (index, mutations, {check: verdict}, passed)."""
    case = generate(seed, index)
    name = case.payload["cell"]
    folder = Path(folder) / str(index)
    shutil.rmtree(folder, ignore_errors=True)
    verdicts = {}

    cells = read(case.data.decode("utf-8"), SKY130)
    [cell] = [cell for cell in cells if cell.name == name]
    result = compact(cell)
    (folder / "sticks").mkdir(parents=True)
    (folder / "sticks" / f"{name}.sticks").write_bytes(case.data)
    try:
        build.write_site(folder)
        build.build(TAP, folder)
        mag, _, _ = build.build_drawing(result.drawing, folder)
        broken = magread.check(cell, mag)
    except (build.BuildError, magic.LayoutError, magread.MagError) as error:
        return index, case.mutations, {"build": f"fail: {error}"[:300]}, False
    verdicts["read-back"] = f"fail: {len(broken)} broken, the first {broken[0]}" if broken else "pass"

    (folder / "cdl").mkdir()
    shutil.copy(schematic(name), folder / "cdl" / f"{name}.cdl")
    shutil.copy(schematic(TAP), folder / "cdl" / f"{TAP}.cdl")
    (folder / "signoff").mkdir()
    (folder / "signoff" / "fuzz.toml").write_text(SIGNOFF_CONFIG.format(tap=TAP, cell=name, folder=folder.resolve()))
    done = run_signoff(folder)
    (folder / "signoff.log").write_text(done.stdout + done.stderr)
    report = folder / "build" / "signoff" / "fuzz" / "report.json"
    if not report.is_file():
        raise StudyError(f"input {index}: signoff wrote no report (exit {done.returncode}): "
                         f"{(done.stdout + done.stderr).strip()[-300:]}")
    checks = json.loads(report.read_text()).get("checks", {})
    for check in ("drc", "lvs"):
        if check not in checks:
            raise StudyError(f"input {index}: the signoff report in {report} has no {check}")
        failed = [item["name"] for item in checks[check].get("items", []) if item.get("status") != "pass"]
        status = checks[check].get("status")
        verdicts[check] = status + (f": {', '.join(failed[:4])}" if failed else "")
    return index, case.mutations, verdicts, all(verdict == "pass" for verdict in verdicts.values())


def build_study(seed, count, wanted, workers, folder=FOLDER):
    indices = buildable(seed, count, wanted)
    if len(indices) < wanted:
        print(f"only {len(indices)} of the {count:,} inputs compact and keep their circuit")
    with ProcessPoolExecutor(workers) as pool:
        rows = list(pool.map(build_one, [seed] * len(indices), indices, [Path(folder) / "built"] * len(indices)))
    lines = [f"Built {len(rows)} compacted inputs under {fuzz.shown(Path(folder) / 'built')}:"]
    for index, mutations, verdicts, passed in rows:
        case = generate(seed, index)
        judged = ", ".join(f"{check} {verdict}" for check, verdict in verdicts.items())
        lines.append(f"  index {index} ({case.payload['cell']}; {', '.join(mutations)}): {judged}")
    failed = sum(not passed for *_, passed in rows)
    lines.append(f"{failed} of {len(rows)} built inputs failed")
    return "\n".join(lines), failed


def study(folder=FOLDER):
    files = (__file__, fuzz.__file__, *source_files(ROOT))
    return fuzz.Study(NAME, Path(folder), CHUNK, OUTCOMES, generate, judge, fuzz.digest(*files),
                      "studies/fuzz_compact.py")


def main(argv=None):
    parser = fuzz.parser(__doc__, COUNT)
    parser.add_argument("--build", type=int, default=0, metavar="N",
                        help="build the first N compacted inputs that keep their circuit and judge them in signoff")
    arguments = parser.parse_args(argv)
    found = study()
    try:
        known = sources()
    except StudyError as error:
        print(f"{NAME}: cannot run: {error}", file=sys.stderr)
        return 2
    if arguments.show is None:
        print(f"{len(known.compacted)} source cells compact unmutated; not fuzzed: {len(known.macros)} MACROs and "
              f"{len(known.refused)} cells that the compactor refuses")
    status = fuzz.main(found, arguments)
    if status == 2 or arguments.show is not None or not arguments.build:
        return status
    try:
        text, failed = build_study(arguments.seed, arguments.count, arguments.build, arguments.workers)
    except StudyError as error:
        print(f"{NAME}: cannot build: {error}", file=sys.stderr)
        return 2
    print("\n" + text)
    return 1 if failed else status


if __name__ == "__main__":
    sys.exit(main())
