"""The width box study: its points, its readers of signoff's report and of its log, and every
compacted cell at the box's named points and ten seeded points, held to its stick constraints."""

import dataclasses
import json
import shutil
from fractions import Fraction

import pytest

from nesttwig import size as sizes
from nesttwig.layout import build
from nesttwig.layout.compact import CompactError, compact, instanced
from nesttwig.size import SizeError
from nesttwig.sticks import SticksError, read, read_file, violations, write
from nesttwig.tech import template as t
from nesttwig.tech.sky130 import SKY130
from conftest import ROOT, load_study

study = load_study("width_box")

SEEDED = 10
CELLS = study.compacted_cells()
SIZES = {cell: sizes.load(cell) for cell in CELLS}
POINTS = [(cell, point) for cell in CELLS for point in study.cell_points(SIZES[cell], study.SEED, SEEDED)]
DRAWN_SITES = {"ne_inv_1": 3, "ne_mux2_1": 16, "ne_buf_4": 13, "ne_ebufn_2": 14}

# Points that the compactor refuses today, each with the rules that its cycle names. A point that
# starts to compact fails as an unexpected pass, so it leaves this list when it is built and judged.
MISSES = {
    ("ne_inv_1", "seed-00"): "constraints and twigs only",
    ("ne_inv_1", "seed-01"): "constraints and twigs only",
    ("ne_inv_1", "seed-02"): "constraints and twigs only",
    ("ne_inv_1", "seed-03"): "constraints and twigs only",
    ("ne_inv_1", "seed-04"): "constraints and twigs only",
    ("ne_inv_1", "seed-05"): "constraints and twigs only",
    ("ne_inv_1", "seed-06"): "constraints and twigs only",
    ("ne_inv_1", "seed-07"): "constraints and twigs only",
    ("ne_inv_1", "seed-08"): "constraints and twigs only",
    ("ne_inv_1", "seed-09"): "constraints and twigs only",
    ("ne_mux2_1", "long"): "poly.2",
    ("ne_mux2_1", "tg_n-least"): "poly.2",
    ("ne_mux2_1", "seed-00"): "constraints and twigs only",
    ("ne_mux2_1", "seed-01"): "licon.14",
    ("ne_mux2_1", "seed-02"): "licon.14, poly.2",
    ("ne_mux2_1", "seed-03"): "licon.14",
    ("ne_mux2_1", "seed-04"): "licon.14",
    ("ne_mux2_1", "seed-05"): "licon.14, poly.2",
    ("ne_mux2_1", "seed-06"): "licon.14, poly.2",
    ("ne_mux2_1", "seed-07"): "licon.14, poly.2",
    ("ne_mux2_1", "seed-08"): "licon.14, poly.2",
    ("ne_mux2_1", "seed-09"): "licon.14",
    ("ne_buf_4", "long"): "li.3, poly.2",
    ("ne_buf_4", "seed-00"): "li.3, poly.2",
    ("ne_buf_4", "seed-01"): "li.3, licon.14, poly.2",
    ("ne_buf_4", "seed-02"): "li.3, poly.4",
    ("ne_buf_4", "seed-03"): "li.3",
    ("ne_buf_4", "seed-04"): "poly.2",
    ("ne_buf_4", "seed-05"): "li.3, poly.2",
    ("ne_buf_4", "seed-06"): "poly.4",
    ("ne_buf_4", "seed-07"): "li.3, poly.2",
    ("ne_buf_4", "seed-08"): "li.3, poly.2",
    ("ne_buf_4", "seed-09"): "poly.2",
    ("ne_ebufn_2", "long"): "poly.2",
    ("ne_ebufn_2", "seed-00"): "poly.2",
    ("ne_ebufn_2", "seed-01"): "poly.2",
    ("ne_ebufn_2", "seed-02"): "licon.2",
    ("ne_ebufn_2", "seed-03"): "poly.2",
    ("ne_ebufn_2", "seed-04"): "poly.2",
    ("ne_ebufn_2", "seed-05"): "licon.2",
    ("ne_ebufn_2", "seed-06"): "licon.2",
    ("ne_ebufn_2", "seed-07"): "poly.2",
    ("ne_ebufn_2", "seed-08"): "poly.2",
    ("ne_ebufn_2", "seed-09"): "poly.2",
}

