"""The stick fuzz: a short seeded run, and the study's own judging, picks, log and resume."""

import json
from dataclasses import replace

import pytest

from nesttwig.sticks import SticksError
from conftest import load_study

SEED = 21
COUNT = 2000
GOOD = "CELL a 1 2 COMPONENTS NTRN (4 2): m N 1 0 0,0; TWIGS Poly (4): = m.gate 1,1; CONSTRAINTS LEFT < m.X + 2; END"

sticks = load_study("fuzz_sticks")
fuzz = sticks.fuzz


def case(text=GOOD, technology="nmos", by_file=False):
    data = text if isinstance(text, bytes) else text.encode()
    return fuzz.Case(0, data, ("planted",), {"technology": technology, "file": by_file})


def verdict(found):
    return fuzz.judged(sticks.judge, found)


# planted judges and inputs, at module level so that a forked worker finds them by name

def planted_key_error(text, technology, source=None):
    raise KeyError("planted")


def always_read(found):
    return "read"


def always_fault(found):
    raise KeyError("planted")


def unknown_outcome(found):
    return "maybe"


def shorter_first(seed, index):
    return fuzz.Case(index, b"x" * (10 + index), ("planted",))


def longer_first(seed, index):
    return fuzz.Case(index, b"x" * (20 - index), ("planted",))


# a short run

def test_short_run_finds_no_fault(tmp_path):
    summary = fuzz.run(sticks.study(tmp_path), SEED, COUNT, workers=1)
    found = [f"{kind}: {fuzz.inputs(record['count'])}, smallest index {record['index']} of seed {SEED} "
             f"({record['size']} bytes, {', '.join(record['mutations'])}): {record['message']}"
             for kind, record in sorted(summary.faults.items())]
    assert not found, "\n".join(found)
    assert summary.inputs == COUNT
    assert summary.outcomes["read"] >= COUNT // 10 and summary.outcomes["refused"] >= COUNT // 2, summary.outcomes
    assert set(summary.mutations) == set(sticks.MUTATIONS)


# the judge

def test_good_cell_is_read():
    assert verdict(case()).outcome == "read"


def test_garbled_cell_is_refused():
    assert verdict(case(GOOD.replace("END", ""))).outcome == "refused"


def test_circular_cell_has_its_own_outcome():
    assert verdict(case(GOOD.replace("LEFT < m.X + 2;", "m.X < m.X;"))).outcome == "circular"


def test_key_error_of_the_reader_is_a_fault(monkeypatch):
    monkeypatch.setattr(sticks, "read", planted_key_error)
    found = verdict(case())
    assert found.outcome == fuzz.FAULT
    assert found.kind == "KeyError test_fuzz_sticks.py:planted_key_error"


def test_sticks_error_of_the_reader_is_a_refusal(monkeypatch):
    def refusing(text, technology, source=None):
        raise SticksError("planted", 1, 1)

    monkeypatch.setattr(sticks, "read", refusing)
    assert verdict(case()).outcome == "refused"


def test_recursion_error_of_the_checker_is_a_fault(monkeypatch):
    def deep(cell):
        raise RecursionError("planted")

    monkeypatch.setattr(sticks, "solve", deep)
    assert verdict(case()).kind == "RecursionError test_fuzz_sticks.py:deep"


def test_writer_that_drops_a_constraint_is_a_round_trip_fault(monkeypatch):
    write = sticks.write
    monkeypatch.setattr(sticks, "write", lambda cells: write(cells).replace("LEFT < m.X+2;", ""))
    found = verdict(case())
    assert (found.outcome, found.kind) == (fuzz.FAULT, "round trip")


def test_writer_whose_output_is_refused_is_a_round_trip_fault(monkeypatch):
    monkeypatch.setattr(sticks, "write", lambda cells: "CELL")
    found = verdict(case())
    assert (found.outcome, found.kind) == (fuzz.FAULT, "round trip refused")


def test_flipped_bytes_are_read_from_the_run_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(fuzz, "RUN", str(tmp_path))
    data = GOOD.encode().replace(b"LEFT", b"L\xc5FT")
    assert verdict(case(data, by_file=True)).outcome == "refused"
    assert fuzz.scratch().read_bytes() == data


