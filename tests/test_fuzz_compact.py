"""The compactor fuzz: a short seeded run, and the study's own judging, sources, log, resume and builds."""

import json
import re
import subprocess
from dataclasses import replace

import pytest

from nesttwig.layout.compact import CompactError
from nesttwig.tech.sky130 import device
from conftest import ROOT, load_study

SEED = 21
COUNT = 2000
INVERTER = ROOT / "cells" / "ne_inv_1" / "ne_inv_1.sticks"

compactor = load_study("fuzz_compact")
fuzz = compactor.fuzz


def case(text=None, cell="ne_inv_1"):
    text = INVERTER.read_text() if text is None else text
    return fuzz.Case(0, text.encode(), ("planted",), {"cell": cell})


def verdict(found):
    return fuzz.judged(compactor.judge, found)


# planted judges and inputs, at module level so that a forked worker finds them by name

def planted_key_error(cell):
    raise KeyError("planted")


def always_compacted(found):
    return "compacted"


def always_fault(found):
    raise KeyError("planted")


# a short run

def test_short_run_finds_no_fault(tmp_path):
    summary = fuzz.run(compactor.study(tmp_path), SEED, COUNT, workers=1)
    found = [f"{kind}: {fuzz.inputs(record['count'])}, smallest index {record['index']} of seed {SEED} "
             f"({record['size']} bytes, {', '.join(record['mutations'])}): {record['message']}"
             for kind, record in sorted(summary.faults.items())]
    assert not found, "\n".join(found)
    assert summary.inputs == COUNT
    assert summary.outcomes["compacted"] >= COUNT // 5 and summary.outcomes["refused"] >= COUNT // 5, summary.outcomes
    assert set(summary.mutations) == set(compactor.MUTATIONS)


# sources

def test_sources_leave_out_macros_and_refused_cells():
    known = compactor.sources()
    names = {source.name for source in known.compacted}
    assert {"ne_inv_1", "ne_mux2_1", "sky130_nested_buffer"} <= names
    assert ("cells/ne_fill_1/ne_fill_1.sticks", "ne_fill_1") in known.macros
    assert "sky130_spacing_under_rule" in {name for _, name, _ in known.refused}
    assert not names & {name for _, name, _ in known.refused}


def test_missing_source_folder_fails(tmp_path, monkeypatch):
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    (tmp_path / "tests" / "cases" / "sky130_inverter.sticks").write_text(INVERTER.read_text())
    monkeypatch.setattr(compactor, "ROOT", tmp_path)
    with pytest.raises(fuzz.StudyError, match="no stick files .* in .*cells"):
        compactor.sources()
    with pytest.raises(fuzz.StudyError, match="can't be generated"):
        fuzz.run(compactor.study(tmp_path / "run"), SEED, 1, workers=1)


