"""Divider and loop measurement tests"""

import math

import numpy as np
import pytest

from mahtix.loop_measure import (
    code_step_errors,
    count_errors,
    duty_cycle,
    edge_delays,
    recovery_slope,
    reversals,
    settled_step,
    sign_errors,
    step_time_constant,
)
from mahtix.measure import MeasureError

PS = 1e-12
NS = 1e-9
T_CLOCK = 250 * PS
T_REF = 4 * NS


def periodic(count, period=T_CLOCK, start=1 * NS):
    return start + period * np.arange(count)


# Duty cycle

@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_cycle_of_a_square_wave(duty):
    rises = periodic(12)
    assert duty_cycle(rises, rises + duty * T_CLOCK, 8) == pytest.approx(duty, abs=1e-9)


def test_duty_cycle_averages_only_the_last_periods():
    rises = periodic(7)
    highs = np.array([0.9, 0.9, 0.9, 0.2, 0.4, 0.6, 0.5]) * T_CLOCK

    assert duty_cycle(rises, rises + highs, 3) == pytest.approx(0.4)
    assert duty_cycle(rises, np.append(0.0, rises + highs), 6) == pytest.approx(0.65)


@pytest.mark.parametrize(
    "rises, falls, periods",
    [
        (None, [0.5], 1),
        ([0.0, 1.0], None, 1),
        ([0.0, 1.0], [], 1),
        ([0.0, 1.0], [math.nan], 1),
        ([1.0, 0.0], [0.5], 1),
        ([0.0, 1.0, 2.0], [0.5], 2),
        ([0.0, 1.0, 2.0], [0.3, 0.6, 1.5], 2),
        ([0.0, 1.0], [0.5], 2),
        ([0.0, 1.0], [0.5], 0),
        ([0.0, 1.0], [0.5], 1.0),
    ],
    ids=["no rises", "no falls", "empty falls", "nan", "unsorted", "missing fall",
         "two falls", "too many periods", "zero periods", "float periods"],
)
def test_duty_cycle_rejects_garbled_input(rises, falls, periods):
    with pytest.raises(MeasureError):
        duty_cycle(rises, falls, periods)


# Edge delays

def test_edge_delays_of_a_late_edge_are_not_a_period_less_the_delay():
    clock = periodic(20)
    np.testing.assert_allclose(edge_delays(clock, clock[:-1] + 40 * PS), 40 * PS, atol=1e-6 * PS)


@pytest.mark.parametrize(
    "causes, delays",
    [([0.0, 100.0, 150.0], [40.0, 10.0]), ([0.0, 130.0, 180.0], [10.0, 30.0])],
    ids=["longer first", "shorter first"],
)
def test_edge_delays_take_the_latest_cause_before(causes, delays):
    found = edge_delays(np.array(causes) * PS, np.array([140.0, 160.0]) * PS)
    np.testing.assert_allclose(found, np.array(delays) * PS, atol=1e-6 * PS)


@pytest.mark.parametrize(
    "causes, effects",
    [
        (None, [1.0]),
        ([0.0], None),
        ([], [1.0]),
        ([0.0], []),
        ([0.0, math.nan], [1.0]),
        ([0.0, 2.0], [3.0, 1.0]),
        ([2.0, 0.0], [3.0]),
        ([1.0, 2.0], [0.5, 1.5]),
    ],
    ids=["no causes", "no effects", "empty causes", "empty effects", "nan",
         "unsorted effects", "unsorted causes", "effect first"],
)
def test_edge_delays_reject_garbled_input(causes, effects):
    with pytest.raises(MeasureError):
        edge_delays(causes, effects)


# Step time constant

def stepped_edges(start, end, tau, step_time=5 * NS, stop=60 * NS):
    # Integrate an exponential frequency step and take the whole cycles
    time = np.arange(0.0, stop, 0.1 * PS)
    after = np.maximum(time - step_time, 0.0)
    phase = start * time + (end - start) * (after - tau * (1 - np.exp(-after / tau)))
    return np.interp(np.arange(1, math.floor(phase[-1])), phase, time)


@pytest.mark.parametrize("start, end", [(3.9e9, 4.1e9), (4.1e9, 3.9e9)], ids=["up", "down"])
def test_step_time_constant_of_2_ns(start, end):
    edges = stepped_edges(start, end, 2 * NS)
    assert step_time_constant(edges, 5 * NS) == pytest.approx(2 * NS, rel=0.05)