def test_judge_without_a_run_folder_fails(monkeypatch):
    monkeypatch.setattr(fuzz, "RUN", None)
    with pytest.raises(fuzz.StudyError, match="no run folder"):
        verdict(case(by_file=True))


# generation

def test_input_depends_on_seed_and_index_alone():
    later = sticks.generate(SEED, 8)
    first = sticks.generate(SEED, 7)
    assert sticks.generate(SEED, 7) == first and sticks.generate(SEED, 8) == later
    assert sticks.generate(SEED + 1, 7) != first


def test_bit_flips_come_last_and_are_read_from_a_file():
    for index in range(200):
        found = sticks.generate(SEED, index)
        flips = [name == "bit flip" for name in found.mutations]
        assert flips == sorted(flips)
        assert found.payload["file"] == any(flips)


def test_missing_source_folder_fails(tmp_path, monkeypatch):
    (tmp_path / "cells" / "ne_inv_1").mkdir(parents=True)
    (tmp_path / "cells" / "ne_inv_1" / "ne_inv_1.sticks").write_text(GOOD)
    monkeypatch.setattr(sticks, "ROOT", tmp_path)
    with pytest.raises(fuzz.StudyError, match="no stick files in .*tests/cases"):
        sticks.sources()
    with pytest.raises(fuzz.StudyError, match="can't be generated"):
        fuzz.run(sticks.study(tmp_path / "run"), SEED, 1, workers=1)


