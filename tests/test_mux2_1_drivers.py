"""The ne_mux2_1 driver study: its runs on the extracted cell and on two schematics, and its judging."""

import subprocess
import sys

import numpy as np
import pytest

from nesttwig.char.measure import Waves
from conftest import CASES, ROOT, load_study

PS, FF = 1e-12, 1e-15
VDD = 3.3


drivers = load_study("mux2_1_drivers")
StudyError = drivers.StudyError


def by_name(figures):
    return {figure.name: figure for figure in figures}


# runs

def test_extracted_cell_meets_every_bound(tmp_path):
    assert drivers.NETLIST.is_file(), (f"no {drivers.NETLIST.relative_to(ROOT)}: ne_mux2_1 must be drawn and "
                                       "extracted by signoff extract before its driver study can run")
    done = subprocess.run([sys.executable, "studies/mux2_1_drivers.py", "--folder", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "drivers PASS" in done.stdout


def test_data_pins_on_the_transmission_gates_fail_the_select_run(tmp_path):
    figures = by_name(drivers.select_run(CASES / "ne_mux2_direct_schematic.spice", "ne_mux2_direct_schematic",
                                         drivers.tt_corner(), tmp_path))
    assert not figures["S to X shift"].passed
    assert not figures["A1 move"].passed
    assert not drivers.verdict(figures.values())


def test_data_inverters_pass_the_select_run(tmp_path):
    figures = drivers.select_run(CASES / "ne_mux2_schematic.spice", "ne_mux2_schematic", drivers.tt_corner(), tmp_path)
    assert drivers.verdict(figures), drivers.table(figures)


def test_missing_netlist_cannot_run(tmp_path, capsys):
    status = drivers.main([str(tmp_path / "ne_mux2_1.spice"), str(ROOT / "lib/ne_tt_025C_3v30.lib"),
                           "--folder", str(tmp_path / "run")])
    assert status == 2
    assert "cannot run" in capsys.readouterr().err


def test_cell_without_a_select_pin_cannot_run(tmp_path):
    netlist = tmp_path / "ne_mux2_1.spice"
    netlist.write_text(".subckt ne_mux2_1 A0 A1 VGND VNB VPB VPWR X\n.ends ne_mux2_1\n")
    with pytest.raises(StudyError, match="no pin S"):
        drivers.cell_ports(netlist, "ne_mux2_1")


def test_cell_with_a_stray_port_cannot_run(tmp_path):
    netlist = tmp_path / "ne_mux2_1.spice"
    netlist.write_text(".subckt ne_mux2_1 A0 A1 S VGND VNB VPB VPWR X Q\n.ends ne_mux2_1\n")
    with pytest.raises(StudyError, match="neither pins nor supplies"):
        drivers.cell_ports(netlist, "ne_mux2_1")


def test_main_exit_status_follows_the_figures(monkeypatch, capsys):
    good = [drivers.Figure("A0 move", 1.0, "% of VDD", None, 5.0)]
    bad = [drivers.Figure("A1 move", 5.01, "% of VDD", None, 5.0)]
    monkeypatch.setattr(drivers, "study", lambda *arguments: (good, good))
    assert drivers.main([]) == 0
    monkeypatch.setattr(drivers, "study", lambda *arguments: (good, bad))
    assert drivers.main([]) == 1
    printed = capsys.readouterr().out
    assert "FAIL" in printed and "drivers FAIL: 1 figure outside" in printed


# select run bounds

@pytest.mark.parametrize("share, passed", [(0.0201, False), (-0.0201, False), (0.0199, True), (-0.0199, True)])
def test_select_shift_bound(share, passed):
    figures = by_name(drivers.select_figures(400 * PS, 400 * PS * (1 + share), {"A0": 0.0, "A1": 0.0}, VDD))
    assert figures["S to X shift"].passed is passed


@pytest.mark.parametrize("pin", ["A0", "A1"])
@pytest.mark.parametrize("share, passed", [(0.0501, False), (0.0499, True)])
def test_pin_move_bound(pin, share, passed):
    # the other pin holds a move just inside, so that either pin alone decides
    moves = {"A0": 0.0499 * VDD, "A1": 0.0499 * VDD} | {pin: share * VDD}
    figures = drivers.select_figures(400 * PS, 400 * PS, moves, VDD)
    assert by_name(figures)[f"{pin} move"].passed is passed
    assert drivers.verdict(figures) is passed


@pytest.mark.parametrize("ideal, driven, moves", [
    (None, 400 * PS, {"A0": 0.0, "A1": 0.0}),
    (400 * PS, float("nan"), {"A0": 0.0, "A1": 0.0}),
    (400 * PS, 400 * PS, {"A0": 0.0}),
    (400 * PS, 400 * PS, None),
    (400 * PS, 400 * PS, {"A0": 0.0, "A1": -0.1}),
    (0.0, 400 * PS, {"A0": 0.0, "A1": 0.0}),
    ("garbled", 400 * PS, {"A0": 0.0, "A1": 0.0}),
])
def test_select_run_without_a_figure_fails(ideal, driven, moves):
    with pytest.raises(StudyError):
        drivers.select_figures(ideal, driven, moves, VDD)


# RC run bounds

@pytest.mark.parametrize("share, passed", [(1.301, False), (0.699, False), (1.299, True), (0.701, True)])
def test_rc_growth_bound(share, passed):
    rc = drivers.DRIVER_OHMS * 3.11 * FF
    figures = drivers.rc_figures([("A0 rising, A1 = 0", 300 * PS, 300 * PS + share * rc)], drivers.DRIVER_OHMS, 3.11 * FF)
    assert drivers.verdict(figures) is passed


@pytest.mark.parametrize("order", [0, 1])
def test_any_rc_case_outside_its_bound_fails(order):
    rc = drivers.DRIVER_OHMS * 3.11 * FF
    cases = [("inside", 300 * PS, 300 * PS + rc), ("outside", 300 * PS, 300 * PS + 1.301 * rc)]
    if order:
        cases.reverse()
    assert not drivers.verdict(drivers.rc_figures(cases, drivers.DRIVER_OHMS, 3.11 * FF))


@pytest.mark.parametrize("cases, farads", [
    ([], 3.11 * FF),
    ([("A0 rising, A1 = 0", 300 * PS, None)], 3.11 * FF),
    ([("A0 rising, A1 = 0", 300 * PS, 320 * PS)], 0.0),
    ([("A0 rising, A1 = 0", 300 * PS, 320 * PS)], None),
])
def test_rc_run_without_a_figure_fails(cases, farads):
    with pytest.raises(StudyError):
        drivers.rc_figures(cases, drivers.DRIVER_OHMS, farads)


def test_nothing_judged_cannot_pass():
    with pytest.raises(StudyError):
        drivers.verdict([drivers.Figure("S to X, ideal sources", 400.0, "ps")])


# measurements

def ramp_waves(bench, output):
    time = np.linspace(0, drivers.stop_time(), 2001)
    source = np.interp(time, [0, drivers.START, drivers.START + drivers.SLEW / 0.6, 1], [0, 0, VDD, VDD])
    return Waves(time, {bench.source(bench.moved): source, bench.node("X"): output(time)}, {})


def test_delay_from_source_to_output():
    bench = drivers.SELECT_DRIVEN
    waves = ramp_waves(bench, lambda time: np.where(time > 1e-9, VDD, 0.0))
    middle = drivers.START + drivers.SLEW / 0.6 / 2
    assert drivers.bench_delay(waves, bench, VDD) == pytest.approx(1e-9 - middle, abs=2 * PS)


def test_output_that_never_moves_fails():
    bench = drivers.SELECT_DRIVEN
    with pytest.raises(StudyError, match="select_driven"):
        drivers.bench_delay(ramp_waves(bench, lambda time: np.zeros_like(time)), bench, VDD)


@pytest.mark.parametrize("bump, dip", [(0.2, -0.1), (0.1, -0.2)])
def test_pin_move_is_the_largest_distance_either_way(bump, dip):
    bench = drivers.SELECT_DRIVEN
    time = np.linspace(0, 1e-9, 5)
    waves = Waves(time, {bench.node("A0"): np.array([0, bump, 0, dip, 0]),
                         bench.node("A1"): VDD + np.array([0, dip, 0, bump, 0])}, {})
    assert drivers.pin_moves(waves, bench, VDD) == pytest.approx({"A0": 0.2, "A1": 0.2})


def test_pin_without_a_waveform_fails():
    bench = drivers.SELECT_DRIVEN
    waves = Waves(np.linspace(0, 1e-9, 5), {bench.node("A0"): np.zeros(5)}, {})
    with pytest.raises(StudyError, match="select_driven_a1"):
        drivers.pin_moves(waves, bench, VDD)


# Liberty pin capacitance

LIBERTY = """library ("ne_tt_025C_3v30") {
    capacitive_load_unit (1, "%s") ;
    cell ("ne_mux2_1") {
        pin ("%s") {
            direction : input ;
            %s
        }
    }
}
"""


def liberty(tmp_path, unit="pf", pin="A0", capacitance="capacitance : 0.00311 ;"):
    path = tmp_path / "ne_tt_025C_3v30.lib"
    path.write_text(LIBERTY % (unit, pin, capacitance))
    return path


@pytest.mark.parametrize("unit, farads", [("pf", 3.11 * FF), ("ff", 3.11e-3 * FF)])
def test_capacitance_in_the_library_unit(tmp_path, unit, farads):
    assert drivers.read_capacitance(liberty(tmp_path, unit), "ne_mux2_1", "A0") == pytest.approx(farads, rel=1e-9)


@pytest.mark.parametrize("arguments, message", [
    ({"pin": "A1"}, "no pin A0"),
    ({"capacitance": ""}, "capacitance is missing"),
    ({"capacitance": "capacitance : 0 ;"}, "has the capacitance"),
    ({"capacitance": "capacitance : wide ;"}, "no number"),
    ({"unit": "nf"}, "capacitive_load_unit"),
    ({"capacitance": "capacitance : 0.00311 ; }"}, "text after the library group"),
])
def test_liberty_without_a_usable_capacitance_fails(tmp_path, arguments, message):
    with pytest.raises(StudyError, match=message):
        drivers.read_capacitance(liberty(tmp_path, **arguments), "ne_mux2_1", "A0")


def test_liberty_without_the_cell_fails(tmp_path):
    with pytest.raises(StudyError, match="no cell ne_mux2i_1"):
        drivers.read_capacitance(liberty(tmp_path), "ne_mux2i_1", "A0")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(StudyError, match="no Liberty"):
        drivers.read_capacitance(tmp_path / "ne_tt_025C_3v30.lib", "ne_mux2_1", "A0")
