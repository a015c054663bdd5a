"""One-page datasheets from our Liberty, with the kit's cell of the same function beside ours."""

import re
import tomllib
from pathlib import Path

from . import liberty
from .characterise import DISABLE_PULL_OHMS, DISABLE_THRESHOLD, REFERENCE_LOAD, REFERENCE_SLEW, drive_of
from .spice import kit_path
from .verilog import liberty_text

KIT_CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
HEIGHT_UM, SITE_UM = 4.07, 0.48
KIT_CELLS = {"ne_inv_1": "inv_1", "ne_conb_1": "conb_1", "ne_tapvpwrvgnd_1": "tapvpwrvgnd_1", "ne_fill_1": "fill_1",
             "ne_mux2_1": "mux2_1", "ne_ebufn_2": "ebufn_2", "ne_buf_4": "buf_4", "ne_inv_4": "inv_4",
             "ne_einvp_1": "einvp_1", "ne_mux2i_1": "mux2i_1", "ne_mux4_1": "mux4_1"}
FUNCTIONS = {"ne_tapvpwrvgnd_1": "Ties the n-well to VPWR and the substrate to VGND", "ne_fill_1": "Fill, with no devices"}


class DatasheetError(Exception):
    pass


def kit_folder():
    return kit_path("libs.ref/sky130_fd_sc_hd")


def kit_cell(corner, name):
    """The kit cell's Liberty group at one of its corners, or None if its Liberty has no such cell."""
    path = kit_folder() / "lib" / f"sky130_fd_sc_hd__{corner}.lib"
    if not path.is_file():
        raise DatasheetError(f"no kit Liberty at {path}")
    text = path.read_text(errors="replace")
    start = text.find(f'cell ("sky130_fd_sc_hd__{name}")')
    if start < 0:
        return None
    depth, at = 0, text.index("{", start)
    for at in range(at, len(text)):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            break
    return liberty.parse(f'library ("kit") {{\n{text[start:at + 1]}\n}}\n', path).first("cell")


