"""Characterisation time by cell at several worker counts, written as a short report.

Usage: python -m nesttwig.char.benchmark [--build DIR] [--workers 1 2 8] [--load CELL [--repeats N]]
       [--before REVISION] --report FILE CELL ...
It reads the netlists of `signoff extract` from DIR/extracted and runs in DIR/benchmark. --load
times the start of a session and one operating point of CELL with the kit's `.lib` line and with
the corner section's own lines, and compares the figures at the reference point both ways.
--before carries the timing table of the report as committed at REVISION into the new report.
"""

import argparse
import os
import platform
import re
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

from . import verilog
from .__main__ import LIMITS, ROOT, characterise_all
from .arcs import find_arcs
from .characterise import REFERENCE_LOAD, REFERENCE_SLEW, Characteriser
from .measure import MeasureError
from .spice import Session, SpiceError, model_lines, models_path, read_corners


class BenchmarkError(Exception):
    pass


def machine():
    name = platform.processor() or platform.machine()
    try:
        for line in Path("/proc/cpuinfo").read_text().split("\n"):
            if line.startswith("model name"):
                name = line.split(":", 1)[1].strip()
                break
    except OSError:
        pass
    return f"{name}, {os.cpu_count()} cores seen"


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def tree_state():
    """The commit, and the files under nesttwig/ that differ from it."""
    done = subprocess.run(["git", "status", "--porcelain", "--", "nesttwig"], cwd=ROOT, capture_output=True, text=True)
    changed = sorted(line[3:] for line in done.stdout.splitlines() if line[3:].endswith(".py"))
    if not changed:
        return f"commit {commit()}"
    return f"commit {commit()} with uncommitted changes to {', '.join(changed)}"


def kit_line(process):
    """The `.lib` line that the decks used before the corner's section was expanded."""
    return [f'.lib "{models_path()}" {process}']


def characteriser_for(name, netlist, corner, folder, models):
    logic = verilog.read(ROOT / "cells" / name / f"{name}.v")
    characteriser = Characteriser(logic, netlist, corner, folder)
    characteriser.bench.models = models
    return characteriser


def reference_figures(characteriser):
    """{figure name: value} of one session at the grid's reference point: delay, transition and
    energy of every arc's cases, each input's capacitance and the leakage of every state."""
    found = {}
    with Session(characteriser.bench, characteriser.folder) as session:
        characteriser.session = session
        for arc in find_arcs(characteriser.logic):
            for case in arc.cases:
                figures = characteriser.measure_arc(arc, case, *characteriser.grid.reference)
                for quantity, value in figures.items():
                    found[f"{arc.name} {case.label(arc.related)} {quantity}"] = value
        for pin in characteriser.logic.inputs:
            for edge, farads in characteriser.input_capacitance(pin).items():
                found[f"{pin} {edge} capacitance"] = farads
        for state in characteriser.leakage():
            found[f"leakage {state['when']}"] = state["watts"]
    return found


def largest_difference(first, second):
    """The largest relative difference between two sets of figures of the same names."""
    if first.keys() != second.keys():
        raise BenchmarkError(f"the figures differ in name: {sorted(first.keys() ^ second.keys())}")
    return max((abs(first[name] - second[name]) / max(abs(first[name]), abs(second[name])) if first[name] or second[name]
                else 0.0) for name in first)


def time_load(characteriser, repeats):
    """(seconds of each start of a session and one operating point, the operating point's currents)."""
    times, currents = [], None
    levels = {pin: 0.0 for pin in characteriser.logic.inputs}
    for _ in range(repeats):
        began = time.monotonic()
        with Session(characteriser.bench, characteriser.folder) as session:
            currents = session.operating_point(levels)
        times.append(time.monotonic() - began)
    return times, currents


def measure_load(name, build, repeats):
    """A row for each corner: (corner, seconds with the .lib line, seconds with the section's lines,
    largest difference of the currents), and the largest difference of the reference figures."""
    netlist = Path(build) / "extracted" / f"{name}.spice"
    corners = read_corners(ROOT / LIMITS)
    rows = []
    for corner in corners:
        ways = {}
        for way, models in (("lib", kit_line(corner.process)), ("section", model_lines(corner.process))):
            folder = Path(build) / "benchmark" / "load" / corner.name / way
            ways[way] = time_load(characteriser_for(name, netlist, corner, folder, models), repeats)
        rows.append((corner.name, ways["lib"][0], ways["section"][0], largest_difference(ways["lib"][1], ways["section"][1])))
        print(f"{name} {corner.name}: median {statistics.median(ways['lib'][0]):.2f} s with .lib, "
              f"{statistics.median(ways['section'][0]):.2f} s with the section's lines")

    corner = corners[0]
    figures = [reference_figures(characteriser_for(name, netlist, corner, Path(build) / "benchmark" / "load" / f"reference_{way}",
                                                   models))
               for way, models in (("lib", kit_line(corner.process)), ("section", model_lines(corner.process)))]
    reference = (corner.name, len(figures[0]), largest_difference(*figures))
    print(f"{name} {corner.name}: {reference[1]} figures at the reference point, largest difference {reference[2]:.2e}")
    return rows, reference


