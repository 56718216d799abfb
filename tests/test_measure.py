"""Measurement library tests"""

import math

import numpy as np
import pytest

from mahtix.measure import (
    MeasureError,
    average_power,
    band_overlap,
    carry_errors,
    check_margins,
    crossings,
    edge_pairs,
    expected_bands,
    frequency,
    lock_check,
    reference_spur,
    span_bands,
)

PS = 1e-12
NS = 1e-9
F_REF = 250e6
T_REF = 1 / F_REF


def square_wave(rises, falls, slew, stop, step=1 * PS, swing=0.7):
    # Draw a trapezoid through the corner points
    corners_time = [0.0]
    corners_value = [0.0]
    for rise, fall in zip(rises, falls):
        corners_time += [rise, rise + slew, fall, fall + slew]
        corners_value += [0.0, swing, swing, 0.0]
    corners_time.append(stop)
    corners_value.append(0.0)
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, corners_time, corners_value)


def reference_edges(count, start=2 * NS):
    return start + T_REF * np.arange(count)


# Crossings

def test_crossings_rise_and_fall_of_a_25_percent_duty_square():
    rises = [100 * PS, 1100 * PS, 2100 * PS]
    falls = [350 * PS, 1350 * PS, 2350 * PS]
    time, value = square_wave(rises, falls, slew=20 * PS, stop=3 * NS)

    up = crossings(time, value, 0.35, "rise")
    down = crossings(time, value, 0.35, "fall")

    np.testing.assert_allclose(up, np.array(rises) + 10 * PS, atol=1e-3 * PS)
    np.testing.assert_allclose(down, np.array(falls) + 10 * PS, atol=1e-3 * PS)


def test_crossings_interpolate_between_coarse_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])

    np.testing.assert_allclose(crossings(time, value, 0.25, "rise"), [0.25, 2.25])
    np.testing.assert_allclose(crossings(time, value, 0.25, "fall"), [1.75])


def test_crossings_count_a_sample_on_the_level_once():
    time = np.arange(5.0)
    value = np.array([0.0, 0.5, 1.0, 0.5, 0.0])

    np.testing.assert_allclose(crossings(time, value, 0.5, "rise"), [1.0])
    np.testing.assert_allclose(crossings(time, value, 0.5, "fall"), [3.0])



def test_crossings_not_required_give_none_and_still_check_input():
    time = np.array([0.0, 1.0, 2.0])
    flat = np.array([0.0, 0.1, 0.2])

    assert crossings(time, flat, 0.5, "rise", required=False).size == 0
    np.testing.assert_allclose(crossings(time, np.array([0.0, 1.0, 0.0]), 0.5, "fall", required=False), [1.5])
    with pytest.raises(MeasureError):
        crossings(time, flat, 0.5, "rise")
    with pytest.raises(MeasureError):
        crossings(time, np.array([0.0, math.nan, 1.0]), 0.5, "rise", required=False)

@pytest.mark.parametrize(
    "time, value, level, edge",
    [
        (None, [0.0, 1.0], 0.5, "rise"),
        ([0.0, 1.0], None, 0.5, "rise"),
        ([], [], 0.5, "rise"),
        ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 0.5, "rise"),
        ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise"),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise"),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise"),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], None, "rise"),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, "both"),
        ([0.0, 1.0, 2.0], [0.0, 0.1, 0.2], 0.5, "rise"),
        ([[0.0, 1.0]], [[0.0, 1.0]], 0.5, "rise"),
    ],
    ids=[
        "no time", "no value", "empty", "nan", "lengths", "unsorted",
        "repeated time", "no level", "bad edge", "no crossing", "two-dimensional",
    ],
)
def test_crossings_reject_garbled_input(time, value, level, edge):
    with pytest.raises(MeasureError):
        crossings(time, value, level, edge)


# Frequency

def test_frequency_of_a_4_ghz_sine():
    time = np.arange(0.0, 10 * NS, 0.5 * PS)
    value = 0.35 + 0.1 * np.sin(2 * np.pi * 4e9 * time + 0.3)

    assert frequency(time, value, 0.35) == pytest.approx(4e9, rel=1e-5)


