"""Width box study: every compacted cell built and judged by signoff across its size file's box.

Each point gives every width group of the cell a finger width and a length step inside the group's
bounds. The named points take every group to its least and to its greatest width, every gate to
its greatest length, and each group alone to its bounds, and the seeded points are drawn from the
whole box. A point that compacts is built with Magic in its own folder beside the tap cell, its
.mag is held to the constraints of its stick text, and signoff runs drc, abutment and lvs against
the point's own CDL. Every finished point adds a line to the study's log.jsonl, and a rerun with
the same seed and code takes it from there.

Usage, from the project's root:
    .venv/bin/python studies/width_box.py [--seed 22] [--count 40] [--workers N] [--report FILE]
"""

import argparse
import json
import multiprocessing
import random
import re
import shutil
import subprocess
import sys
import textwrap
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from nesttwig import size as sizes
from nesttwig.char.benchmark import machine, tree_state
from nesttwig.layout import build, lefcuts, magic, magread, manual, stream
from nesttwig.layout.compact import CompactError, compact
from nesttwig.size.box import RULES, shown, length
from nesttwig.sticks import SticksError, read, read_file
from nesttwig.tech import template as t
from nesttwig.tech.sky130 import SKY130

# fuzz.py sits beside this script, which the tests load by its path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from fuzz import StudyError, digest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build/study/width_box"
NAME = "width_box"
SEED = 22
COUNT = 40
EXCERPT = 200               # characters of a refusal or a failure kept
TIME_OUT = 600              # seconds for one signoff run, which takes 10 to 15 s
SIGNOFF_CHECKS = ("drc", "abutment", "lvs")
CHECKS = ("read-back",) + SIGNOFF_CHECKS
PASS = "pass"
NO_RULE = "constraints and twigs only"

CONFIG = """# written by studies/width_box.py for this point's folder
kind = "cells"
kit = "sky130"
[library]
cells = ["{tap}", "{cell}"]
layout = "{folder}/gds/{{cell}}.gds"
schematic = "{folder}/cdl/{{cell}}.cdl"
lef = ["{folder}/lef/{{cell}}.lef", "{folder}/lef/ne_site.lef"]
tap = "{tap}"
"""

BUILD_ERRORS = (build.BuildError, magic.LayoutError, magread.MagError, stream.StreamError, manual.ManualRuleError,
                lefcuts.LefCutError)


@dataclass(frozen=True)
class Point:
    names: tuple            # the first names the folder; others are points of the same values
    values: dict            # group: (finger width in hundredths, length step)

    @property
    def name(self):
        return self.names[0]

    @property
    def label(self):
        return ", ".join(self.names)


# points

def named_points(size):
    """The corners and edges of the box, in a fixed order; a point equal to an earlier one joins
    its names to that one's."""
    drawn = size.drawn()
    groups = size.groups.items()
    found = [Point(("drawn",), drawn),
             Point(("least",), {name: (group.least, group.steps[0]) for name, group in groups}),
             Point(("greatest",), {name: (group.greatest, group.step) for name, group in groups}),
             Point(("long",), {name: (group.width, group.steps[1]) for name, group in groups})]
    for name, group in groups:
        found.append(Point((f"{name}-least",), drawn | {name: (group.least, group.step)}))
        found.append(Point((f"{name}-greatest",), drawn | {name: (group.greatest, group.step)}))
    return merged(found)


def seeded_points(size, seed, count):
    """count points drawn from the whole box; the first n are the same for any count above n."""
    if count < 0:
        raise StudyError(f"the count of seeded points must be at least 0, not {count}")
    # a string seed is hashed with SHA-512, so it gives the same points in every process and run
    draw = random.Random(f"{NAME} {seed} {size.cell}")
    found = []
    for index in range(count):
        values = {name: (draw.randint(group.least, group.greatest), draw.randint(*group.steps))
                  for name, group in size.groups.items()}
        found.append(Point((f"seed-{index:02d}",), values))
    return found


