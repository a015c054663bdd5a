"""The specification benches, run as signoff runs them, against the cells' Liberty."""

import os
import re
import subprocess

import pytest

from conftest import ROOT, extracted, liberty_cell, near
from nesttwig.char import bench, liberty
from nesttwig.char.characterise import drive_of
from nesttwig.char.spice import SpiceError, read_corners

BENCHES = ROOT / "benches"
CORNERS = read_corners(ROOT / "signoff" / "ne.limits.toml")
TT = next(corner for corner in CORNERS if corner.process == "tt")
SLEW, LOAD = 200e-12, 15e-15
MUX_ARCS = {"A0": ("a0_a1_low_pct", "a0_a1_high_pct"), "A1": ("a1_a0_low_pct", "a1_a0_high_pct")}
SUPPLIES = {"VPWR", "VGND", "VPB", "VNB"}


# inputs

def liberty_delays(cell, related, corner=TT):
    """(cell_rise, cell_fall) of one arc at the reference point, in ns."""
    group = liberty_cell(corner, cell)
    timings = [timing for pin in group.all("pin") for timing in pin.all("timing") if timing.get("related_pin") == related]
    if len(timings) != 1:
        pytest.fail(f"{cell} has {len(timings)} timing groups from {related} in its {corner.name} Liberty, not one")
    tables = [timings[0].first(name) for name in ("cell_rise", "cell_fall")]
    if None in tables:
        pytest.fail(f"{cell}: the arc from {related} lacks cell_rise or cell_fall")
    return tuple(table.at(SLEW / liberty.NS, reference_load(cell) / liberty.PF) for table in tables)


def reference_load(cell):
    return LOAD * drive_of(cell)


def signed(rise, fall):
    return 200 * (rise - fall) / (rise + fall)


def worst_signed(cell, related_pins):
    return max((signed(*liberty_delays(cell, pin)) for pin in related_pins), key=abs)


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    """Each bench on its cell's extracted netlist at the reference point and tt, run once."""
    figures = {}

    def run(cell):
        if cell not in figures:
            deck = BENCHES / f"{cell.removeprefix('ne_')}.sp"
            figures[cell] = bench.run(deck, extracted(cell), cell, TT, tmp_path_factory.mktemp(cell), SLEW, reference_load(cell))
        return figures[cell]
    return run


def mux_copy(path, edit):
    """A copy of ne_mux2_1's extracted netlist with each line passed through edit."""
    lines = extracted("ne_mux2_1").read_text().split("\n")
    path.write_text("\n".join(edit(line) for line in lines))
    return path


def devices_on_gate(line, gate):
    """The drain, gate, source and model of a transistor line whose gate is the named net."""
    words = line.split()
    if len(words) > 5 and words[0][0] in "xXmM" and "fet" in words[5] and words[2] == gate:
        return words[1], words[2], words[3], words[5]
    return None


def inverter_output(netlist, pin):
    """The net that the input inverter on pin drives: the other terminal of every device gated by it."""
    nets = set()
    for line in netlist.read_text().split("\n"):
        if device := devices_on_gate(line, pin):
            nets |= {device[0], device[2]} - SUPPLIES
    if len(nets) != 1:
        pytest.fail(f"{netlist}: the devices gated by {pin} drive {sorted(nets) or 'nothing'}, not one net")
    return nets.pop()


def run_mux(tmp_path, netlist):
    return bench.run(BENCHES / "mux2_1.sp", netlist, "ne_mux2_1", TT, tmp_path / "run", SLEW, LOAD)


# against Liberty

def test_inv_1_mismatch_matches_its_liberty(reference):
    figures = reference("ne_inv_1")
    expected = signed(*liberty_delays("ne_inv_1", "A"))
    assert abs(figures["mismatch_pct"] - abs(expected)) <= 1
    assert (figures["signed_pct"] > 0) == (expected > 0)
    assert abs(figures["signed_pct"] - expected) <= 1


def test_inv_1_prints_its_delays_by_output_edge(reference):
    figures = reference("ne_inv_1")
    rise, fall = liberty_delays("ne_inv_1", "A")
    assert figures["a_rise"] == near(rise * liberty.NS, rel=0.02)
    assert figures["a_fall"] == near(fall * liberty.NS, rel=0.02)


@pytest.mark.parametrize("cell, related", [("ne_buf_4", "A"), ("ne_ebufn_2", "A")])
def test_driver_mismatch_matches_its_liberty(reference, cell, related):
    figures = reference(cell)
    expected = signed(*liberty_delays(cell, related))
    assert abs(figures["mismatch_pct"] - abs(expected)) <= 1
    assert (figures["signed_pct"] > 0) == (expected > 0)
    assert abs(figures["signed_pct"] - expected) <= 1


def test_mux2_1_mismatch_matches_its_liberty(reference):
    figures = reference("ne_mux2_1")
    expected = worst_signed("ne_mux2_1", MUX_ARCS)
    assert abs(figures["mismatch_pct"] - abs(expected)) <= 1
    assert (figures["signed_pct"] > 0) == (expected > 0)
    assert abs(figures["signed_pct"] - expected) <= 1


