"""Characterise cells from the netlists of `signoff extract` and write Liberty, Verilog and datasheets.

Usage: python -m nesttwig.char [--build DIR] [--workers N] CELL ...
"""

import argparse
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import datasheet, liberty, specify, verilog
from .characterise import Characteriser
from .measure import MeasureError
from .spice import SpiceError, read_corners

ROOT = Path(__file__).resolve().parents[2]
LIMITS = "signoff/ne.limits.toml"
PENDING = "signoff/pending"
PREFIX = "library:char:between:"
GENERATOR = "`make char` (python -m nesttwig.char)"


class CharError(Exception):
    pass


def area_of(lef):
    path = Path(lef)
    if not path.is_file():
        raise CharError(f"no LEF at {path}, so no area")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise CharError(f"{path} has no SIZE")
    return float(match.group(1)) * float(match.group(2))


def characterise_all(names, build, workers, between=True):
    """{(cell, corner name): Result or None}, and the corners. Cells with no pin to simulate get None."""
    corners = read_corners(ROOT / LIMITS)
    logics = {name: verilog.read(ROOT / "cells" / name / f"{name}.v") for name in names}
    jobs = [(name, corner) for name in names for corner in corners if logics[name].inputs or logics[name].outputs]

    def one(job):
        name, corner = job
        folder = Path(build) / "char" / name / corner.name
        result = Characteriser(logics[name], Path(build) / "extracted" / f"{name}.spice", corner, folder).characterise(between)
        (folder / "result.json").write_text(json.dumps(result.as_dict(), indent=1) + "\n")
        return result

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(jobs, pool.map(one, jobs)))
    found = {(name, corner.name): results.get((name, corner)) for name in names for corner in corners}
    return logics, corners, found


def write_views(names, build, logics, corners, results):
    areas = {name: area_of(Path(build) / "lef" / f"{name}.lef") for name in names}
    libraries = {}
    for corner in corners:
        path = Path(build) / "lib" / f"{liberty.library_name(corner)}.lib"
        cells = [(logics[name], results[name, corner.name], areas[name]) for name in names]
        liberty.write(path, corner, cells, GENERATOR)
        libraries[corner.name] = liberty.read(path)
    typical = next((corner for corner in corners if corner.process == "tt"), None)
    if typical is None:
        raise CharError(f"{LIMITS} has no typical corner for the specify blocks")
    committed_lib = f"lib/{liberty.library_name(typical)}.lib"
    for name in names:
        specify.write(f"cells/{name}/{name}.v", libraries[typical.name], committed_lib, name,
                      Path(build) / "verilog" / f"{name}.v", GENERATOR, ROOT)
        datasheet.write(Path(build) / "datasheets" / f"{name}.md", logics[name], corners, libraries, areas[name], GENERATOR,
                        ROOT / LIMITS)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nesttwig.char", description=__doc__.splitlines()[0])
    parser.add_argument("--build", default="build", help="build folder with extracted/ and lef/ (default: build)")
    parser.add_argument("--workers", type=int, default=2, help="ngspice sessions at once (default: 2)")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    began = time.monotonic()
    try:
        logics, corners, results = characterise_all(args.cells, args.build, args.workers)
        write_views(args.cells, args.build, logics, corners, results)
    except (CharError, SpiceError, MeasureError, liberty.LibertyError, specify.SpecifyError,
            datasheet.DatasheetError, verilog.FunctionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for (name, corner), result in results.items():
        if result:
            print(f"{name} {corner}: {result.runs} runs in {result.seconds:.1f} s")
    try:
        listed = listed_misses(ROOT / PENDING)
    except CharError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    lines, missed = between_report(results, listed)
    print("\n".join(lines))
    print(f"characterised {len(args.cells)} cells at {len(corners)} corners with {args.workers} workers in "
          f"{time.monotonic() - began:.1f} s")
    stale = sorted(key for key in listed if key.split("/")[0] in args.cells and key not in missed)
    unlisted = [line for key, line in missed.items() if key not in listed]
    if stale:
        print(f"error: {PENDING} lists between-point misses that now hold; remove the rows:",
              *(f"{PREFIX}{key}" for key in stale), sep="\n  ", file=sys.stderr)
    if unlisted:
        print(f"error: between grid points the tables miss signoff's bound in {len(unlisted)} places that {PENDING} "
              "does not list; add index points:", *unlisted, sep="\n  ", file=sys.stderr)
    return 3 if stale or unlisted else 0


def item_of(name, corner, arc, edge, quantity):
    """The key of one table's between-point figure, as a pending row names it."""
    kind = "" if arc.get("kind", "combinational") == "combinational" else "/" + arc["kind"].split("_")[-1]
    return f"{name}/{corner}/{arc['related']}-{arc['pin']}{kind}/{edge}/{quantity}"


def listed_misses(path):
    """The between-point misses that the pending list holds, by key."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"no pending list at {path}")
    listed = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith(PREFIX):
            words = line.split(None, 1)
            key = words[0][len(PREFIX):]
            if key.count("/") != 4 or len(words) < 2:
                raise CharError(f"{path}:{number}: a between-point row is {PREFIX}CELL/CORNER/ARC/EDGE/QUANTITY "
                                "and its reason")
            listed.add(key)
    return listed


def between_report(results, listed=frozenset()):
    """(a line for each arc, edge and quantity; {key: line} of the tables that miss the bound halfway
    between points). A line says whether its miss is listed."""
    lines, missed = [], {}
    for (name, corner), result in results.items():
        for arc in result.arcs if result else []:
            for edge, quantities in arc["between"].items():
                for quantity, worst in quantities.items():
                    key = item_of(name, corner, arc, edge, quantity)
                    line = f"{key} between points: {100 * worst['share_of_allowed']:.0f} % of the allowed error"
                    if worst["share_of_allowed"] > 1:
                        missed[key] = line
                        line += " (listed miss)" if key in listed else " (miss)"
                    lines.append(line)
    return lines, missed


if __name__ == "__main__":
    sys.exit(main())
