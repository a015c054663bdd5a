"""Checks of the waveform measurements against hand-worked RC edges and supply currents."""

import numpy as np
import pytest

from conftest import near
from nesttwig.char.measure import (MeasureError, Waves, charge, crossings, delay, disable_delay,
                                   last_crossing, static_power, steady_current, supply_energy, transition)

VDD = 3.3
PS = 1e-12
NS = 1e-9
TIME = np.linspace(0.0, 10 * NS, 10001)
EDGE = 1 * NS
SLEW = 120 * PS
MIDPOINT = EDGE + SLEW / 0.6 / 2
RC = 200 * PS
STANDING = 10e-6


def ramp(rising):
    """The input over the full swing from EDGE, with a 20-80 % time of SLEW."""
    share = np.clip((TIME - EDGE) / (SLEW / 0.6), 0.0, 1.0)
    return VDD * share if rising else VDD * (1.0 - share)


def rc_edge(rising, start=MIDPOINT, rc=RC, high=VDD):
    """An RC answering an ideal step at start, between 0 and high."""
    gone = -np.expm1(-np.clip(TIME - start, 0.0, None) / rc)
    return high * gone if rising else high * (1.0 - gone)


def pulse(start, width, peak):
    """A triangle of base width, holding peak * width / 2 under it."""
    return peak * np.clip(1.0 - np.abs(TIME - start - width / 2) / (width / 2), 0.0, None)


def waves(amps=None, **volts):
    return Waves(TIME, volts, amps or {})


# crossings

def test_crossings_interpolate_both_senses():
    time, values = np.arange(5.0), np.array([0.0, 1.0, 3.0, 1.0, 0.0])
    assert crossings(time, values, 2.0, True) == near([1.5])
    assert crossings(time, values, 2.0, False) == near([2.5])


@pytest.mark.parametrize("first, second", [(3.0, 2.0), (2.0, 3.0)])
def test_last_crossing_takes_later_pulse(first, second):
    found = waves(y=pulse(2 * NS, 1 * NS, first) + pulse(5 * NS, 1 * NS, second))
    assert last_crossing(found, "y", VDD / 2, True) == near(5 * NS + 0.5 * NS * VDD / 2 / second, rel=1e-6)
    assert last_crossing(found, "y", VDD / 2, False) == near(6 * NS - 0.5 * NS * VDD / 2 / second, rel=1e-6)


# delay

@pytest.mark.parametrize("input_rising", [True, False])
@pytest.mark.parametrize("output_rising", [True, False])
def test_delay_of_rc_edge(input_rising, output_rising):
    found = waves(a=ramp(input_rising), y=rc_edge(output_rising))
    assert delay(found, "a", "y", input_rising, output_rising, VDD) == near(np.log(2) * RC)


def test_delay_of_wrong_output_edge_raises():
    with pytest.raises(MeasureError):
        delay(waves(a=ramp(True), y=rc_edge(False)), "a", "y", True, True, VDD)


def test_delay_of_output_stuck_at_mid_rail_raises():
    found = waves(a=ramp(True), y=rc_edge(True, high=0.6 * VDD))
    assert last_crossing(found, "y", VDD / 2, True) > MIDPOINT
    with pytest.raises(MeasureError):
        delay(found, "a", "y", True, True, VDD)


def test_delay_ignores_output_edge_before_input_moves():
    with pytest.raises(MeasureError):
        delay(waves(a=ramp(True), y=rc_edge(True, start=0.5 * NS)), "a", "y", True, True, VDD)


# transition

@pytest.mark.parametrize("rising", [True, False])
def test_transition_of_rc_edge(rising):
    assert transition(waves(y=rc_edge(rising)), "y", rising, VDD) == near(np.log(4) * RC)


@pytest.mark.parametrize("rising", [True, False])
def test_transition_of_swapped_sense_raises(rising):
    with pytest.raises(MeasureError):
        transition(waves(y=rc_edge(not rising)), "y", rising, VDD)


@pytest.mark.parametrize("first, second", [(RC, 3 * RC), (3 * RC, RC)])
def test_transition_takes_last_edge(first, second):
    output = np.where(TIME < 5 * NS, rc_edge(True, 2 * NS, first), rc_edge(True, 6 * NS, second))
    assert transition(waves(y=output), "y", True, VDD) == near(np.log(4) * second)


# disable delay

@pytest.mark.parametrize("input_rising", [True, False])
@pytest.mark.parametrize("driven_high", [True, False])
def test_disable_delay_of_rc_pull(input_rising, driven_high):
    found = waves(a=ramp(input_rising), y=rc_edge(not driven_high))
    measured = disable_delay(found, "a", "y", input_rising, driven_high, VDD, 0.1)
    assert measured == near(RC * np.log(1 / 0.9))


def test_disable_delay_counts_from_level_before_edge():
    found = waves(a=ramp(True), y=rc_edge(False, high=3.0))
    measured = disable_delay(found, "a", "y", True, True, VDD, 0.1)
    assert measured == near(RC * np.log(3.0 / (3.0 - 0.1 * VDD)))


@pytest.mark.parametrize("input_rising", [True, False])
@pytest.mark.parametrize("driven_high", [True, False])
def test_disable_delay_reads_the_level_at_the_half_swing_between_time_points(input_rising, driven_high):
    # 5 ps time points; the input's half swing falls 1.67 ps after one of them, while coupling
    # moves the output 10 mV/ps away from the pull until 50 ps into the edge
    time = np.arange(0.0, 3 * NS, 5 * PS)
    share = np.clip((time - EDGE) / (20 * PS / 0.6), 0.0, 1.0)
    coupled = 2.9 + 0.01 / PS * np.clip(time - EDGE, 0.0, 50 * PS)
    output = np.clip(coupled - 0.002 / PS * np.clip(time - EDGE - 50 * PS, 0.0, None), 0.0, None)
    found = Waves(time, {"a": VDD * share if input_rising else VDD * (1.0 - share),
                         "y": output if driven_high else VDD - output}, {})
    half = 20 * PS / 0.6 / 2
    level = 2.9 + 0.01 / PS * half
    peak = 2.9 + 0.01 / PS * 50 * PS
    expected = 50 * PS - half + (peak - level + 0.1 * VDD) / (0.002 / PS)
    assert disable_delay(found, "a", "y", input_rising, driven_high, VDD, 0.1) == near(expected, rel=1e-6)