def test_mux2_1_skew_matches_its_liberty(reference):
    figures = reference("ne_mux2_1")
    a0, a1 = liberty_delays("ne_mux2_1", "A0"), liberty_delays("ne_mux2_1", "A1")
    expected = max(200 * abs(first - second) / (first + second) for first, second in zip(a0, a1))
    assert abs(figures["skew_pct"] - expected) <= 1


@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_mux2_1_data_pins_load_alike(corner):
    group = liberty_cell(corner, "ne_mux2_1")
    pins = {pin.name: pin for pin in group.all("pin")}
    if not {"A0", "A1"} <= set(pins):
        pytest.fail(f"ne_mux2_1 at {corner.name} lacks pin A0 or A1 in its Liberty")
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert pins["A1"].number(name) == near(pins["A0"].number(name), rel=0.02)


# skew from one unequal data path

def test_mux2_1_skew_shows_3ff_on_one_input_inverter(tmp_path):
    net = inverter_output(extracted("ne_mux2_1"), "A0")

    def load(line):
        return f"Cskew {net} VGND 3f\n{line}" if re.match(r"\s*\.ends\b", line, re.I) else line

    figures = run_mux(tmp_path, mux_copy(tmp_path / "ne_mux2_1.spice", load))
    assert figures["skew_pct"] > 5


# worst-of pick, with the worst arc first and last in the deck

@pytest.mark.parametrize("pin", MUX_ARCS)
def test_mux2_1_picks_the_worst_arc(reference, tmp_path, pin):
    """Lengthen one device of pin's input inverter, so that its arc becomes the worst.

    The n-channel device sets X's rising edge on this arc and the p-channel device its falling
    edge, so the one that deepens the arc's present imbalance is slowed."""
    before = reference("ne_mux2_1")
    slower = "nfet" if before[MUX_ARCS[pin][0]] >= 0 else "pfet"

    def lengthen(line):
        device = devices_on_gate(line, pin)
        if device and slower in device[3]:
            return re.sub(r"\bl=([\d.]+)", lambda match: f"l={2 * float(match.group(1)):g}", line)
        return line

    netlist = mux_copy(tmp_path / "ne_mux2_1.spice", lengthen)
    assert netlist.read_text() != extracted("ne_mux2_1").read_text()
    figures = run_mux(tmp_path, netlist)
    arcs = {name: figures[name] for names in MUX_ARCS.values() for name in names}
    worst = max(arcs, key=lambda name: abs(arcs[name]))
    assert worst in MUX_ARCS[pin]
    assert figures["mismatch_pct"] == near(abs(arcs[worst]), rel=1e-5)
    assert figures["signed_pct"] == near(arcs[worst], rel=1e-5)
    assert all(abs(arcs[name]) < figures["mismatch_pct"] - 1 for name in arcs if name not in MUX_ARCS[pin])


@pytest.mark.parametrize("worst", range(4))
def test_mux2_1_pick_takes_the_worst_arc_in_any_place(tmp_path, worst):
    """The deck's own pick lines, fed with constants: the worst arc in each place, a near tie of the other sign next to it."""
    names = [name for names in MUX_ARCS.values() for name in names]
    values = [1.5, -2.0, 0.5, -1.0]
    values[worst], values[(worst + 1) % 4] = -5.22438, 5.22399
    picks = [line for line in (BENCHES / "mux2_1.sp").read_text().split("\n")
             if re.match(r"\.meas tran (signed_pct|mismatch_pct) ", line)]
    assert len(picks) == 2
    deck = ["* pick", "vone one 0 1", "rone one 0 1k", ".tran 1n 10n", ".meas tran one_max max v(one)"]
    deck += [f".meas tran {name} param='{value}'" for name, value in zip(names, values)] + picks + [".end"]
    (tmp_path / "pick.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("\n".join(bench.SPICEINIT) + "\n")
    done = subprocess.run(["ngspice", "-b", "pick.sp"], cwd=tmp_path, env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)),
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
    bench.errors(done.stdout)
    figures = bench.figures(done.stdout, ["signed_pct", "mismatch_pct"])
    assert figures["signed_pct"] == -5.22438
    assert figures["mismatch_pct"] == 5.22438


# failures of the runner

@pytest.mark.parametrize("missing", ["deck", "netlist"])
def test_a_missing_deck_or_netlist_fails(tmp_path, missing):
    deck = tmp_path / "inv_1.sp" if missing == "deck" else BENCHES / "inv_1.sp"
    netlist = tmp_path / "ne_inv_1.spice" if missing == "netlist" else extracted("ne_inv_1")
    with pytest.raises(SpiceError, match=f"no {'bench deck' if missing == 'deck' else 'netlist of ne_inv_1'} at"):
        bench.run(deck, netlist, "ne_inv_1", TT, tmp_path / "run", SLEW, LOAD)