def committed_run(revision, report):
    """The timing table of the report as committed at revision, as timing_table gives it."""
    path = Path(report).resolve().relative_to(ROOT).as_posix()
    done = subprocess.run(["git", "show", f"{revision}:{path}"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise BenchmarkError(f"no {path} at {revision}: {done.stderr.strip()}")
    return timing_table(done.stdout, f"{path} at {revision}")


def timing_table(text, where):
    """(command, run, table lines) of a report's own timing table, the first in the report."""
    command = re.search(r"Generated by `([^`]+)`", text)
    run = re.search(r"^The run was the command above on (.+)\.$", text, re.M)
    table = re.search(r"^\.\. list-table::\n   :header-rows: 1\n\n   \* - Workers\n(?:   .*\n)+", text, re.M)
    if not (command and run and table):
        raise BenchmarkError(f"{where} holds no timing table with its command and run")
    return command.group(1), run.group(1), table.group(0).rstrip("\n").split("\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nesttwig.char.benchmark", description=__doc__.splitlines()[0])
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int, nargs="+", default=[1, 2, 8])
    parser.add_argument("--load", metavar="CELL")
    parser.add_argument("--repeats", type=int, default=3)
    parser.add_argument("--before", metavar="REVISION")
    parser.add_argument("--report", required=True)
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)
    if args.repeats < 1:
        parser.error("--repeats must be at least 1")
    command = " ".join(["python -m nesttwig.char.benchmark", *(sys.argv[1:] if argv is None else argv)])
    try:
        lines = report_lines(args, command)
    except (BenchmarkError, SpiceError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    Path(args.report).write_text("\n".join(lines) + "\n")
    return 0


def report_lines(args, command):
    before = committed_run(args.before, args.report) if args.before else None

    rows = {}
    for workers in args.workers:
        folder = Path(args.build) / "benchmark" / f"workers{workers}"
        if folder.exists():
            shutil.rmtree(folder)
        (folder / "extracted").mkdir(parents=True)
        for name in args.cells:
            shutil.copy(Path(args.build) / "extracted" / f"{name}.spice", folder / "extracted")
        began = time.monotonic()
        _, corners, results = characterise_all(args.cells, folder, workers, between=True)
        wall = time.monotonic() - began
        sessions = {name: sum(result.seconds for (cell, _), result in results.items() if cell == name and result)
                    for name in args.cells}
        runs = {name: sum(result.runs for (cell, _), result in results.items() if cell == name and result) for name in args.cells}
        rows[workers] = (sessions, runs, wall)
        print(f"{workers} workers: {wall:.1f} s")
    load = measure_load(args.load, args.build, args.repeats) if args.load else None

    # timing table
    names = [corner.name for corner in corners]
    lines = [f".. Generated by `{command}`. Do not edit.", "",
             "Characterisation time", "=====================", "",
             f"Each cell is characterised at {' and '.join(names)}, one ngspice session for each cell and corner, "
             "with the grid, the side-state probes, the points between the grid's points, the pin capacitances and "
             "the leakage states. Every deck holds the model lines of its corner's section of the kit's combined "
             "library, with absolute include paths, in place of a `.lib` line. The cell columns add the sessions "
             "of both corners, and the last column is the wall time of the whole run.", "",
             f"The run was the command above on {tree_state()}, on {time.strftime('%Y-%m-%d')}, on {machine()}.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Workers"]
    lines += [f"     - {name} (s)" for name in args.cells] + ["     - Wall time (s)"]
    for workers, (sessions, runs, wall) in rows.items():
        lines.append(f"   * - {workers}")
        lines += [f"     - {sessions[name]:.1f}" if runs[name] or sessions[name] else "     - no session" for name in args.cells]
        lines.append(f"     - {wall:.1f}")
    first = next(iter(rows.values()))
    lines += ["", "ngspice runs a cell over both corners: " + ", ".join(f"{name} {first[1][name]}" for name in args.cells) + "."]

    # model loading
    if load:
        loads, (reference_corner, count, difference) = load
        lines += ["", "Model loading", "-------------", "",
                  f"A `.lib FILE SECTION` line makes ngspice read every section of the kit's combined library, not only "
                  f"the one it names. The table gives the time from starting a session on {args.load} to the end of one "
                  f"operating point, the median of {args.repeats} sessions each way, with the `.lib` line and with the "
                  f"section's own lines. The last column is the largest relative difference of the operating point's "
                  f"supply and input currents between the two ways. The run is the one above.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Corner", "     - With the .lib line (s)", "     - With the section's lines (s)",
                  "     - Currents, largest difference"]
        for corner, library, section, currents in loads:
            lines += [f"   * - {corner}", f"     - {statistics.median(library):.2f}",
                      f"     - {statistics.median(section):.2f}", f"     - {currents:.1e}"]
        lines += ["", f"At {reference_corner}, the {count} figures of {args.load} at the reference point "
                  f"({REFERENCE_SLEW * 1000:g} ps input transition, {REFERENCE_LOAD:g} fF per unit of drive) were "
                  f"measured in one session each way: the delay, transition and energy of every case of every arc, "
                  f"the pin capacitances and the leakage of every state. The largest relative difference between "
                  f"the two sessions is {difference:.1e}."]

    # the earlier run
    if before:
        earlier_command, earlier_run, table = before
        lines += ["", "Before the section's lines", "--------------------------", "",
                  f"The decks took their models from a `.lib` line before the section's lines. This table is carried "
                  f"from the report as committed at {args.before}, whose run was `{earlier_command}` on {earlier_run}.", "",
                  *table]
    return lines


if __name__ == "__main__":
    sys.exit(main())
