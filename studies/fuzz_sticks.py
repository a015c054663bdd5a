"""Fuzz of the stick reader, checker and writer on mutated stick files.

Every input is a stick file of cells/ or tests/cases with one to three mutations: bit flips,
token edits, numbers made zero, negative, huge or fractional, unbalanced brackets, a cut, a splice
of two files, long names and deep nesting. The reader must give cells or refuse with a SticksError,
every cell it gives must reach, solve and list its violations without any other exception, and
writing the cells and reading them again must give equal cells and the same text. Inputs with
flipped bits are read from a file by read_file, the others as text by read.

Usage, from the project's root:
    .venv/bin/python studies/fuzz_sticks.py [--seed 21] [--count 1000000] [--workers N] [--fresh]
    .venv/bin/python studies/fuzz_sticks.py --seed 21 --show INDEX
"""

import functools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from nesttwig.sticks import CircularConstraint, SticksError, reach, read, read_file, solve, violations, write
from nesttwig.sticks.model import walk
from nesttwig.sticks.scan import FIELDS, KEYWORDS
from nesttwig.tech.nmos import NMOS
from nesttwig.tech.sky130 import SKY130

# the shared framework sits beside this script, which the tests load by its path
sys.path.insert(0, str(Path(__file__).resolve().parent))
import fuzz  # noqa: E402
from fuzz import Case, StudyError, Verdict  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build/study/fuzz_sticks"
NAME = "fuzz_sticks"
CHUNK = 500
COUNT = 1_000_000
OUTCOMES = ("read", "refused", "circular")
TECHNOLOGIES = {"sky130": SKY130, "nmos": NMOS}

TOKEN = re.compile(r"[A-Za-z][A-Za-z0-9_]*|[0-9]+|[^\sA-Za-z0-9]")
NUMBER = re.compile(r"(?<![A-Za-z0-9_])-?[0-9]+")
WORD = re.compile(r"(?<![A-Za-z0-9_])[A-Za-z][A-Za-z0-9_]*")
FIELD = re.compile(r"(?<![A-Za-z0-9_])[A-Za-z][A-Za-z0-9_]*\.[XY](?![A-Za-z0-9_])")
ENTRY = re.compile(r"=\s*([A-Za-z][A-Za-z0-9_]*(?:\.[A-Za-z][A-Za-z0-9_]*)?)")
OPENING = re.compile(r"(?<![A-Za-z0-9_])(?:CELL|MACRO)\s+([A-Za-z][A-Za-z0-9_]*)")
FIXED = KEYWORDS | set(FIELDS) | {"N", "M"}

# sizes just under, at and past the reader's limits (30 digits, 100 levels of nesting)
DIGITS = (10, 19, 20, 29, 30, 31, 40)
NAME_LENGTHS = (16, 64, 255, 256, 1024, 10000)
DEPTHS = (1, 2, 50, 98, 99, 100, 101, 150)
CHAINS = (2, 10, 97, 98, 99, 100, 150, 500)
RINGS = (3, 30, 300, 1000)


@dataclass(frozen=True)
class Source:
    path: str               # from the project's root
    text: str
    technology: str


def technology_of(path):
    if path.parts[0] == "cells":
        return "sky130"
    prefix = path.name.split("_")[0]
    if prefix not in TECHNOLOGIES:
        raise StudyError(f"{path} names no known technology by its prefix")
    return prefix


PLACES = (("cells", "*/*.sticks"), ("tests/cases", "*.sticks"))


def source_files(root):
    return [path for folder, pattern in PLACES for path in sorted((root / folder).glob(pattern))]


@functools.cache
def _sources(root):
    found = []
    for folder, pattern in PLACES:
        paths = sorted((root / folder).glob(pattern))
        if not paths:
            raise StudyError(f"no stick files in {root / folder}")
        for path in paths:
            relative = path.relative_to(root)
            try:
                text = path.read_bytes().decode("utf-8")
            except UnicodeDecodeError as error:
                raise StudyError(f"{relative} is not UTF-8: {error}") from None
            found.append(Source(str(relative), text, technology_of(relative)))
    return tuple(found)


def sources():
    return _sources(ROOT)


# mutations of the text

def _pick(rng, pattern, text):
    found = list(pattern.finditer(text))
    return rng.choice(found) if found else None


def _replace(text, match, new):
    return text[:match.start()] + new + text[match.end():]


def token_deletion(rng, text):
    token = _pick(rng, TOKEN, text)
    return _replace(text, token, "") if token else text


def token_duplication(rng, text):
    token = _pick(rng, TOKEN, text)
    return text[:token.end()] + " " + token.group() + text[token.end():] if token else text


