"""Width study of one cell on its extracted netlist.

Each candidate sets the finger width of some device groups. Its widths go into a copy of the
cell's stick file (in the component names) and of its CDL (in the device lines), and the copy is
compacted, held to its constraints, streamed and extracted by `signoff extract` in the
candidate's own folder. The suggested places of a stick file fit its drawn widths, and a width
that moves a strap past them can make the copy fail to compact, so a candidate may carry edits of
the stick text, which the table lists. The cell's specification bench then runs at its three loads and both
corners. The table gives the signed mismatch, 100 (t_rise - t_fall) / mean, so a positive figure
is a slow rising edge.

Usage, from the project's root after `make cells`:
    .venv/bin/python studies/widths.py CELL [--workers N] [--report FILE]
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from nesttwig.char import bench
from nesttwig.char.spice import read_corners
from nesttwig.layout import build, compact, magread
from nesttwig.sticks import read, read_file, write
from nesttwig.sticks.model import ComponentGroup
from nesttwig.tech import template as t
from nesttwig.tech.sky130 import SKY130

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build/study/widths"
SLEW = 200e-12
FF = 1e-15
STUDY_CONFIG = """kind = "cells"
kit = "sky130"
[library]
cells = ["{cell}"]
layout = "{folder}/gds/{{cell}}.gds"
schematic = "{folder}/cells/{{cell}}.cdl"
"""


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Group:
    """Devices whose fingers share one width: their stick components and their CDL device lines."""
    prefix: str             # NHV or PHV
    fingers: int
    components: tuple
    devices: tuple


@dataclass(frozen=True)
class Candidate:
    widths: dict            # group: finger width in hundredths
    edits: tuple = ()       # (old, new) replacements in the stick text, each found once
    why: str = ""           # what the edits do


@dataclass(frozen=True)
class Study:
    bench: str
    loads: tuple            # fF
    groups: dict            # name: Group
    drawn: dict             # name: finger width in hundredths, as the stick file has it
    candidates: tuple       # Candidate, ..., the drawn widths first


# ne_buf_4: the forms of tests/cases/sky130_buf4_x4.sticks for wider p-channel fingers, and the
# plain source twig that n-channel fingers of 0.57 um or less allow
FULL_COLUMN = (
    ("power_left 388,784, power_right 1012,784", "power_left 388,794, power_right 1012,794, bar_left 466,312, bar_right 934,312"),
    ("poly: = mn2.gate 466,312 (g2) mp2.gate;", "poly (100): = mn2.gate bar_left (mp2.gate) (g2) bar_right;"),
)
NO_GROUND_NOTCH = (("li1: VGND = mn2.source ground_left ground_right VGND;", "li1: VGND = mn2.source VGND;"),)

STUDIES = {
    "ne_buf_4": Study(
        bench="benches/buf_4.sp",
        loads=(20, 60, 180),
        groups={
            "n1": Group("NHV", 1, ("mn1",), ("MN0",)),
            "p1": Group("PHV", 1, ("mp1",), ("MP0",)),
            "n2": Group("NHV", 4, ("mn2",), ("MN1", "MN2", "MN3", "MN4")),
            "p2": Group("PHV", 4, ("mp2",), ("MP1", "MP2", "MP3", "MP4")),
        },
        drawn={"n1": 65, "p1": 170, "n2": 65, "p2": 150},
        candidates=(
            Candidate({"n1": 65, "p1": 170, "n2": 65, "p2": 150}),
            Candidate({"n1": 65, "p1": 170, "n2": 65, "p2": 170}, FULL_COLUMN, "power points at 794 and a poly bar between the gate bars"),
            Candidate({"n1": 65, "p1": 170, "n2": 65, "p2": 160}, FULL_COLUMN, "power points at 794 and a poly bar between the gate bars"),
            Candidate({"n1": 65, "p1": 170, "n2": 65, "p2": 140}),
            Candidate({"n1": 65, "p1": 170, "n2": 65, "p2": 130}),
            Candidate({"n1": 65, "p1": 120, "n2": 65, "p2": 150}),
            Candidate({"n1": 50, "p1": 170, "n2": 65, "p2": 150}),
            Candidate({"n1": 65, "p1": 170, "n2": 55, "p2": 150}, NO_GROUND_NOTCH, "no li1 twig in the ground notch"),
            Candidate({"n1": 65, "p1": 170, "n2": 57, "p2": 150}, NO_GROUND_NOTCH, "no li1 twig in the ground notch"),
        ),
    ),
    "ne_ebufn_2": Study(
        bench="benches/ebufn_2.sp",
        loads=(10, 30, 90),
        groups={
            "ni": Group("NHV", 1, ("mna", "mnt"), ("MNA", "MNT")),
            "pi": Group("PHV", 1, ("mpa", "mpt"), ("MPA", "MPT")),
            "ns": Group("NHV", 1, ("ne1", "nd1", "nd2", "ne2"), ("MNE1", "MND1", "MND2", "MNE2")),
            "ps": Group("PHV", 1, ("pe1", "pd1", "pd2", "pe2"), ("MPE1", "MPD1", "MPD2", "MPE2")),
        },
        drawn={"ni": 59, "pi": 168, "ns": 62, "ps": 168},
        candidates=(
            Candidate({"ni": 59, "pi": 168, "ns": 62, "ps": 168}),
            Candidate({"ni": 65, "pi": 168, "ns": 65, "ps": 168}),
            Candidate({"ni": 60, "pi": 168, "ns": 65, "ps": 168}),
            Candidate({"ni": 58, "pi": 168, "ns": 61, "ps": 168}),
            Candidate({"ni": 60, "pi": 168, "ns": 63, "ps": 168}),
            Candidate({"ni": 55, "pi": 168, "ns": 62, "ps": 168}),
            Candidate({"ni": 58, "pi": 168, "ns": 58, "ps": 168}),
            Candidate({"ni": 48, "pi": 168, "ns": 48, "ps": 168}),
            Candidate({"ni": 65, "pi": 160, "ns": 65, "ps": 160}),
            Candidate({"ni": 65, "pi": 150, "ns": 65, "ps": 150}),
            Candidate({"ni": 65, "pi": 168, "ns": 65, "ps": 158}),
            Candidate({"ni": 65, "pi": 140, "ns": 60, "ps": 140}),
            Candidate({"ni": 58, "pi": 168, "ns": 62, "ps": 168}),
            Candidate({"ni": 60, "pi": 168, "ns": 62, "ps": 168}),
            Candidate({"ni": 57, "pi": 168, "ns": 61, "ps": 168}),
            Candidate({"ni": 59, "pi": 168, "ns": 61, "ps": 168}),
        ),
    ),
}


def component_type(group, finger, length=50):
    total = finger * group.fingers
    return f"{group.prefix}_W{total:03d}" + (f"_L{length:03d}" if length != 50 else "") + (
        f"_F{group.fingers}" if group.fingers > 1 else "")


def variant_sticks(text, cell, study, widths, edits=()):
    """The stick file, edited, with each group's components renamed to their new type."""
    for old, new in edits:
        if text.count(old) != 1:
            raise StudyError(f"{cell}: the edit of {old!r} finds it {text.count(old)} times, not once")
        text = text.replace(old, new)
    cells = read(text, SKY130)
    top = next((found for found in cells if found.name == cell), None)
    if top is None:
        raise StudyError(f"no CELL {cell} in its stick file")
    types = {}
    for name, finger in widths.items():
        for component in study.groups[name].components:
            types[component] = component_type(study.groups[name], finger)
    seen = set()
    groups = []
    for group in top.groups:
        kept = [component for component in group.components if component.name not in types]
        if kept:
            groups.append(ComponentGroup(group.type, group.params, kept, group.place))
        for component in group.components:
            if component.name in types:
                if not SKY130.knows(group.type):
                    raise StudyError(f"{cell}: {component.name} is a {group.type}, not a device")
                seen.add(component.name)
                groups.append(ComponentGroup(types[component.name], group.params, [component], group.place))
    missing = sorted(set(types) - seen)
    if missing:
        raise StudyError(f"{cell}: no component {', '.join(missing)} in the stick file")
    top.groups = groups
    return write(cells)


