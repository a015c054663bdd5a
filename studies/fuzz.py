"""Seeded fuzz runs shared by fuzz_sticks.py and fuzz_compact.py.

Each input is generated from (seed, index) alone and judged in a worker process. The index range
is cut into chunks of a fixed size, so the result does not depend on the worker count, and each
chunk adds one line to the study's log.jsonl as it ends. A rerun with the same seed resumes from
the log, and the smallest input of every fault kind is regenerated into the faults folder.
"""

import argparse
import json
import multiprocessing
import os
import random
import re
import resource
import sys
import time
import traceback
from collections import Counter
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from hashlib import sha256
from pathlib import Path

import nesttwig

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = Path(nesttwig.__file__).resolve().parent
FAULT = "fault"
SLOWEST = 5

# A worker gets this much address space, so that a runaway allocation is a MemoryError at once
# rather than a machine that swaps.
MEMORY = 2 << 30

# the run folder of this process, for judges that read their input from a file
RUN = None


class StudyError(Exception):
    pass


@dataclass
class Case:
    index: int
    data: bytes             # the input as its fault file holds it
    mutations: tuple        # names of the mutations applied, in order
    payload: dict = field(default_factory=dict)
    note: str = ""          # how to judge the input by hand


@dataclass
class Verdict:
    outcome: str
    kind: str = None        # fault kind
    message: str = ""


@dataclass(frozen=True)
class Study:
    name: str
    folder: Path
    chunk: int              # inputs per chunk, fixed for a study
    outcomes: tuple         # outcomes other than a fault, in report order
    generate: object        # (seed, index) -> Case
    judge: object           # Case -> outcome or Verdict
    digest: str             # of the study and the judged code; a log of another digest is not resumed
    script: str             # the study's script, for the fault headers


@dataclass
class Summary:
    inputs: int = 0
    seconds: float = 0.0
    outcomes: Counter = field(default_factory=Counter)
    mutations: dict = field(default_factory=dict)       # mutation: Counter of outcomes
    faults: dict = field(default_factory=dict)          # kind: record of its smallest input, with its count
    slowest: list = field(default_factory=list)
    chunks: int = 0
    resumed: int = 0


def inputs(count):
    return f"{count:,} input" + ("" if count == 1 else "s")


def rng(name, seed, index):
    # a string seed is hashed with SHA-512, so it gives the same numbers in every process and run
    return random.Random(f"{name} {seed} {index}")


def digest(*files):
    """Hash of the given files and of every module of the nesttwig package."""
    hashed = sha256()
    for path in [Path(file) for file in files] + sorted(PACKAGE.rglob("*.py")):
        hashed.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return hashed.hexdigest()[:16]


def chunks(count, size):
    if count < 1:
        raise StudyError(f"the count must be at least 1, not {count}")
    return [(start, min(start + size, count)) for start in range(0, count, size)]


# judging

def fault_kind(error):
    """The exception type and the innermost frame of the package, else of the project, else any."""
    frames = traceback.extract_tb(error.__traceback__)
    for inside in (PACKAGE, ROOT):
        mine = [frame for frame in frames if _within(frame.filename, inside)]
        if mine:
            return f"{type(error).__name__} {Path(mine[-1].filename).name}:{mine[-1].name}"
    if frames:
        return f"{type(error).__name__} {Path(frames[-1].filename).name}:{frames[-1].name}"
    return type(error).__name__


def _within(filename, folder):
    try:
        Path(os.path.realpath(filename)).relative_to(folder)
    except ValueError:
        return False
    return True


def judged(judge, case):
    """The judge's verdict on one input; any exception that escapes the judge is a fault."""
    try:
        found = judge(case)
    except StudyError:
        raise
    except Exception as error:
        return Verdict(FAULT, fault_kind(error), f"{type(error).__name__}: {str(error)[:400]}")
    return found if isinstance(found, Verdict) else Verdict(found)


def smaller(kept, found):
    """The record of the smaller input, the lower index on a tie."""
    if kept is None:
        return found
    return found if (found["size"], found["index"]) < (kept["size"], kept["index"]) else kept


