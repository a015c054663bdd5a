"""Five inputs that the fuzz of the reader and the compactor found: bytes that are not UTF-8, a
30-digit displacement, a long chain of instances, a width past the widest cell and a long cycle."""

import pytest

from nesttwig.layout import build, compact
from nesttwig.layout.compact import CompactError
from nesttwig.sticks import CircularConstraint, SticksError, check, read, read_file, violations, write
from nesttwig.sticks import __main__ as sticks_command
from nesttwig.sticks.check import longest_paths, positive_cycle
from nesttwig.tech import template as t
from nesttwig.tech.sky130 import SKY130
from conftest import CASES, ROOT

INVERTER = (ROOT / "cells/ne_inv_1/ne_inv_1.sticks").read_text()


# bytes that are not UTF-8

@pytest.fixture
def latin1(tmp_path):
    path = tmp_path / "latin1.sticks"
    path.write_bytes(b"CELL a 1 1 [caf\xe9] COMPONENTS TWIGS CONSTRAINTS END\n")
    return path


def test_byte_that_is_not_utf8_is_refused_at_its_place(latin1):
    with pytest.raises(SticksError) as error:
        read_file(latin1, SKY130)
    assert (error.value.source, error.value.line, error.value.column) == (str(latin1), 1, 16)
    assert "byte 0xe9 is not UTF-8" in str(error.value)


def test_column_counts_characters_before_the_byte(tmp_path):
    path = tmp_path / "second_line.sticks"
    path.write_bytes("CELL a 1 1\n[ é ".encode() + b"\xff ] COMPONENTS TWIGS CONSTRAINTS END\n")
    with pytest.raises(SticksError) as error:
        read_file(path, SKY130)
    assert (error.value.line, error.value.column) == (2, 5)


def test_commands_report_the_byte(latin1, capsys):
    assert sticks_command.main(["--technology", "sky130", str(latin1)]) == 1
    assert f"{latin1}:1:16: byte 0xe9 is not UTF-8" in capsys.readouterr().out
    assert compact.main([str(latin1)]) == 1
    assert f"{latin1}:1:16: byte 0xe9 is not UTF-8" in capsys.readouterr().err


def test_build_reports_the_byte(tmp_path, monkeypatch):
    path = tmp_path / "ne_inv_1.sticks"
    path.write_bytes(INVERTER.encode().replace(b"[ one unit", b"[ \xe9 one unit"))
    monkeypatch.setattr(build, "sticks", lambda name: path)
    with pytest.raises(build.BuildError, match=r"ne_inv_1\.sticks:1:21: byte 0xe9 is not UTF-8"):
        build.draw("ne_inv_1")


# 30 digits after a minus sign

def test_long_displacement_reads_back():
    cells = read_file(CASES / "sky130_long_displacement.sticks", SKY130)
    assert cells[0].constraints[0].chain.terms[0].displacement == -(10 ** 30 - 1)
    text = write(cells)
    assert "p.X-999999999999999999999999999999 < LEFT;" in text
    assert read(text, SKY130) == cells


@pytest.mark.parametrize("written", ["p.X - -999999999999999999999999999999", "-999999999999999999999999999999"])
def test_thirty_digits_after_any_minus_sign(written):
    cells = read(f"CELL a 1 1 COMPONENTS POINT: p 0,0; TWIGS CONSTRAINTS {written} < LEFT; END", SKY130)
    assert read(write(cells), SKY130) == cells


def test_thirty_one_digits_after_a_minus_sign_are_refused():
    with pytest.raises(SticksError, match="more than 30 digits"):
        read("CELL a 1 1 COMPONENTS POINT: p 0,0; TWIGS CONSTRAINTS p.X - 1" + "0" * 30 + " < LEFT; END", SKY130)


# a long chain of instances