def merged(points):
    kept = {}
    for point in points:
        key = tuple(sorted(point.values.items()))
        if key in kept:
            kept[key] = Point(kept[key].names + point.names, kept[key].values)
        else:
            kept[key] = point
    return list(kept.values())


def cell_points(size, seed, count):
    return merged(named_points(size) + seeded_points(size, seed, count))


def describe(size, values):
    """Finger width and gate length of every group in um, as 'n 0.65/0.50'."""
    return ", ".join(f"{name} {shown(values[name][0])}/{shown(length(values[name][1]))}" for name in size.groups)


# refusals

# the longest name first, so that licon.9 + psdm.5a is one rule and not two
RULE_NAMES = re.compile(r"(?<![\w.])(" + "|".join(re.escape(name) for name in sorted(RULES, key=len, reverse=True))
                        + r")(?!\w|\.\w)")


def refusal_rules(message):
    """The rules of the table that a refusal names, sorted."""
    return tuple(sorted(set(RULE_NAMES.findall(message))))


def rule_key(rules):
    return ", ".join(sorted(rules)) or NO_RULE


# one point

def stick_cell(text, name):
    found = [cell for cell in read(text, SKY130) if cell.name == name]
    if not found:
        raise StudyError(f"no CELL {name} in its stick text")
    return found[0]


def run_point(cell, point, seed, code, folder):
    """Compact, build and judge one point in its own folder; the point's log record."""
    size = sizes.load(cell)
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    record = {"study": NAME, "digest": code, "seed": seed, "cell": cell, "point": point.name,
              "names": list(point.names), "values": {name: list(value) for name, value in point.values.items()},
              "sites": None, "seconds": 0.0, "refusal": "", "rules": [], "checks": {}}

    [drawn] = [found for found in read_file(build.sticks(cell), SKY130) if found.name == cell]
    before = time.perf_counter()
    try:
        result = compact(drawn, sizes.types(size, point.values))
    except (CompactError, SticksError) as error:
        # the rules come from the whole message, which may name one past the excerpt
        record["refusal"] = " ".join(str(error).split())[:EXCERPT]
        record["rules"] = list(refusal_rules(str(error)))
        result = None
    except Exception as error:
        record["checks"] = crashed(error, "the compactor")
        result = None
    record["seconds"] = round(time.perf_counter() - before, 4)
    if result is None:
        return record

    record["sites"] = result.width // t.SITE
    try:
        record["checks"] = judge(size, point, result, folder)
    except StudyError:
        raise
    except Exception as error:
        record["checks"] = crashed(error, "the build")
    return record


def judge(size, point, result, folder):
    """{check: verdict} of a compacted point, built beside the tap cell with its own stick text and CDL."""
    cell = size.cell
    text = sizes.sticks(size, point.values, build.sticks(cell).read_text())
    (folder / "cells").mkdir()
    (folder / "cells" / f"{cell}.sticks").write_text(text)
    sizes.write_cdl(size, point.values, folder / "cdl")
    tap = build.tap_cell()
    shutil.copy(ROOT / "cells" / tap / f"{tap}.cdl", folder / "cdl" / f"{tap}.cdl")
    try:
        build.write_site(folder)
        build.build(tap, folder)
        mag, _, _ = build.build_drawing(result.drawing, folder)
        broken = magread.check(stick_cell(text, cell), mag)
    except BUILD_ERRORS as error:
        return {"read-back": failure(f"build: {error}")} | \
            {check: "fail: not run, the build failed" for check in SIGNOFF_CHECKS}
    checks = {"read-back": failure(f"{len(broken)} constraint(s) broken, the first {broken[0]}") if broken else PASS}

    config = folder / "signoff" / "box.toml"
    config.parent.mkdir()
    config.write_text(CONFIG.format(tap=tap, cell=cell, folder=folder.resolve()))
    try:
        done = subprocess.run(["signoff", "run", "signoff/box.toml", "--only", ",".join(SIGNOFF_CHECKS)], cwd=folder,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIME_OUT)
    except subprocess.TimeoutExpired:
        return checks | {check: f"fail: signoff timed out after {TIME_OUT} s" for check in SIGNOFF_CHECKS}
    (folder / "signoff.log").write_text(done.stdout + done.stderr)
    if done.returncode not in (0, 1):
        raise StudyError(f"{cell} {point.name}: signoff could not run (exit {done.returncode}): "
                         f"{(done.stdout + done.stderr).strip()[-300:]}")
    return checks | read_report(folder / "build" / "signoff" / "box" / "report.json", cell)