def test_step_time_constant_of_a_fast_step_is_under_two_periods():
    edges = stepped_edges(3.9e9, 4.1e9, 20 * PS)
    assert 0 <= step_time_constant(edges, 5 * NS) < 2 * T_CLOCK


@pytest.mark.parametrize(
    "edges, step_time",
    [
        (None, 5 * NS),
        (periodic(40), None),
        (periodic(40), math.nan),
        (np.append(periodic(40), math.nan), 5 * NS),
        (periodic(40)[::-1], 5 * NS),
        ([], 5 * NS),
        (periodic(40), 1.2 * NS),
        (periodic(40), 9 * NS),
        (periodic(40), 5 * NS),
    ],
    ids=["no edges", "no step time", "nan step time", "nan edge", "unsorted", "empty",
         "step too early", "step too late", "no step"],
)
def test_step_time_constant_rejects_garbled_input(edges, step_time):
    with pytest.raises(MeasureError):
        step_time_constant(edges, step_time)


# Settled step

def pulsed_edges(base, size, tau, up=3 * NS, hold=10 * NS, drift=0.0, delay=0.0):
    # A step of size at up and back at up + hold, each answered after delay with the time constant tau
    stop = up + 2 * hold
    time = np.arange(0.0, stop, 0.1 * PS)
    rate = base * (1 + drift * time / stop)
    for when, sign in ((up, 1), (up + hold, -1)):
        after = np.maximum(time - when - delay, 0.0)
        rate = rate + sign * size * (1 - np.exp(-after / tau))
    phase = np.concatenate(([0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))))
    return np.interp(np.arange(1, math.floor(phase[-1])), phase, time)


@pytest.mark.parametrize("hold", [6 * NS, 10 * NS])
def test_settled_step_of_a_4_75_ns_response(hold):
    # 128 codes of 0.251 MHz at ss, held shorter than the settling, with the frequency drifting
    edges = pulsed_edges(3.998e9, 128 * 0.251e6, 4.75 * NS, hold=hold, drift=2e-5)
    step, tau, delay = settled_step(edges, [3 * NS, 3 * NS + hold], [1, -1])
    print(f"hold {hold / NS:g} ns: settled {step / 128 / 1e6:.4f} MHz a code, time constant {tau / NS:.3f} ns")

    assert step / 128 == pytest.approx(0.251e6, rel=0.02)
    assert tau == pytest.approx(4.75 * NS, rel=0.05)
    assert delay < 0.1 * NS


def test_settled_step_of_a_late_response_reads_its_dead_time():
    # The ring at ss, 125 C: 1.4 ns late, then 3.3 ns
    edges = pulsed_edges(3.98e9, 128 * 0.266e6, 3.3 * NS, drift=-1e-5, delay=1.4 * NS)
    step, tau, delay = settled_step(edges, [3 * NS, 13 * NS], [1, -1])

    assert step / 128 == pytest.approx(0.266e6, rel=0.02)
    assert tau == pytest.approx(3.3 * NS, rel=0.05)
    assert delay == pytest.approx(1.4 * NS, abs=0.1 * NS)


def test_settled_step_keeps_the_sign_of_a_step_down():
    edges = pulsed_edges(4.0e9, -20e6, 2 * NS)
    step, tau, _ = settled_step(edges, [3 * NS, 13 * NS], [1, -1])
    flipped, *_ = settled_step(edges, [3 * NS, 13 * NS], [-1, 1])

    assert step == pytest.approx(-20e6, rel=0.02)
    assert flipped == pytest.approx(20e6, rel=0.02)
    assert tau == pytest.approx(2 * NS, rel=0.05)


def test_settled_step_of_an_instant_step():
    edges = pulsed_edges(4.0e9, 30e6, 1 * PS)
    step, tau, delay = settled_step(edges, [3 * NS, 13 * NS], [1, -1])

    assert step == pytest.approx(30e6, rel=0.01)
    assert tau + delay < 2 * T_CLOCK


