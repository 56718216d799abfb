"""Quadrature spacing, worst picks and carries of the DCO mismatch bench"""
import sys
from pathlib import Path

import numpy as np
import pytest

from mahtix import dco, mismatch, quadrature
from mahtix.measure import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dco_mismatch  # noqa: E402

PERIOD = 250e-12
VDD = 0.7


def square(time, delay, period=PERIOD, duty=0.5, edge=5e-12):
    """A clock of the given period with linear edges, rising at delay."""
    phase = np.mod(time - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - duty * period) / edge, 0, 1)
    return VDD * (rising - falling)


def clocks(error=0.0, fall_error=None, periods=12, step=0.25e-12):
    """clk_i rising at 20 ps and clk_q a quarter period and `error` later; the falling edges of Q
    move by fall_error where it is given."""
    time = np.arange(0, periods * PERIOD, step)
    clock_i = square(time, 20e-12)
    if fall_error is None:
        clock_q = square(time, 20e-12 + PERIOD / 4 + error)
    else:
        duty = 0.5 + (fall_error - error) / PERIOD
        clock_q = square(time, 20e-12 + PERIOD / 4 + error, duty=duty)
    return time, clock_i, clock_q


# Spacing

@pytest.mark.parametrize("error", [0.0, 2e-12, -3e-12])
def test_spacing_error_reads_a_known_offset(error):
    time, clock_i, clock_q = clocks(error)
    found, period, count = quadrature.spacing_error(time, clock_i, clock_q, VDD / 2, 50e-12)
    print(f"known {1e12 * error:+.1f} ps, read {1e12 * found:+.4f} ps over {count} spacings")
    assert found == pytest.approx(error, abs=0.01e-12)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert count >= 8


def test_spacing_error_is_not_half_or_double_the_offset():
    time, clock_i, clock_q = clocks(4e-12)
    found, _, _ = quadrature.spacing_error(time, clock_i, clock_q, VDD / 2)
    assert abs(found - 4e-12) < 0.5e-12
    assert abs(found - 2e-12) > 1e-12 and abs(found - 8e-12) > 1e-12


def test_falling_edges_are_read_apart_from_rising_ones():
    time, clock_i, clock_q = clocks(1e-12, fall_error=-2e-12)
    rise, _, _ = quadrature.spacing_error(time, clock_i, clock_q, VDD / 2, edge="rise")
    fall, _, _ = quadrature.spacing_error(time, clock_i, clock_q, VDD / 2, edge="fall")
    assert rise == pytest.approx(1e-12, abs=0.01e-12)
    assert fall == pytest.approx(-2e-12, abs=0.01e-12)


def test_swapped_clocks_read_half_a_period_late():
    time, clock_i, clock_q = clocks(1e-12)
    found, _, _ = quadrature.spacing_error(time, clock_q, clock_i, VDD / 2)
    assert found == pytest.approx(PERIOD / 2 - 1e-12, abs=0.01e-12)


def test_missing_or_garbled_clocks_fail():
    time, clock_i, clock_q = clocks()
    with pytest.raises(MeasureError):
        quadrature.spacing_error(time, clock_i, np.zeros_like(time), VDD / 2)
    with pytest.raises(MeasureError):
        quadrature.spacing_error(time, None, clock_q, VDD / 2)
    with pytest.raises(MeasureError):
        quadrature.spacing_error(time, clock_i, clock_q[:-5], VDD / 2)
    garbled = clock_q.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        quadrature.spacing_error(time, clock_i, garbled, VDD / 2)
    # A Q at twice the frequency is not this ring's Q
    with pytest.raises(MeasureError):
        quadrature.spacing_error(time, clock_i, square(time, 80e-12, PERIOD / 2), VDD / 2)
    # Too few edges after the start
    with pytest.raises(MeasureError):
        quadrature.spacing_error(time, clock_i, clock_q, VDD / 2, start=time[-1] - PERIOD)


# Worst of several

@pytest.mark.parametrize("values, expected", [([1.0, -3.0, 2.0], -3.0), ([2.0, -3.0, 1.0], -3.0),
                                              ([-0.5, 4.0], 4.0), ([4.0, -0.5], 4.0)])
def test_worst_keeps_the_largest_magnitude_with_its_sign_in_both_orders(values, expected):
    assert quadrature.worst(values) == expected


@pytest.mark.parametrize("values", [None, [], [1.0, float("nan")], [float("inf")]])
def test_worst_of_missing_or_garbled_values_fails(values):
    with pytest.raises(MeasureError):
        quadrature.worst(values)


# Carries

