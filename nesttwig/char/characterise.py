"""Characterise one cell at one corner in one ngspice session.

Each arc and output edge is first simulated in every side state at the reference point and at the
four corners of the grid. The states that were slowest at any of those points are then swept over
the full grid, and each table entry takes the slowest of them there. Pin capacitance, leakage and
the output capacitance of a disabled three-state driver are measured in the same session.
"""

import itertools
import re
import time
from dataclasses import dataclass, field

import numpy as np

from . import measure
from .arcs import EDGES, find_arcs, slowest
from .measure import MeasureError
from .spice import STEP_CAP, Bench, Session, node

NS, FF = 1e-9, 1e-15

# index grid: 20-80 % input transition, and load per unit of drive
SLEWS = (0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1.0, 1.5)
LOADS = (1.0, 3.0, 5.0, 10.0, 15.0, 25.0, 45.0, 80.0)
ENABLE_SLEWS = (0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1.0, 1.25, 1.5)
ENABLE_LOADS = (1.0, 1.5, 2.0, 2.5, 3.0, 5.0, 10.0, 15.0, 25.0, 45.0, 80.0)
REFERENCE_SLEW = 0.2
REFERENCE_LOAD = 15.0

START = 0.4 * NS                # input edge begins
QUIET = 0.3 * NS                # standing current is taken over this before the edge and at the end
SETTLE = 2.0 * NS               # after the input ramp, plus SETTLE_PER_FF a fF of load per unit of drive
SETTLE_PER_FF = 0.06 * NS
ENABLE_PULL_SIEMENS = 1e-3      # holds a floating output at the other rail until the enable edge
DISABLE_PULL_OHMS = 50e3        # pulls a disabled output towards the other rail
DISABLE_THRESHOLD = 0.1         # share of the swing that a disabled output must move
DRIVE_SIEMENS = 1e-2            # drives a disabled output for its capacitance
MOST_STATES = 8                 # side states sampled for an input's capacitance
MOST_LEAKAGE_STATES = 16
LEAKAGE_GMIN = 1e-15            # the default gmin of 1e-12 S alone would add gmin V^2 to every state
LEAKAGE_RESOLUTION = 1e-15      # amps, the least current that the operating point resolves
ARC_ERROR_SHARE = 0.05          # signoff's bound on a table against ngspice, or ARC_ERROR_SECONDS if larger
ARC_ERROR_SECONDS = 2e-12


def drive_of(cell):
    match = re.search(r"_(\d+)$", cell)
    return int(match.group(1)) if match else 1


def ramp(slew):
    """A straight ramp whose 20-80 % time is slew lasts slew / 0.6 from rail to rail."""
    return slew / 0.6


@dataclass
class Grid:
    slews: tuple                # seconds
    loads: tuple                # farads
    reference: tuple            # (slew, load)

    @classmethod
    def for_cell(cls, cell, slews=SLEWS, loads=LOADS):
        drive = drive_of(cell)
        return cls(tuple(slew * NS for slew in slews), tuple(load * drive * FF for load in loads),
                   (REFERENCE_SLEW * NS, REFERENCE_LOAD * drive * FF))

    def corners(self):
        return [(slew, load) for slew in (self.slews[0], self.slews[-1]) for load in (self.loads[0], self.loads[-1])]

    def points(self):
        return list(itertools.product(self.slews, self.loads))

    def between(self):
        middle = lambda values: [(a + b) / 2 for a, b in zip(values, values[1:])]
        return list(itertools.product(middle(self.slews), middle(self.loads)))


@dataclass
class Result:
    cell: str
    corner: str
    vdd: float
    temp: float
    grid: Grid
    arcs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    runs: int = 0
    seconds: float = 0.0

    def as_dict(self):
        return {"cell": self.cell, "corner": self.corner, "vdd": self.vdd, "temp": self.temp,
                "slews": list(self.grid.slews), "loads": list(self.grid.loads), "reference": list(self.grid.reference),
                "arcs": self.arcs, "capacitance": self.capacitance, "leakage": self.leakage,
                "runs": self.runs, "seconds": self.seconds}