@pytest.mark.parametrize(
    "edges, step_times, signs",
    [
        (None, [3 * NS, 13 * NS], [1, -1]),
        (np.append(periodic(80), math.nan), [3 * NS, 13 * NS], [1, -1]),
        (periodic(100)[::-1], [3 * NS, 13 * NS], [1, -1]),
        (periodic(100), [3 * NS, 13 * NS], [1, -1]),
        (periodic(100), [3 * NS], [1, -1]),
        (periodic(100), [3 * NS, 13 * NS], [1, 0]),
        (periodic(100), [13 * NS, 3 * NS], [1, -1]),
        (periodic(100), [0.5 * NS, 13 * NS], [1, -1]),
        (periodic(100), [3 * NS, 40 * NS], [1, -1]),
        (pulsed_edges(4e9, 30e6, 100 * NS, hold=4 * NS), [3 * NS, 7 * NS], [1, -1]),
    ],
    ids=["no edges", "nan edge", "unsorted", "no step", "one sign short", "zero sign", "steps backwards",
         "step before the edges", "step after the edges", "holds far shorter than the settling"],
)
def test_settled_step_rejects_garbled_input(edges, step_times, signs):
    with pytest.raises(MeasureError):
        settled_step(edges, step_times, signs)


# Divider count

@pytest.mark.parametrize("ratio, wrong", [(4, 2), (2, 6), (8, 6)])
def test_count_errors_flag_a_short_and_a_long_period(ratio, wrong):
    clock = periodic(40, start=0.0)
    divider = clock[[1, 5, 9, 12, 16, 21, 25]] + 30 * PS
    errors, counts = count_errors(divider, clock, ratio)

    assert errors == wrong
    np.testing.assert_array_equal(counts, [4, 4, 3, 4, 5, 4])


@pytest.mark.parametrize(
    "divider, clock, ratio",
    [
        (None, periodic(10), 4),
        (periodic(2), None, 4),
        (periodic(1), periodic(10), 4),
        ([], periodic(10), 4),
        (periodic(2), [], 4),
        ([1 * NS, math.nan], periodic(10), 4),
        (periodic(2)[::-1], periodic(10), 4),
        (periodic(2), periodic(10)[::-1], 4),
        (periodic(2), periodic(10), 0),
        (periodic(2), periodic(10), 4.0),
        (periodic(2), periodic(10), None),
    ],
    ids=["no divider", "no clock", "one divider edge", "empty divider", "empty clock", "nan",
         "unsorted divider", "unsorted clock", "zero ratio", "float ratio", "no ratio"],
)
def test_count_errors_reject_garbled_input(divider, clock, ratio):
    with pytest.raises(MeasureError):
        count_errors(divider, clock, ratio)


# Detector sign

@pytest.mark.parametrize(
    "early, wrong",
    [([0, 1, 0, 1, 1, 0], 0), ([0, 1, 1, 1, 1, 0], 1), ([0, 0, 0, 1, 1, 0], 1),
     ([1, 0, 1, 0, 0, 1], 4)],
    ids=["right", "wrong when late", "wrong when early", "all swapped"],
)
def test_sign_errors_count_only_judged_wrong_decisions(early, wrong):
    errors = np.array([30.0, -30.0, 6.0, -6.0, 4.0, -4.0]) * PS
    assert sign_errors(errors, early, 5 * PS) == (wrong, 4)


@pytest.mark.parametrize(
    "errors, early, threshold",
    [
        (None, [1], 5 * PS),
        ([1 * PS], None, 5 * PS),
        ([], [], 5 * PS),
        ([math.nan], [1], 5 * PS),
        ([1 * PS, 2 * PS], [1], 5 * PS),
        ([1 * PS], [2], 5 * PS),
        ([1 * PS], [0.5], 5 * PS),
        ([1 * PS], [-1], 5 * PS),
        ([1 * PS], [1], 0.0),
        ([1 * PS], [1], None),
    ],
    ids=["no errors", "no decisions", "empty", "nan", "lengths", "decision 2",
         "decision 0.5", "decision -1", "zero threshold", "no threshold"],
)
def test_sign_errors_reject_garbled_input(errors, early, threshold):
    with pytest.raises(MeasureError):
        sign_errors(errors, early, threshold)


# Code steps

def divider_from_periods(periods):
    return np.concatenate([[0.0], np.cumsum(periods)]) * NS


