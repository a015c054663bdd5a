"""Driver study of ne_mux2_1: its data pins must drive gates only, whatever drives them.

The select run drives A0 = 0 and A1 = 1 through 5 kOhm each while S rises. Its S to X delay must
stay within 2 % of the same run from ideal sources, and neither data pin may move by more than 5 %
of VDD, which a data pin wired straight onto a transmission gate fails. The RC run drives A0
through 5 kOhm from the reference ramp, and its A0 to X delay, taken from the ramp at its source,
must grow by R C(A0) to within 30 %, with C(A0) from the cell's Liberty. Note that the RC run
checks only the Liberty's C(A0): a slow ramp through an RC is late by about RC whichever way A0 is
wired, so the select run is the one that tells the topologies apart.

Usage, from the project's root: .venv/bin/python studies/mux2_1_drivers.py [NETLIST [LIBERTY]]
"""

import argparse
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nesttwig.char import liberty, measure
from nesttwig.char.measure import MeasureError
from nesttwig.char.spice import ERROR, SUPPLY_LEVELS, SpiceError, model_lines, pwl, read_corners, read_waves, subckt_ports

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/extracted/ne_mux2_1.spice"
LIBERTY = ROOT / "lib/ne_tt_025C_3v30.lib"
FOLDER = ROOT / "build/study/mux2_1_drivers"
LIMITS = ROOT / "signoff/ne.limits.toml"
CELL = "ne_mux2_1"
CORNER = "tt_025C_3v30"

INPUTS = ("A0", "A1", "S")
DATA = ("A0", "A1")
OUTPUT = "X"

PS, FF = 1e-12, 1e-15
DRIVER_OHMS = 5e3
LOAD = 15 * FF
SLEW = 200 * PS                 # 20-80 %, so the straight ramp lasts SLEW / 0.6 from rail to rail
START = 0.4e-9
SETTLE = 2.5e-9
STEP_CAP = 1 * PS
TIME_OUT = 600                  # seconds for the one ngspice run

SELECT_SHARE = 0.02             # of the S to X delay from ideal sources
PIN_SHARE = 0.05                # of VDD
RC_SHARE = 0.30                 # of R C(A0)

CAPACITANCE_UNITS = {"ff": FF, "pf": 1e-12}

NOTE = ("The RC run checks only the Liberty's C(A0): a slow ramp through an RC is late by about RC "
        "whichever way A0 is wired. The select run is the one that tells the topologies apart.")


class StudyError(Exception):
    pass


# benches

@dataclass(frozen=True)
class Bench:
    """One copy of the cell: inputs held at levels, moved ramping from its level, driven pins behind DRIVER_OHMS."""
    name: str
    levels: dict
    moved: str
    driven: tuple = ()

    def node(self, pin):
        return f"{self.name}_{pin.lower()}"

    def source(self, pin):
        return f"{self.node(pin)}_source" if pin in self.driven else self.node(pin)

    def wave(self, pin, vdd):
        level = self.levels[pin] * vdd
        if pin != self.moved:
            return [(0, level), (1, level)]
        return [(0, level), (START, level), (START + SLEW / 0.6, vdd - level), (1, vdd - level)]

    def output_rising(self):
        after = dict(self.levels, **{self.moved: 1 - self.levels[self.moved]})
        return bool(after["A1"] if after["S"] else after["A0"])


SELECT_IDEAL = Bench("select_ideal", {"A0": 0, "A1": 1, "S": 0}, "S")
SELECT_DRIVEN = Bench("select_driven", {"A0": 0, "A1": 1, "S": 0}, "S", DATA)


def rc_benches(driven):
    kind = "driven" if driven else "ideal"
    return [Bench(f"rc_{kind}_{'rise' if start == 0 else 'fall'}_a1{side}", {"A0": start, "A1": side, "S": 0}, "A0",
                  ("A0",) if driven else ())
            for side in (0, 1) for start in (0, 1)]


SELECT_BENCHES = [SELECT_IDEAL, SELECT_DRIVEN]
RC_IDEAL, RC_DRIVEN = rc_benches(False), rc_benches(True)