class Characteriser:
    disable_pull_ohms = DISABLE_PULL_OHMS

    def __init__(self, logic, netlist, corner, folder, grid=None, step_cap=STEP_CAP, enable_grid=None):
        self.logic, self.corner = logic, corner
        self.vdd = corner.vdd
        self.grid = grid or Grid.for_cell(logic.name)
        self.enable_grid = enable_grid or grid or Grid.for_cell(logic.name, slews=ENABLE_SLEWS, loads=ENABLE_LOADS)
        self.bench = Bench(logic.name, netlist, corner, logic.inputs, [output.name for output in logic.outputs])
        self.folder = folder
        self.step_cap = step_cap
        self.session = None

    # trials

    def stop(self, slew, load):
        return START + ramp(slew) + SETTLE + SETTLE_PER_FF * load / FF / drive_of(self.logic.name)

    def run(self, levels, moved, slew, load, pulls=None, loads=None):
        """One transient: inputs held at levels, moved ramping from its level at START."""
        stop = self.stop(slew, load)
        sources = {}
        for pin in self.logic.inputs:
            volts = levels[pin] * self.vdd
            points = [(0, volts), (1, volts)]
            if pin == moved:
                other = (1 - levels[pin]) * self.vdd
                points = [(0, volts), (START, volts), (START + ramp(slew), other), (1, other)]
            sources[f"v{node(pin)}"] = points
        for output in self.logic.outputs:
            siemens, target = (pulls or {}).get(output.name, ([(0, 0), (1, 0)], [(0, 0), (1, 0)]))
            sources[f"vgpull_{node(output.name)}"] = siemens
            sources[f"vtpull_{node(output.name)}"] = target
        farads = loads or {output.name: load for output in self.logic.outputs}
        return self.session.transient(sources, farads, stop)

    def arc_pulls(self, arc, case):
        vdd = self.vdd
        if arc.kind == "three_state_enable":
            return {arc.pin: self.held_at((1 - case.after) * vdd)}
        if arc.kind == "three_state_disable":
            level = (1 - case.before) * vdd
            siemens = 1 / self.disable_pull_ohms
            return {arc.pin: ([(0, siemens), (1, siemens)], [(0, level), (1, level)])}
        return None

    def measure_arc(self, arc, case, slew, load):
        """{delay, transition, energy} of one case at one point; a disable arc has its delay only."""
        levels = case.levels(arc.related)
        waves = self.run(levels, arc.related, slew, load, self.arc_pulls(arc, case))
        rising_input = case.start == 0
        if arc.kind == "three_state_disable":
            return {"delay": measure.disable_delay(waves, node(arc.related), node(arc.pin), rising_input,
                                                   case.before == 1, self.vdd, DISABLE_THRESHOLD)}
        rising = case.after == 1
        found = {"delay": measure.delay(waves, node(arc.related), node(arc.pin), rising_input, rising, self.vdd),
                 "transition": measure.transition(waves, node(arc.pin), rising, self.vdd)}
        if arc.kind == "combinational":
            supplies = [f"v{node(port)}" for port, volts in self.bench.supplies.items() if volts > 0]
            energy = measure.supply_energy(waves, supplies, self.vdd, START, QUIET)
            found["energy"] = energy - (load * self.vdd ** 2 if rising else 0.0)
        return found

    # arcs

    def grid_of(self, arc):
        """An enable arc's output shares charge with the stack's inner nodes at light loads, and
        with slow enable edges it starts to move before the edge's midpoint, so its delay bends
        between the common grid's points there. It has more points at both."""
        return self.enable_grid if arc.kind == "three_state_enable" else self.grid

    def characterise_arc(self, arc, between=False):
        grid = self.grid_of(arc)
        entry = {"pin": arc.pin, "related": arc.related, "kind": arc.kind, "sense": arc.sense,
                 "slews": list(grid.slews), "loads": list(grid.loads), "tables": {}, "chosen": {}, "between": {}}
        for edge in (0, 1):
            cases = arc.cases_for(edge)
            if not cases:
                continue
            done = {}

            def at(case, point):
                if (case, point) not in done:
                    done[case, point] = self.measure_arc(arc, case, *point)
                return done[case, point]

            chosen = cases
            if len(cases) > 1:
                chosen = []
                for point in [grid.reference] + grid.corners():
                    found = slowest({case: at(case, point)["delay"] for case in cases})
                    if found not in chosen:
                        chosen.append(found)
            entry["chosen"][EDGES[edge]] = [case.label(arc.related) for case in chosen]
            worst = {point: at(slowest({case: at(case, point)["delay"] for case in chosen}), point) for point in grid.points()}
            shape = (len(grid.slews), len(grid.loads))
            for quantity, name in (("delay", "cell_{}"), ("transition", "{}_transition"), ("energy", "{}_energy")):
                if quantity in worst[grid.points()[0]]:
                    values = np.array([worst[point][quantity] for point in grid.points()]).reshape(shape)
                    entry["tables"][name.format(EDGES[edge])] = values.tolist()
            if between:
                entry["between"][EDGES[edge]] = self.between_errors(grid, chosen, entry["tables"], edge, at)
        return entry

    def between_errors(self, grid, chosen, tables, edge, at):
        """The worst miss of the tables' interpolation halfway between points, as signoff judges a table.

        A delay must match the slowest state there, and a transition must lie within the range
        of the states, each to within 5 % or 2 ps. The share is the miss over what is allowed,
        or the gap to a single state's value where the range is one value."""
        worst = {}
        for quantity, name in (("delay", "cell_{}"), ("transition", "{}_transition")):
            if name.format(EDGES[edge]) not in tables:
                continue
            values = np.array(tables[name.format(EDGES[edge])])
            largest = None
            for point in grid.between():
                found = {case: at(case, point) for case in chosen}
                if quantity == "delay":
                    simulated = [found[slowest({case: found[case]["delay"] for case in chosen})]["delay"]]
                else:
                    simulated = [found[case][quantity] for case in chosen]
                low, high = min(simulated), max(simulated)
                stated = interpolate(grid, values, *point)
                share = max((low - stated) / allowed(low), (stated - high) / allowed(high), 0.0)
                if largest is None or share > largest["share_of_allowed"]:
                    largest = {"slew": point[0], "load": point[1], "table": stated, "simulated": [low, high],
                               "share_of_allowed": share}
            worst[quantity] = largest
        return worst

    # pins

    def input_capacitance(self, pin):
        others = [other for other in self.logic.inputs if other != pin]
        charges = {0: [], 1: []}
        slew, load = self.grid.reference[0], self.grid.loads[0]
        for side in list(itertools.product((0, 1), repeat=len(others)))[:MOST_STATES]:
            for start in (0, 1):
                levels = dict(zip(others, side)) | {pin: start}
                waves = self.run(levels, pin, slew, load, self.float_pulls(levels, levels | {pin: 1 - start}))
                charge = measure.charge(waves, f"v{node(pin)}", START - 0.05 * NS, waves.time[-1])
                charges[1 - start].append(abs(charge) / self.vdd)
        return {"rise": float(np.mean(charges[1])), "fall": float(np.mean(charges[0]))}

    def float_pulls(self, before, after):
        """Pulls for outputs that float at either end of an input edge.

        An output that the edge enables starts at the other rail, as in an enable arc, and one
        that the edge disables keeps its charge. An output that floats at both ends is held at
        ground through the disable pull."""
        pulls = {}
        for output in self.logic.outputs:
            first, last = (self.logic.value(output.name, levels) for levels in (before, after))
            if first == "z" and last != "z":
                pulls[output.name] = self.held_at((1 - last) * self.vdd)
            elif first == "z":
                siemens = 1 / DISABLE_PULL_OHMS
                pulls[output.name] = ([(0, siemens), (1, siemens)], [(0, 0), (1, 0)])
        return pulls

    def held_at(self, volts):
        """A pull that holds an output at volts until just before START, then lets it go."""
        held = [(0, ENABLE_PULL_SIEMENS), (START - 0.1 * NS, ENABLE_PULL_SIEMENS), (START - 0.05 * NS, 0), (1, 0)]
        return held, [(0, volts), (1, volts)]

    def output_capacitance(self, pin, states=None):
        """A disabled three-state output, driven through a stiff pull that ramps it from rail to rail.

        states defaults to the first MOST_STATES input states that disable the output."""
        if states is None:
            states = [levels for levels in self.logic.states() if self.logic.value(pin, levels) == "z"][:MOST_STATES]
        if not states:
            raise MeasureError(f"{pin} is never disabled")
        enabled = [levels for levels in states if self.logic.value(pin, levels) != "z"]
        if enabled:
            raise MeasureError(f"{pin} is driven in the state {enabled[0]}")
        slew = self.grid.reference[0]
        charges = {0: [], 1: []}
        for levels in states:
            for rising in (1, 0):
                low, high = (0.0, self.vdd) if rising else (self.vdd, 0.0)
                target = [(0, low), (START, low), (START + ramp(slew), high), (1, high)]
                pulls = {pin: ([(0, DRIVE_SIEMENS), (1, DRIVE_SIEMENS)], target)}
                loads = {output.name: 1e-18 for output in self.logic.outputs}
                waves = self.run(levels, None, slew, 0.0, pulls, loads)
                charge = measure.charge(waves, f"vsense_{node(pin)}", START - 0.05 * NS, waves.time[-1])
                charges[rising].append(abs(charge) / self.vdd)
        return {"rise": float(np.mean(charges[1])), "fall": float(np.mean(charges[0]))}

    def leakage(self):
        found = []
        states = list(self.logic.states())[:MOST_LEAKAGE_STATES]
        self.session.send([f"option gmin={LEAKAGE_GMIN:g}"])
        for levels in states:
            amps = self.session.operating_point({pin: level * self.vdd for pin, level in levels.items()})
            volts = {f"v{node(port)}": value for port, value in self.bench.supplies.items()}
            volts |= {f"v{node(pin)}": level * self.vdd for pin, level in levels.items()}
            watts = measure.static_power(volts, amps, LEAKAGE_RESOLUTION * self.vdd * len(volts))
            when = "&".join(pin if level else f"!{pin}" for pin, level in levels.items())
            found.append({"when": when, "watts": watts})
        return found

    # the whole cell

    def characterise(self, between=False):
        began = time.monotonic()
        result = Result(self.logic.name, self.corner.name, self.vdd, self.corner.temp, self.grid)
        with Session(self.bench, self.folder, self.step_cap) as session:
            self.session = session
            for arc in find_arcs(self.logic):
                result.arcs.append(self.characterise_arc(arc, between))
            for pin in self.logic.inputs:
                result.capacitance[pin] = self.input_capacitance(pin)
            for output in self.logic.outputs:
                if output.three_state is not None:
                    result.capacitance[output.name] = self.output_capacitance(output.name)
            result.leakage = self.leakage()
            result.runs = session.runs
        result.seconds = time.monotonic() - began
        return result


def allowed(simulated):
    return max(ARC_ERROR_SHARE * abs(simulated), ARC_ERROR_SECONDS)


def interpolate(grid, values, slew, load):
    """Linear in each axis, as a timer reads a table."""
    def weights(index, x):
        low = min(max(np.searchsorted(index, x) - 1, 0), len(index) - 2)
        return low, (x - index[low]) / (index[low + 1] - index[low])

    i, u = weights(np.array(grid.slews), slew)
    j, v = weights(np.array(grid.loads), load)
    return float((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
                 + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])
