"""Model lines expanded from a corner's section of a library, and the benchmark's reading of them."""

import re

import pytest

from nesttwig.char import benchmark
from nesttwig.char.spice import SpiceError, model_lines, models_path, read_corners
from conftest import ROOT

TT = read_corners(ROOT / "signoff/ne.limits.toml")[0]

# Figures of one deck both ways agree to the last bit in ngspice 45, so any drift above this
# is a change of model, not solver noise.
SAME_FIGURES = 1e-9


def library(folder, files):
    """Writes {relative name: text} under folder."""
    for name, text in files.items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


# the kit's own library

def test_typical_section_of_the_kit():
    lines = model_lines("tt")
    folder = models_path().parent.resolve()
    assert lines[:5] == [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                         ".param process_mc_factor=1", ".param mismatch_factor=1"]
    includes = [line.split('"')[1] for line in lines[5:]]
    assert all(line.startswith('.include "') for line in lines[5:])
    assert len(includes) == 13
    assert includes[0] == str(folder / "continuous/parameters_fet_tt.spice")
    assert includes[-1] == str(folder / "rescap/res_typical__cap_typical__lin.spice")
    assert not any(line.lower().startswith(".lib") for line in lines)


def test_slow_section_of_the_kit():
    includes = [line for line in model_lines("ss") if line.startswith(".include")]
    assert f'.include "{models_path().parent.resolve() / "continuous/parameters_fet_ss.spice"}"' in includes
    assert not any("_tt" in line for line in includes)


def test_reference_figures_of_ne_inv_1_with_either_way_of_loading(tmp_path):
    netlist = ROOT / "build" / "extracted" / "ne_inv_1.spice"
    assert netlist.is_file(), f"no {netlist}: `make` extracts ne_inv_1 before the tests run"
    found = {}
    for way, lines in (("lib", benchmark.kit_line(TT.process)), ("section", model_lines(TT.process))):
        characteriser = benchmark.characteriser_for("ne_inv_1", netlist, TT, tmp_path / way, lines)
        found[way] = benchmark.reference_figures(characteriser)
    assert '.lib "' in (tmp_path / "lib/bench.sp").read_text()
    assert ".lib" not in (tmp_path / "section/bench.sp").read_text()

    # two edges of delay, transition and energy, two capacitances, two leakage states
    assert len(found["lib"]) == 10
    assert benchmark.largest_difference(found["lib"], found["section"]) <= SAME_FIGURES


# small libraries

def test_includes_are_made_absolute_from_the_library_folder(tmp_path):
    library(tmp_path, {"kit/models.lib": '* models\n.lib tt\n.param a=1\n.include "fets.spice"\n'
                                                "  .inc 'sub/caps.spice'\n.option scale=1\n.endl tt\n",
                              "kit/fets.spice": "", "kit/sub/caps.spice": ""})
    assert model_lines("tt", tmp_path / "kit/models.lib") == [".param a=1", f'.include "{tmp_path.resolve() / "kit/fets.spice"}"',
                                       f'.include "{tmp_path.resolve() / "kit/sub/caps.spice"}"', ".option scale=1"]


def test_nested_section_is_expanded_in_its_place(tmp_path):
    # The common section is reached twice, which is no cycle.
    library(tmp_path, {"models.lib": '.lib tt\n.param a=1\n.lib "sub/inner.lib" fet\n.lib "sub/inner.lib" fet\n'
                                            ".param b=2\n.endl\n",
                              "sub/inner.lib": ".lib fet\n.include fet.spice\n.endl fet\n.lib other\n.param c=3\n.endl other\n",
                              "sub/fet.spice": ""})
    include = f'.include "{tmp_path.resolve() / "sub/fet.spice"}"'
    assert model_lines("tt", tmp_path / "models.lib") == [".param a=1", include, include, ".param b=2"]


def test_section_names_are_read_without_case(tmp_path):
    library(tmp_path, {"models.lib": ".LIB TT\n.param a=1\n.ENDL TT\n"})
    assert model_lines("tt", tmp_path / "models.lib") == [".param a=1"]