def token_swap(rng, text):
    tokens = list(TOKEN.finditer(text))
    if len(tokens) < 2:
        return text
    first, second = sorted(rng.sample(tokens, 2), key=lambda token: token.start())
    return (text[:first.start()] + second.group() + text[first.end():second.start()] + first.group()
            + text[second.end():])


def huge_number(rng):
    digits = rng.choice(DIGITS)
    if rng.random() < 0.5:
        return "9" * digits
    return str(rng.randint(1, 9)) + "".join(rng.choice("0123456789") for _ in range(digits - 1))


def _negated(rng, text, number, digits):
    """The number made negative by a minus on its digits or, after a plus, by a minus operator."""
    before = text[:number.start()].rstrip()
    if before.endswith("+") and rng.random() < 0.5:
        return before[:-1] + "- " + digits + text[number.end():]
    return _replace(text, number, "-" + digits)


def _displaced(rng, text, digits, negative):
    """A constraint field given a displacement of those digits."""
    field = _pick(rng, FIELD, text)
    if field is None:
        return text
    sign = rng.choice(("- ", "-")) if negative else "+ "
    return text[:field.end()] + f" {sign}{digits}" + text[field.end():]


def zero(rng, text):
    number = _pick(rng, NUMBER, text)
    return _replace(text, number, "0") if number else text


def negative(rng, text):
    if rng.random() < 0.3:
        return _displaced(rng, text, str(rng.randint(1, 500)), True)
    number = _pick(rng, NUMBER, text)
    return _negated(rng, text, number, number.group().lstrip("-")) if number else text


def huge(rng, text):
    digits, minus = huge_number(rng), rng.random() < 0.5
    if rng.random() < 0.3:
        return _displaced(rng, text, digits, minus)
    number = _pick(rng, NUMBER, text)
    if number is None:
        return text
    return _negated(rng, text, number, digits) if minus else _replace(text, number, digits)


def fraction(rng, text):
    number = _pick(rng, NUMBER, text)
    if number is None:
        return text
    sign, digits = ("-", number.group()[1:]) if number.group().startswith("-") else ("", number.group())
    at = rng.randrange(1, len(digits) + 1)
    return _replace(text, number, sign + digits[:at] + "." + (digits[at:] or str(rng.randint(0, 9))))


def bracket(rng, text):
    present = [at for at, char in enumerate(text) if char in "()[]"]
    if present and rng.random() < 0.5:
        at = rng.choice(present)
        return text[:at] + text[at + 1:]
    at = rng.randrange(len(text) + 1)
    return text[:at] + rng.choice("()[]") + text[at:]


def truncation(rng, text):
    return text[:rng.randrange(len(text) + 1)]


def splice(rng, text):
    other = rng.choice(sources()).text
    return text[:rng.randrange(len(text) + 1)] + other[rng.randrange(len(other) + 1):]


def long_name(rng, text):
    names = [word for word in WORD.finditer(text) if word.group() not in FIXED]
    if not names:
        return text
    old = rng.choice(names)
    length = rng.choice(NAME_LENGTHS)
    alphabet = "abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ0123456789_"
    new = old.group() + "".join(rng.choice(alphabet) for _ in range(max(0, length - len(old.group()))))
    if rng.random() < 0.5:
        return _replace(text, old, new)
    return re.sub(rf"(?<![A-Za-z0-9_]){re.escape(old.group())}(?![A-Za-z0-9_])", new, text)


# deep nesting

def nested_cells(rng, text):
    depth = rng.choice(DEPTHS)
    return "".join(f"CELL wrap{level} 1 1\n" for level in range(depth)) + text + \
        "COMPONENTS TWIGS CONSTRAINTS END\n" * depth


def branches(rng, text):
    twigs = text.find("TWIGS")
    entry = _pick(rng, ENTRY, text[twigs:text.find("CONSTRAINTS", twigs)]) if twigs >= 0 else None
    if entry is None:
        return text
    depth, name = rng.choice(DEPTHS), entry.group(1)
    at = twigs + entry.end(1)
    return text[:at] + f" ({name}" * depth + ")" * depth + text[at:]


def groups(rng, text):
    statements = text.find("CONSTRAINTS")
    field = _pick(rng, FIELD, text[statements:]) if statements >= 0 else None
    if field is None:
        return text
    depth = rng.choice(DEPTHS)
    return (text[:statements + field.start()] + "(" * depth + field.group() + ")" * depth
            + text[statements + field.end():])