INVERTER_SIZE = """cell = "ne_inv_1"

[group.n]
channel = "n"
components = ["ne_inv_1.mn"]
devices = ["MN0"]
fingers = 1
least = 50
greatest = 65
steps = [0, 4]

[group.p]
channel = "p"
components = ["ne_inv_1.mp"]
devices = ["MP0"]
fingers = 1
least = 120
greatest = 170
steps = [0, 6]
"""


def stick_cell(name):
    [cell] = [found for found in read_file(build.sticks(name), SKY130) if found.name == name]
    return cell


def component_types(cells):
    return {(cell.name, component.name): group.type for cell in cells for group in cell.groups
            for component in group.components}


# every compacted cell in its box

def point_case(cell, point):
    rules = MISSES.get((cell, point.name))
    marks = [pytest.mark.xfail(strict=True, raises=(CompactError, SticksError), reason=rules)] if rules else []
    return pytest.param(cell, point, marks=marks, id=f"{cell}-{point.name}")


def test_misses_are_points_of_the_test():
    assert set(MISSES) <= {(cell, point.name) for cell, point in POINTS}


@pytest.mark.parametrize("cell, point", [point_case(cell, point) for cell, point in POINTS])
def test_point_compacts_and_holds_its_constraints(cell, point):
    wanted = sizes.types(SIZES[cell], point.values)
    try:
        result = compact(stick_cell(cell), wanted)
    except (CompactError, SticksError) as error:
        rules = MISSES.get((cell, point.name))
        assert rules is not None, f"{cell} {point.label} is refused: {error}"
        found = study.rule_key(study.refusal_rules(str(error)))
        assert found == rules, f"{cell} {point.name} is refused under other rules: {error}"
        raise

    # Magic alone composes poly over diffusion into the gates that magread finds, so the
    # written-back cell stands in for the .mag
    [back] = [found for found in read(write([result.cell]), SKY130) if found.name == cell]
    unit = Fraction(10 * back.scale[0], back.scale[1])
    edges = {"LEFT": 0, "BOTTOM": 0, "RIGHT": result.width / unit, "TOP": t.HEIGHT / unit}
    assert violations(back, edges=edges) == []
    for inner in instanced(back):
        assert violations(inner) == [], inner.name
    found = component_types([back, *instanced(back)])
    assert {key: found.get(key) for key in wanted} == wanted


@pytest.mark.parametrize("cell", CELLS)
def test_drawn_point_keeps_its_width(cell):
    assert cell in DRAWN_SITES, f"{cell} is a new compacted cell; give its drawn width in sites"
    result = compact(stick_cell(cell), sizes.types(SIZES[cell], SIZES[cell].drawn()))
    assert result.width // t.SITE == DRAWN_SITES[cell]


# points of a made-up size file

@pytest.fixture
def inverter(tmp_path):
    for suffix in ("sticks", "cdl"):
        shutil.copy(ROOT / "cells" / "ne_inv_1" / f"ne_inv_1.{suffix}", tmp_path)
    (tmp_path / "ne_inv_1.size.toml").write_text(INVERTER_SIZE)
    return sizes.load_file(tmp_path / "ne_inv_1.size.toml")


def test_named_points_in_order(inverter):
    found = [(point.names, point.values) for point in study.named_points(inverter)]
    assert found == [
        (("drawn", "greatest", "n-greatest", "p-greatest"), {"n": (65, 0), "p": (170, 0)}),
        (("least",), {"n": (50, 0), "p": (120, 0)}),
        (("long",), {"n": (65, 4), "p": (170, 6)}),
        (("n-least",), {"n": (50, 0), "p": (170, 0)}),
        (("p-least",), {"n": (65, 0), "p": (120, 0)}),
    ]


def test_equal_points_join_under_the_first_name():
    first, second = study.Point(("a",), {"n": (60, 1)}), study.Point(("b",), {"n": (60, 1)})
    assert study.merged([first, second]) == [study.Point(("a", "b"), {"n": (60, 1)})]
    assert study.merged([second, first]) == [study.Point(("b", "a"), {"n": (60, 1)})]


def test_seeded_points_repeat_and_stay_in_the_box(inverter):
    points = study.seeded_points(inverter, 22, 40)
    assert points == study.seeded_points(inverter, 22, 40)
    assert points[:10] == study.seeded_points(inverter, 22, 10)
    assert points != study.seeded_points(inverter, 23, 40)
    for point in points:
        assert sizes.types(inverter, point.values)
        assert 50 <= point.values["n"][0] <= 65 and 0 <= point.values["n"][1] <= 4
        assert 120 <= point.values["p"][0] <= 170 and 0 <= point.values["p"][1] <= 6
    assert len({tuple(sorted(point.values.items())) for point in points}) > 30