LINK = """CELL c{index} 1 2
COMPONENTS
CONNECTOR (input): A 144,300;
CONNECTOR (output): Y 222,417;
CONNECTOR (power): VPWR 144,814, VPB 48,814;
CONNECTOR (ground): VGND 144,0, VNB 48,0;
c{inner}: inner 0,0;
TWIGS
li1: A = inner.A A;
li1: Y = inner.Y Y;
CONSTRAINTS
BOTTOM = VGND.Y = VNB.Y;
TOP = VPWR.Y = VPB.Y;
END
"""


def chain(depth):
    """c0 places c1, which places c2, and so on to an inverter at the given depth."""
    inverter = (ROOT / "tests/cases/sky130_nested_buffer.sticks").read_text().split("  CELL inverter 1 2\n")[1]
    inverter = inverter.split("  END\n")[0].replace("\n  ", "\n")
    return "".join(LINK.format(index=index, inner=index + 1) for index in range(depth)) \
        + f"CELL c{depth} 1 2\n{inverter}END\n"


def test_chain_of_instances_compacts():
    cells = read(chain(120), SKY130)
    result = compact.compact(cells[0])
    assert result.width == 3 * t.SITE
    deepest = ".".join(["inner"] * 120)
    assert result.marks[f"{deepest}.mn"][0] == result.marks[f"{deepest}.mp"][0]
    assert violations(result.cell) == []


def test_chain_copy_leaves_the_source_alone():
    cells = read(chain(3), SKY130)
    before = write(cells)
    result = compact.compact(cells[0])
    assert write(cells) == before
    assert result.cell.groups[-1].cell is not cells[1]


# a width past the widest cell

def test_widest_cell_is_twice_the_tap_distance():
    assert t.MAX_WIDTH == 62 * t.SITE and 2 * t.TAP_DISTANCE - t.SITE < t.MAX_WIDTH <= 2 * t.TAP_DISTANCE


def output_at(units):
    return INVERTER.replace("mn.Y < Y.Y < mp.Y;\n", f"mn.Y < Y.Y < mp.Y;\nY.X = {units};\n")


def test_huge_width_is_refused_by_its_constraint():
    with pytest.raises(CompactError) as error:
        compact.compact_file(CASES / "sky130_huge_width.sticks")
    message = str(error.value)
    assert "more than the 29760 nm (62 sites) that a cell may have" in message
    assert message.endswith("set by Y.X = 999999999999999999999999999999 (statement at 24:1)")


@pytest.mark.parametrize("units", [10 ** 20 - 1, 10 ** 30 - 1])
def test_huge_number_in_a_displacement_is_refused(units):
    text = INVERTER.replace("mn.Y < Y.Y < mp.Y;\n", f"mn.Y < Y.Y < mp.Y;\nVNB.X + {units} < mn.X;\n")
    with pytest.raises(CompactError, match=rf"set by VNB\.X\+{units} < mn\.X \(statement at 25:1\)"):
        compact.compact(read(text, SKY130)[0])


def test_width_at_the_limit_and_just_past_it():
    assert compact.compact(read(output_at(5720), SKY130)[0]).width == t.MAX_WIDTH
    with pytest.raises(CompactError, match="would be 30240 nm wide"):
        compact.compact(read(output_at(5791), SKY130)[0])


def test_wide_cell_without_a_statement_names_every_step(monkeypatch):
    monkeypatch.setattr(t, "MAX_WIDTH", t.SITE)
    with pytest.raises(CompactError) as error:
        compact.compact(read(INVERTER, SKY130)[0])
    assert "statement" not in str(error.value).split("set by")[1] and "RIGHT" in str(error.value)


# a long cycle

def cycle(terms):
    points = ", ".join(f"p{index} 0,0" for index in range(terms))
    fields = " < ".join(f"p{index}.X" for index in range(terms))
    return f"CELL a 1 1 COMPONENTS POINT: {points}; TWIGS CONSTRAINTS {fields} < p0.X; END"


class Passes(list):
    """An edge list that counts how often it is read through."""

    passes = 0

    def __iter__(self):
        self.passes += 1
        return super().__iter__()