def slowest(records, count=SLOWEST):
    """The slowest inputs, the lower index first on a tie."""
    return sorted(records, key=lambda record: (-record["seconds"], record["index"]))[:count]


def scratch():
    """A file in this process's run folder, for an input that must be read from disk."""
    if RUN is None:
        raise StudyError("no run folder is set for this process")
    return Path(RUN) / f"input-{os.getpid()}.sticks"


def judge_chunk(study, seed, start, end):
    """The log line of the inputs start to end - 1."""
    began = time.perf_counter()
    outcomes, mutations, faults, times = Counter(), {}, {}, []
    for index in range(start, end):
        before = time.perf_counter()
        try:
            case = study.generate(seed, index)
        except Exception as error:
            raise StudyError(f"input {index} of seed {seed} can't be generated: {fault_kind(error)}: {error}") from None
        verdict = judged(study.judge, case)
        seconds = time.perf_counter() - before
        if verdict.outcome != FAULT and verdict.outcome not in study.outcomes:
            raise StudyError(f"the judge of {study.name} gave input {index} the unknown outcome {verdict.outcome!r}")

        outcomes[verdict.outcome] += 1
        for mutation in dict.fromkeys(case.mutations):
            mutations.setdefault(mutation, Counter())[verdict.outcome] += 1
        times = slowest(times + [{"index": index, "seconds": round(seconds, 4), "mutations": list(case.mutations)}])
        if verdict.outcome == FAULT:
            found = {"index": index, "size": len(case.data), "mutations": list(case.mutations),
                     "message": verdict.message}
            kept = faults.get(verdict.kind)
            count = kept["count"] + 1 if kept else 1
            faults[verdict.kind] = dict(smaller(kept, found), count=count)

    if RUN is not None and scratch().exists():
        scratch().unlink()
    return {"study": study.name, "digest": study.digest, "seed": seed, "start": start, "end": end,
            "outcomes": dict(outcomes), "mutations": {name: dict(counts) for name, counts in mutations.items()},
            "faults": faults, "slowest": times, "seconds": round(time.perf_counter() - began, 3)}


def _worker(run):
    global RUN
    RUN = run
    limit_memory()


def limit_memory():
    _, hard = resource.getrlimit(resource.RLIMIT_AS)
    limit = MEMORY if hard == resource.RLIM_INFINITY else min(MEMORY, hard)
    resource.setrlimit(resource.RLIMIT_AS, (limit, hard))


# the log

LINE_FIELDS = {"study": str, "digest": str, "seed": int, "start": int, "end": int, "outcomes": dict,
               "mutations": dict, "faults": dict, "slowest": list, "seconds": (int, float)}
FAULT_FIELDS = {"index": int, "size": int, "count": int, "mutations": list, "message": str}
SLOW_FIELDS = {"index": int, "seconds": (int, float), "mutations": list}


def read_log(path, study):
    """Every line of the log, each checked; a line that does not parse fails the run."""
    lines = []
    for number, text in enumerate(Path(path).read_text().splitlines(), 1):
        line, problem = _parsed(text, study)
        if problem:
            raise StudyError(f"{path}:{number}: {problem}; remove the log or rerun with --fresh")
        lines.append(line)
    return lines


def _parsed(text, study):
    """The line and None, or None and what is wrong with it."""
    try:
        line = json.loads(text)
    except json.JSONDecodeError as error:
        return None, f"not JSON ({error})"
    if not isinstance(line, dict):
        return None, "not a JSON object"
    for name, kind in LINE_FIELDS.items():
        if not isinstance(line.get(name), kind) or isinstance(line.get(name), bool):
            return None, f"no valid field {name}"

    start, end = line["start"], line["end"]
    if line["study"] == study.name and not (0 <= start < end <= start + study.chunk and start % study.chunk == 0):
        return None, f"the inputs {start} to {end} are no chunk of {study.chunk}"
    counts = list(line["outcomes"].values())
    if not all(isinstance(count, int) and count >= 0 for count in counts) or sum(counts) != end - start:
        return None, f"its outcomes do not count the {end - start} inputs of its chunk"
    for kind, record in line["faults"].items():
        if not _holds(record, FAULT_FIELDS):
            return None, f"the record of fault kind {kind!r} is incomplete"
        if not start <= record["index"] < end:
            return None, f"the smallest input of fault kind {kind!r} lies outside its chunk"
    if not all(_holds(record, SLOW_FIELDS) for record in line["slowest"]):
        return None, "a record of its slowest inputs is incomplete"
    return line, None