def chirp():
    # Step from 3 GHz to 4 GHz at 5 ns with continuous phase
    time = np.arange(0.0, 12 * NS, 0.25 * PS)
    phase = np.where(
        time < 5 * NS,
        2 * np.pi * 3e9 * time,
        2 * np.pi * (3e9 * 5 * NS + 4e9 * (time - 5 * NS)),
    )
    return time, np.sin(phase - 0.5)


def test_frequency_skip_drops_the_start():
    time, value = chirp()

    assert frequency(time, value, 0.0, skip=5.5 * NS) == pytest.approx(4e9, rel=1e-4)
    whole = frequency(time, value, 0.0)
    assert 3.4e9 < whole < 3.7e9


def test_frequency_counts_the_last_periods():
    time, value = chirp()

    assert frequency(time, value, 0.0, periods=20) == pytest.approx(4e9, rel=1e-4)
    assert frequency(time, value, 0.0, periods=20, skip=0.0) == pytest.approx(4e9, rel=1e-4)


@pytest.mark.parametrize(
    "periods, skip",
    [(0, 0.0), (2.5, 0.0), (True, 0.0), (10_000, 0.0), (None, 20 * NS), (None, math.nan)],
    ids=["zero periods", "fractional periods", "bool periods", "too many periods",
         "skip past the end", "nan skip"],
)
def test_frequency_rejects_bad_window(periods, skip):
    time, value = chirp()
    with pytest.raises(MeasureError):
        frequency(time, value, 0.0, periods=periods, skip=skip)


def test_frequency_needs_two_crossings():
    time = np.arange(0.0, 1 * NS, 1 * PS)
    value = np.where(time > 0.5 * NS, 1.0, 0.0)
    with pytest.raises(MeasureError):
        frequency(time, value, 0.5)


# Edge pairing

def test_edge_pairs_late_divider_is_positive():
    ref = reference_edges(40)
    errors, slips = edge_pairs(ref, ref + 25 * PS, T_REF)

    np.testing.assert_allclose(errors, 25 * PS, atol=1e-6 * PS)
    assert slips == 0


def test_edge_pairs_early_divider_is_negative():
    ref = reference_edges(40)
    errors, slips = edge_pairs(ref, ref - 30 * PS, T_REF)

    np.testing.assert_allclose(errors, -30 * PS, atol=1e-6 * PS)
    assert slips == 0