def variant_cdl(text, study, widths):
    """The CDL with each group's device lines at the new finger width."""
    lines = text.split("\n")
    for name, finger in widths.items():
        for device in study.groups[name].devices:
            found = [index for index, line in enumerate(lines) if line.split()[:1] == [device]]
            if len(found) != 1:
                raise StudyError(f"the CDL has {len(found)} device lines named {device}, not one")
            line, count = re.subn(r"\bw=\S+", f"w={finger / 100:g}", lines[found[0]])
            if count != 1:
                raise StudyError(f"the CDL line of {device} has no single w=")
            lines[found[0]] = line
    return "\n".join(lines)


def label(widths):
    return " ".join(f"{name} {finger / 100:.2f}" for name, finger in widths.items())


def folder_name(widths):
    return "_".join(f"{name}{finger}" for name, finger in widths.items())


def run_candidate(cell, candidate, folder):
    """{(corner, load fF): signed mismatch %} and the width in sites of one candidate."""
    study = STUDIES[cell]
    widths = candidate.widths
    folder = Path(folder)
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    sticks = folder / "cells" / f"{cell}.sticks"
    sticks.write_text(variant_sticks((ROOT / "cells" / cell / f"{cell}.sticks").read_text(), cell, study, widths,
                                     candidate.edits))
    cdl = folder / "cells" / f"{cell}.cdl"
    cdl.write_text(variant_cdl((ROOT / "cells" / cell / f"{cell}.cdl").read_text(), study, widths))

    result = compact.compact_file(sticks, cell)
    mag, _, _ = build.build_drawing(result.drawing, folder)
    [source] = [found for found in read_file(sticks, SKY130) if found.name == cell]
    broken = magread.check(source, mag)
    if broken:
        raise StudyError(f"{cell} {label(widths)}: {len(broken)} constraint(s) broken: {broken[0]}")

    (folder / "signoff").mkdir(exist_ok=True)
    config = folder / "signoff" / "widths.toml"
    config.write_text(STUDY_CONFIG.format(cell=cell, folder=folder.resolve()))
    done = subprocess.run(["signoff", "extract", str(config.relative_to(folder)), cell], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    netlist = folder / "build" / "extracted" / f"{cell}.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise StudyError(f"{cell} {label(widths)}: signoff extract failed: {(done.stdout + done.stderr).strip()[-400:]}")

    figures = {}
    for corner in read_corners(ROOT / "signoff/ne.limits.toml"):
        for load in study.loads:
            found = bench.run(ROOT / study.bench, netlist, cell, corner, folder / "bench" / f"{corner.name}_{load}",
                              SLEW, load * FF)
            figures[corner.name, load] = found["signed_pct"]
    return figures, round(result.width / t.SITE)


def run_study(cell, workers):
    study = STUDIES.get(cell)
    if study is None:
        raise StudyError(f"no width study of {cell}; known: {', '.join(sorted(STUDIES))}")
    if not study.candidates:
        raise StudyError(f"the width study of {cell} has no candidates")
    if study.candidates[0].widths != study.drawn or study.candidates[0].edits:
        raise StudyError(f"the first candidate of {cell} must be the drawn widths {label(study.drawn)}, unedited")
    folders = [FOLDER / cell / folder_name(candidate.widths) for candidate in study.candidates]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(run_candidate, cell, candidate, folder) for candidate, folder in zip(study.candidates, folders)]
        rows = []
        for candidate, job in zip(study.candidates, jobs):
            try:
                figures, sites = job.result()
                rows.append((candidate, figures, sites, ""))
            except Exception as error:
                rows.append((candidate, {}, None, f"failed: {error}"))
    return rows