def test_source_that_the_compactor_crashes_on_fails(tmp_path, monkeypatch):
    for path in ("cells/ne_inv_1/ne_inv_1.sticks", "tests/cases/sky130_inverter.sticks"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text(INVERTER.read_text())
    monkeypatch.setattr(compactor, "ROOT", tmp_path)
    monkeypatch.setattr(compactor, "compact", planted_key_error)
    with pytest.raises(fuzz.StudyError, match="fails on cell ne_inv_1 unmutated: KeyError"):
        compactor.sources()


def test_no_source_that_compacts_fails(tmp_path, monkeypatch):
    for path in ("cells/ne_inv_1/ne_inv_1.sticks", "tests/cases/sky130_inverter.sticks"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text(INVERTER.read_text().replace("ne_inv_1 1 2", "ne_inv_1 1 4"))
    monkeypatch.setattr(compactor, "ROOT", tmp_path)
    with pytest.raises(fuzz.StudyError, match="no stick cell .* compacts"):
        compactor.sources()


# the judge

def test_inverter_compacts():
    assert verdict(case()).outcome == "compacted"


def test_refused_cell_is_a_refusal():
    assert verdict(case(INVERTER.read_text().replace("ne_inv_1 1 2", "ne_inv_1 1 4"))).outcome == "refused"


def test_unreadable_mutant_is_unread():
    assert verdict(case(INVERTER.read_text().replace("END", ""))).outcome == "unread"


def test_key_error_of_the_compactor_is_a_fault(monkeypatch):
    monkeypatch.setattr(compactor, "compact", planted_key_error)
    found = verdict(case())
    assert found.outcome == fuzz.FAULT
    assert found.kind == "KeyError test_fuzz_compact.py:planted_key_error"


def test_compact_error_is_a_refusal(monkeypatch):
    def refusing(cell):
        raise CompactError("planted")

    monkeypatch.setattr(compactor, "compact", refusing)
    assert verdict(case()).outcome == "refused"


def test_moved_place_in_the_written_back_cell_is_a_fault(monkeypatch):
    compact = compactor.compact

    def moving(cell):
        result = compact(cell)
        component = result.cell.components()["gc"]
        component.point = (component.point[0] + 1, component.point[1])
        return result

    monkeypatch.setattr(compactor, "compact", moving)
    assert verdict(case()).kind == "written-back places"


def test_broken_constraint_of_the_written_back_cell_is_a_fault(monkeypatch):
    compact = compactor.compact

    # the pin moves in the drawing's places too, so only its constraint gc.X = A.X sees it
    def breaking(cell):
        result = compact(cell)
        component = result.cell.components()["A"]
        x, y = component.point
        component.point = (x + 1, y)
        result.places["A"] = (5 * (x + 1), 5 * y)
        return result

    monkeypatch.setattr(compactor, "compact", breaking)
    found = verdict(case())
    assert (found.kind, "A.X" in found.message) == ("broken constraint", True)


def test_width_past_a_bound_on_right_breaks_it(monkeypatch):
    # Y.X + 66 lands on the third site's edge, which the planted compactor leaves a site behind
    text = INVERTER.read_text().replace("CONSTRAINTS", "CONSTRAINTS\n  Y.X + 66 = RIGHT;")
    assert verdict(case(text)).outcome == "compacted"
    compact = compactor.compact

    def widened(cell):
        result = compact(cell)
        return replace(result, width=result.width + 480)

    monkeypatch.setattr(compactor, "compact", widened)
    found = verdict(case(text))
    assert (found.kind, "Y.X+66 = RIGHT" in found.message) == ("broken constraint", True)


def test_nested_cell_is_held_to_its_own_constraints(monkeypatch):
    compact = compactor.compact

    def breaking(cell):
        result = compact(cell)
        [inner] = result.cell.cells
        component = inner.components()["A"]
        component.point = (component.point[0], component.point[1] + 1)
        return result

    text = (ROOT / "tests/cases/sky130_nested_buffer.sticks").read_text()
    assert verdict(case(text, "sky130_nested_buffer")).outcome == "compacted"
    monkeypatch.setattr(compactor, "compact", breaking)
    found = verdict(case(text, "sky130_nested_buffer"))
    assert (found.kind, "A.Y" in found.message) == ("broken constraint", True)


# generation

def test_input_depends_on_seed_and_index_alone():
    later = compactor.generate(SEED, 8)
    first = compactor.generate(SEED, 7)
    assert compactor.generate(SEED, 7).data == first.data and compactor.generate(SEED, 8).data == later.data
    assert compactor.generate(SEED + 1, 7).data != first.data


def test_renamed_widths_stay_inside_the_bins():
    renamed = 0
    for index in range(400):
        found = compactor.generate(SEED, index)
        if "renamed width" in found.mutations:
            renamed += 1
            for name in re.findall(r"\b[NP]HV_\w+", found.data.decode()):
                device(name)
    assert renamed > 20


def test_instance_chain_places_the_cell_in_each_level():
    for index in range(3000):
        found = compactor.generate(SEED, index)
        if "instance chain" in found.mutations:
            break
    else:
        pytest.fail("no instance chain in 3,000 inputs")
    cells = compactor.read(found.data.decode(), compactor.SKY130)
    [top] = [cell for cell in cells if cell.name == found.payload["cell"]]
    depth = len(compactor.instanced(top))
    assert depth + 1 == len(cells) and found.payload["source"].name in {cell.name for cell in cells}


# the log and resume

def line(start, end):
    return {"study": "fuzz_compact", "digest": compactor.study().digest, "seed": SEED, "start": start, "end": end,
            "outcomes": {"compacted": end - start}, "mutations": {}, "faults": {}, "slowest": [], "seconds": 1.0}


@pytest.mark.parametrize("text, message", [
    ("{not json", "not JSON"),
    (json.dumps(line(0, 50) | {"seed": "21"}), "no valid field seed"),
    (json.dumps(line(0, 50) | {"end": 60}), "no chunk of 50"),
])
def test_garbled_log_line_fails(tmp_path, text, message):
    (tmp_path / "log.jsonl").write_text(json.dumps(line(50, 100)) + "\n" + text + "\n")
    with pytest.raises(fuzz.StudyError, match=f"log.jsonl:2: .*{message}"):
        fuzz.run(compactor.study(tmp_path), SEED, 100, workers=1)


def test_resume_skips_logged_chunks(tmp_path):
    study = compactor.study(tmp_path)
    first = fuzz.run(replace(study, judge=always_compacted), SEED, 100, workers=1)
    assert (first.resumed, first.outcomes["compacted"]) == (0, 100)

    again = fuzz.run(replace(study, judge=always_fault), SEED, 120, workers=1)
    assert (again.resumed, again.outcomes["compacted"], again.outcomes[fuzz.FAULT]) == (2, 100, 20)
    [(kind, found)] = again.faults.items()
    sizes = [len(compactor.generate(SEED, index).data) for index in range(100, 120)]
    assert found["size"] == min(sizes) and found["index"] == 100 + sizes.index(min(sizes))
    assert fuzz.fault_path(study, kind).read_bytes() == compactor.generate(SEED, found["index"]).data

    fresh = fuzz.run(replace(study, judge=always_compacted), SEED, 120, workers=1, fresh=True)
    assert (fresh.resumed, fresh.outcomes["compacted"], fresh.faults) == (0, 120, {})
    assert not list((tmp_path / "faults").iterdir())


# builds, each a Magic run and a signoff run of drc and lvs

def test_schematic_of_a_source_and_of_no_source():
    assert compactor.schematic("ne_inv_1") == ROOT / "cells" / "ne_inv_1" / "ne_inv_1.cdl"
    assert compactor.schematic("sky130_nested_buffer") == ROOT / "tests" / "cases" / "sky130_nested_buffer.cdl"
    assert compactor.schematic("sky130_spacing_under_rule") is None


def test_buildable_inputs_keep_their_circuit_in_index_order():
    found = compactor.buildable(SEED, 200, 3)
    assert len(found) == 3 and found == sorted(found)
    for index in found:
        case = compactor.generate(SEED, index)
        assert set(case.mutations) <= compactor.KEEPS_CIRCUIT and compactor.judge(case) == "compacted"
    assert compactor.buildable(SEED, found[1], 3) == found[:1]


@pytest.fixture(scope="module")
def first_buildable():
    return compactor.buildable(SEED, 200, 1)[0]


def test_built_input_passes_drc_and_lvs(first_buildable, tmp_path):
    index, mutations, verdicts, passed = compactor.build_one(SEED, first_buildable, tmp_path)
    assert verdicts == {"read-back": "pass", "drc": "pass", "lvs": "pass"} and passed


def test_built_input_against_a_wrong_schematic_fails_lvs(first_buildable, tmp_path, monkeypatch):
    name = compactor.generate(SEED, first_buildable).payload["cell"]
    wrong = tmp_path / f"{name}.cdl"
    text = compactor.schematic(name).read_text()
    wrong.write_text(re.sub(r"\bw=(\S+)", lambda width: f"w={float(width[1]) + 0.1:g}", text, count=1))
    schematic = compactor.schematic
    monkeypatch.setattr(compactor, "schematic", lambda cell: wrong if cell == name else schematic(cell))
    index, mutations, verdicts, passed = compactor.build_one(SEED, first_buildable, tmp_path / "built")
    assert verdicts["lvs"].startswith("fail") and not passed


def test_build_without_a_signoff_report_fails(first_buildable, tmp_path, monkeypatch):
    monkeypatch.setattr(compactor, "run_signoff", lambda folder: subprocess.CompletedProcess(["signoff"], 1, "", "planted"))
    with pytest.raises(fuzz.StudyError, match="signoff wrote no report"):
        compactor.build_one(SEED, first_buildable, tmp_path)