def test_edge_pairs_counts_a_missing_and_an_extra_edge():
    ref = reference_edges(40)
    divider = ref + 10 * PS

    missing = np.delete(divider, 17)
    errors, slips = edge_pairs(ref, missing, T_REF)
    assert slips == 1
    assert abs(errors[17]) > T_REF / 2

    extra = np.sort(np.append(divider, ref[25] + 1.5 * NS))
    errors, slips = edge_pairs(ref, extra, T_REF)
    assert slips == 1
    assert errors[25] == pytest.approx(10 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize(
    "ref, divider, period",
    [
        (None, [1.0], 1.0),
        ([1.0, 2.0], None, 1.0),
        ([], [1.0], 1.0),
        ([1.0, 2.0], [], 1.0),
        ([1.0, math.nan], [1.0, 2.0], 1.0),
        ([2.0, 1.0], [1.0, 2.0], 1.0),
        ([1.0, 2.0], [2.0, 1.0], 1.0),
        ([1.0, 2.0], [1.0, 2.0], 0.0),
        ([1.0, 2.0], [1.0, 2.0], None),
        ([1.0, 2.0], [10.0, 11.0], 1.0),
    ],
    ids=["no ref", "no divider", "empty ref", "empty divider", "nan", "unsorted ref",
         "unsorted divider", "zero period", "no period", "no overlap"],
)
def test_edge_pairs_reject_garbled_input(ref, divider, period):
    with pytest.raises(MeasureError):
        edge_pairs(ref, divider, period)


# Lock check

def settling_divider(ref, outlier_first, outlier_second):
    # Settle at cycle 30 to 2 ps with 3 ps of bang-bang dither
    cycle = np.arange(ref.size)
    error = np.where(cycle < 30, 100 * PS, 2 * PS + np.where(cycle % 2, 3 * PS, -3 * PS))
    error[50] = outlier_first
    error[70] = outlier_second
    return ref + error


def test_lock_check_finds_the_settle_cycle():
    ref = reference_edges(130)
    result = lock_check(ref, settling_divider(ref, 2 * PS, 2 * PS), T_REF)

    assert result.locked
    assert result.settle_cycle == 30
    assert result.held_cycles == 100
    assert result.mean_error == pytest.approx(2 * PS, abs=0.1 * PS)


@pytest.mark.parametrize(
    "first, second, peak",
    [(14 * PS, -10 * PS, 14 * PS), (-10 * PS, 14 * PS, 14 * PS),
     (-14 * PS, 10 * PS, -14 * PS), (10 * PS, -14 * PS, -14 * PS)],
    ids=["positive first", "positive second", "negative first", "negative second"],
)
def test_lock_check_peak_keeps_its_sign(first, second, peak):
    ref = reference_edges(130)
    result = lock_check(ref, settling_divider(ref, first, second), T_REF)

    assert result.locked
    assert result.settle_cycle == 30
    assert result.peak_error == pytest.approx(peak, abs=1e-3 * PS)


def test_lock_check_slip_late_in_the_run_breaks_lock():
    ref = reference_edges(130)
    divider = np.delete(settling_divider(ref, 2 * PS, 2 * PS), 100)
    result = lock_check(ref, divider, T_REF)

    assert not result.locked
    assert result.settle_cycle is None
    assert result.held_cycles == 0


def test_lock_check_needs_hold_cycles():
    ref = reference_edges(90)
    result = lock_check(ref, settling_divider(ref, 2 * PS, 2 * PS), T_REF)

    assert not result.locked
    assert result.settle_cycle is None
    assert result.peak_error == pytest.approx(100 * PS)


def test_lock_check_rejects_a_large_static_offset():
    ref = reference_edges(130)
    result = lock_check(ref, ref + 45 * PS, T_REF)

    assert not result.locked
    assert result.mean_error == pytest.approx(45 * PS)


def test_lock_check_rejects_wander_beyond_the_window():
    ref = reference_edges(130)
    wander = 30 * PS * np.sin(2 * np.pi * np.arange(130) / 40)
    result = lock_check(ref, ref + wander, T_REF)

    assert not result.locked


@pytest.mark.parametrize(
    "hold, window",
    [(0, 20 * PS), (2.0, 20 * PS), (64, 0.0), (64, None), (None, 20 * PS)],
    ids=["zero hold", "float hold", "zero window", "no window", "no hold"],
)
def test_lock_check_rejects_bad_settings(hold, window):
    ref = reference_edges(130)
    with pytest.raises(MeasureError):
        lock_check(ref, ref, T_REF, hold=hold, window=window)


def test_lock_check_rejects_missing_edges():
    with pytest.raises(MeasureError):
        lock_check(None, reference_edges(10), T_REF)
    with pytest.raises(MeasureError):
        lock_check(reference_edges(10), [], T_REF)


# Reference spur

def spur_clock(spur_dbc, tone=F_REF, f0=4e9, periods=40, phase=0.7):
    # Modulate the edge times for the wanted sideband level
    beta = 2 * 10 ** (spur_dbc / 20)
    amplitude = beta / (2 * np.pi * f0)
    ideal = 1 * NS + np.arange(int(periods * f0 / F_REF)) / f0
    return ideal + amplitude * np.sin(2 * np.pi * tone * ideal + phase)


@pytest.mark.parametrize("spur_dbc", [-30.0, -40.0, -60.0])
def test_reference_spur_reads_a_known_tone(spur_dbc):
    assert reference_spur(spur_clock(spur_dbc), F_REF) == pytest.approx(spur_dbc, abs=0.5)


def test_reference_spur_over_a_fractional_record():
    edges = spur_clock(-40.0, periods=9.3)
    assert reference_spur(edges, F_REF) == pytest.approx(-40.0, abs=0.5)


def test_reference_spur_ignores_the_second_harmonic():
    assert reference_spur(spur_clock(-30.0, tone=2 * F_REF), F_REF) < -100


def test_reference_spur_of_a_clean_clock_is_the_floor():
    edges = 1 * NS + np.arange(640) / 4e9
    spur = reference_spur(edges, F_REF)

    assert math.isfinite(spur)
    assert spur == -200.0


@pytest.mark.parametrize(
    "edges, f_ref",
    [
        (None, F_REF),
        ([], F_REF),
        (np.arange(80) / 4e9, None),
        (np.arange(80) / 4e9, 0.0),
        (np.arange(60) / 4e9, F_REF),
        (np.append(np.arange(80) / 4e9, math.nan), F_REF),
        (np.arange(80)[::-1] / 4e9, F_REF),
        (np.arange(640) / 4e9, 3e9),
    ],
    ids=["no edges", "empty", "no f_ref", "zero f_ref", "short record", "nan",
         "unsorted", "above half the clock rate"],
)
def test_reference_spur_rejects_garbled_input(edges, f_ref):
    with pytest.raises(MeasureError):
        reference_spur(edges, f_ref)


# Average power

def test_average_power_of_a_rippled_supply_current():
    time = np.linspace(0.0, 20 * NS, 8001)
    current = 10e-3 + 4e-3 * np.sin(2 * np.pi * 1e9 * time)

    assert average_power(time, current, 0.7, 5 * NS, 15 * NS) == pytest.approx(7e-3, rel=1e-5)


def test_average_power_interpolates_the_window_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    current = 2.0 * time
    volts = np.array([1.0, 1.0, 1.0, 2.0, 2.0])

    assert average_power(time, current, 1.0, 0.3, 2.6) == pytest.approx(2.9)
    assert average_power(time, current, volts, 0.5, 1.5) == pytest.approx(2.0)
    assert average_power(time, current, volts, 3.2, 3.8) == pytest.approx(14.0)


def test_average_power_keeps_the_sign_given():
    time = np.linspace(0.0, 1.0, 11)
    assert average_power(time, -np.ones(11), 0.7, 0.0, 1.0) == pytest.approx(-0.7)


@pytest.mark.parametrize(
    "time, current, volts, start, stop",
    [
        (None, [1.0, 1.0], 0.7, 0.0, 1.0),
        ([0.0, 1.0], None, 0.7, 0.0, 1.0),
        ([0.0, 1.0], [1.0, 1.0], None, 0.0, 1.0),
        ([], [], 0.7, 0.0, 1.0),
        ([0.0, 1.0], [1.0, math.nan], 0.7, 0.0, 1.0),
        ([0.0, 1.0, 2.0], [1.0, 1.0], 0.7, 0.0, 1.0),
        ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], [0.7, 0.7], 0.0, 1.0),
        ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.7, 0.0, 1.0),
        ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.7, 1.5, 0.5),
        ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.7, 0.5, 2.5),
        ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], "0.7", 0.0, 1.0),
    ],
    ids=["no time", "no current", "no volts", "empty", "nan", "lengths",
         "volts length", "unsorted", "reversed window", "window past the end",
         "text volts"],
)
def test_average_power_rejects_garbled_input(time, current, volts, start, stop):
    with pytest.raises(MeasureError):
        average_power(time, current, volts, start, stop)


