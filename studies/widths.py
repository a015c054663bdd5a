"""Width study of one cell on its extracted netlist.

Each candidate sets the finger width of some device groups, the width groups of the cell's size
file (nesttwig/size). Its widths go into a copy of the cell's stick file (in the component names)
and of its CDL (in the device lines), and the copy is compacted, held to its constraints, streamed
and extracted by `signoff extract` in the candidate's own folder. The suggested places of a stick
file fit its drawn widths, and a width that moves a strap past them can make the copy fail to
compact, so a candidate may carry edits of the stick text, which the table lists. The cell's
specification bench then runs at its three loads and both corners. The table gives the signed
mismatch, 100 (t_rise - t_fall) / mean, so a positive figure is a slow rising edge.

Usage, from the project's root after `make cells`:
    .venv/bin/python studies/widths.py CELL [--workers N] [--report FILE]
"""

import argparse
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from nesttwig import size as sizes
from nesttwig.char import bench
from nesttwig.char.spice import read_corners
from nesttwig.layout import build, compact, magread
from nesttwig.sticks import read_file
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
class Candidate:
    widths: dict            # group: finger width in hundredths
    edits: tuple = ()       # (old, new) replacements in the stick text, each found once
    why: str = ""           # what the edits do


@dataclass(frozen=True)
class Study:
    cell: str
    bench: str
    loads: tuple            # fF
    candidates: tuple       # Candidate, ..., the drawn widths first

    @property
    def size(self):
        try:
            return sizes.load(self.cell)
        except sizes.SizeError as error:
            raise StudyError(str(error)) from None

    @property
    def drawn(self):
        """Each group's finger width in hundredths, as the stick file has it."""
        return {name: group.width for name, group in self.size.groups.items()}


# ne_buf_4: the forms of tests/cases/sky130_buf4_x4.sticks for wider p-channel fingers, and the
# plain source twig that n-channel fingers of 0.57 um or less allow
FULL_COLUMN = (
    ("power_left 388,784, power_right 1012,784", "power_left 388,794, power_right 1012,794, bar_left 466,312, bar_right 934,312"),
    ("poly: = mn2.gate 466,312 (g2) mp2.gate;", "poly (100): = mn2.gate bar_left (mp2.gate) (g2) bar_right;"),
)
NO_GROUND_NOTCH = (("li1: VGND = mn2.source ground_left ground_right VGND;", "li1: VGND = mn2.source VGND;"),)

STUDIES = {
    "ne_buf_4": Study(
        cell="ne_buf_4",
        bench="benches/buf_4.sp",
        loads=(20, 60, 180),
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
        cell="ne_ebufn_2",
        bench="benches/ebufn_2.sp",
        loads=(10, 30, 90),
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


def point(size, widths):
    """The drawn point with each named group at its finger width."""
    unknown = sorted(set(widths) - set(size.groups))
    if unknown:
        raise StudyError(f"{size.cell} has no width group {', '.join(unknown)}")
    return size.drawn() | {name: (finger, size.groups[name].step) for name, finger in widths.items()}


# Candidates may pass the size file's ceilings, since their stick edits move them, so the points
# are held to the part's limits only.
def variant_sticks(text, study, widths, edits=()):
    """The stick file, edited, with each group's components renamed to their new type."""
    cell = study.cell
    for old, new in edits:
        if text.count(old) != 1:
            raise StudyError(f"{cell}: the edit of {old!r} finds it {text.count(old)} times, not once")
        text = text.replace(old, new)
    size = study.size
    try:
        return sizes.sticks(size, point(size, widths), text, bounded=False)
    except sizes.SizeError as error:
        raise StudyError(f"{cell}: {error}") from None


def variant_cdl(text, study, widths):
    """The CDL with each group's device lines at the new finger width."""
    size = study.size
    try:
        return sizes.cdl(size, point(size, widths), text, bounded=False)
    except sizes.SizeError as error:
        raise StudyError(f"{study.cell}: {error}") from None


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
    sticks.write_text(variant_sticks((ROOT / "cells" / cell / f"{cell}.sticks").read_text(), study, widths,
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