def test_source_of_no_known_technology_fails(tmp_path, monkeypatch):
    for path in ("cells/ne_inv_1/ne_inv_1.sticks", "tests/cases/cmos_inverter.sticks"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text(GOOD)
    monkeypatch.setattr(sticks, "ROOT", tmp_path)
    with pytest.raises(fuzz.StudyError, match="cmos_inverter.sticks names no known technology"):
        sticks.sources()


# picks

def record(index, size, count=1):
    return {"index": index, "size": size, "count": count, "mutations": ["planted"], "message": "planted"}


@pytest.mark.parametrize("first, second, kept", [
    (record(5, 10), record(1, 12), 5),
    (record(1, 12), record(5, 10), 5),
    (record(5, 10), record(3, 10), 3),
    (record(3, 10), record(5, 10), 3),
])
def test_smaller_input_is_kept_in_either_order(first, second, kept):
    assert fuzz.smaller(first, second)["index"] == kept


@pytest.mark.parametrize("generate, kept", [(shorter_first, 0), (longer_first, 1)])
def test_chunk_keeps_its_smallest_fault(generate, kept):
    line = fuzz.judge_chunk(replace(sticks.study(), generate=generate, judge=always_fault), SEED, 0, 2)
    [(kind, found)] = line["faults"].items()
    assert (found["index"], found["count"]) == (kept, 2)


def line(start, end, faults=None, seconds=0.5, index=None):
    index = start if index is None else index
    return {"study": "fuzz_sticks", "digest": sticks.study().digest, "seed": SEED, "start": start, "end": end,
            "outcomes": {"read": end - start}, "mutations": {}, "faults": faults or {},
            "slowest": [{"index": index, "seconds": seconds, "mutations": []}], "seconds": seconds}


def test_merge_keeps_the_smallest_input_of_either_chunk():
    first = line(0, 500, {"KeyError": record(7, 300, 2)})
    second = line(500, 1000, {"KeyError": record(600, 200, 3)})
    for lines in ([first, second], [second, first]):
        merged = fuzz.merge(lines).faults["KeyError"]
        assert (merged["index"], merged["size"], merged["count"]) == (600, 200, 5)


def test_slowest_inputs_come_first_in_either_order():
    quick, slow = line(0, 500, seconds=0.1, index=3), line(500, 1000, seconds=2.0, index=700)
    for lines in ([quick, slow], [slow, quick]):
        assert [found["index"] for found in fuzz.merge(lines).slowest] == [700, 3]
    tied = [{"index": 9, "seconds": 1.0, "mutations": []}, {"index": 4, "seconds": 1.0, "mutations": []}]
    assert [found["index"] for found in fuzz.slowest(tied)] == [4, 9]


def test_chunks_just_past_a_chunk():
    assert fuzz.chunks(500, 500) == [(0, 500)]
    assert fuzz.chunks(501, 500) == [(0, 500), (500, 501)]
    with pytest.raises(fuzz.StudyError):
        fuzz.chunks(0, 500)


# the log

@pytest.mark.parametrize("text, message", [
    ("{not json", "not JSON"),
    ("[1, 2]", "not a JSON object"),
    (json.dumps({key: value for key, value in line(0, 500).items() if key != "outcomes"}), "no valid field outcomes"),
    (json.dumps(line(0, 500) | {"outcomes": {"read": 499}}), "do not count the 500 inputs"),
    (json.dumps(line(0, 500) | {"start": 100}), "no chunk of 500"),
    (json.dumps(line(0, 500, {"KeyError": record(900, 10)})), "outside its chunk"),
    (json.dumps(line(0, 500) | {"slowest": [{"index": 3}]}), "slowest inputs is incomplete"),
])
def test_garbled_log_line_fails(tmp_path, text, message):
    (tmp_path / "log.jsonl").write_text(json.dumps(line(500, 1000)) + "\n" + text + "\n")
    with pytest.raises(fuzz.StudyError, match=f"log.jsonl:2: .*{message}"):
        fuzz.run(sticks.study(tmp_path), SEED, 1000, workers=1)


def test_log_of_another_version_fails(tmp_path):
    (tmp_path / "log.jsonl").write_text(json.dumps(line(0, 500) | {"digest": "0" * 16}) + "\n")
    with pytest.raises(fuzz.StudyError, match="another version"):
        fuzz.run(sticks.study(tmp_path), SEED, 500, workers=1)


def test_unknown_outcome_fails(tmp_path):
    with pytest.raises(fuzz.StudyError, match="unknown outcome 'maybe'"):
        fuzz.run(replace(sticks.study(tmp_path), judge=unknown_outcome), SEED, 1, workers=1)


def test_resume_skips_logged_chunks(tmp_path):
    study = sticks.study(tmp_path)
    first = fuzz.run(replace(study, judge=always_read), SEED, 1000, workers=1)
    assert (first.resumed, first.outcomes["read"]) == (0, 1000)

    # a judge that faults on every input finds only the chunk that the log lacks
    again = fuzz.run(replace(study, judge=always_fault), SEED, 1200, workers=2)
    assert (again.resumed, again.outcomes["read"], again.outcomes[fuzz.FAULT]) == (2, 1000, 200)
    assert len((tmp_path / "log.jsonl").read_text().splitlines()) == 3

    [(kind, found)] = again.faults.items()
    assert 1000 <= found["index"] < 1200
    sizes = [len(sticks.generate(SEED, index).data) for index in range(1000, 1200)]
    assert found["size"] == min(sizes) and found["index"] == 1000 + sizes.index(min(sizes))
    path = fuzz.fault_path(study, kind)
    assert path.read_bytes() == sticks.generate(SEED, found["index"]).data
    assert f"seed {SEED}, index {found['index']}" in path.with_suffix(".txt").read_text()


def test_show_prints_the_input(capsysbinary):
    assert sticks.main(["--seed", str(SEED), "--show", "3"]) == 0
    printed = capsysbinary.readouterr()
    assert printed.out == sticks.generate(SEED, 3).data
    assert b"verdict: " in printed.err


def test_digest_follows_the_sources(tmp_path, monkeypatch):
    for path in ("cells/ne_inv_1/ne_inv_1.sticks", "tests/cases/nmos_inverter.sticks"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text(GOOD)
    monkeypatch.setattr(sticks, "ROOT", tmp_path)
    before = sticks.study(tmp_path).digest
    (tmp_path / "tests/cases/nmos_inverter.sticks").write_text(GOOD.replace("0,0", "1,0"))
    assert sticks.study(tmp_path).digest != before