def dac_currents(unary, lsb=10e-9):
    """Currents at every carry code of a DAC with exact binary weights and the given unary elements
    in LSB, growing with the code as the nbias diode's current does."""
    currents = {}
    for code in quadrature.carry_codes():
        currents[code] = 5e-6 + lsb * (sum(unary[:code // 64]) + code % 64)
    return currents


def test_carry_errors_of_a_known_dac():
    unary = [64.0] * 15
    unary[4] = 67.0
    unary[9] = 62.5
    errors, worst = quadrature.carry_errors(dac_currents(unary))
    lsb = (sum(unary) + 63) / 1023
    print(f"mean LSB {lsb:.5f}, errors at 320 and 640: {errors[320]:+.4f}, {errors[640]:+.4f}")
    # The step at carry k is element k less the 63 LSB of the binary part
    assert errors[320] == pytest.approx((67.0 - 63) / lsb - 1, abs=1e-9)
    assert errors[640] == pytest.approx((62.5 - 63) / lsb - 1, abs=1e-9)
    assert errors[64] == pytest.approx(1 / lsb - 1, abs=1e-9)
    assert worst == pytest.approx(errors[320])
    assert set(errors) == {64 * k for k in range(1, 16)}


def test_carry_errors_of_an_exact_dac_are_zero_and_scale_free():
    errors, worst = quadrature.carry_errors(dac_currents([64.0] * 15, lsb=3e-9))
    assert abs(worst) < 1e-9
    assert max(abs(value) for value in errors.values()) < 1e-9


def test_carry_errors_without_a_code_or_with_a_garbled_current_fail():
    currents = dac_currents([64.0] * 15)
    del currents[511]
    with pytest.raises(MeasureError):
        quadrature.carry_errors(currents)
    with pytest.raises(MeasureError):
        quadrature.carry_errors({})
    currents = dac_currents([64.0] * 15)
    currents[1023] = currents[0]
    with pytest.raises(MeasureError):
        quadrature.carry_errors(currents)
    currents = dac_currents([64.0] * 15)
    currents[640] = float("nan")
    with pytest.raises(MeasureError):
        quadrature.carry_errors(currents)


def test_line_levels_follow_the_code_active_low():
    levels = dco.fine_levels(64 * 3 + 5, VDD)
    assert [levels[f"un{k}"] for k in range(5)] == [0.0, 0.0, 0.0, VDD, VDD]
    assert [levels[f"ln{k}"] for k in range(4)] == [0.0, VDD, 0.0, VDD]


# Band search

@pytest.mark.parametrize("start", [0, 10, 31])
def test_nearest_band_from_any_start(start):
    frequencies = {band: 5.5e9 / (1 + 0.035 * band) for band in range(32)}
    band, measured = dco_mismatch.nearest_band(lambda key: frequencies[key], start)
    expected = min(frequencies, key=lambda key: abs(frequencies[key] - 4.0e9))
    print(f"start {start}: band {band} after {len(measured)} probes")
    assert band == expected
    assert len(measured) <= dco_mismatch.MAX_PROBES


@pytest.mark.parametrize("target", [3.25e9, 4.75e9])
def test_nearest_band_to_other_targets(target):
    frequencies = {band: 5.5e9 / (1 + 0.035 * band) for band in range(32)}
    band, measured = dco_mismatch.nearest_band(lambda key: frequencies[key], 10, target)
    expected = min(frequencies, key=lambda key: abs(frequencies[key] - target))
    print(f"{target / 1e9:g} GHz: band {band} after {len(measured)} probes")
    assert band == expected and abs(frequencies[band] - target) < abs(frequencies[band + 1] - target)
    assert abs(frequencies[band] - target) < abs(frequencies[band - 1] - target)


def test_nearest_band_stops_at_the_fast_end():
    band, _ = dco_mismatch.nearest_band(lambda key: 3.0e9 / (1 + 0.035 * key))
    assert band == 0


# Stage copies

def test_copies_rename_each_stage_and_take_their_own_draws():
    text = ".subckt cell a b vss\nN1 a b vss vss nmos_lvt l=20n nfin=4 $ pair\n.ends\n"
    copied = mismatch.copies(text, "cell", 2)
    offsets = mismatch.draw(copied, ("cell_1", "cell_2"), 1)
    assert set(offsets) == {("cell_1", "N1"), ("cell_2", "N1")}
    assert offsets[("cell_1", "N1")] != offsets[("cell_2", "N1")]
    with pytest.raises(mismatch.MismatchError):
        mismatch.copies(copied, "cell", 2)
    with pytest.raises(mismatch.MismatchError):
        mismatch.copies(text, "other", 2)


# Converter edges in every ring period

RING_DELAY = 60e-12


def ring(periods=10, period=PERIOD, step=0.5e-12):
    """A differential ring node whose rising zero crossings fall an eighth of a period after whole
    periods."""
    time = np.arange(0, periods * period, step)
    ring_p = 0.35 + 0.1 * np.sin(2 * np.pi * (time / period - 0.125))
    return time, ring_p, 0.7 - ring_p


def count(time, ring_p, ring_n, clocks, start=0.0, end=None, **options):
    return quadrature.converter_misses(time, ring_p, ring_n, clocks, VDD / 2, start,
                                       time[-1] if end is None else end, **options)


def test_clocks_at_the_ring_period_miss_nothing():
    time, ring_p, ring_n = ring()
    clocks = {"clk_i": square(time, RING_DELAY), "clk_q": square(time, RING_DELAY + PERIOD / 4),
              "clkout": square(time, RING_DELAY + 0.7 * PERIOD)}
    periods, misses = count(time, ring_p, ring_n, clocks)
    print(f"{periods} periods, misses {misses}")
    assert periods == 9
    assert misses == {"clk_i": 0, "clk_q": 0, "clkout": 0}


def test_a_missing_edge_and_a_glitch_are_one_miss_each():
    time, ring_p, ring_n = ring()
    missing = square(time, RING_DELAY)
    missing[(time > 4 * PERIOD) & (time < 5 * PERIOD)] = 0.0
    glitch = square(time, RING_DELAY)
    glitch[(time > 6.8 * PERIOD) & (time < 6.82 * PERIOD)] = VDD
    _, misses = count(time, ring_p, ring_n, {"missing": missing, "glitch": glitch})
    assert misses == {"missing": 1, "glitch": 1}


def test_clocks_at_half_and_twice_the_ring_frequency_miss():
    time, ring_p, ring_n = ring(periods=11)
    clocks = {"half": square(time, RING_DELAY, 2 * PERIOD), "double": square(time, RING_DELAY, PERIOD / 2)}
    periods, misses = count(time, ring_p, ring_n, clocks)
    assert periods == 10
    assert misses == {"half": 5, "double": 10}


def test_a_clock_without_edges_misses_every_period():
    time, ring_p, ring_n = ring()
    periods, misses = count(time, ring_p, ring_n, {"clk_i": np.full_like(time, 0.62)})
    assert misses == {"clk_i": periods} and periods == 9


def test_only_periods_inside_the_window_are_judged():
    time, ring_p, ring_n = ring()
    clock = square(time, RING_DELAY)
    clock[(time > 1 * PERIOD) & (time < 2 * PERIOD)] = 0.0
    periods, misses = count(time, ring_p, ring_n, {"clk_i": clock}, start=3 * PERIOD - 1e-12)
    assert (periods, misses) == (6, {"clk_i": 0})
    _, misses = count(time, ring_p, ring_n, {"clk_i": clock}, start=0.5 * PERIOD)
    assert misses == {"clk_i": 1}


def test_a_ring_with_too_few_periods_is_a_miss_of_every_clock():
    time, ring_p, ring_n = ring()
    clocks = {"clk_i": square(time, RING_DELAY), "clk_q": square(time, RING_DELAY + PERIOD / 4)}
    periods, misses = count(time, ring_p, ring_n, clocks, start=0.5 * PERIOD, end=3.5 * PERIOD)
    assert (periods, misses) == (2, {"clk_i": 1, "clk_q": 1})
    periods, misses = count(time, np.full_like(time, 0.4), np.full_like(time, 0.3), clocks)
    assert (periods, misses) == (0, {"clk_i": 1, "clk_q": 1})


def test_missing_or_garbled_converter_inputs_fail():
    time, ring_p, ring_n = ring()
    clock = square(time, RING_DELAY)
    with pytest.raises(MeasureError):
        count(time, ring_p, ring_n, {"clk_i": clock[:-3]})
    with pytest.raises(MeasureError):
        count(time, ring_p[:-3], ring_n, {"clk_i": clock})
    with pytest.raises(MeasureError):
        count(time, ring_p, ring_n, {"clk_i": None})
    with pytest.raises(MeasureError):
        count(time, ring_p, ring_n, {})
    garbled = clock.copy()
    garbled[50] = np.nan
    with pytest.raises(MeasureError):
        count(time, ring_p, ring_n, {"clk_i": garbled})
    with pytest.raises(MeasureError):
        count(time, ring_p, ring_n, {"clk_i": clock}, start=-1e-9)
    with pytest.raises(MeasureError):
        count(time, ring_p, ring_n, {"clk_i": clock}, start=2e-9, end=1e-9)