def failure(text):
    return ("fail: " + " ".join(str(text).split()))[:EXCERPT]


def crashed(error, stage):
    """Every check failed by an exception that no step expects."""
    frame = traceback.extract_tb(error.__traceback__)[-1] if error.__traceback__ else None
    where = f" at {Path(frame.filename).name}:{frame.lineno}" if frame else ""
    text = failure(f"{stage} crashed{where}: {type(error).__name__}: {error}")
    return {check: text for check in CHECKS}


def read_report(path, cell):
    """{check: verdict} of drc, abutment and lvs from signoff's report.json; a report that is
    missing, garbled or without a check or the cell fails the study."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"signoff wrote no report at {path}")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: not a JSON report: {error}") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise StudyError(f"{path} has no checks section")
    found = {}
    for check in SIGNOFF_CHECKS:
        entry = checks.get(check)
        if not isinstance(entry, dict) or not isinstance(entry.get("status"), str) or \
                not isinstance(entry.get("items"), list):
            raise StudyError(f"{path} has no {check} section with a status and items")
        items = [item for item in entry["items"] if isinstance(item, dict)]
        if len(items) != len(entry["items"]):
            raise StudyError(f"{path}: an item of {check} is no table")
        if not items:
            raise StudyError(f"{path}: {check} has no items")
        # abutment names its items by row, not by cell
        if check != "abutment" and not any(str(item.get("name", "")).split("/")[0] == cell for item in items):
            raise StudyError(f"{path}: {check} names no item of {cell}")
        failed = [f"{item.get('name')}: {item.get('text', '')}" for item in items if item.get("status") != PASS]
        if entry["status"] == PASS and not failed:
            found[check] = PASS
        else:
            found[check] = failure(f"{entry['status']}; " + "; ".join(failed))
    return found


# the log

RECORD_FIELDS = {"study": str, "digest": str, "seed": int, "cell": str, "point": str, "names": list, "values": dict,
                 "sites": (int, type(None)), "seconds": (int, float), "refusal": str, "rules": list,
                 "checks": dict}


def read_log(path):
    """Every record of the log, each checked; a line that does not parse fails the study."""
    records = []
    for number, text in enumerate(Path(path).read_text().splitlines(), 1):
        problem = None
        try:
            record = json.loads(text)
        except json.JSONDecodeError as error:
            record, problem = None, f"not JSON ({error})"
        if problem is None:
            problem = garbled(record)
        if problem:
            raise StudyError(f"{path}:{number}: {problem}; remove the line or the log")
        records.append(record)
    return records


def garbled(record):
    """What is wrong with a log record, or None."""
    if not isinstance(record, dict):
        return "not a JSON object"
    for name, kind in RECORD_FIELDS.items():
        if name not in record or not isinstance(record[name], kind) or isinstance(record[name], bool):
            return f"no valid field {name}"
    if not record["names"] or record["names"][0] != record["point"]:
        return "its names do not begin with its point"
    if not all(isinstance(value, list) and len(value) == 2 and all(type(part) is int for part in value)
               for value in record["values"].values()):
        return "its values are not (finger width, length step) pairs"
    if not all(rule in RULES for rule in record["rules"]):
        return "it names a rule that the table does not have"
    if record["refusal"]:
        if record["checks"] or record["sites"] is not None:
            return "a refused point has checks or a width"
    elif set(record["checks"]) != set(CHECKS) or not all(isinstance(value, str) for value in record["checks"].values()):
        return f"its checks are not {', '.join(CHECKS)}"
    return None


def logged(records, seed, code):
    """This seed's and code's records by (cell, point)."""
    found = {}
    for record in records:
        if record["study"] != NAME or record["seed"] != seed or record["digest"] != code:
            continue
        key = (record["cell"], record["point"])
        if key in found:
            raise StudyError(f"the log holds {key[0]} {key[1]} of seed {seed} twice")
        found[key] = record
    return found


def code_digest(cells):
    files = [Path(__file__)]
    for name in [*cells, build.tap_cell()]:
        files += sorted(path for path in (ROOT / "cells" / name).iterdir() if path.is_file())
    return digest(*files)


# a run

def compacted_cells():
    try:
        return [name for name, kind in build.cells().items() if kind == "compactor"]
    except build.BuildError as error:
        raise StudyError(str(error)) from None


def load_sizes(cells):
    try:
        return {name: sizes.load(name) for name in cells}
    except sizes.SizeError as error:
        raise StudyError(str(error)) from None


def tools():
    for tool in ("magic", "signoff"):
        if shutil.which(tool) is None:
            raise StudyError(f"{tool} is not on PATH")
    try:
        magic.magicrc()
    except magic.LayoutError as error:
        raise StudyError(str(error)) from None


def run_study(seed, count, workers, folder=FOLDER):
    """(sizes, points by cell, records by (cell, point) of those points, points taken from the log)."""
    if workers < 1:
        raise StudyError(f"the worker count must be at least 1, not {workers}")
    tools()
    cells = compacted_cells()
    if not cells:
        raise StudyError("the library has no compacted cell")
    found = load_sizes(cells)
    tap = ROOT / "cells" / build.tap_cell() / f"{build.tap_cell()}.cdl"
    if not tap.is_file():
        raise StudyError(f"no CDL of the tap cell at {tap}")
    points = {cell: cell_points(found[cell], seed, count) for cell in cells}
    code = code_digest(cells)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "log.jsonl"
    done = logged(read_log(log), seed, code) if log.exists() else {}
    for cell in cells:
        for point in points[cell]:
            record = done.get((cell, point.name))
            if record is not None and (record["values"] != {name: list(value) for name, value in point.values.items()}
                                       or record["names"] != list(point.names)):
                raise StudyError(f"the log holds {cell} {point.name} of seed {seed} at other values; remove the log")
    resumed = sum((cell, point.name) in done for cell in cells for point in points[cell])
    pending = [(cell, point) for cell in cells for point in points[cell] if (cell, point.name) not in done]

    if pending:
        pool = ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("fork"))
        try:
            with log.open("a") as stream:
                jobs = {pool.submit(run_point, cell, point, seed, code, folder / cell / point.name): (cell, point)
                        for cell, point in pending}
                for job in as_completed(jobs):
                    cell, point = jobs[job]
                    try:
                        record = job.result()
                    except StudyError:
                        raise
                    except Exception as error:
                        raise StudyError(f"{cell} {point.name}: the worker failed: {type(error).__name__}: "
                                         f"{error}") from None
                    stream.write(json.dumps(record) + "\n")
                    stream.flush()
                    done[cell, point.name] = record
                    print(f"{cell} {point.name}: {outcome(record)}", file=sys.stderr, flush=True)
        finally:
            pool.shutdown(wait=True, cancel_futures=True)
    records = {(cell, point.name): done[cell, point.name] for cell in cells for point in points[cell]}
    return found, points, records, resumed


def outcome(record):
    if record["refusal"]:
        return "refused under " + rule_key(record["rules"])
    failed = [check for check in CHECKS if record["checks"][check] != PASS]
    return f"{record['sites']} sites, " + ("failed " + ", ".join(failed) if failed else "passed")


def failed(record):
    return not record["refusal"] and any(record["checks"][check] != PASS for check in CHECKS)


def ceilings(found):
    """(cell, group, the whole refusal one hundredth past its greatest or "") of every group with a ceiling rule."""
    rows = []
    for cell, size in found.items():
        [drawn] = [model for model in read_file(build.sticks(cell), SKY130) if model.name == cell]
        for name, group in size.groups.items():
            if not group.ceiling_rule:
                continue
            values = size.drawn() | {name: (group.greatest + 1, group.step)}
            try:
                compact(drawn, sizes.types(size, values, bounded=False))
            except (CompactError, SticksError) as error:
                rows.append((cell, group, " ".join(str(error).split())))
                continue
            rows.append((cell, group, ""))
    return rows


def ceiling_moved(group, refusal):
    return not refusal or group.ceiling_rule not in refusal_rules(refusal)


# the report

def table(heading, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [heading, *rows]:
        lines.append("   * - " + "\n     - ".join(str(cell) for cell in row))
    return lines


def sites_range(values):
    if not values:
        return ""
    least, greatest = min(values), max(values)
    return str(least) if least == greatest else f"{least} to {greatest}"


def summary_rows(points, records):
    rows = []
    for cell, found in points.items():
        own = [records[cell, point.name] for point in found]
        built = [record for record in own if record["sites"] is not None]
        refused = [record for record in own if record["refusal"]]
        rows.append([cell, len(own), len(built), len(refused)]
                    + [sum(record["checks"][check] == PASS for record in built) for check in CHECKS]
                    + [sites_range([record["sites"] for record in built])])
    return rows


def point_rows(found, points, records):
    rows = []
    for cell, own in points.items():
        for point in own:
            record = records[cell, point.name]
            row = [cell, point.label, describe(found[cell], point.values), record["sites"] or "",
                   f"{1000 * record['seconds']:.0f}"]
            if record["refusal"]:
                row += ["refused: " + record["refusal"]] + [""] * len(SIGNOFF_CHECKS)
            else:
                row += [record["checks"][check] for check in CHECKS]
            rows.append(row)
    return rows


def refusal_rows(points, records):
    groups = {}
    for cell, own in points.items():
        for point in own:
            record = records[cell, point.name]
            if record["refusal"]:
                groups.setdefault(rule_key(record["rules"]), []).append(cell)
    return [[key, len(cells), ", ".join(f"{cell} {cells.count(cell)}" for cell in dict.fromkeys(cells))]
            for key, cells in sorted(groups.items(), key=lambda item: (-len(item[1]), item[0]))]


def ceiling_rows(rows):
    found = []
    for cell, group, refusal in rows:
        if not refusal:
            verdict = "compacts, so the ceiling has moved"
        elif ceiling_moved(group, refusal):
            verdict = f"refused under another rule: {refusal[:EXCERPT]}"
        else:
            verdict = refusal[:EXCERPT]
        found.append([cell, group.name, shown(group.greatest), group.ceiling_rule, verdict])
    return found


def paragraph(text):
    return textwrap.fill(text, 100).split("\n") + [""]


def report(found, points, records, ceiling_list, seed, count, workers, command, resumed, seconds):
    total = sum(len(own) for own in points.values())
    longest = {group.steps[1] for size in found.values() for group in size.groups.values()}
    long = f"which is {shown(length(longest.pop()))} um in every size file" if len(longest) == 1 else \
        "which differs between the size files"
    lines = [f".. Generated by `{command}`. Do not edit.", "", "Width box study", "===============", ""]
    lines += paragraph(
        "studies/width_box.py compacts every compacted cell of the library at points of its size file's box "
        "(doc/size_files.rst). The named points put every group at its least width and least length step "
        f"(least), every group at its greatest width (greatest), every gate at its greatest length step, {long} "
        "(long), and each group alone at its least and its greatest width with the others drawn. The other "
        f"{count} points of each cell are drawn with seed {seed} from the whole box. Points of equal values are "
        "built once under all their names. Each point that compacts is built with Magic in its own folder under "
        "build/study/width_box beside the tap cell, its .mag is held to the constraints of its stick text, and "
        "signoff runs drc, abutment and lvs against the point's own CDL. A refused point keeps the first "
        f"{EXCERPT} characters of the compactor's message.")
    lines += paragraph(
        f"The run was the command above on {tree_state()}, on {time.strftime('%Y-%m-%d')}, on {machine()}, "
        f"with {workers} worker{'s' if workers != 1 else ''}. It took {seconds / 60:.1f} minutes, and {resumed} of "
        f"its {total} points came from the log of an earlier run of the same seed and code.")

    lines += ["Summary", "-------", ""]
    lines += paragraph("The check columns count the compacted points that passed, and Sites gives the narrowest "
                       "and the widest of them.")
    lines += table(["Cell", "Points", "Compacted", "Refused", *CHECKS, "Sites"], summary_rows(points, records))

    lines += ["", "Refusals", "--------", ""]
    lines += paragraph("The refused points of every cell, by the rules that the cycle in the compactor's message "
                       "names.")
    rows = refusal_rows(points, records)
    lines += table(["Rules", "Points", "Cells"], rows) if rows else ["No point was refused."]

    lines += ["", "Ceilings", "--------", ""]
    lines += paragraph("Every group whose greatest width is under its row's column is compacted one hundredth of "
                       "a micron wider, with the other groups drawn. The refusal must name the ceiling rule.")
    lines += table(["Cell", "Group", "Greatest (um)", "Ceiling rule", "One hundredth wider"],
                   ceiling_rows(ceiling_list)) if ceiling_list else ["No group has a ceiling rule."]

    lines += ["", "Points", "------", ""]
    lines += paragraph("Widths are a finger's and lengths the gate's, both in um, and compaction is in ms.")
    lines += table(["Cell", "Point", "Finger width / length", "Sites", "Compaction", *CHECKS],
                   point_rows(found, points, records))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seed", type=int, default=SEED, help=f"seed of the drawn points (default {SEED})")
    parser.add_argument("--count", type=int, default=COUNT, help=f"drawn points a cell (default {COUNT})")
    parser.add_argument("--workers", type=int, default=1, help="worker processes (default 1)")
    parser.add_argument("--report", help="write the report here as reStructuredText")
    args = parser.parse_args(argv)

    began = time.monotonic()
    command = "python studies/width_box.py" + (f" --seed {args.seed}" if args.seed != SEED else "") \
        + (f" --count {args.count}" if args.count != COUNT else "") + f" --workers {args.workers}" \
        + (f" --report {args.report}" if args.report else "")
    try:
        found, points, records, resumed = run_study(args.seed, args.count, args.workers)
        ceiling_list = ceilings(found)
        text = report(found, points, records, ceiling_list, args.seed, args.count, args.workers, command, resumed,
                      time.monotonic() - began)
    except StudyError as error:
        print(f"{NAME}: cannot run: {error}", file=sys.stderr)
        return 2
    print(text)
    if args.report:
        Path(args.report).write_text(text)

    failures = [f"{cell} {name}" for (cell, name), record in records.items() if failed(record)]
    moved = [f"{cell} {group.name}" for cell, group, refusal in ceiling_list if ceiling_moved(group, refusal)]
    if failures:
        print(f"{NAME}: {len(failures)} point(s) failed a check: {', '.join(failures)}", file=sys.stderr)
    if moved:
        print(f"{NAME}: the ceiling of {', '.join(moved)} has moved or is refused under another rule", file=sys.stderr)
    return 1 if failures or moved else 0


if __name__ == "__main__":
    sys.exit(main())