def test_cycle_of_ten_thousand_terms_is_reported_in_full():
    [cell] = read(cycle(10_000), SKY130)
    with pytest.raises(CircularConstraint) as error:
        check(cell)
    steps = error.value.cycle
    assert len(steps) == 10_000 and sum(step.weight for step in steps) == 10_000
    assert all(first.high == second.low for first, second in zip(steps, steps[1:] + steps[:1]))
    assert "the cycle adds up to +10000" in str(error.value)


def test_cycle_is_found_in_a_bounded_number_of_passes():
    terms = 10_000
    edges = Passes((f"p{index}", f"p{(index + 1) % terms}", 1, index, False) for index in range(terms))
    nodes = [f"p{index}" for index in range(terms)]
    assert longest_paths(nodes, edges) is None
    found = positive_cycle(nodes, edges)
    assert sorted(found) == list(range(terms))
    assert edges.passes <= 2


def test_compactor_reports_a_long_cycle():
    points = ", ".join(f"q{index} 200,400" for index in range(1000))
    fields = " < ".join(f"q{index}.X" for index in range(1000))
    text = INVERTER.replace("PC: gc 144,300;\n", f"PC: gc 144,300;\nPOINT: {points};\n")
    text = text.replace("mn.Y < Y.Y < mp.Y;\n", f"mn.Y < Y.Y < mp.Y;\n{fields} < q0.X;\n")
    with pytest.raises(CompactError, match=r"form a cycle of \+5000 nm") as error:
        compact.compact(read(text, SKY130)[0])
    assert str(error.value).count("(statement at 26:1)") == 1000


def test_positive_cycle_of_an_acyclic_graph_fails():
    with pytest.raises(ValueError, match="no positive cycle"):
        positive_cycle(["a", "b"], [("a", "b", 1, None, False)])


# a statement that ties RIGHT

def test_shape_tied_to_right_moves_with_the_rounded_width():
    result = compact.compact_file(CASES / "sky130_right_tied.sticks")
    unit = 5
    [back] = read(write([result.cell]), SKY130)
    edges = {"LEFT": 0, "BOTTOM": 0, "RIGHT": result.width // unit, "TOP": t.HEIGHT // unit}
    assert result.width % t.SITE == 0 and violations(back, edges=edges) == []
    assert result.places["pd"][0] + 275 * unit == result.width


def test_statement_that_keeps_right_off_a_site_edge_is_refused():
    text = (CASES / "sky130_right_tied.sticks").read_text().replace("pd.X+275 = RIGHT;", "pd.X+275 = RIGHT;\nRIGHT = 573;")
    with pytest.raises(CompactError, match="RIGHT stands on a site edge, 2880 nm"):
        compact.compact(read(text, SKY130)[0])


def test_writer_refuses_a_number_the_reader_would_refuse():
    [cell] = read("CELL a 1 1 COMPONENTS POINT: p 0,0; TWIGS CONSTRAINTS END", SKY130)
    cell.groups[0].components[0].point = (10 ** 30, 0)
    with pytest.raises(ValueError, match="more than the 30 digits"):
        write([cell])
    cell.groups[0].components[0].point = (-(10 ** 30 - 1), 0)
    assert read(write([cell]), SKY130) == [cell]


# a twig whose file order differs from the places of a nested cell's compacted port

def test_twig_box_follows_the_order_that_its_edges_keep():
    result = compact.compact_file(CASES / "sky130_nested_port_below.sticks")
    assert all(box[0] < box[2] and box[1] < box[3] for _, box in result.drawing.paint)
    assert result.places["X"][1] <= result.marks["second.Y"][1]


# a shared column that the file does not draw level

def test_shared_column_at_two_heights_is_refused():
    with pytest.raises(CompactError, match=r"licon.2 \(170 nm\) from mn1 source mvndc to mn2 source mvndc"):
        compact.compact_file(CASES / "sky130_shared_level.sticks")