# Fine DAC step error

LSB = 0.35e6


def test_carry_errors_of_a_clean_dac_are_zero():
    carries = list(range(64, 1024, 64))
    errors, worst = carry_errors({carry: LSB for carry in carries}, LSB)

    assert sorted(errors) == carries
    assert all(abs(error) < 1e-12 for error in errors.values())
    assert abs(worst) < 1e-12


def test_carry_errors_in_lsb():
    # A step of twice the LSB is one LSB too long, a missing step one LSB short
    errors, _ = carry_errors({64: 2 * LSB, 128: 0.0, 192: 1.25 * LSB}, LSB)
    assert errors == pytest.approx({64: 1.0, 128: -1.0, 192: 0.25})


@pytest.mark.parametrize(
    "factors, worst",
    [({64: 1.5, 128: -0.5}, -1.5), ({64: -0.5, 128: 1.5}, -1.5),
     ({64: 3.0, 128: 0.5}, 2.0), ({64: 0.5, 128: 3.0}, 2.0)],
    ids=["negative second", "negative first", "positive first", "positive second"],
)
def test_carry_errors_worst_keeps_its_sign(factors, worst):
    errors, found = carry_errors({carry: factor * LSB for carry, factor in factors.items()}, LSB)
    assert found == pytest.approx(worst)


def test_carry_errors_of_a_falling_dac():
    errors, worst = carry_errors({64: -0.25 * LSB}, -LSB)
    assert worst == pytest.approx(-0.75)