def worst(figures):
    return max(abs(value) for value in figures.values())


def report(cell, rows, command, revision):
    study = STUDIES[cell]
    corners = [corner.name for corner in read_corners(ROOT / "signoff/ne.limits.toml")]
    heading = ["Finger widths (um)", "Sites"] + [f"{corner.split('_')[0]} {load} fF" for corner in corners for load in study.loads] + ["Worst"]
    lines = [f".. Generated by `{command}` on {revision}. Do not edit.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - " + "\n     - ".join(heading))
    for candidate, figures, sites, failure in rows:
        widths = candidate.widths
        cells = [label(widths) + (" (drawn)" if widths == study.drawn else "") + (f", {candidate.why}" if candidate.why else "")]
        if failure:
            cells += [failure.replace("\n", " ")[:200]] + [""] * (len(heading) - 2)
        else:
            cells += [str(sites)] + [f"{figures[corner, load]:+.1f} %" for corner in corners for load in study.loads]
            cells += [f"{worst(figures):.1f} %"]
        lines.append("   * - " + "\n     - ".join(cells))
    return "\n".join(lines) + "\n"


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise StudyError(f"git describe failed: {done.stderr.strip()}")
    return f"commit {done.stdout.strip()}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--report", help="write the table here as reStructuredText")
    args = parser.parse_args(argv)
    try:
        rows = run_study(args.cell, args.workers)
        command = "python studies/widths.py " + args.cell + (f" --report {args.report}" if args.report else "")
        text = report(args.cell, rows, command, revision())
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(text)
    if args.report:
        Path(args.report).write_text(text)
    if rows[0][3]:
        print(f"error: the drawn widths of {args.cell} {rows[0][3]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