def test_a_netlist_without_a_pin_fails(tmp_path):
    text = extracted("ne_inv_1").read_text()
    netlist = tmp_path / "ne_inv_1.spice"
    netlist.write_text(re.sub(r"(?m)^(\.subckt ne_inv_1) A ", r"\1 ", text))
    assert netlist.read_text() != text
    with pytest.raises(bench.BenchError, match="lacks the pins a"):
        bench.run(BENCHES / "inv_1.sp", netlist, "ne_inv_1", TT, tmp_path / "run", SLEW, LOAD)


def test_a_netlist_with_its_pins_in_another_order_fails(tmp_path):
    text = extracted("ne_inv_1").read_text()
    netlist = tmp_path / "ne_inv_1.spice"
    netlist.write_text(re.sub(r"(?m)^(\.subckt ne_inv_1) A (.*) Y$", r"\1 Y \2 A", text))
    assert netlist.read_text() != text
    with pytest.raises(bench.BenchError, match="has the ports Y"):
        bench.run(BENCHES / "inv_1.sp", netlist, "ne_inv_1", TT, tmp_path / "run", SLEW, LOAD)


@pytest.mark.parametrize("change, says", [
    ((".tran 1p 10n 0 5p", ".tran 1p 5n 0 5p"), "the measure a_rise found nothing"),
    (("cload y 0 {cload}", "cload y 0 {cload}\nrbad y 0 {nowhere}"), "ngspice: "),
], ids=["measure_outside_the_run", "undefined_parameter"])
def test_a_deck_whose_run_fails_fails(tmp_path, change, says):
    text = (BENCHES / "inv_1.sp").read_text()
    deck = tmp_path / "inv_1.sp"
    deck.write_text(text.replace(*change))
    assert deck.read_text() != text
    with pytest.raises(bench.BenchError, match=re.escape(says)):
        bench.run(deck, extracted("ne_inv_1"), "ne_inv_1", TT, tmp_path / "run", SLEW, LOAD)


def test_a_deck_that_sets_its_own_load_fails(tmp_path):
    deck = tmp_path / "inv_1.sp"
    deck.write_text((BENCHES / "inv_1.sp").read_text().replace(".param ramp", ".param cload=1f\n.param ramp"))
    with pytest.raises(bench.BenchError, match="vdd, slew and cload are the runner's"):
        bench.run(deck, extracted("ne_inv_1"), "ne_inv_1", TT, tmp_path / "run", SLEW, LOAD)


def test_measure_names_come_from_meas_lines_and_the_control_block():
    lines = [".meas tran a_rise trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1",
             "meas tran outside find v(y) at=1n", ".control", "run",
             "meas tran held find v(z) when v(te_b)=1.65 rise=1", ".endc"]
    assert bench.measure_names(lines) == ["a_rise", "held"]


def test_a_control_measure_that_never_runs_fails(tmp_path):
    deck = tmp_path / "ebufn_2_disable_fall.sp"
    text = (ROOT / "tests" / "cases" / "ebufn_2_disable_fall.sp").read_text()
    deck.write_text(text.replace("meas tran disable_fall", "if 0\nmeas tran disable_fall").replace(".endc", "end\n.endc"))
    assert deck.read_text() != text
    with pytest.raises(bench.BenchError, match="printed no disable_fall"):
        bench.run(deck, extracted("ne_ebufn_2"), "ne_ebufn_2", TT, tmp_path / "run", SLEW, LOAD)


def test_figures_are_read_from_measure_lines():
    log = ("a_rise              =  1.932327e-10 targ=  6.359899e-09 trig=  6.166667e-09\n"
           "signed_pct          =  -2.03851e+00\nStack = 0 bytes.\nTotal DRAM available = 24103.859 MB.\n")
    assert bench.figures(log, ["a_rise", "signed_pct"]) == {"a_rise": 1.932327e-10, "signed_pct": -2.03851}


@pytest.mark.parametrize("log, says", [
    ("mismatch_pct        =  garbled\n", "cannot read the figure line"),
    ("mismatch_pct        =  nan\n", "cannot read the figure line"),
    ("signed_pct          =  -2.03851e+00\n", "printed no mismatch_pct"),
], ids=["garbled", "nan", "missing"])
def test_a_garbled_or_missing_figure_fails(log, says):
    with pytest.raises(bench.BenchError, match=says):
        bench.figures(log, ["signed_pct", "mismatch_pct"])


@pytest.mark.parametrize("log, says", [
    ("Error: measure  a_rise  when(WHEN) : out of interval\n .meas tran a_rise when v(y)=9 failed!\n", "a_rise found nothing"),
    ("mismatch_pct = failed\n", "mismatch_pct found nothing"),
    ("Error: unknown subckt: xdut a y ne_inv_2\n", "ngspice: Error: unknown subckt"),
    ("Warning: upper limit of w exceeded\n", "ngspice: Warning: upper limit"),
], ids=["failed_measure", "failed_value", "error", "limit_warning"])
def test_an_ngspice_error_in_the_log_fails(log, says):
    with pytest.raises(bench.BenchError, match=says):
        bench.errors(log)