@pytest.mark.parametrize(
    "steps, lsb",
    [(None, LSB), ({}, LSB), ({64: LSB}, None), ({64: LSB}, 0.0), ({64: math.nan}, LSB),
     ({64: None}, LSB), ({64.5: LSB}, LSB), ({-64: LSB}, LSB), ({64: LSB}, math.inf)],
    ids=["no steps", "empty steps", "no lsb", "zero lsb", "nan step", "missing step",
         "fractional carry", "negative carry", "infinite lsb"],
)
def test_carry_errors_reject_garbled_input(steps, lsb):
    with pytest.raises(MeasureError):
        carry_errors(steps, lsb)


# Band overlap

GHZ = 1e9


def test_band_overlap_least_pair_in_range():
    bands = [
        (6.0 * GHZ, 6.6 * GHZ),
        (5.0 * GHZ, 5.5 * GHZ),
        (4.6 * GHZ, 5.2 * GHZ),
        (4.1 * GHZ, 4.72 * GHZ),
        (3.6 * GHZ, 4.19 * GHZ),
        (3.1 * GHZ, 3.7 * GHZ),
        (2.7 * GHZ, 3.2 * GHZ),
        (1.5 * GHZ, 2.0 * GHZ),
    ]
    least, covered = band_overlap(bands)

    assert least == pytest.approx(0.09 / 0.62 * 100)
    assert covered


@pytest.mark.parametrize(
    "bands, least",
    [
        ([(4.4, 5.0), (3.9, 4.472), (3.2, 4.043)], 12.0),
        ([(4.4, 5.0), (3.9, 4.55), (3.2, 3.978)], 12.0),
    ],
    ids=["least first", "least second"],
)
def test_band_overlap_in_both_orders(bands, least):
    found, covered = band_overlap([(low * GHZ, high * GHZ) for low, high in bands])

    assert found == pytest.approx(least)
    assert covered


def test_band_overlap_reports_a_gap():
    bands = [(4.4 * GHZ, 5.0 * GHZ), (3.9 * GHZ, 4.3 * GHZ), (3.0 * GHZ, 4.0 * GHZ)]
    least, covered = band_overlap(bands)

    assert least == pytest.approx(-100 / 6)
    assert not covered


def test_band_overlap_reports_a_short_range():
    bands = [(4.4 * GHZ, 5.0 * GHZ), (3.9 * GHZ, 4.52 * GHZ), (3.4 * GHZ, 4.0 * GHZ)]
    least, covered = band_overlap(bands)

    assert least == pytest.approx(0.1 / 0.62 * 100)
    assert not covered


@pytest.mark.parametrize(
    "bands",
    [
        None,
        [],
        [(4.0 * GHZ, 5.0 * GHZ)],
        [(4.4 * GHZ, 5.0 * GHZ), (3.9 * GHZ, math.nan)],
        [(4.4 * GHZ, 5.0 * GHZ), (4.52 * GHZ, 3.9 * GHZ)],
        [(3.9 * GHZ, 4.52 * GHZ), (4.4 * GHZ, 5.0 * GHZ)],
        [4.4 * GHZ, 5.0 * GHZ, 3.9 * GHZ],
        [(7.0 * GHZ, 8.0 * GHZ), (6.0 * GHZ, 7.1 * GHZ)],
    ],
    ids=["missing", "empty", "one band", "nan", "fmin above fmax", "rising order",
         "flat list", "out of range"],
)
def test_band_overlap_rejects_garbled_input(bands):
    with pytest.raises(MeasureError):
        band_overlap(bands)


def test_band_overlap_rejects_an_empty_range():
    bands = [(4.4 * GHZ, 5.0 * GHZ), (3.9 * GHZ, 4.52 * GHZ)]
    with pytest.raises(MeasureError):
        band_overlap(bands, low=4.5 * GHZ, high=4.0 * GHZ)


# Bands to measure

def bank(band, ratio=1.0):
    # Period linear in the band: 5.2 GHz at band 0, 2.15 GHz at band 31
    return ratio / (1 / (5.2 * GHZ) + band * (1 / (2.15 * GHZ) - 1 / (5.2 * GHZ)) / 31)


def test_expected_bands_follow_a_linear_period():
    found = expected_bands({0: bank(0), 10: bank(10), 31: bank(31)}, 32)

    np.testing.assert_allclose(found, [bank(band) for band in range(32)], rtol=1e-12)