def test_negative_count_fails(inverter):
    with pytest.raises(study.StudyError, match="at least 0"):
        study.seeded_points(inverter, 22, -1)


@pytest.mark.parametrize("group, bound, past", [
    ("n", (50, 0), (49, 0)), ("n", (65, 0), (66, 0)), ("n", (65, 4), (65, 5)), ("n", (65, 0), (65, -1)),
    ("p", (120, 0), (119, 0)), ("p", (170, 0), (171, 0)), ("p", (170, 6), (170, 7))])
def test_point_just_past_a_bound_is_refused(inverter, group, bound, past):
    assert sizes.types(inverter, inverter.drawn() | {group: bound})
    with pytest.raises(SizeError, match="outside"):
        sizes.types(inverter, inverter.drawn() | {group: past})


# refusals

@pytest.mark.parametrize("message", ["poly.2 (210 nm) from a to b; li.3 (170 nm) from b to a",
                                     "li.3 (170 nm) from b to a; poly.2 (210 nm) from a to b"])
def test_rules_of_a_refusal_in_either_order(message):
    assert study.rule_key(study.refusal_rules(message)) == "li.3, poly.2"


def test_refusal_rules_keep_whole_names():
    assert study.refusal_rules("licon.14 (190 nm) from pc to diffusion, licon.9 + psdm.5a and poly.2.") == \
        ("licon.14", "licon.9 + psdm.5a", "poly.2")
    assert study.refusal_rules("the li1 twig Y keeps mn.drain and Y in line; gc.X = mp.X") == ()
    assert study.rule_key(()) == study.NO_RULE


# signoff's report

def report(checks):
    return {"verdict": "PARTIAL", "checks": checks}


def entry(status, *items):
    return {"status": status, "items": [{"name": name, "status": state, "text": text} for name, state, text in items]}


PASSED = {"drc": entry("pass", ("ne_inv_1", "pass", "no violation"), ("ne_tapvpwrvgnd_1", "pass", "no violation")),
          "abutment": entry("pass", ("rows_4.07um", "pass", "no violation")),
          "lvs": entry("pass", ("ne_inv_1", "pass", "2 devices match"), ("ne_inv_1/port_order", "pass", "as LEF"))}


def write_report(tmp_path, content):
    path = tmp_path / "report.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def test_report_of_a_pass(tmp_path):
    assert study.read_report(write_report(tmp_path, report(PASSED)), "ne_inv_1") == \
        {"drc": "pass", "abutment": "pass", "lvs": "pass"}


def test_report_of_a_failing_item(tmp_path):
    checks = PASSED | {"drc": entry("fail", ("ne_inv_1", "fail", "2 violations of poly.2"))}
    found = study.read_report(write_report(tmp_path, report(checks)), "ne_inv_1")
    assert found["drc"] == "fail: fail; ne_inv_1: 2 violations of poly.2" and found["lvs"] == "pass"


@pytest.mark.parametrize("content, message", [
    (report({key: value for key, value in PASSED.items() if key != "abutment"}), "no abutment section"),
    (report(PASSED | {"lvs": {"status": "pass"}}), "no lvs section"),
    (report(PASSED | {"lvs": entry("pass", ("ne_tapvpwrvgnd_1", "pass", ""))}), "lvs names no item of ne_inv_1"),
    (report(PASSED | {"abutment": entry("pass")}), "abutment has no items"),
    ({"verdict": "ERROR"}, "no checks section"),
    ('{"checks": ', "not a JSON report"),
])
def test_report_without_its_sections_fails(tmp_path, content, message):
    with pytest.raises(study.StudyError, match=message):
        study.read_report(write_report(tmp_path, content), "ne_inv_1")


def test_missing_report_fails(tmp_path):
    with pytest.raises(study.StudyError, match="wrote no report"):
        study.read_report(tmp_path / "report.json", "ne_inv_1")


# the log

def record(**changes):
    found = {"study": "width_box", "digest": "0123456789abcdef", "seed": 22, "cell": "ne_inv_1", "point": "drawn",
             "names": ["drawn", "greatest"], "values": {"n": [65, 0], "p": [170, 0]}, "sites": 3, "seconds": 0.01,
             "refusal": "", "rules": [],
             "checks": {"read-back": "pass", "drc": "pass", "abutment": "pass", "lvs": "pass"}}
    return found | changes


