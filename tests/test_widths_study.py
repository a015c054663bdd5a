"""The width study's copies of a stick file and a CDL, its table, and one candidate built and benched."""

import dataclasses

import pytest

from conftest import CASES, ROOT, extracted, load_study


@pytest.fixture(scope="module")
def widths():
    return load_study("widths")


@pytest.fixture
def buffer(widths):
    return widths.STUDIES["ne_buf_4"]


def test_variant_renames_only_the_group(widths, buffer):
    text = (ROOT / "cells/ne_buf_4/ne_buf_4.sticks").read_text()
    lines = widths.variant_sticks(text, buffer, {"p2": 140, "n1": 50}).splitlines()
    assert any(line.strip() == "PHV_W560_F4: mp2 M 0 -1 700,549;" for line in lines)
    assert any(line.strip() == "NHV_W050: mn1 144,180;" for line in lines)
    assert any(line.strip() == "NHV_W260_F4: mn2 700,180;" for line in lines)


def test_variant_cdl_sets_each_finger(widths, buffer):
    text = widths.variant_cdl((ROOT / "cells/ne_buf_4/ne_buf_4.cdl").read_text(), buffer, {"p2": 140})
    lines = [line for line in text.splitlines() if line.startswith("MP")]
    assert [line.split()[0] for line in lines if "w=1.4 " in line] == ["MP1", "MP2", "MP3", "MP4"]
    assert [line.split()[0] for line in lines if "w=1.7 " in line] == ["MP0"]


def test_variant_past_the_size_files_ceiling_is_written(widths, buffer):
    text = (ROOT / "cells/ne_buf_4/ne_buf_4.sticks").read_text()
    assert "PHV_W680_F4: mp2 M 0 -1 700,549;" in widths.variant_sticks(text, buffer, {"p2": 170})


def test_variant_of_a_group_that_the_file_lacks_fails(widths, buffer):
    text = (ROOT / "cells/ne_buf_4/ne_buf_4.sticks").read_text().replace("mp2", "mpx")
    with pytest.raises(widths.StudyError, match="no component mp2"):
        widths.variant_sticks(text, buffer, {"p2": 140})


def test_variant_of_a_missing_cell_fails(widths, buffer):
    with pytest.raises(widths.StudyError, match="no CELL ne_buf_4"):
        widths.variant_sticks((CASES / "sky130_buf4_x4.sticks").read_text(), buffer, {"p2": 140})


def test_variant_of_an_unknown_group_fails(widths, buffer):
    text = (ROOT / "cells/ne_buf_4/ne_buf_4.sticks").read_text()
    with pytest.raises(widths.StudyError, match="ne_buf_4 has no width group p3"):
        widths.variant_sticks(text, buffer, {"p3": 140})


@pytest.mark.parametrize("edit, message", [(("no such text", "x"), "finds it 0 times"), (("NHV_W", "x"), "finds it 2 times")])
def test_edit_must_find_its_text_once(widths, buffer, edit, message):
    text = (ROOT / "cells/ne_buf_4/ne_buf_4.sticks").read_text()
    with pytest.raises(widths.StudyError, match=message):
        widths.variant_sticks(text, buffer, {"p2": 140}, (edit,))


@pytest.mark.parametrize("text, message", [
    ("MN1 X AB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5\n", "unparsed line 'MN1"),
    (".SUBCKT ne_buf_4 A X\nMP1 X AB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 l=0.5\n.ENDS\n", "MP1 has no w="),
    (".SUBCKT ne_buf_4 A X\n.ENDS\n", "no device MN0 in the CDL of ne_buf_4"),
])
def test_garbled_cdl_fails(widths, buffer, text, message):
    with pytest.raises(widths.StudyError, match=message):
        widths.variant_cdl(text, buffer, {"p2": 140})


def test_table_marks_the_drawn_widths_and_a_failure(widths, buffer):
    figures = {(corner, load): 1.0 for corner in ("tt_025C_3v30", "ss_100C_3v00") for load in buffer.loads}
    figures["ss_100C_3v00", 180] = -2.5
    rows = [(widths.Candidate(buffer.drawn), figures, 13, ""),
            (widths.Candidate(buffer.drawn | {"p2": 130}), {}, None, "failed: can't be compacted")]
    text = widths.report("ne_buf_4", rows, "python studies/widths.py ne_buf_4", "commit 0000000")
    assert "p2 1.50 (drawn)" in text and "-2.5 %" in text and "     - 2.5 %" in text
    assert "p2 1.30\n     - failed: can't be compacted" in text


def test_worst_takes_the_largest_size_in_both_orders(widths):
    assert widths.worst({"a": 1.0, "b": -3.0}) == 3.0
    assert widths.worst({"a": -3.0, "b": 1.0}) == 3.0


def test_first_candidate_must_be_the_drawn_widths(widths, buffer, monkeypatch):
    monkeypatch.setitem(widths.STUDIES, "ne_buf_4", dataclasses.replace(buffer, candidates=buffer.candidates[1:]))
    with pytest.raises(widths.StudyError, match="must be the drawn widths"):
        widths.run_study("ne_buf_4", 1)


def test_unknown_cell_fails(widths):
    with pytest.raises(widths.StudyError, match="no width study of ne_nokit_1"):
        widths.run_study("ne_nokit_1", 1)


def test_drawn_candidate_matches_the_bench_on_the_built_cell(widths, buffer, tmp_path):
    # The copy of the drawn widths must give what benches/buf_4.sp gives on the built cell.
    from nesttwig.char import bench
    from nesttwig.char.spice import read_corners
    figures, sites = widths.run_candidate("ne_buf_4", widths.Candidate(buffer.drawn), tmp_path / "drawn")
    assert sites == 13
    netlist = extracted("ne_buf_4")
    corner = read_corners(ROOT / "signoff/ne.limits.toml")[0]
    built = bench.run(ROOT / buffer.bench, netlist, "ne_buf_4", corner, tmp_path / "built", widths.SLEW, 60e-15)
    assert figures[corner.name, 60] == pytest.approx(built["signed_pct"], abs=0.01)