def probes(benches):
    nodes = []
    for bench in benches:
        nodes += [bench.node(pin) for pin in INPUTS + (OUTPUT,)] + [bench.source(pin) for pin in bench.driven]
    return nodes


def stop_time():
    return START + SLEW / 0.6 + SETTLE


def cell_ports(netlist, cell):
    """The cell's port order; every pin of the study must be there and every other port a supply."""
    try:
        ports = subckt_ports(netlist, cell)
    except SpiceError as error:
        raise StudyError(str(error)) from None
    missing = [pin for pin in INPUTS + (OUTPUT,) if pin not in ports]
    if missing:
        raise StudyError(f"{netlist}: .subckt {cell} has no pin {', '.join(missing)}")
    strangers = [port for port in ports if port not in INPUTS + (OUTPUT,) and port not in SUPPLY_LEVELS]
    if strangers:
        raise StudyError(f"{netlist}: ports {', '.join(strangers)} of {cell} are neither pins nor supplies")
    return ports


def deck(netlist, cell, ports, corner, benches, waves_file):
    vdd = corner.vdd
    lines = [f"* {cell} driver study at {corner.name}", *model_lines(corner.process), f".temp {corner.temp:g}",
             f'.include "{Path(netlist).resolve()}"']
    lines += [f"v{port.lower()} {port.lower()} 0 {SUPPLY_LEVELS[port] * vdd:g}" for port in ports if port in SUPPLY_LEVELS]
    for bench in benches:
        lines.append(f"* {bench.name}")
        for pin in INPUTS:
            source = bench.source(pin)
            lines.append(f"v{source} {source} 0 pwl({pwl(bench.wave(pin, vdd))})")
            if pin in bench.driven:
                lines.append(f"r{bench.node(pin)} {source} {bench.node(pin)} {DRIVER_OHMS:g}")
        lines.append(f"c{bench.node(OUTPUT)} {bench.node(OUTPUT)} 0 {LOAD:g}")
        nodes = [bench.node(port) if port in INPUTS + (OUTPUT,) else port.lower() for port in ports]
        lines.append(f"x{bench.name} {' '.join(nodes)} {cell}")
    lines += [".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"tran {STEP_CAP / 20:.4e} {stop_time():.6e} 0 {STEP_CAP:.4e}",
              f"wrdata {waves_file} " + " ".join(f"v({name})" for name in probes(benches)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(netlist, cell, corner, folder, benches):
    """Every bench in one ngspice run in its own folder; returns the waves of every probe."""
    ports = cell_ports(netlist, cell)
    if not shutil.which("ngspice"):
        raise StudyError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    waves_file = "drivers.txt"
    (folder / waves_file).unlink(missing_ok=True)
    try:
        (folder / "drivers.sp").write_text(deck(netlist, cell, ports, corner, benches, waves_file))
    except SpiceError as error:
        raise StudyError(str(error)) from None

    try:
        done = subprocess.run(["ngspice", "-b", "drivers.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=TIME_OUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise StudyError(f"ngspice did not finish within {TIME_OUT} s in {folder}") from None
    log = folder / "drivers.log"
    log.write_text(done.stdout + done.stderr)
    errors = [line.strip() for line in (done.stdout + done.stderr).splitlines()
              if ERROR.search(line) and not line.lstrip().startswith("ngspice")]
    if done.returncode or errors:
        reason = errors[0] if errors else f"exit status {done.returncode}"
        raise StudyError(f"ngspice failed: {reason} (see {log})")

    try:
        return read_waves(folder / waves_file, probes(benches), [], stop_time())
    except SpiceError as error:
        raise StudyError(f"{error} (see {log})") from None


# measurements

def bench_delay(waves, bench, vdd):
    """From the moved pin's source at 50 % to X at 50 %."""
    rising = bench.levels[bench.moved] == 0
    try:
        return measure.delay(waves, bench.source(bench.moved), bench.node(OUTPUT), rising, bench.output_rising(), vdd)
    except MeasureError as error:
        raise StudyError(f"{bench.name}: {error}") from None


def pin_moves(waves, bench, vdd):
    """The largest distance of each driven pin from its source's level over the run, in volts."""
    moves = {}
    for pin in bench.driven:
        try:
            volts = waves.node(bench.node(pin))
        except MeasureError as error:
            raise StudyError(f"{bench.name}: {error}") from None
        moves[pin] = float(np.max(np.abs(volts - bench.levels[pin] * vdd)))
    return moves


def read_capacitance(path, cell, pin):
    """The pin's capacitance attribute in the cell's Liberty, in farads."""
    try:
        library = liberty.read(path)
        found = library.first("cell", cell)
        if found is None:
            raise StudyError(f"{path} has no cell {cell}")
        group = found.first("pin", pin)
        if group is None:
            raise StudyError(f"{path}: cell {cell} has no pin {pin}")
        value = group.number("capacitance")
    except liberty.LibertyError as error:
        raise StudyError(str(error)) from None
    unit = library.get("capacitive_load_unit")
    try:
        scale = float(unit[0]) * CAPACITANCE_UNITS[unit[1].lower()]
    except (TypeError, IndexError, KeyError, ValueError):
        raise StudyError(f"{path} gives no capacitive_load_unit of ff or pf") from None
    farads = value * scale
    if not math.isfinite(farads) or farads <= 0:
        raise StudyError(f"{path}: pin {pin} of {cell} has the capacitance {value}")
    return farads


# judging

@dataclass(frozen=True)
class Figure:
    name: str
    value: float
    unit: str
    low: float | None = None
    high: float | None = None

    @property
    def judged(self):
        return self.low is not None or self.high is not None

    @property
    def passed(self):
        return (self.low is None or self.value >= self.low) and (self.high is None or self.value <= self.high)

    def bound(self):
        if not self.judged:
            return "-"
        if self.low is None:
            return f"at most {self.high:.2f} {self.unit}"
        return f"{self.low:.2f} to {self.high:.2f} {self.unit}"


def number(value, what):
    """A measured figure, which must be a finite number."""
    if value is None or isinstance(value, bool):
        raise StudyError(f"no {what}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise StudyError(f"{what} is no number: {value!r}") from None
    if not math.isfinite(value):
        raise StudyError(f"{what} is {value}")
    return value


def positive(value, what):
    value = number(value, what)
    if value <= 0:
        raise StudyError(f"{what} is {value:.4g}, not above zero")
    return value


def select_figures(ideal, driven, moves, vdd):
    """S to X delays in seconds, and the pins' moves in volts (A0 and A1 each)."""
    ideal = positive(ideal, "S to X delay from ideal sources")
    driven = positive(driven, "S to X delay through 5 kOhm")
    vdd = positive(vdd, "VDD")
    limit = 100 * SELECT_SHARE
    figures = [Figure("S to X, ideal sources", ideal / PS, "ps"),
               Figure("S to X, 5 kOhm on A0 and A1", driven / PS, "ps"),
               Figure("S to X shift", 100 * (driven - ideal) / ideal, "%", -limit, limit)]
    for pin in DATA:
        move = number((moves or {}).get(pin), f"move of {pin}")
        if move < 0:
            raise StudyError(f"move of {pin} is {move:.4g} V, below zero")
        figures.append(Figure(f"{pin} move", 100 * move / vdd, "% of VDD", None, 100 * PIN_SHARE))
    return figures


def rc_figures(cases, ohms, farads):
    """cases holds (label, delay from ideal sources, delay through ohms) in seconds, one for each
    edge and side state. The growth of each must lie within RC_SHARE of ohms times farads."""
    if not cases:
        raise StudyError("no RC case")
    expected = positive(ohms, "driver resistance") * positive(farads, "C(A0)")
    figures = [Figure("R C(A0)", expected / PS, "ps")]
    for label, ideal, driven in cases:
        ideal = positive(ideal, f"A0 to X delay from an ideal source, {label}")
        driven = positive(driven, f"A0 to X delay through 5 kOhm, {label}")
        figures.append(Figure(f"A0 to X growth, {label}", (driven - ideal) / PS, "ps",
                              expected * (1 - RC_SHARE) / PS, expected * (1 + RC_SHARE) / PS))
    return figures


def verdict(figures):
    """True when every judged figure lies within its bound; a list with nothing judged can't pass."""
    judged = [figure for figure in figures if figure.judged]
    if not judged:
        raise StudyError("no figure was judged")
    return all(figure.passed for figure in judged)


def table(figures):
    rows = [("figure", "value", "bound", "verdict")]
    for figure in figures:
        rows.append((figure.name, f"{figure.value:.2f} {figure.unit}", figure.bound(),
                     ("pass" if figure.passed else "FAIL") if figure.judged else "-"))
    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows)


# runs

def select_run(netlist, cell, corner, folder):
    waves = simulate(netlist, cell, corner, folder, SELECT_BENCHES)
    return select_figures(bench_delay(waves, SELECT_IDEAL, corner.vdd), bench_delay(waves, SELECT_DRIVEN, corner.vdd),
                          pin_moves(waves, SELECT_DRIVEN, corner.vdd), corner.vdd)


def rc_label(bench):
    return f"A0 {'rising' if bench.levels['A0'] == 0 else 'falling'}, A1 = {bench.levels['A1']}"


def study(netlist, liberty_path, cell, corner, folder):
    """(select figures, RC figures) of both runs, from one ngspice run."""
    cell_ports(netlist, cell)
    farads = read_capacitance(liberty_path, cell, "A0")
    waves = simulate(netlist, cell, corner, folder, SELECT_BENCHES + RC_IDEAL + RC_DRIVEN)
    vdd = corner.vdd
    select = select_figures(bench_delay(waves, SELECT_IDEAL, vdd), bench_delay(waves, SELECT_DRIVEN, vdd),
                            pin_moves(waves, SELECT_DRIVEN, vdd), vdd)
    cases = [(rc_label(ideal), bench_delay(waves, ideal, vdd), bench_delay(waves, driven, vdd))
             for ideal, driven in zip(RC_IDEAL, RC_DRIVEN)]
    return select, rc_figures(cases, DRIVER_OHMS, farads)


def tt_corner():
    try:
        corners = {corner.name: corner for corner in read_corners(LIMITS)}
    except SpiceError as error:
        raise StudyError(str(error)) from None
    if CORNER not in corners:
        raise StudyError(f"{LIMITS} has no corner {CORNER}")
    return corners[CORNER]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Driver study of ne_mux2_1 at tt_025C_3v30.")
    parser.add_argument("netlist", nargs="?", type=Path, default=NETLIST)
    parser.add_argument("liberty", nargs="?", type=Path, default=LIBERTY)
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--folder", type=Path, default=FOLDER, help="ngspice run folder")
    arguments = parser.parse_args(argv)

    try:
        corner = tt_corner()
        select, rc = study(arguments.netlist, arguments.liberty, arguments.cell, corner, arguments.folder)
        passed = all([verdict(select), verdict(rc)])
    except StudyError as error:
        print(f"drivers: cannot run: {error}", file=sys.stderr)
        return 2

    print(f"{arguments.cell} at {corner.name}, {arguments.netlist}, C(A0) from {arguments.liberty}")
    print(f"load {LOAD / FF:g} fF on X, input ramp {SLEW / PS:g} ps 20-80 %, drivers {DRIVER_OHMS / 1e3:g} kOhm\n")
    print("Select run (A0 = 0, A1 = 1, S rises)")
    print(table(select) + "\n")
    print("RC run (S = 0, A0 through 5 kOhm from the reference ramp)")
    print(table(rc) + "\n")
    print(NOTE)
    failed = sum(not figure.passed for figure in select + rc if figure.judged)
    print(f"drivers {'PASS' if passed else 'FAIL'}: {failed} figure{'s' if failed != 1 else ''} outside the bound")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