def kit_area(name):
    lef = kit_folder() / "lef" / "sky130_fd_sc_hd.lef"
    match = re.search(rf"^MACRO sky130_fd_sc_hd__{name}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.M | re.S)
    if not match:
        raise DatasheetError(f"the kit's LEF has no {name}")
    return float(match.group(1)) * float(match.group(2))


def footprint_goal(name, limits):
    """(row, sites) of the specification's footprint row for the cell, or None if it has none."""
    try:
        rows = tomllib.loads(Path(limits).read_text()).get("spec", [])
        found = [row for row in rows if row.get("figure") == f"{name}.area_um2"]
        if not found:
            return None
        [row] = found
        sites = float(row["max"]) / (HEIGHT_UM * SITE_UM)
        return row["name"], round(sites), bool(row.get("stretch"))
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read the footprint row of {name} from {limits}: {error}") from None


def reference(cell):
    return REFERENCE_SLEW, REFERENCE_LOAD * drive_of(cell) * 1e-3


def timing_rows(cell_group, point):
    """[(arc, rise delay, fall delay, rise transition, fall transition, energy)] in ps and fJ."""
    rows = []
    for pin in cell_group.all("pin"):
        powers = {power.get("related_pin"): power for power in pin.all("internal_power")}
        timings = [timing for timing in pin.all("timing") if timing.get("timing_type", "combinational") == "combinational"]
        for timing in timings:
            related = timing.get("related_pin")
            arc = f"{related} to {pin.name}"
            # a pin may hold one group for each sense of the arc, as the kit's multiplexer does
            if sum(other.get("related_pin") == related for other in timings) > 1:
                arc += f" ({timing.get('timing_sense', 'no sense').replace('_', ' ')})"
            values = [1000 * timing.first(name).at(*point) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
            energy = None
            if related in powers:
                energy = 1000 * sum(powers[related].first(f"{edge}_power").at(*point) for edge in ("rise", "fall")) / 2
            rows.append((arc, *values, energy))
    return rows


def three_state_rows(cell_group, point):
    """[(arc, enable to high, enable to low, disable from low, disable from high)] in ps, by related pin."""
    rows = []
    for pin in cell_group.all("pin"):
        by_related = {}
        for timing in pin.all("timing"):
            kind = timing.get("timing_type", "combinational")
            if kind in ("three_state_enable", "three_state_disable"):
                by_related.setdefault(timing.get("related_pin"), {})[kind] = timing
        for related, kinds in by_related.items():
            if len(kinds) != 2:
                raise DatasheetError(f"{cell_group.name} {related} to {pin.name} has {sorted(kinds)}, not an enable and a disable arc")
            values = [1000 * kinds[kind].first(name).at(*point) for kind in ("three_state_enable", "three_state_disable")
                      for name in ("cell_rise", "cell_fall")]
            rows.append((f"{related} to {pin.name}", *values))
    return rows


def mismatch(rise, fall):
    return 100 * abs(rise - fall) / ((rise + fall) / 2)


def write(path, logic, corners, libraries, area, generator, limits=None):
    name = logic.name
    groups = {corner.name: libraries[corner.name].first("cell", name) for corner in corners}
    if any(group is None for group in groups.values()):
        raise DatasheetError(f"{name} is missing from a library")
    point = reference(name)
    names = [corner.name for corner in corners]
    function = FUNCTIONS.get(name) or ", ".join(f"{output.name} = {liberty_text(output.expression) if output.three_state is None else liberty_text(output.function)}"
                                                 + (f", high impedance when {liberty_text(output.three_state)}" if output.three_state is not None else "")
                                                 for output in logic.outputs)
    sites = round(area / (HEIGHT_UM * SITE_UM))
    size = f"{function}. The cell is {sites} sites wide, {area:.4g} um2 on the 4.07 um template."
    goal = footprint_goal(name, limits) if limits is not None else None
    if goal is not None:
        row, goal_sites, stretch = goal
        size += (f" The specification's footprint row {row} aims for {goal_sites} sites"
                 + (" as a stretch goal." if stretch else "."))
    lines = [f"<!-- Generated by {generator}. Do not edit. -->", "", f"# {name}", "", size, "",
             f"Our figures come from the run of {generator} on build/extracted/{name}.spice, the netlist that "
             f"`signoff extract` writes, and are read from lib/ne_{names[0]}.lib and lib/ne_{names[1]}.lib. "
             f"The reference point is {point[0] * 1000:.0f} ps input transition and {point[1] * 1000:g} fF load.", ""]

    pins = logic.inputs + [output.name for output in logic.outputs]
    if pins:
        lines += ["## Pins", "", "| Pin | Direction | " + " | ".join(f"Capacitance at {corner} (fF)" for corner in names) + " |",
                  "|---|---|" + "---|" * len(names)]
        for pin in pins:
            cells = []
            for corner in names:
                group = groups[corner].first("pin", pin)
                cells.append(f"{1000 * float(group.get('capacitance')):.3g}" if group.get("capacitance") else "")
            direction = "input" if pin in logic.inputs else (
                "three-state output" if logic.output(pin).three_state is not None else "output")
            lines.append(f"| {pin} | {direction} | " + " | ".join(cells) + " |")
        lines.append("")

    timed = {corner: timing_rows(groups[corner], point) for corner in names}
    if any(timed.values()):
        lines += ["## Timing and energy at the reference point", "",
                  "| Arc | Corner | Rise delay (ps) | Fall delay (ps) | Mismatch (%) | Rise transition (ps) | Fall transition (ps) | Energy per transition (fJ) |",
                  "|---|---|---|---|---|---|---|---|"]
        for corner in names:
            for arc, rise, fall, rise_slew, fall_slew, energy in timed[corner]:
                lines.append(f"| {arc} | {corner} | {rise:.1f} | {fall:.1f} | {mismatch(rise, fall):.1f} | {rise_slew:.1f} | "
                             f"{fall_slew:.1f} | {'' if energy is None else f'{energy:.2f}'} |")
        lines += ["", "Energy is the internal energy from the supplies, the mean of a rising and a falling output, "
                  "less leakage and less the load's C V^2 where the supply charges it.", ""]

    switched = {corner: three_state_rows(groups[corner], point) for corner in names}
    if any(switched.values()):
        lines += ["## Enable and disable at the reference point", "",
                  f"An enable delay runs from the enable pin at half swing to {pin_names(switched)} at half swing, with the "
                  "output held at the other rail until the edge. A disable delay runs to the output moving "
                  f"{100 * DISABLE_THRESHOLD:g} % of the swing, from its level at the enable pin's half swing, against a pull of "
                  f"{DISABLE_PULL_OHMS / 1e3:g} kOhm to the other rail.", "",
                  "| Arc | Corner | Enable to high (ps) | Enable to low (ps) | Disable from low (ps) | Disable from high (ps) |",
                  "|---|---|---|---|---|---|"]
        for corner in names:
            for arc, *values in switched[corner]:
                lines.append(f"| {arc} | {corner} | " + " | ".join(f"{value:.1f}" for value in values) + " |")
        lines.append("")

    if any(groups[corner].get("cell_leakage_power") for corner in names):
        lines += ["## Leakage", "", "| State | " + " | ".join(f"{corner} (pW)" for corner in names) + " |", "|---|" + "---|" * len(names)]
        states = [(group.get("when"), group) for group in groups[names[0]].all("leakage_power")]
        for when, _ in states:
            values = []
            for corner in names:
                match = next(group for group in groups[corner].all("leakage_power") if group.get("when") == when)
                values.append(f"{1000 * match.number('value'):.3g}")
            lines.append(f"| {when} | " + " | ".join(values) + " |")
        lines.append("| mean | " + " | ".join(f"{1000 * groups[corner].number('cell_leakage_power'):.3g}" for corner in names) + " |")
        lines.append("")

    lines += kit_section(name, point)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines).rstrip("\n") + "\n")


def pin_names(rows):
    return ", ".join(sorted({arc.split(" to ")[1] for found in rows.values() for arc, *_ in found}))


def kit_section(name, point):
    kit = KIT_CELLS.get(name)
    if not kit:
        return []
    area = kit_area(kit)
    rows = {}
    for corner in KIT_CORNERS:
        group = kit_cell(corner, kit)
        rows[corner] = timing_rows(group, point) if group is not None else []
    lines = ["## The kit's cell, for context", ""]
    if not any(rows.values()):
        return lines + [f"sky130_fd_sc_hd__{kit}, the kit's thin-oxide 1.8 V cell of the same function, is {area:.4g} um2 "
                        "and has no timing.", ""]
    lines += [f"sky130_fd_sc_hd__{kit} is a thin-oxide 1.8 V cell of {area:.4g} um2. Its figures are read from the kit's "
              "Liberty at its own corners, at the same reference point, and are context only: the supplies and devices differ.", "",
              "| Arc | Corner | Rise delay (ps) | Fall delay (ps) | Mismatch (%) | Energy per transition (fJ) |",
              "|---|---|---|---|---|---|"]
    for corner in KIT_CORNERS:
        for arc, rise, fall, _, _, energy in rows[corner]:
            lines.append(f"| {arc} | {corner} | {rise:.1f} | {fall:.1f} | {mismatch(rise, fall):.1f} | "
                         f"{'' if energy is None else f'{energy:.2f}'} |")
    lines.append("")
    return lines