def instance_chain(rng, text):
    opening = OPENING.search(text)
    if opening is None:
        return text
    base = previous = opening.group(1)
    cells = []
    for level in range(rng.choice(CHAINS)):
        name = f"{base}_in{level}"
        cells.append(f"CELL {name} 1 2\nCOMPONENTS\n  {previous}: i{level} 0,0;\nTWIGS\nCONSTRAINTS\nEND\n")
        previous = name
    return text + "".join(cells)


def circular_chain(rng, text):
    """A ring of POINTs in the first cell, each less than the next, closed or left open."""
    components = text.find("COMPONENTS")
    statements = text.find("CONSTRAINTS", components)
    if components < 0 or statements < 0:
        return text
    length = rng.choice(RINGS)
    points = "POINT: " + ", ".join(f"ring{index} 0,0" for index in range(length)) + ";\n"
    relations = "".join(f"ring{index}.X < ring{index + 1}.X;\n" for index in range(length - 1))
    if rng.random() < 0.75:
        relations += f"ring{length - 1}.X {rng.choice(('<', '=', '<'))} ring0.X;\n"
    statements += len("CONSTRAINTS")
    components += len("COMPONENTS")
    return (text[:components] + "\n" + points + text[components:statements] + "\n" + relations
            + text[statements:])


def bit_flip(rng, data):
    data = bytearray(data)
    for _ in range(rng.randint(1, 3)):
        if data:
            data[rng.randrange(len(data))] ^= 1 << rng.randrange(8)
    return bytes(data)


MUTATIONS = {
    "bit flip": (3, bit_flip),
    "token deletion": (3, token_deletion),
    "token duplication": (3, token_duplication),
    "token swap": (3, token_swap),
    "zero": (2, zero),
    "negative": (2, negative),
    "huge": (2, huge),
    "fraction": (2, fraction),
    "bracket": (2, bracket),
    "truncation": (2, truncation),
    "splice": (2, splice),
    "long name": (2, long_name),
    "nested cells": (1, nested_cells),
    "branches": (1, branches),
    "groups": (1, groups),
    "instance chain": (1, instance_chain),
    "circular chain": (1, circular_chain),
}


def generate(seed, index):
    rng = fuzz.rng(NAME, seed, index)
    source = rng.choice(sources())
    names = list(MUTATIONS)
    chosen = rng.choices(names, weights=[MUTATIONS[name][0] for name in names], k=rng.randint(1, 3))

    # bit flips come last, on the encoded text
    chosen.sort(key=lambda name: name == "bit flip")
    text = source.text
    for name in chosen:
        if name != "bit flip":
            text = MUTATIONS[name][1](rng, text)
    data = text.encode("utf-8")
    for name in chosen:
        if name == "bit flip":
            data = bit_flip(rng, data)
    by_file = "bit flip" in chosen
    return Case(index, data, tuple(chosen), {"technology": source.technology, "file": by_file},
                f"from {source.path}, {source.technology}, read by {'read_file' if by_file else 'read'}")


# judging

def judge(case):
    technology = TECHNOLOGIES[case.payload["technology"]]
    try:
        if case.payload["file"]:
            path = fuzz.scratch()
            path.write_bytes(case.data)
            cells = read_file(path, technology)
        else:
            cells = read(case.data.decode("utf-8"), technology)
    except SticksError:
        return "refused"

    trip = round_trip(cells, technology)
    if trip is not None:
        return trip

    outcome = "read"
    try:
        reach(cells, technology)
    except SticksError:
        outcome = "refused"
    for cell in walk(cells):
        try:
            solve(cell)
        except CircularConstraint:
            outcome = "circular" if outcome == "read" else outcome
        except SticksError:
            outcome = "refused"
        violations(cell)
    return outcome


def round_trip(cells, technology):
    """A fault verdict when the written cells do not read back equal, else None."""
    text = write(cells)
    try:
        again = read(text, technology)
    except SticksError as error:
        return Verdict(fuzz.FAULT, "round trip refused", f"the reader refuses the writer's output: {error}"[:400])
    if again != cells:
        return Verdict(fuzz.FAULT, "round trip", "the written cells read back unequal")
    if write(again) != text:
        return Verdict(fuzz.FAULT, "round trip", "the cells read back write other text")
    return None


def study(folder=FOLDER):
    files = (__file__, fuzz.__file__, *source_files(ROOT))
    return fuzz.Study(NAME, Path(folder), CHUNK, OUTCOMES, generate, judge, fuzz.digest(*files), "studies/fuzz_sticks.py")


def main(argv=None):
    arguments = fuzz.parser(__doc__, COUNT).parse_args(argv)
    return fuzz.main(study(), arguments)


if __name__ == "__main__":
    sys.exit(main())
