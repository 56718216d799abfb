"""Divider and loop measurement tests"""

import math

import numpy as np
import pytest

from mahtix.loop_measure import (
    code_follow_errors,
    code_steps,
    count_errors,
    divider_frequency,
    duty_cycle,
    edge_delays,
    fitted_code_step_errors,
    frequency_drift,
    recovery_end,
    recovery_slope,
    reversals,
    ring_advance,
    settled_step,
    sign_errors,
    step_response_shares,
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

F0 = 4.0e9
RATIO = 16


def divider_from_frequency(step_times, step_sizes, gain, tau, cycles=12, swapped=()):
    """Divider edges of an oscillator at F0 that answers each code step with a first-order response
    of time constant tau, against the step's sign for the steps listed in swapped."""
    time = np.linspace(0.0, cycles * T_REF, 400001)
    frequency = np.full(time.size, F0)
    for index, (when, size) in enumerate(zip(step_times, step_sizes)):
        sign = -1 if index in swapped else 1
        frequency += sign * gain * size * np.where(time > when, 1 - np.exp(-np.clip(time - when, 0, None) / tau), 0)
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    return np.interp(np.arange(RATIO, phase[-1], RATIO), phase, time)


STEPS_AT = np.array([3.3, 4.3, 5.3, 6.3, 7.3, 8.3]) * T_REF


@pytest.mark.parametrize("sizes", [[4, 1, -9, 9, -9, -1], [9, 9, -9, 9, -9, -1]], ids=["small", "large"])
def test_fitted_code_steps_pass_a_slow_oscillator(sizes):
    # Steps + + - + - -, answered with the 4.75 ns time constant of ss
    sizes = np.array(sizes)
    divider = divider_from_frequency(STEPS_AT, sizes, 0.25e6, 4.75 * NS)
    wrong, judged, base = fitted_code_step_errors(STEPS_AT, sizes, divider, RATIO, 0.25e6, 4.75 * NS)
    assert (wrong, judged) == (0, 6)
    assert base == pytest.approx(F0, rel=1e-6)


def test_fitted_code_steps_are_needed_at_ss():
    # After + + -, the minus step's first period is still shorter than the one before it
    sizes = np.array([9, 9, -9, 9, -9, -1])
    divider = divider_from_frequency(STEPS_AT, sizes, 0.25e6, 4.75 * NS)
    periods = np.diff(divider)
    after = np.flatnonzero(divider[:-1] >= STEPS_AT[2])[0]
    before = np.flatnonzero(divider[1:] <= STEPS_AT[2])[-1]
    assert periods[after] < periods[before]


@pytest.mark.parametrize("swapped", [0, 2, 3, 5])
def test_fitted_code_steps_catch_a_step_answered_the_wrong_way(swapped):
    sizes = np.array([4, 1, -9, 9, -9, -1])
    divider = divider_from_frequency(STEPS_AT, sizes, 0.25e6, 4.75 * NS, swapped=(swapped,))
    wrong, judged, _ = fitted_code_step_errors(STEPS_AT, sizes, divider, RATIO, 0.25e6, 4.75 * NS)
    assert judged == 6 and wrong >= 1


def test_fitted_code_steps_leave_small_steps_unjudged():
    # A one-code step answered the wrong way is caught when judged and left alone below `least`
    sizes = np.array([4, 1, -9, 9, -9, -1])
    divider = divider_from_frequency(STEPS_AT, sizes, 0.25e6, 1 * NS, swapped=(1,))
    wrong, judged, _ = fitted_code_step_errors(STEPS_AT, sizes, divider, RATIO, 0.25e6, 1 * NS)
    assert (wrong, judged) == (1, 6)
    wrong, judged, _ = fitted_code_step_errors(STEPS_AT, sizes, divider, RATIO, 0.25e6, 1 * NS, least=4)
    assert (wrong, judged) == (0, 4)


def test_fitted_code_steps_cannot_fit_too_few_periods():
    divider = periodic(6, T_REF)
    assert fitted_code_step_errors([5.5 * NS], [1], divider, RATIO, 0.25e6, 2 * NS) == (None, None, None)


def test_step_response_shares_of_a_step_inside_a_period():
    shares = step_response_shares([0.0, 4 * NS, 8 * NS], [4 * NS, 8 * NS, 12 * NS], 2 * NS, 0.0)
    assert shares == pytest.approx([0.5, 1.0, 1.0])
    slow = step_response_shares([0.0, 40 * NS], [4 * NS, 44 * NS], 0.0, 4 * NS)
    assert slow[0] == pytest.approx(1 - (1 - np.exp(-1)), rel=1e-6)
    assert slow[1] == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize(
    "times, sizes, divider, tau",
    [
        (None, [1], periodic(5, T_REF), 1 * NS),
        ([10 * NS], None, periodic(5, T_REF), 1 * NS),
        ([10 * NS], [1], None, 1 * NS),
        ([10 * NS], [math.nan], periodic(5, T_REF), 1 * NS),
        ([10 * NS, 14 * NS], [1], periodic(5, T_REF), 1 * NS),
        ([14 * NS, 10 * NS], [1, 1], periodic(5, T_REF), 1 * NS),
        ([10 * NS], [0], periodic(5, T_REF), 1 * NS),
        ([10 * NS], [1], periodic(5, T_REF), -1 * NS),
        ([10 * NS], [1], periodic(5, T_REF), None),
    ],
    ids=["no times", "no sizes", "no divider", "nan size", "lengths differ", "times unordered", "zero step",
         "negative tau", "no tau"],
)
def test_fitted_code_steps_reject_garbled_input(times, sizes, divider, tau):
    with pytest.raises(MeasureError):
        fitted_code_step_errors(times, sizes, divider, RATIO, 0.25e6, tau)


@pytest.mark.parametrize("gain", [0.0, -0.25e6, None])
def test_fitted_code_steps_reject_a_gain_that_is_not_positive(gain):
    with pytest.raises(MeasureError):
        fitted_code_step_errors([10 * NS], [1], periodic(5, T_REF), RATIO, gain, 1 * NS)


# Code steps against the decisions

def follow_record(polarity=1):
    """Reference edges, decisions and the steps a loop of two edges' latency makes from them."""
    reference = periodic(10, T_REF)
    early = np.array([1, 1, 0, 1, 0, 0, 1, 1, 0, 0])
    times = reference[2:] + 0.5 * NS
    sizes = polarity * np.where(early[:-2] == 1, -1, 1) * np.array([4, 1, 9, 9, 1, 9, 1, 9])
    return reference, early, times, sizes


def test_code_steps_follow_their_decisions():
    assert code_follow_errors(*follow_record()) == (0, 8)


def test_code_steps_of_a_swapped_polarity_fail():
    assert code_follow_errors(*follow_record(-1)) == (8, 8)


def test_code_steps_with_the_wrong_latency_fail():
    reference, early, times, sizes = follow_record()
    wrong, judged = code_follow_errors(reference, early, times, sizes, latency=1)
    assert judged == 8 and wrong >= 3


def test_code_steps_before_their_decision_are_not_judged():
    reference, early, times, sizes = follow_record()
    times = np.concatenate([[reference[0] + 0.5 * NS], times])
    sizes = np.concatenate([[-5], sizes])
    assert code_follow_errors(reference, early, times, sizes) == (0, 8)


@pytest.mark.parametrize(
    "change",
    ["no early", "early of 2", "lengths differ", "zero step", "no latency"],
)
def test_code_follow_errors_reject_garbled_input(change):
    reference, early, times, sizes = follow_record()
    latency = 2
    if change == "no early":
        early = None
    elif change == "early of 2":
        early = np.where(early == 1, 2, 0)
    elif change == "lengths differ":
        early = early[:-1]
    elif change == "zero step":
        sizes = sizes.copy()
        sizes[3] = 0
    else:
        latency = None
    with pytest.raises(MeasureError):
        code_follow_errors(reference, early, times, sizes, latency)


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


def test_recovery_slope_over_the_recovery_alone():
    # Win back 1.1 ps a cycle until cycle 20, then a limit cycle of +-1 ps that would flatten a fit
    cycle = np.arange(30)
    errors = np.where(cycle < 10, 0.0, np.where(cycle <= 20, -11 * PS + 1.1 * PS * (cycle - 10),
                                                np.where(cycle % 2 == 0, 1 * PS, -1 * PS)))
    assert recovery_slope(errors, 10, 20) == pytest.approx(1.1 * PS, rel=1e-6)
    assert recovery_slope(errors, 10) < 0.8 * PS


def test_recovery_slope_spans_three_cycles_at_least():
    errors = np.array([0.0, 0.0, 0.0, -10.0, -8.0, -6.0, -4.0]) * PS
    assert recovery_slope(errors, 3, 3) == pytest.approx(2 * PS)


def test_recovery_slope_rejects_an_end_outside_the_record():
    with pytest.raises(MeasureError):
        recovery_slope(np.zeros(8), 3, 8)


# Recovery end

def test_recovery_ends_at_the_first_decision_against_the_step():
    assert recovery_end([0, 0, 0, 1, 1, 1, 0, 1], 3) == 6
    assert recovery_end([1, 1, 1, 0, 0, 1, 1], 3, side=0) == 5


def test_recovery_end_skips_an_undecided_step_cycle():
    # The step lands near zero error and the step cycle's own decision is still late
    assert recovery_end([0, 0, 0, 0, 1, 1, 1, 0, 0], 3) == 7


def test_recovery_without_a_turn_ends_at_the_record():
    assert recovery_end([0, 0, 0, 1, 1, 1], 3) == 5


@pytest.mark.parametrize("early, step_index, side", [(None, 2, 1), ([0, 1, 2], 1, 1), ([0, 1, 1], 3, 1),
                                                     ([0, 1], None, 1), ([0, 1, 1], 1, 2)],
                         ids=["missing", "not a decision", "step outside", "no index", "no side"])
def test_recovery_end_rejects_garbled_input(early, step_index, side):
    with pytest.raises(MeasureError):
        recovery_end(early, step_index, side)


# Divider frequency

def test_divider_frequency_counts_the_edges_inside():
    edges = periodic(10, T_REF)
    assert divider_frequency(edges, 16, 0.5 * NS, 20.5 * NS) == pytest.approx(4.0e9)
    assert divider_frequency(edges, 13, 0.5 * NS, 20.5 * NS) == pytest.approx(3.25e9)


def test_divider_frequency_of_a_slower_half():
    edges = np.concatenate([periodic(4, T_REF), 13 * NS + 4.4 * NS * np.arange(1, 5)])
    assert divider_frequency(edges, 16, 12.5 * NS, 30 * NS) == pytest.approx(16 / (4.4 * NS))
    assert divider_frequency(edges, 16, 0, 10 * NS) == pytest.approx(4.0e9)


@pytest.mark.parametrize("edges, ratio, start, end", [(None, 16, 0, 1), (periodic(5, T_REF), 16, 2 * NS, 4 * NS),
                                                      ([2 * NS, 1 * NS], 16, 0, 1), (periodic(5, T_REF), 0, 0, 1)],
                         ids=["missing", "one edge inside", "unordered", "no ratio"])
def test_divider_frequency_rejects_garbled_input(edges, ratio, start, end):
    with pytest.raises(MeasureError):
        divider_frequency(edges, ratio, start, end)


# Drift of the divider's clock at a fixed code

def drifting_edges(drift_ppm_a_period, count=12):
    """Divider edges whose clock runs at 4 GHz for two periods, then drifts by a share a period."""
    periods = [T_REF] * 2 + [T_REF / (1 + 1e-6 * drift_ppm_a_period * k) for k in range(1, count - 2)]
    return 1 * NS + np.concatenate(([0.0], np.cumsum(periods)))


@pytest.mark.parametrize("rate", [250.0, -250.0])
def test_frequency_drift_known_answer_and_sign(rate):
    edges = drifting_edges(rate)
    middles, drifts = frequency_drift(edges, 16, edges[0], edges[2] + T_REF / 2, edges[-1])
    assert middles == pytest.approx((edges[1:] + edges[:-1]) / 2)
    assert drifts[:2] == pytest.approx([0.0, 0.0], abs=1e-6)
    assert drifts[2:] == pytest.approx(rate * np.arange(1, edges.size - 2), rel=1e-6)


def test_frequency_drift_is_against_the_window_mean():
    # A clock 100 ppm fast in the window reads -100 ppm where it later runs at 4 GHz
    edges = 1 * NS + np.concatenate(([0.0], np.cumsum([T_REF / 1.0001] * 2 + [T_REF] * 4)))
    _, drifts = frequency_drift(edges, 16, edges[0], edges[2] + T_REF / 2, edges[-1])
    assert drifts[2:] == pytest.approx(-100, rel=1e-3)


@pytest.mark.parametrize("edges, start, window_end, end", [
    (None, 0, 10 * NS, 20 * NS), (periodic(2, T_REF), 0, 10 * NS, 20 * NS),
    (periodic(8, T_REF), 0, 3 * NS, 30 * NS), ([2 * NS, 1 * NS, 3 * NS], 0, 10 * NS, 20 * NS)],
    ids=["missing", "two edges", "one edge in the window", "unordered"])
def test_frequency_drift_rejects_garbled_input(edges, start, window_end, end):
    with pytest.raises(MeasureError):
        frequency_drift(edges, 16, start, window_end, end)


# Code steps read from the lines

def test_code_steps_merge_the_lines_of_one_change():
    time = np.arange(12) * 40 * PS
    codes = np.array([512, 512, 576, 516, 516, 516, 516, 512, 512, 512, 520, 520])
    times, sizes = code_steps(time, codes)
    assert times == pytest.approx([80 * PS, 280 * PS, 400 * PS])
    assert list(sizes) == [4, -4, 8]


def test_code_steps_keep_separate_changes_apart():
    time = np.arange(6) * 200 * PS
    times, sizes = code_steps(time, [10, 11, 11, 9, 9, 9])
    assert list(sizes) == [1, -2] and times == pytest.approx([200 * PS, 600 * PS])


def test_code_steps_of_a_glitch_that_returns_are_none():
    time = np.arange(5) * 20 * PS
    times, sizes = code_steps(time, [512, 448, 512, 512, 512])
    assert times.size == 0 and sizes.size == 0


@pytest.mark.parametrize("time, codes", [(None, [1, 2]), ([0.0, 1.0], None), ([0.0, 1.0, 2.0], [1, 2]),
                                         ([1.0, 0.0], [1, 2]), ([0.0, 1.0], [1, math.nan])],
                         ids=["no time", "no codes", "lengths differ", "time backwards", "nan code"])
def test_code_steps_reject_garbled_input(time, codes):
    with pytest.raises(MeasureError):
        code_steps(time, codes)


# Ring advance

def test_ring_advance_counts_periods_from_the_start():
    time = np.linspace(0, 2 * NS, 2001)
    edges = 0.1 * NS + 0.25 * NS * np.arange(8)
    index, periods = ring_advance(time, edges, 2.5)
    # The first time point sits 0.4 of a period before the first edge
    assert time[index] == pytest.approx(0.625 * NS, abs=2e-12)
    assert periods == pytest.approx(2.5, abs=0.01)


def test_ring_advance_of_a_slowing_ring():
    time = np.linspace(0, 3 * NS, 3001)
    edges = np.array([0.2, 0.45, 0.75, 1.1, 1.5, 1.95, 2.45]) * NS
    index, _ = ring_advance(time, edges, 4.0)
    # Four periods from the first time point, which sits 0.8 of a period before the first edge
    assert time[index] == pytest.approx(1.1 * NS + 0.2 * 0.4 * NS, abs=2e-12)


@pytest.mark.parametrize("edges, cycles", [(np.array([0.5]) * NS, 1.0), (np.array([0.5, 0.75]) * NS, 9.0),
                                           (np.array([0.5, 0.75]) * NS, -1.0), (None, 1.0),
                                           (np.array([0.75, 0.5]) * NS, 1.0)],
                         ids=["one edge", "beyond the record", "negative", "missing", "unordered"])
def test_ring_advance_rejects_garbled_input(edges, cycles):
    with pytest.raises(MeasureError):
        ring_advance(np.linspace(0, 1 * NS, 101), edges, cycles)