def _holds(record, fields):
    return isinstance(record, dict) and all(isinstance(record.get(name), kind) for name, kind in fields.items())


def logged(study, seed, lines):
    """The lines of this study and seed by their (start, end)."""
    found = {}
    for line in lines:
        if line["study"] != study.name or line["seed"] != seed:
            continue
        if line["digest"] != study.digest:
            raise StudyError(f"the log of seed {seed} was written by another version of {study.name} or of nesttwig "
                             f"(digest {line['digest']}, now {study.digest}); rerun with --fresh")
        key = (line["start"], line["end"])
        if key in found:
            raise StudyError(f"the log holds the inputs {key[0]} to {key[1]} of seed {seed} twice")
        found[key] = line
    return found


def merge(lines):
    summary = Summary()
    for line in lines:
        summary.chunks += 1
        summary.inputs += line["end"] - line["start"]
        summary.seconds += line["seconds"]
        summary.outcomes.update(line["outcomes"])
        for mutation, counts in line["mutations"].items():
            summary.mutations.setdefault(mutation, Counter()).update(counts)
        for kind, record in line["faults"].items():
            kept = summary.faults.get(kind)
            count = record["count"] + (kept["count"] if kept else 0)
            summary.faults[kind] = dict(smaller(kept, record), count=count)
        summary.slowest = slowest(summary.slowest + line["slowest"])
    return summary


# a run

def run(study, seed, count, workers, fresh=False):
    if workers < 1:
        raise StudyError(f"the worker count must be at least 1, not {workers}")
    wanted = chunks(count, study.chunk)
    log = Path(study.folder) / "log.jsonl"
    if fresh and log.exists():
        log.unlink()
    done = logged(study, seed, read_log(log, study) if log.exists() else [])
    resumed = sum(chunk in done for chunk in wanted)
    pending = [chunk for chunk in wanted if chunk not in done]

    run_folder = Path(study.folder) / "run"
    run_folder.mkdir(parents=True, exist_ok=True)
    if pending:
        context = multiprocessing.get_context("fork")
        pool = ProcessPoolExecutor(workers, mp_context=context, initializer=_worker, initargs=(str(run_folder),))
        try:
            with log.open("a") as stream:
                jobs = {pool.submit(judge_chunk, study, seed, start, end): (start, end) for start, end in pending}
                for job in as_completed(jobs):
                    try:
                        line = job.result()
                    except BrokenProcessPool:
                        start, end = jobs[job]
                        raise StudyError(f"a worker died during the inputs {start} to {end} of seed {seed}; "
                                         "the chunks logged so far are kept") from None
                    stream.write(json.dumps(line) + "\n")
                    stream.flush()
                    done[jobs[job]] = line
        finally:
            pool.shutdown(wait=True, cancel_futures=True)

    summary = merge([done[chunk] for chunk in wanted])
    summary.resumed = resumed
    keep_faults(study, seed, summary)
    return summary


def slug(kind):
    return re.sub(r"[^A-Za-z0-9_.-]+", "_", kind).strip("_")


def fault_path(study, kind):
    return Path(study.folder) / "faults" / f"{slug(kind)}.sticks"


def keep_faults(study, seed, summary):
    """Regenerate the smallest input of each fault kind into the faults folder, with a header file."""
    folder = Path(study.folder) / "faults"
    folder.mkdir(parents=True, exist_ok=True)
    for old in [*folder.glob("*.sticks"), *folder.glob("*.txt")]:
        old.unlink()
    for kind, record in sorted(summary.faults.items()):
        case = study.generate(seed, record["index"])
        if len(case.data) != record["size"]:
            raise StudyError(f"input {record['index']} of seed {seed} regenerates as {len(case.data)} bytes, not the "
                             f"{record['size']} logged; its generation must depend on the seed and index alone")
        path = fault_path(study, kind)
        path.write_bytes(case.data)
        path.with_suffix(".txt").write_text(
            f"{kind}\n"
            f"seed {seed}, index {record['index']}, {record['size']} bytes, {inputs(record['count'])} of this kind\n"
            f"mutations: {', '.join(case.mutations)}\n"
            + (f"{case.note}\n" if case.note else "")
            + f"message: {record['message']}\n"
            f"again: .venv/bin/python {study.script} --seed {seed} --show {record['index']}\n")