REFUSED = record(point="seed-00", names=["seed-00"], sites=None, refusal="cell ne_inv_1 can't be compacted",
                 rules=["poly.2"], checks={})


def test_log_reads_back(tmp_path):
    path = tmp_path / "log.jsonl"
    path.write_text(json.dumps(record()) + "\n" + json.dumps(REFUSED) + "\n")
    records = study.read_log(path)
    assert records == [record(), REFUSED]
    assert set(study.logged(records, 22, "0123456789abcdef")) == {("ne_inv_1", "drawn"), ("ne_inv_1", "seed-00")}
    assert study.logged(records, 23, "0123456789abcdef") == {}
    assert study.logged(records, 22, "fedcba9876543210") == {}


@pytest.mark.parametrize("line, message", [
    ('{"study": "width_box", ', "not JSON"),
    ("[1, 2]", "not a JSON object"),
    (json.dumps({key: value for key, value in record().items() if key != "checks"}), "no valid field checks"),
    (json.dumps(record(seed="22")), "no valid field seed"),
    (json.dumps(record(values={"n": [65]})), "its values are not .finger width, length step. pairs"),
    (json.dumps(record(checks={"drc": "pass"})), "its checks are not"),
    (json.dumps(REFUSED | {"sites": 3}), "a refused point has checks or a width"),
    (json.dumps(record(names=["greatest"])), "its names do not begin with its point"),
    (json.dumps(REFUSED | {"rules": ["poly.99"]}), "it names a rule that the table does not have"),
])
def test_garbled_log_line_fails(tmp_path, line, message):
    path = tmp_path / "log.jsonl"
    path.write_text(json.dumps(record()) + "\n" + line + "\n")
    with pytest.raises(study.StudyError, match=f"log.jsonl:2: {message}"):
        study.read_log(path)


def test_point_logged_twice_fails():
    with pytest.raises(study.StudyError, match="twice"):
        study.logged([record(), record()], 22, "0123456789abcdef")


# the table and the verdict

def test_refused_point_is_in_the_table_and_fails_nothing(inverter):
    points = {"ne_inv_1": [study.Point(("drawn",), inverter.drawn()), study.Point(("seed-00",), {"n": (50, 0),
                                                                                                "p": (120, 0)})]}
    records = {("ne_inv_1", "drawn"): record(), ("ne_inv_1", "seed-00"): REFUSED}
    rows = study.point_rows({"ne_inv_1": inverter}, points, records)
    assert rows[0][5:] == ["pass"] * 4
    assert rows[1][3] == "" and rows[1][5] == "refused: cell ne_inv_1 can't be compacted"
    assert study.summary_rows(points, records) == [["ne_inv_1", 2, 1, 1, 1, 1, 1, 1, "3"]]
    assert not study.failed(REFUSED) and not study.failed(record())
    assert study.failed(record(checks=record()["checks"] | {"abutment": "fail: fail; rows_4.07um: hvntm.2"}))


@pytest.mark.parametrize("values", [[13, 14], [14, 13]])
def test_sites_give_the_narrowest_and_widest(values):
    assert study.sites_range(values) == "13 to 14"


def test_study_without_magic_cannot_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert study.main(["--workers", "1"]) == 2
    assert "magic is not on PATH" in capsys.readouterr().err


def test_refusals_group_by_their_rules(inverter):
    points = {"ne_inv_1": [study.Point((f"seed-0{index}",), {"n": (50 + index, 0), "p": (120, 0)})
                           for index in range(3)]}
    records = {("ne_inv_1", "seed-00"): REFUSED | {"point": "seed-00", "rules": ["poly.2", "li.3"]},
               ("ne_inv_1", "seed-01"): REFUSED | {"point": "seed-01", "rules": []},
               ("ne_inv_1", "seed-02"): REFUSED | {"point": "seed-02", "rules": ["li.3", "poly.2"]}}
    assert study.refusal_rows(points, records) == [["li.3, poly.2", 2, "ne_inv_1 2"],
                                                   [study.NO_RULE, 1, "ne_inv_1 1"]]


@pytest.mark.parametrize("refusal, moved", [("", True), ("a cycle of +5 nm: poly.2 (210 nm) from a to b", False),
                                            ("a cycle of +5 nm: li.3 (170 nm) from a to b", True)])
def test_ceiling_holds_only_under_its_rule(inverter, refusal, moved):
    group = dataclasses.replace(inverter.groups["p"], greatest=160, ceiling_rule="poly.2")
    assert study.ceiling_moved(group, refusal) is moved