def test_disable_delay_without_pull_raises():
    with pytest.raises(MeasureError):
        disable_delay(waves(a=ramp(True), y=np.full_like(TIME, VDD)), "a", "y", True, True, VDD, 0.1)


# charge

@pytest.mark.parametrize("sign", [1, -1])
def test_charge_of_constant_current(sign):
    found = waves({"vvpwr": np.full_like(TIME, -sign * 2e-3)})
    assert charge(found, "vvpwr", 2.0003 * NS, 5.5 * NS) == near(sign * 2e-3 * 3.4997 * NS, rel=1e-6)


def test_charge_of_ramped_current_between_samples():
    slope = 1e6
    start, end = 2.0003 * NS, 5.4996 * NS
    measured = charge(waves({"vvpwr": -slope * TIME}), "vvpwr", start, end)
    assert measured == near(slope * (end**2 - start**2) / 2, rel=1e-6)


@pytest.mark.parametrize("start, end", [(-1 * NS, 2 * NS), (2 * NS, 11 * NS), (5 * NS, 2 * NS)])
def test_charge_outside_run_raises(start, end):
    with pytest.raises(MeasureError):
        charge(waves({"vvpwr": np.zeros_like(TIME)}), "vvpwr", start, end)


# standing current

def test_steady_current_of_delivering_source():
    found = waves({"vvpwr": -STANDING + pulse(5 * NS, 0.2 * NS, 1e-3)})
    assert steady_current(found, "vvpwr", 1 * NS, 2 * NS) == near(STANDING, rel=1e-6)


def test_steady_current_without_samples_raises():
    with pytest.raises(MeasureError):
        steady_current(waves({"vvpwr": np.zeros_like(TIME)}), "vvpwr", 1.0001 * NS, 1.0002 * NS)


# supply energy

@pytest.mark.parametrize("sign", [1, -1])
def test_supply_energy_removes_standing_current(sign):
    found = waves({"vvpwr": -STANDING - sign * pulse(3 * NS, 0.2 * NS, 1e-3)})
    energy = supply_energy(found, ["vvpwr"], VDD, 1 * NS, 0.5 * NS)
    assert energy == near(sign * VDD * 1e-3 * 0.1 * NS, rel=1e-2)


@pytest.mark.parametrize("before, after", [(STANDING, 3 * STANDING), (3 * STANDING, STANDING)])
def test_supply_energy_averages_standing_current(before, after):
    standing = np.where(TIME < 5.5 * NS, before, after)
    found = waves({"vvpwr": -standing - pulse(3 * NS, 0.2 * NS, 1e-3)})
    energy = supply_energy(found, ["vvpwr"], VDD, 1 * NS, 0.5 * NS)
    assert energy == near(VDD * 1e-3 * 0.1 * NS, rel=1e-2)


def test_supply_energy_sums_sources():
    found = waves({"vvpwr": -STANDING - pulse(3 * NS, 0.2 * NS, 1e-3),
                   "vkapwr": -3 * STANDING - pulse(4 * NS, 0.2 * NS, 3e-3)})
    energy = supply_energy(found, ["vvpwr", "vkapwr"], VDD, 1 * NS, 0.5 * NS)
    assert energy == near(VDD * 4e-3 * 0.1 * NS, rel=1e-2)


# missing names

@pytest.mark.parametrize("measure", [
    lambda found: delay(found, "b", "y", True, True, VDD),
    lambda found: delay(found, "a", "z", True, True, VDD),
    lambda found: transition(found, "z", True, VDD),
    lambda found: disable_delay(found, "a", "z", True, True, VDD, 0.1),
    lambda found: charge(found, "vkapwr", 1 * NS, 2 * NS),
    lambda found: supply_energy(found, ["vvpwr", "vkapwr"], VDD, 1 * NS, 0.5 * NS),
], ids=["related", "output", "transition", "disable", "charge", "energy"])
def test_missing_name_raises(measure):
    with pytest.raises(MeasureError):
        measure(waves({"vvpwr": np.full_like(TIME, -STANDING)}, a=ramp(True), y=rc_edge(True)))


def test_static_power_sums_each_source():
    volts = {"vvpwr": 3.3, "vvgnd": 0.0, "va": 3.3}
    amps = {"vvpwr": 2e-12, "vvgnd": -4e-12, "va": 1e-12}
    assert static_power(volts, amps, 1e-15) == near(3.3 * 3e-12)


@pytest.mark.parametrize("watts, expected", [(-0.5e-15, 0.0), (-1e-15, 0.0), (0.0, 0.0)])
def test_static_power_rounding_counts_as_none(watts, expected):
    assert static_power({"vvpwr": 1.0}, {"vvpwr": watts}, 1e-15) == expected


def test_static_power_taken_back_fails():
    with pytest.raises(MeasureError, match="take back"):
        static_power({"vvpwr": 1.0}, {"vvpwr": -1.001e-15}, 1e-15)


def test_static_power_without_a_current_fails():
    with pytest.raises(MeasureError, match="no current of vvpb"):
        static_power({"vvpwr": 3.3, "vvpb": 3.3}, {"vvpwr": 1e-12}, 1e-15)