# reports

def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if _within(path, ROOT) else str(path)


def report(study, seed, count, workers, summary):
    lines = [f"{study.name}: seed {seed}, {count:,} inputs in {summary.chunks} chunks of {study.chunk} "
             f"({summary.resumed} from the log), {workers} worker{'s' if workers != 1 else ''}"]
    width = max(len(name) for name in (*study.outcomes, FAULT))
    for outcome in (*study.outcomes, FAULT):
        lines.append(f"  {outcome:<{width}}  {summary.outcomes.get(outcome, 0):>9,}")
    if summary.inputs:
        lines.append(f"{1000 * summary.seconds / summary.inputs:.1f} s per 1,000 inputs on one worker")

    lines.append("\nInputs by mutation and outcome:")
    width = max((len(name) for name in summary.mutations), default=0)
    for mutation, counts in sorted(summary.mutations.items()):
        parts = [f"{outcome} {counts[outcome]:,}" for outcome in (*study.outcomes, FAULT) if counts.get(outcome)]
        lines.append(f"  {mutation:<{width}}  " + ", ".join(parts))

    lines.append("\nSlowest inputs:")
    for record in summary.slowest:
        lines.append(f"  index {record['index']}: {record['seconds']:.2f} s ({', '.join(record['mutations'])})")

    if summary.faults:
        lines.append(f"\nFault kinds ({len(summary.faults)}), each with its smallest input:")
        for kind, record in sorted(summary.faults.items()):
            lines.append(f"  {kind}: {inputs(record['count'])}, smallest {record['size']:,} bytes (index "
                         f"{record['index']}): {shown(fault_path(study, kind))}")
            lines.append(f"    {record['message'][:200]}")
    else:
        lines.append("\nNo faults.")
    return "\n".join(lines)


def parser(doc, count):
    found = argparse.ArgumentParser(description=doc.splitlines()[0])
    found.add_argument("--seed", type=int, default=21)
    found.add_argument("--count", type=int, default=count, help=f"inputs (default {count:,})")
    found.add_argument("--workers", type=int, default=1, help="worker processes (default 1)")
    found.add_argument("--fresh", action="store_true", help="start a new log instead of resuming")
    found.add_argument("--show", type=int, metavar="INDEX", help="print one input and its verdict, and run nothing")
    return found


def show(study, seed, index):
    """Print one input to stdout and what it is and how it was judged to stderr."""
    global RUN
    case = study.generate(seed, index)
    run_folder = Path(study.folder) / "run"
    run_folder.mkdir(parents=True, exist_ok=True)
    RUN = str(run_folder)
    limit_memory()
    verdict = judged(study.judge, case)
    print(f"seed {seed}, index {index}, {len(case.data)} bytes, mutations: {', '.join(case.mutations)}",
          file=sys.stderr)
    if case.note:
        print(case.note, file=sys.stderr)
    sys.stdout.buffer.write(case.data)
    sys.stdout.flush()
    outcome = f"{verdict.outcome}: {verdict.kind}: {verdict.message}" if verdict.outcome == FAULT else verdict.outcome
    print(f"verdict: {outcome}", file=sys.stderr)
    return 0


def main(study, arguments):
    """Run a study from its command line; 1 when a fault was found, 2 when the study can't run."""
    try:
        if arguments.show is not None:
            return show(study, arguments.seed, arguments.show)
        summary = run(study, arguments.seed, arguments.count, arguments.workers, arguments.fresh)
    except StudyError as error:
        print(f"{study.name}: cannot run: {error}", file=sys.stderr)
        return 2
    print(report(study, arguments.seed, arguments.count, arguments.workers, summary))
    return 1 if summary.faults else 0