@pytest.mark.parametrize("files, section, message", [
    ({}, "tt", "cannot read section tt of {folder}/models.lib"),
    ({"models.lib": ".lib ss\n.param a=1\n.endl ss\n"}, "tt", "{folder}/models.lib has no section tt"),
    ({"models.lib": ".lib tt\n.param a=1\n"}, "tt", "section tt of {folder}/models.lib has no .endl"),
    ({"models.lib": ".lib tt\n.param a=1\n.lib ss\n.endl ss\n.endl tt\n"}, "tt",
     "section tt of {folder}/models.lib has no .endl before line 4"),
    ({"models.lib": ".lib tt\n.include\n.endl tt\n"}, "tt", "section tt of {folder}/models.lib: line 2 is unreadable"),
    ({"models.lib": '.lib tt\n.include "fets.spice\n.endl tt\n', "fets.spice": ""}, "tt",
     "section tt of {folder}/models.lib: line 2 is unreadable"),
    ({"models.lib": ".lib tt\n.include fets.spice caps.spice\n.endl tt\n", "fets.spice": "", "caps.spice": ""}, "tt",
     "section tt of {folder}/models.lib: line 2 is unreadable"),
    ({"models.lib": ".lib tt\n.include fets.spice\n.endl tt\n"}, "tt",
     "section tt of {folder}/models.lib: line 2 includes {folder}/fets.spice, which is no file"),
    ({"models.lib": ".lib tt\n.lib inner.lib\n.endl tt\n"}, "tt", "section tt of {folder}/models.lib: line 2 is unreadable"),
    ({"models.lib": ".lib tt\n.lib inner.lib fet\n.endl tt\n", "inner.lib": ".lib fet\n.include none.spice\n.endl fet\n"},
     "tt", "section fet of {folder}/inner.lib: line 2 includes {folder}/none.spice"),
    ({"models.lib": ".lib tt\n.lib inner.lib nokit\n.endl tt\n", "inner.lib": ".lib fet\n.endl fet\n"}, "tt",
     "{folder}/inner.lib has no section nokit"),
    ({"models.lib": ".lib tt\n.lib models.lib tt\n.endl tt\n"}, "tt", "section tt of {folder}/models.lib includes itself"),
    ({"models.lib": ".lib tt\n.lib inner.lib fet\n.endl tt\n", "inner.lib": ".lib fet\n.lib models.lib tt\n.endl fet\n"},
     "tt", "section tt of {folder}/models.lib includes itself"),
])
def test_garbled_library_fails(tmp_path, files, section, message):
    library(tmp_path, files)
    with pytest.raises(SpiceError) as raised:
        model_lines(section, tmp_path / "models.lib")
    assert message.format(folder=tmp_path.resolve()) in str(raised.value)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError, match="no libs.tech/combined/sky130.lib.spice"):
        model_lines("tt")


def test_kit_without_the_section_fails():
    with pytest.raises(SpiceError, match=re.escape(f"{models_path().resolve()} has no section nokit")):
        model_lines("nokit")


# the benchmark's comparisons and carried table

@pytest.mark.parametrize("first, second", [({"a": 1.0, "b": 2.0}, {"a": 1.0, "b": 2.2}),
                                           ({"a": 1.0, "b": 2.2}, {"a": 1.0, "b": 2.0})])
def test_largest_difference_in_both_orders(first, second):
    assert benchmark.largest_difference(first, second) == pytest.approx(0.2 / 2.2, rel=1e-12)


def test_largest_difference_of_zeros():
    assert benchmark.largest_difference({"a": 0.0, "b": 1.0}, {"a": 0.0, "b": 1.0}) == 0.0


def test_figures_of_other_names_fail():
    with pytest.raises(benchmark.BenchmarkError, match="differ in name"):
        benchmark.largest_difference({"a": 1.0}, {"b": 1.0})


def test_committed_report_gives_its_own_timing_table():
    command, run, table = benchmark.timing_table((ROOT / "doc/char_benchmark.rst").read_text(), "the report")
    assert command.startswith("python -m nesttwig.char.benchmark ")
    assert run.startswith("commit ")
    assert table[:4] == [".. list-table::", "   :header-rows: 1", "", "   * - Workers"]
    assert table[-1].startswith("     - ") and "" not in table[4:]


@pytest.mark.parametrize("text", [
    "Characterisation time\n",
    ".. Generated by `python -m nesttwig.char.benchmark`. Do not edit.\n\n.. list-table::\n   :header-rows: 1\n\n"
    "   * - Workers\n     - 1\n",
    ".. Generated by `python -m nesttwig.char.benchmark`. Do not edit.\n\nThe run was the command above on commit 0.\n",
])
def test_report_without_its_table_fails(text):
    with pytest.raises(benchmark.BenchmarkError, match="holds no timing table"):
        benchmark.timing_table(text, "the report")