def test_expected_bands_extend_the_end_pairs():
    found = expected_bands({16: bank(16), 8: bank(8)}, 32)

    assert found[0] == pytest.approx(bank(0), rel=1e-12)
    assert found[31] == pytest.approx(bank(31), rel=1e-12)


@pytest.mark.parametrize(
    "probes, count",
    [
        (None, 32),
        ({}, 32),
        ({8: 4 * GHZ}, 32),
        ({0: 5 * GHZ, 8: math.nan}, 32),
        ({0: 3 * GHZ, 8: 4 * GHZ}, 32),
        ({0: 5 * GHZ, 32: 2 * GHZ}, 32),
        ({-1: 5 * GHZ, 8: 4 * GHZ}, 32),
        ({0.5: 5 * GHZ, 8: 4 * GHZ}, 32),
        ({0: 5 * GHZ, 8: 0.0}, 32),
        ({5: 10 * GHZ, 6: 1 * GHZ}, 32),
        ({0: 5 * GHZ, 8: 4 * GHZ}, None),
    ],
    ids=["missing", "empty", "one probe", "nan", "rising", "beyond the bands", "negative band",
         "fractional band", "zero frequency", "no period at band 0", "no count"],
)
def test_expected_bands_reject_garbled_input(probes, count):
    with pytest.raises(MeasureError):
        expected_bands(probes, count)


EXPECTED = [bank(band) for band in range(32)]


def test_span_bands_of_the_bank():
    # Band 2 starts at 4.76 GHz and band 3 at 4.57; band 15 reaches 3.36 GHz at full scale and
    # band 16 3.27, band 17 3.19
    assert span_bands(EXPECTED, 1.09, margin=0) == (3, 16)
    assert span_bands(EXPECTED, 1.09) == (2, 17)
    assert span_bands(EXPECTED, 1.09, margin=3) == (0, 19)


def test_span_bands_take_the_full_scale_end_of_the_slow_bands():
    # Without the fine span band 16 stops below 3.25 GHz
    assert span_bands(EXPECTED, 1.001, margin=0) == (3, 13)
    assert span_bands(EXPECTED, 1.2, margin=0)[1] == 20


def test_span_bands_clip_to_the_bank():
    assert span_bands(EXPECTED, 1.09, low=2.0 * GHZ, high=6.0 * GHZ, margin=2) == (0, 31)


@pytest.mark.parametrize(
    "expected, ratio, margin",
    [
        (None, 1.09, 1),
        ([], 1.09, 1),
        ([5 * GHZ, math.nan], 1.09, 1),
        ([5 * GHZ, -4 * GHZ], 1.09, 1),
        (EXPECTED, 0.92, 1),
        (EXPECTED, None, 1),
        (EXPECTED, 1.09, -1),
        ([9 * GHZ, 8 * GHZ], 1.09, 1),
    ],
    ids=["missing", "empty", "nan", "negative", "falling fine code", "no ratio", "negative margin",
         "out of range"],
)
def test_span_bands_reject_garbled_input(expected, ratio, margin):
    with pytest.raises(MeasureError):
        span_bands(expected, ratio, margin=margin)


def spans(first, last):
    return [(bank(band), bank(band, 1.09)) for band in range(first, last + 1)]


def test_check_margins_passes_a_span_with_clear_edges():
    check_margins(spans(2, 17), 2, 32)
    check_margins(spans(0, 17), 0, 32)
    check_margins(spans(2, 31), 2, 32)


@pytest.mark.parametrize("first, last", [(3, 17), (2, 16), (3, 16)],
                         ids=["first band in range", "last band in range", "both"])
def test_check_margins_fails_an_edge_band_in_range(first, last):
    with pytest.raises(MeasureError):
        check_margins(spans(first, last), first, 32)


@pytest.mark.parametrize(
    "ranges, first, count",
    [
        (None, 2, 32),
        ([], 2, 32),
        (spans(2, 17), 20, 32),
        (spans(2, 17), None, 32),
        (spans(2, 17)[::-1], 2, 32),
        ([(4.8 * GHZ, math.nan)], 2, 32),
        ([(4.8 * GHZ, 4.7 * GHZ)], 2, 32),
    ],
    ids=["missing", "empty", "beyond the bands", "no first band", "rising order", "nan", "fmax below fmin"],
)
def test_check_margins_reject_garbled_input(ranges, first, count):
    with pytest.raises(MeasureError):
        check_margins(ranges, first, count)