@pytest.mark.parametrize(
    "size, after, wrong",
    [(1, 3.9, 0), (1, 4.1, 1), (-1, 4.1, 0), (-1, 3.9, 1)],
    ids=["up shorter", "up longer", "down longer", "down shorter"],
)
def test_code_step_errors_judge_the_direction(size, after, wrong):
    divider = divider_from_periods([4.0, 4.0, 4.0, after, after])
    assert code_step_errors([10 * NS], [size], divider, within=1) == (wrong, 1)


@pytest.mark.parametrize(
    "after, within, wrong",
    [([4.1, 3.9], 2, 0), ([4.1, 3.9], 1, 1), ([3.9, 4.1], 1, 0), ([3.9, 4.1], 2, 0)],
    ids=["right second", "right second out of reach", "right first", "right first of two"],
)
def test_code_step_errors_look_within_the_window(after, within, wrong):
    divider = divider_from_periods([4.0, 4.0, 4.0] + after + [4.0])
    assert code_step_errors([10 * NS], [1], divider, within=within) == (wrong, 1)


def test_code_step_errors_stop_the_window_at_the_next_step():
    divider = divider_from_periods([4.0, 4.0, 4.0, 4.1, 3.9, 3.9, 3.9])
    assert code_step_errors([10 * NS, 14 * NS], [1, 1], divider) == (1, 2)


def test_code_step_errors_skip_a_step_outside_the_record():
    divider = divider_from_periods([4.0, 4.0, 3.9])
    assert code_step_errors([-1 * NS, 6 * NS, 20 * NS], [1, 1, 1], divider) == (0, 1)


@pytest.mark.parametrize(
    "times, sizes, divider, within",
    [
        (None, [1], periodic(5, T_REF), 2),
        ([10 * NS], None, periodic(5, T_REF), 2),
        ([10 * NS], [1], None, 2),
        ([], [], periodic(5, T_REF), 2),
        ([10 * NS], [math.nan], periodic(5, T_REF), 2),
        ([10 * NS, 14 * NS], [1], periodic(5, T_REF), 2),
        ([14 * NS, 10 * NS], [1, 1], periodic(5, T_REF), 2),
        ([10 * NS], [1], periodic(5, T_REF)[::-1], 2),
        ([10 * NS], [0], periodic(5, T_REF), 2),
        ([10 * NS], [1], periodic(5, T_REF), 0),
    ],
    ids=["no times", "no sizes", "no divider", "empty", "nan", "lengths", "unsorted steps",
         "unsorted divider", "zero step", "zero window"],
)
def test_code_step_errors_reject_garbled_input(times, sizes, divider, within):
    with pytest.raises(MeasureError):
        code_step_errors(times, sizes, divider, within)


# Reversals

def test_reversals_count_each_change():
    assert reversals([1, 0, 0, 1, 1, 1, 0]) == 3
    assert reversals([1, 1, 1]) == 0


@pytest.mark.parametrize(
    "early",
    [None, [], [0, math.nan, 1], [0, 2, 0], [0, 0.5, 1], [[0, 1]]],
    ids=["missing", "empty", "nan", "decision 2", "decision 0.5", "two-dimensional"],
)
def test_reversals_reject_garbled_input(early):
    with pytest.raises(MeasureError):
        reversals(early)


# Recovery slope

@pytest.mark.parametrize("jump", [20 * PS, -20 * PS], ids=["late", "early"])
def test_recovery_slope_of_a_reference_step(jump):
    # Drift 0.3 ps a cycle, then win back 1.1 ps a cycle after the step
    cycle = np.arange(40)
    recovered = np.sign(jump) * 1.1 * PS * (cycle - 15)
    errors = 0.3 * PS * cycle + np.where(cycle < 15, 0.0, jump - recovered)

    assert recovery_slope(errors, 15) == pytest.approx(-np.sign(jump) * 1.1 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize(
    "errors, step_index",
    [
        (None, 2),
        ([], 2),
        ([0.0, 0.0, math.nan, 1.0, 2.0], 2),
        (np.zeros(5), 1),
        (np.zeros(5), 3),
        (np.zeros(5), 2.0),
        (np.zeros(5), None),
    ],
    ids=["missing", "empty", "nan", "one cycle before", "two cycles after", "float index",
         "no index"],
)
def test_recovery_slope_rejects_garbled_input(errors, step_index):
    with pytest.raises(MeasureError):
        recovery_slope(errors, step_index)
