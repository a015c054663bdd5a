"""Delay, transition, charge and energy from simulated waveforms.

Every measurement fails with MeasureError when its waveform does not show what it needs, so that a
missing edge can never turn into a zero.
"""

from dataclasses import dataclass

import numpy as np


class MeasureError(Exception):
    pass


@dataclass
class Waves:
    time: np.ndarray
    volts: dict          # node: volts
    amps: dict           # source: ngspice's i(source), positive from its + terminal through it

    def node(self, name):
        if name not in self.volts:
            raise MeasureError(f"no waveform of {name}")
        return self.volts[name]

    def source(self, name):
        if name not in self.amps:
            raise MeasureError(f"no current of {name}")
        return self.amps[name]


def crossings(time, values, level, rising):
    """Times at which values pass level upwards (rising) or downwards, by linear interpolation."""
    above = values >= level if rising else values <= level
    found = np.nonzero(~above[:-1] & above[1:])[0]
    times = []
    for at in found:
        v0, v1 = values[at], values[at + 1]
        times.append(float(time[at] + (level - v0) * (time[at + 1] - time[at]) / (v1 - v0)))
    return times


def last_crossing(waves, node, level, rising, after=-np.inf):
    times = [t for t in crossings(waves.time, waves.node(node), level, rising) if t > after]
    if not times:
        raise MeasureError(f"{node} never {'rises' if rising else 'falls'} through {level:.4g} V")
    return times[-1]


def input_time(waves, pin, rising, vdd, fraction=0.5):
    return last_crossing(waves, pin, fraction * vdd, rising)


def settled(waves, node, level, vdd, share=0.1):
    """Whether node ends within share of the swing of level."""
    return abs(waves.node(node)[-1] - level) <= share * vdd


def delay(waves, related, output, input_rising, output_rising, vdd, fraction=0.5):
    """Input at fraction of the swing to output at fraction of the swing. The output must end at its new rail."""
    start = input_time(waves, related, input_rising, vdd, fraction)
    if not settled(waves, output, vdd if output_rising else 0.0, vdd):
        raise MeasureError(f"{output} does not settle at {'1' if output_rising else '0'} by the end of the run")
    ramp_start = waves.time[np.argmax(np.abs(waves.node(related) - waves.node(related)[0]) > 1e-3 * vdd)]
    return last_crossing(waves, output, fraction * vdd, output_rising, after=ramp_start) - start


def transition(waves, output, rising, vdd, lower=0.2, upper=0.8):
    """The output's lower-to-upper time, for the last edge in that direction."""
    if not settled(waves, output, vdd if rising else 0.0, vdd):
        raise MeasureError(f"{output} does not settle at {'1' if rising else '0'} by the end of the run")
    low = last_crossing(waves, output, lower * vdd, rising)
    high = last_crossing(waves, output, upper * vdd, rising)
    return high - low if rising else low - high


def disable_delay(waves, related, output, input_rising, driven_high, vdd, threshold):
    """Input at half swing to the output moving threshold of the swing from its level at that instant.

    The level is interpolated between time points, because a fast input edge couples into the
    output while it is still driven. Counting from that level rather than from the rail leaves the
    pull's own load on the driver out of the delay."""
    start = input_time(waves, related, input_rising, vdd)
    held = float(np.interp(start, waves.time, waves.node(output)))
    level = held - threshold * vdd if driven_high else held + threshold * vdd
    return last_crossing(waves, output, level, not driven_high, after=start) - start


def charge(waves, source, start, end):
    """Charge that flows out of the source's + terminal between start and end."""
    time, amps = waves.time, -waves.source(source)
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"the window {start:.4g} to {end:.4g} s lies outside the run")
    grid = np.union1d(time[(time > start) & (time < end)], [start, end])
    return float(np.trapezoid(np.interp(grid, time, amps), grid))


def steady_current(waves, source, start, end):
    """The mean current out of the source over a quiet window."""
    inside = (waves.time >= start) & (waves.time <= end)
    if inside.sum() < 2:
        raise MeasureError(f"no quiet window of {source} between {start:.4g} and {end:.4g} s")
    return float(np.trapezoid(-waves.source(source)[inside], waves.time[inside]) / (waves.time[inside][-1] - waves.time[inside][0]))


def supply_energy(waves, sources, vdd, start, quiet):
    """Energy that the sources deliver from start to the end of the run, less their standing current.

    The standing current is taken over the quiet window before start and over the same length at
    the end, and it is interpolated between the two."""
    end = waves.time[-1]
    total = 0.0
    for source in sources:
        before = steady_current(waves, source, start - quiet, start)
        after = steady_current(waves, source, end - quiet, end)
        total += charge(waves, source, start, end) - (before + after) / 2 * (end - start)
    return vdd * total


def static_power(volts, amps, resolution):
    """Power that the sources deliver at a DC point: the sum of volts times amps out of each.

    A circuit of supplies and devices can only take power, so a sum below -resolution is an error.
    A smaller negative sum is the solver's rounding and counts as none."""
    missing = sorted(set(volts) - set(amps))
    if missing:
        raise MeasureError(f"no current of {', '.join(missing)}")
    watts = sum(volts[name] * amps[name] for name in volts)
    if watts < -resolution:
        raise MeasureError(f"the sources take back {-watts:.3g} W at a DC point")
    return max(watts, 0.0)
