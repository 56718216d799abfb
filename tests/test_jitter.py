"""Jitter budget tests"""

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy import integrate, special, stats

from mahtix import jitter
from mahtix.jitter import JitterError
from mahtix.measure import MeasureError
from mahtix.spice import SimulationError

import bench_module

PS = 1e-12
FS = 1e-15
F0 = 4e9


def unit_ramp(ratio):
    # Barrier 1 V and slope 1 V/s, so the stage delay is 1 s and sigma is the noise ratio
    return 1.0, 1.0, ratio


# The specification's three checks

@pytest.mark.parametrize("barrier, slope, sigma", [(1.0, 8e9, 284.0), (0.2, 1.6e9, 132.0), (0.1, 4e9, 3e3),
                                                   unit_ramp(0.05), unit_ramp(0.25)])
def test_first_passage_spread_matches_the_inverse_gaussian_closed_form(barrier, slope, sigma):
    mean, shape = barrier / slope, barrier ** 2 / sigma ** 2
    scipy_spread = stats.invgauss(mean / shape, scale=shape).std()
    print(f"first passage at b={barrier}, mu={slope:g}, sigma={sigma:g}: {jitter.first_passage_spread(barrier, slope, sigma):.6g} s")

    assert jitter.inverse_gaussian_spread(barrier, slope, sigma) == pytest.approx(scipy_spread, rel=1e-9)
    assert jitter.first_passage_spread(barrier, slope, sigma) == pytest.approx(scipy_spread, rel=1e-6)


@pytest.mark.parametrize("ratio", [0.1, 0.2])
def test_last_passage_spread_matches_a_seeded_monte_carlo_ramp(ratio):
    derived = jitter.last_passage_spread(*unit_ramp(ratio))
    simulated = jitter.passage_monte_carlo(*unit_ramp(ratio), paths=20000, steps=1000, seed=7)
    print(f"noise ratio {ratio}: last passage {derived:.5f}, Monte Carlo {simulated:.5f}")

    assert simulated == pytest.approx(derived, rel=0.05)


@pytest.mark.parametrize("ratio", [1e-3, 3e-3, 1e-2])
def test_last_and_first_passage_converge_at_low_noise(ratio):
    last = jitter.last_passage_spread(*unit_ramp(ratio))
    first = jitter.first_passage_spread(*unit_ramp(ratio))
    print(f"noise ratio {ratio}: last / first = {last / first:.6f}")

    assert last / first == pytest.approx(1.0, abs=3 * ratio)


def test_last_passage_exceeds_first_passage_more_as_noise_grows():
    ratios = [jitter.last_passage_spread(*unit_ramp(ratio)) / ratio for ratio in (0.02, 0.1, 0.2)]

    assert 1 < ratios[0] < ratios[1] < ratios[2]


def test_monte_carlo_first_passage_matches_the_inverse_gaussian():
    simulated = jitter.passage_monte_carlo(*unit_ramp(0.1), paths=20000, steps=1000, seed=3, last=False)

    assert simulated == pytest.approx(0.1, rel=0.05)


# Worked examples of "A Novel Model on Phase Noise of Ring Oscillator Based on Last Passage Time",
# Section V.B.1 and V.B.2, with the published cycle jitter first-passage and last-passage. The
# last-passage figures cannot be reproduced from a drifting ramp; the disagreement is printed.
PAPER_EXAMPLES = {"V.B.1": (8e9, 1.0, 284.0, 1.1 * PS, 2.0 * PS), "V.B.2": (1.6e9, 0.2, 132.0, 2.6 * PS, 4.0 * PS)}


@pytest.mark.parametrize("section", sorted(PAPER_EXAMPLES))
def test_paper_worked_examples_are_compared(section):
    slope, barrier, sigma, paper_first, paper_last = PAPER_EXAMPLES[section]
    first = jitter.cycle_jitter(jitter.inverse_gaussian_spread(barrier, slope, sigma))
    last = jitter.cycle_jitter(jitter.last_passage_spread(barrier, slope, sigma))
    print(f"Section {section}: cycle jitter first passage {first / PS:.3f} ps (paper {paper_first / PS} ps), "
          f"last passage {last / PS:.3f} ps (paper {paper_last / PS} ps, {paper_last / last:.2f} times ours)")

    assert first == pytest.approx(paper_first, rel=0.05)
    assert last == pytest.approx(first, rel=1e-3)


def printed_equation_23_spread(ratio, points=201):
    """Equation 23 as printed, in units of the stage delay, whose inner first-passage term drifts towards
    the barrier; the inner integral is the inverse Gaussian distribution of that density. Returns the
    mean and the spread."""
    def inner(distance, span):
        scale = ratio * math.sqrt(span)
        return (special.ndtr((span - distance) / scale)
                + np.exp(2 * distance / ratio ** 2 + special.log_ndtr(-(distance + span) / scale)))

    def cdf(u):
        if u <= 0:
            return 0.0
        if u >= 2:
            return 1.0
        spread = ratio * math.sqrt(u)
        top = max(u - 1, 0) + 14 * spread
        if top <= 0:
            return 0.0

        def density(x):
            return math.exp(-((x + 1 - u) / spread) ** 2 / 2) / (spread * math.sqrt(2 * math.pi)) * (1 - inner(x, 2 - u))

        return integrate.quad(density, 0, top)[0] / special.ndtr(1 / (ratio * math.sqrt(2)))

    # Find where its mass lies over the whole cell period, then integrate there
    coarse = np.linspace(0, 2, 81)
    levels = np.array([cdf(u) for u in coarse])
    low = coarse[max(np.flatnonzero(levels < 1e-9).max(initial=0), 0)]
    high = coarse[min(np.flatnonzero(levels > 1 - 1e-9).min(initial=80), 80)]
    grid = np.linspace(low, high, points)
    below = 1 - np.array([cdf(u) for u in grid])
    mean = low + integrate.simpson(below, x=grid)
    square = low ** 2 + integrate.simpson(2 * grid * below, x=grid)
    return mean, math.sqrt(square - mean ** 2)


def test_printed_equation_23_is_compared_with_the_derived_distribution():
    for ratio in (0.01, 0.2):
        mean, printed = printed_equation_23_spread(ratio)
        derived_mean, derived = jitter.last_passage_moments(*unit_ramp(ratio))
        print(f"noise ratio {ratio}: equation 23 as printed, mean {mean:.4f} and spread {printed:.4f}; derived, "
              f"mean {derived_mean:.4f} and spread {derived:.4f}; first passage, mean 1 and spread {ratio:.4f}")
        assert np.isfinite(printed) and np.isfinite(mean)


# Ring figures

def test_cycle_jitter_is_the_stage_spread_times_root_eight():
    assert jitter.cycle_jitter(100 * FS) == pytest.approx(282.8427 * FS, rel=1e-6)


def test_white_phase_noise_known_answer():
    level = jitter.white_phase_noise(1e6, F0, 1 * PS)

    assert 10 * math.log10(level) == pytest.approx(-71.938, abs=1e-3)


def test_rms_jitter_of_white_phase_noise_known_answer():
    frequency = np.geomspace(1e3, 1e9, 200)
    level = jitter.white_phase_noise(frequency, F0, 1 * PS)
    expected = math.sqrt(2 * F0 ** 3 * PS ** 2 * (1 / 1e5 - 1 / 1e8)) / (2 * math.pi * F0)

    assert jitter.rms_jitter(frequency, level, F0) == pytest.approx(expected, rel=1e-3)


def test_isf_phase_noise_known_answer_and_either_sign():
    frequency = np.array([1e5, 1e6])
    psd = np.array([1e-20, 1e-21])
    expected = F0 ** 2 * (2e3) ** 2 * psd / (2 * frequency ** 2)

    np.testing.assert_allclose(jitter.isf_phase_noise(frequency, F0, 2e3, psd), expected, rtol=1e-12)
    np.testing.assert_allclose(jitter.isf_phase_noise(frequency, F0, -2e3, psd), expected, rtol=1e-12)


def test_isf_dc_of_a_shifted_cosine():
    phases = (np.arange(24) * 0.382) % 1.0
    values = 3.0 + 5.0 * np.cos(2 * np.pi * phases + 0.4)

    assert jitter.isf_dc(phases, values) == pytest.approx(3.0, abs=0.05)
    assert jitter.isf_dc(phases, -values) == pytest.approx(-3.0, abs=0.05)


def test_kick_delays_recover_delay_and_sign_under_drifting_frequency():
    period = 250 * PS
    count = 120
    # Chirp the period by 0.1 % over the run
    periods = period * (1 + 1e-3 * np.arange(count) / count)
    kicks = 2 * period + period * 3.382 * (np.arange(10) + 0.5)
    applied = np.where(np.arange(10) % 2 == 0, 0.8 * PS, -0.3 * PS)
    crossings = np.concatenate(([0.0], np.cumsum(periods)))
    for kick, delay in zip(kicks, applied):
        # Half the delay in the kick's period and half in the next
        slot = np.searchsorted(crossings, kick, side="right")
        crossings[slot:] += delay / 2
        crossings[slot + 1:] += delay / 2

    phases, delays, used = jitter.kick_delays(crossings, kicks)

    np.testing.assert_allclose(delays, applied[used], atol=2 * FS)
    assert used.size == 10
    assert np.all((phases >= 0) & (phases < 1))


def test_kick_delays_reject_garbled_input():
    crossings = np.arange(20) * 250 * PS
    with pytest.raises(JitterError):
        jitter.kick_delays(crossings[::-1], [1e-9])
    with pytest.raises(JitterError):
        jitter.kick_delays(crossings, [])
    with pytest.raises(JitterError):
        jitter.kick_delays(crossings, [crossings[-1] - 10 * PS])
    with pytest.raises(JitterError):
        jitter.kick_delays(crossings[:3], [0.3e-9])


def test_ramp_slope_at_crossings_of_a_sine():
    time = np.arange(0, 2e-9, 0.5 * PS)
    amplitude = 0.1
    positive = amplitude / 2 * np.sin(2 * np.pi * F0 * time)
    found, slopes = jitter.ramp_at_crossings(time, positive, -positive)

    np.testing.assert_allclose(slopes[1:], 2 * np.pi * F0 * amplitude, rtol=1e-3)
    np.testing.assert_allclose(np.diff(found), 1 / F0, rtol=1e-6)
    with pytest.raises(JitterError):
        jitter.ramp_at_crossings(time, np.ones_like(time), np.zeros_like(time))


@pytest.mark.parametrize("bad", [-1.0, 0.0, float("nan"), float("inf"), "one", None])
def test_ramp_model_rejects_garbled_parameters(bad):
    with pytest.raises(JitterError):
        jitter.noise_ratio(1.0, bad, 1.0)
    with pytest.raises(JitterError):
        jitter.inverse_gaussian_spread(bad, 1.0, 1.0)


def test_last_passage_refuses_a_stage_that_would_not_switch():
    with pytest.raises(JitterError):
        jitter.last_passage_spread(*unit_ramp(0.8))


def test_rms_jitter_rejects_a_short_or_garbled_spectrum():
    frequency = np.geomspace(1e6, 1e9, 50)
    with pytest.raises(JitterError):
        jitter.rms_jitter(frequency, np.ones(50), F0)
    full = np.geomspace(1e3, 1e9, 50)
    with pytest.raises(JitterError):
        jitter.rms_jitter(full, np.full(50, np.nan), F0)
    with pytest.raises(JitterError):
        jitter.rms_jitter(full[::-1], np.ones(50), F0)


# Bang-bang loop

def white_fm(cycle, seed=5, cycles=2 ** 15):
    frequency = np.geomspace(1e3, 2e8, 400)
    level = jitter.white_phase_noise(frequency, F0, cycle)
    return frequency, level, jitter.timing_noise(frequency, level, F0, cycles, seed=seed)


def test_timing_noise_has_the_phase_noise_it_was_made_from():
    frequency, level, noise = white_fm(0.05 * PS, cycles=2 ** 16)
    grid, psd = jitter.timing_psd(noise)
    expected = jitter.rms_jitter(frequency, level, F0)

    assert jitter.psd_rms(grid, psd) == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("offset", [+2e-4, -2e-4])
def test_loop_tracks_a_frequency_offset_of_either_sign(offset):
    loop = jitter.Loop(F0, 0.28e6, code=512.0)
    # The oscillator runs fast or slow by about three codes, so its edges drift each reference cycle
    drift = -offset * np.arange(4096) / loop.reference
    error, _ = jitter.run_loop(loop, drift)

    assert np.max(np.abs(error[-1024:])) < 20 * PS


def test_time_domain_loop_agrees_with_the_linearised_loop_on_white_fm():
    loop = jitter.Loop(F0, 0.28e6)
    frequency, level, noise = white_fm(0.05 * PS)
    error, seen = jitter.run_loop(loop, noise)
    quiet, _ = jitter.run_loop(loop, np.zeros(noise.size))
    timed = jitter.psd_rms(*jitter.timing_psd(error))
    gain = math.sqrt(2 / math.pi) / np.std(seen)
    linear = jitter.rms_jitter(frequency, level * jitter.linear_error_transfer(frequency, loop, gain), F0)
    limit_cycle = jitter.psd_rms(*jitter.timing_psd(quiet))
    print(f"time domain {timed / PS:.3f} ps, linearised {linear / PS:.3f} ps, limit cycle {limit_cycle / PS:.3f} ps")

    assert linear < timed < 3 * linear + limit_cycle


def test_linear_transfer_suppresses_low_offsets_and_passes_high_ones():
    loop = jitter.Loop(F0, 0.28e6)
    transfer = jitter.linear_error_transfer([1e4, 1.2e8], loop, 1 / PS)

    assert transfer[0] < 1e-3
    assert transfer[1] > 0.3


@pytest.mark.parametrize("tau, delay", [(4.75e-9, 0.0), (3.3e-9, 1.4e-9), (1e-9, 5.2e-9), (0.0, 1.4e-9)])
def test_fine_path_averages_a_late_first_order_step_over_each_cycle(tau, delay):
    loop = jitter.Loop(F0, 0.251e6, fine_tau=tau, fine_delay=delay)
    path = jitter.FinePath(loop)
    averaged = np.array([path.advance(1.0) for _ in range(12)])
    # Mean over cycle k of 1 - exp(-(t - delay) / tau) after the delay, the code stepped at the start of cycle 0
    period = 1 / loop.reference
    time = np.linspace(0, 12 * period, 120001)
    after = np.maximum(time - delay, 0.0)
    answer = 1 - np.exp(-after / tau) if tau else (after > 0).astype(float)
    expected = [integrate.trapezoid(answer[k * 10000:(k + 1) * 10000 + 1], time[k * 10000:(k + 1) * 10000 + 1]) / period
                for k in range(12)]

    np.testing.assert_allclose(averaged, expected, atol=1e-4)


@pytest.mark.parametrize("tau, delay", [(4.75e-9, 0.0), (3.3e-9, 1.4e-9), (1e-9, 5.2e-9)])
def test_fine_path_transfer_is_the_transform_of_its_cycles(tau, delay):
    loop = jitter.Loop(F0, 0.251e6, fine_tau=tau, fine_delay=delay)
    path = jitter.FinePath(loop)
    impulse = np.array([path.advance(1.0 if k == 0 else 0.0) for k in range(400)])
    frequency = np.array([0.0, 1e6, 3e7, 1e8])
    z = np.exp(2j * np.pi * frequency / loop.reference)
    expected = [np.sum(impulse * value ** -np.arange(400)) for value in z]

    np.testing.assert_allclose(jitter.FinePath(loop).transfer(z), expected, rtol=1e-9)
    assert abs(expected[0]) == pytest.approx(1.0)


def test_fine_path_without_a_pole_passes_the_code_at_once():
    path = jitter.FinePath(jitter.Loop(F0, 0.251e6))

    assert [path.advance(value) for value in (0.0, 1.0, 1.0)] == [0.0, 1.0, 1.0]


@pytest.mark.parametrize("tau, delay", [(-1e-9, 0.0), (math.nan, 0.0), (1e-9, -1e-9), (1e-9, math.inf)])
def test_fine_path_rejects_a_garbled_time_constant_or_dead_time(tau, delay):
    with pytest.raises(JitterError):
        jitter.FinePath(jitter.Loop(F0, 0.251e6, fine_tau=tau, fine_delay=delay))


def test_fine_pole_delays_the_loop_in_both_models():
    fast = jitter.Loop(F0, 0.251e6)
    slow = jitter.Loop(F0, 0.251e6, fine_tau=3.3e-9, fine_delay=1.4e-9)
    frequency = np.array([1e6, 2e7])
    # The pole lags the open loop, so the error transfer peaks higher
    assert np.all(jitter.linear_error_transfer(frequency, slow, 1 / PS) > jitter.linear_error_transfer(frequency, fast, 1 / PS))

    # The time-domain loop still tracks an offset, but its first code steps act later
    drift = -2e-4 * np.arange(4096) / fast.reference
    errors = [jitter.run_loop(loop, drift)[0] for loop in (fast, slow)]
    assert np.max(np.abs(errors[1][-1024:])) < 20 * PS
    assert np.max(np.abs(errors[1][:64] - errors[0][:64])) > 0.1 * PS


def test_time_domain_loop_with_the_fine_pole_agrees_with_the_linearised_loop():
    loop = jitter.Loop(F0, 0.28e6, fine_tau=3.3e-9, fine_delay=1.4e-9)
    frequency, level, noise = white_fm(0.05 * PS)
    error, seen = jitter.run_loop(loop, noise)
    timed = jitter.psd_rms(*jitter.timing_psd(error))
    gain = math.sqrt(2 / math.pi) / np.std(seen)
    linear = jitter.rms_jitter(frequency, level * jitter.linear_error_transfer(frequency, loop, gain), F0)
    limit_cycle = jitter.psd_rms(*jitter.timing_psd(jitter.run_loop(loop, np.zeros(noise.size))[0]))
    print(f"with the pole: time domain {timed / PS:.3f} ps, linearised {linear / PS:.3f} ps, limit cycle {limit_cycle / PS:.3f} ps")

    assert linear < timed < 3 * linear + limit_cycle


# Loop bandwidth

@pytest.mark.parametrize("corner", [0.4e6, 3e6])
def test_loop_bandwidth_of_a_first_order_high_pass(corner):
    frequency = np.linspace(0, 125e6, 16385)
    free = np.full(frequency.size, 2.0)
    in_loop = free * frequency ** 2 / (frequency ** 2 + corner ** 2)

    assert jitter.loop_bandwidth(frequency, in_loop, free) == pytest.approx(corner, rel=0.05)


def test_loop_bandwidth_reads_the_time_domain_loop_near_the_linearised_one():
    loop = jitter.Loop(F0, 0.28e6)
    frequency, level, noise = white_fm(0.5 * PS, cycles=2 ** 16)
    error, seen = jitter.run_loop(loop, noise)
    grid, psd = jitter.timing_psd(error)
    _, free = jitter.timing_psd(noise)
    below = frequency < loop.reference / 2
    transfer = jitter.linear_error_transfer(frequency[below], loop, math.sqrt(2 / math.pi) / np.std(seen))
    timed = jitter.loop_bandwidth(grid, psd, free)
    linear = jitter.loop_bandwidth(frequency[below], transfer, np.ones(below.sum()))
    print(f"bandwidth: time domain {timed / 1e6:.3f} MHz, linearised {linear / 1e6:.3f} MHz")

    assert timed == pytest.approx(linear, rel=0.5)


@pytest.mark.parametrize("case", ["no suppression", "never half", "short", "nan", "negative", "falling", "shape"])
def test_loop_bandwidth_rejects_garbled_input(case):
    frequency = np.geomspace(1e4, 1e8, 200)
    free = np.ones(frequency.size)
    in_loop = frequency ** 2 / (frequency ** 2 + 1e12)
    arguments = {"no suppression": (frequency, free, free), "never half": (frequency, 0.1 * free, free),
                 "short": (frequency[:5], in_loop[:5], free[:5]),
                 "nan": (frequency, np.where(frequency > 1e6, np.nan, in_loop), free),
                 "negative": (frequency, in_loop - 0.5, free), "falling": (frequency[::-1], in_loop[::-1], free),
                 "shape": (frequency, in_loop[:-1], free)}[case]
    with pytest.raises(JitterError):
        jitter.loop_bandwidth(*arguments)


def test_isf_dc_rejects_phases_that_do_not_cover_the_period():
    with pytest.raises(JitterError):
        jitter.isf_dc(np.full(12, 0.25), np.ones(12))
    with pytest.raises(JitterError):
        jitter.isf_dc(np.linspace(0, 1.2, 12), np.ones(12))
    with pytest.raises(JitterError):
        jitter.isf_dc(np.linspace(0, 0.9, 4), np.ones(4))


def test_last_passage_distribution_rises_from_zero_to_one_about_the_stage_delay():
    times = np.array([0.0, 0.5, 0.9, 1.0, 1.1, 1.5, 2.0])
    slope = 0.1 / (250 * PS)
    levels = jitter.last_passage_cdf(times * 250 * PS, 0.1, slope, 0.1 * math.sqrt(0.1 * slope))

    assert levels[0] == 0.0 and levels[-1] == 1.0
    assert np.all(np.diff(levels) >= 0)
    assert levels[3] == pytest.approx(0.5, abs=0.05)
    assert levels[2] < 0.2 and levels[4] > 0.8


# Figures of the ring transient

def jitter_bench():
    return bench_module.load("jitter")


def synthetic_ring(bench, frequency, fine_shift, delay_per_kick, running=True, tau=0.0):
    # Eight nodes of a 4-stage differential ring as sines, stage k lagging by k eighths of a period
    kicks, step_at, stop = bench.ring_schedule()
    time = np.arange(0, stop, 0.5 * PS)
    rate = np.full(time.size, frequency)
    for when, sign in ((step_at, 1), (step_at + bench.FINE_HOLD_S, -1)):
        after = time - when
        answer = 1 - np.exp(-np.maximum(after, 0) / tau) if tau else (after >= 0).astype(float)
        rate += sign * frequency * fine_shift * answer
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))))
    for index, kick in enumerate(kicks):
        sign = 1 if index % 2 == 0 else -1
        phase -= 2 * np.pi * frequency * sign * delay_per_kick * (time >= kick)
    amplitude = 0.08 if running else 0.0
    waves = {"time": time}
    for stage in range(1, 5):
        swing = amplitude * np.sin(phase - (stage - 1) * np.pi / 4)
        waves[f"v(xdco.ring{stage}p)"] = 0.57 + swing
        waves[f"v(xdco.ring{stage}n)"] = 0.57 - swing
    for node in ("nbias", "pbias", "pref", "nbias_fb", "pbias_fb"):
        waves[f"v(xdco.{node})"] = np.full(time.size, 0.3)
    return SimpleNamespace(waves=waves), kicks, step_at


def test_ring_figures_known_answer():
    bench = jitter_bench()
    result, kicks, step_at = synthetic_ring(bench, 4e9, 0.01, 0.2 * PS)
    ring = bench.ring_figures(result, kicks, step_at)

    assert ring["f0"] == pytest.approx(4e9, rel=1e-5)
    assert ring["slope"] == pytest.approx(2 * np.pi * 4e9 * 0.16, rel=1e-3)
    assert ring["fine_gain"] == pytest.approx(0.01 * 4e9 / bench.FINE_STEP, rel=0.02)
    assert ring["kicks"] >= 20
    # A kick of either sign delays by 0.2 ps for its own charge, so every sensitivity is positive
    np.testing.assert_allclose(ring["sensitivity"], 0.2 * PS / bench.KICK_CHARGE, rtol=0.02)


def test_ring_figures_read_the_settled_gain_of_a_4_75_ns_response():
    bench = jitter_bench()
    # 0.251 MHz a code at 3.998 GHz, answered with the ring's time constant at ss, 125 C
    result, kicks, step_at = synthetic_ring(bench, 3.998e9, 128 * 0.251e6 / 3.998e9, 0.2 * PS, tau=4.75e-9)
    ring = bench.ring_figures(result, kicks, step_at)
    print(f"settled {ring['fine_gain'] / 1e6:.4f} MHz a code, time constant {1e9 * ring['fine_tau']:.3f} ns, "
          f"hold ends {ring['held_gain'] / 1e6:.4f} MHz a code")

    assert ring["fine_gain"] == pytest.approx(0.251e6, rel=0.02)
    assert ring["fine_tau"] == pytest.approx(4.75e-9, rel=0.05)
    assert ring["held_gain"] < 0.9 * ring["fine_gain"]


def test_ring_figures_fail_on_a_fine_step_the_wrong_way():
    bench = jitter_bench()
    result, kicks, step_at = synthetic_ring(bench, 4e9, -0.01, 0.2 * PS, tau=1e-9)
    with pytest.raises(SimulationError):
        bench.ring_figures(result, kicks, step_at)


def test_mode_estimate_without_any_fine_gain_fails():
    bench = jitter_bench()
    result, kicks, _ = synthetic_ring(bench, 4e9, 0.0, 0.2 * PS)
    ring = bench.ring_figures(result, kicks, None)
    assert ring["fine_gain"] is None
    with pytest.raises(SimulationError, match="no fine gain"):
        bench.mode_estimate({"tag": "rs", "ring": ring})


def test_ring_figures_fail_on_a_ring_that_does_not_run():
    bench = jitter_bench()
    result, kicks, step_at = synthetic_ring(bench, 4e9, 0.01, 0.0, running=False)
    with pytest.raises((SimulationError, MeasureError, JitterError)):
        bench.ring_figures(result, kicks, step_at)


# Independent sources

def test_two_independent_sources_add_in_power():
    # Flat phase noise gives white timing noise, whose spread a record holds well; the same seed would
    # give 7/5 of the root sum of squares
    frequency = np.geomspace(1e3, 2e8, 400)
    levels = {"first": np.full(frequency.size, 9e-14), "second": np.full(frequency.size, 16e-14)}
    records = jitter.independent_records(frequency, levels, F0, 2 ** 16, {"first": 31, "second": 32})
    spreads = {name: float(np.std(values)) for name, values in records.items()}
    combined = float(np.std(records["first"] + records["second"]))
    expected = math.hypot(spreads["first"], spreads["second"])
    print(f"spreads {spreads}, combined {combined:.4g} s against the root sum of squares {expected:.4g} s")

    assert spreads["second"] / spreads["first"] == pytest.approx(4 / 3, rel=0.05)
    assert combined == pytest.approx(expected, rel=0.03)
    assert combined < 0.8 * (spreads["first"] + spreads["second"])


def test_sources_that_share_a_seed_fail():
    frequency = np.geomspace(1e3, 2e8, 400)
    level = jitter.white_phase_noise(frequency, F0, 0.03 * PS)
    with pytest.raises(JitterError):
        jitter.independent_records(frequency, {"first": level, "second": level}, F0, 2 ** 12, {"first": 5, "second": 5})
    with pytest.raises(JitterError):
        jitter.independent_records(frequency, {"first": level}, F0, 2 ** 12, {"second": 5})


def test_white_record_has_its_spread_and_refuses_a_negative_one():
    record = jitter.white_record(0.1 * PS, 2 ** 16, 3)

    assert float(np.std(record)) == pytest.approx(0.1 * PS, rel=0.02)
    with pytest.raises(JitterError):
        jitter.white_record(-0.1 * PS, 1024, 3)


def test_loop_refuses_a_detector_record_of_the_wrong_length():
    loop = jitter.Loop(F0, 0.28e6)
    with pytest.raises(JitterError):
        jitter.run_loop(loop, np.zeros(2048), np.zeros(1024))


# Bias lines

def test_frequency_noise_of_572_hz_gives_minus_68_dbc_at_1_mhz():
    level = jitter.frequency_phase_noise(np.array([1e6, 2e6]), np.array([572.0 ** 2, 572.0 ** 2]))

    assert 10 * np.log10(level[0]) == pytest.approx(-67.86, abs=0.02)
    assert level[1] == pytest.approx(level[0] / 4, rel=1e-9)
    with pytest.raises(JitterError):
        jitter.frequency_phase_noise(np.array([0.0, 1e6]), np.array([1.0, 1.0]))
    with pytest.raises(JitterError):
        jitter.frequency_phase_noise(np.array([1e5, 1e6]), np.array([1.0]))


def test_spot_reads_a_power_law_between_its_points():
    frequency = np.geomspace(1e3, 1e9, 7)

    assert jitter.spot(frequency, 1e-12 / frequency, 3e5) == pytest.approx(1e-12 / 3e5, rel=1e-9)
    with pytest.raises(JitterError):
        jitter.spot(frequency, 1e-12 / frequency, 1e10)
    with pytest.raises(JitterError):
        jitter.spot(frequency[::-1], 1e-12 / frequency, 1e5)


def held_crossings(base, holds, stop, step=1e-13):
    # Rising crossings of a ring whose frequency is base plus each hold's change, holds as (start, end, df)
    time = np.arange(0, stop, step)
    rate = np.full(time.size, base)
    for start, end, change in holds:
        rate[(time >= start) & (time < end)] += change
    phase = np.concatenate(([0.0], np.cumsum(rate[1:] * step)))
    return np.interp(np.arange(1, int(phase[-1]) + 1), phase, time)


@pytest.mark.parametrize("first", [+1, -1])
def test_line_sensitivities_known_answer_in_either_order(first):
    # nbias at -1.4 GHz/V and pbias at -3 GHz/V, stepped by 3 mV, the positive step first or second
    steps, holds, start = [], [], 2e-9
    for line, gain in (("nbias", -1.4e9), ("pbias", -3.0e9)):
        for offset in (first * 3e-3, -first * 3e-3):
            steps.append((line, offset, start, start + 1.5e-9))
            holds.append((start, start + 1.5e-9, gain * offset))
            start += 1.5e-9
    found = jitter.line_sensitivities(held_crossings(4e9, holds, start), steps, 1e-9)

    assert found["nbias"] == pytest.approx(-1.4e9, rel=0.03)
    assert found["pbias"] == pytest.approx(-3.0e9, rel=0.03)


def test_line_sensitivities_refuse_a_missing_hold_or_a_short_one():
    crossings = held_crossings(4e9, [], 6e-9)
    with pytest.raises(JitterError):
        jitter.line_sensitivities(crossings, [("nbias", 3e-3, 2e-9, 3.5e-9)], 1e-9)
    with pytest.raises(JitterError):
        jitter.line_sensitivities(crossings, [("nbias", 3e-3, 2e-9, 2.5e-9), ("nbias", -3e-3, 2.5e-9, 3e-9)], 1e-9)
    with pytest.raises(JitterError):
        jitter.line_sensitivities(crossings, [], 1e-9)


def test_window_frequency_known_answer_and_too_few_crossings():
    crossings = np.arange(20) * 250e-12

    assert jitter.window_frequency(crossings, 0.0, 2e-9) == pytest.approx(4e9, rel=1e-9)
    with pytest.raises(JitterError):
        jitter.window_frequency(crossings, 0.0, 0.3e-9)
    with pytest.raises(JitterError):
        jitter.window_frequency(crossings[::-1], 0.0, 2e-9)


@pytest.mark.parametrize("sign", [+1, -1])
def test_fit_resistance_finds_the_level_whether_it_rises_or_falls(sign):
    # pref moving as 0.3 V + 20 mV a decade of resistance about 15 kohm, either way
    resistances = np.geomspace(2e3, 500e3, 25)
    levels = 0.3 + sign * 0.02 * np.log10(resistances / 15e3)

    assert jitter.fit_resistance(resistances, levels, 0.3) == pytest.approx(15e3, rel=1e-6)
    assert jitter.fit_resistance(resistances, levels, 0.3 + sign * 0.02) == pytest.approx(150e3, rel=1e-6)


def test_fit_resistance_refuses_a_target_outside_the_sweep_or_a_node_that_turns():
    resistances = np.geomspace(2e3, 500e3, 5)
    with pytest.raises(JitterError):
        jitter.fit_resistance(resistances, np.linspace(0.2, 0.3, 5), 0.35)
    with pytest.raises(JitterError):
        jitter.fit_resistance(resistances, np.array([0.2, 0.25, 0.3, 0.25, 0.2]), 0.22)
    with pytest.raises(JitterError):
        jitter.fit_resistance(resistances[::-1], np.linspace(0.2, 0.3, 5), 0.25)


# Switching points

def one_pole(level, pole):
    frequency = np.geomspace(1e3, 1e14, 2201)
    return frequency, level / (1 + (frequency / pole) ** 2)


@pytest.mark.parametrize("slew", [+40e9, -40e9])
def test_decision_timing_of_a_one_pole_spectrum(slew):
    # 1e-16 V^2/Hz to a 10 GHz pole holds pi / 2 * 1e-6 V^2, 1.25 mV, so 31.3 fs at 40 mV/ps
    frequency, psd = one_pole(1e-16, 1e10)
    expected = math.sqrt(np.pi / 2 * 1e-6) / 40e9

    assert jitter.decision_timing(frequency, psd, slew) == pytest.approx(expected, rel=0.01)


def test_decision_timing_over_an_edge_counts_the_noise_built_up_within_it():
    # Over a window far shorter than the pole's time constant the node builds up the current's noise,
    # S_v(f) (2 pi f T)^2 below the pole, about 2 pi^2 f_p T of the whole
    frequency, psd = one_pole(1e-16, 1e9)
    whole = jitter.decision_timing(frequency, psd, 40e9)
    edge = jitter.decision_timing(frequency, psd, 40e9, window=10e-12)
    expected = whole * math.sqrt(4 * np.pi * 1e9 * 10e-12)
    print(f"whole spectrum {whole / FS:.2f} fs, built up over 10 ps {edge / FS:.2f} fs, expected {expected / FS:.2f} fs")

    assert edge == pytest.approx(expected, rel=0.1)


def test_decision_timing_refuses_zero_slew_garbled_or_unfinished_noise():
    frequency, psd = one_pole(1e-16, 1e10)
    with pytest.raises(JitterError):
        jitter.decision_timing(frequency, psd, 0.0)
    with pytest.raises(JitterError):
        jitter.decision_timing(frequency, np.where(frequency > 1e6, np.nan, psd), 40e9)
    with pytest.raises(JitterError):
        jitter.decision_timing(frequency[frequency < 1e10], psd[frequency < 1e10], 40e9)


# Bench decks

def test_chain_deck_holds_the_reference_high_and_stands_a_resistor_for_the_switched_capacitor():
    bench = jitter_bench()
    at = SimpleNamespace(vdd=0.7, params={"fallback": 0}, name="tt", temp=27)
    state = {node: 0.5 for node in bench.RING} | {node: 0.3 for node in bench.LINES.values()}
    gains = {"nbias": -1.4e9, "pbias": -3e9, "nbias_fb": 0.0, "pbias_fb": 0.0}
    deck = bench.chain_body(at, state, 15e3, gains).split("\n")

    assert "Vref refsrc 0 DC 0.7" in deck
    assert "Rsc xdco.xbias.x 0 15000" in deck
    assert not any(line.startswith("Vhpref") for line in deck)
    assert any(line.startswith("Bfreq fnoise 0 V=(-1.4e+09)*v(xdco.nbias)+(-3e+09)*v(xdco.pbias)")
               for line in deck)
    assert "Vhpref xdco.pref 0 DC 0.31" in bench.chain_body(at, state, 15e3, gains, pref=0.31).split("\n")


def test_lines_deck_steps_each_line_up_and_down_in_turn_and_holds_the_rest():
    bench = jitter_bench()
    at = SimpleNamespace(vdd=0.7, params={"fallback": 1}, name="tt", temp=27)
    state = {node: 0.3 for node in bench.LINES.values()}
    text, steps, stop = bench.lines_body(at, {}, state, ("nbias", "pbias"))
    sources = {line.split()[0]: line for line in text.split("\n") if line.startswith("Vhold_")}

    assert [(line, offset) for line, offset, _, _ in steps] == [("nbias", 3e-3), ("nbias", -3e-3), ("pbias", 3e-3),
                                                                  ("pbias", -3e-3)]
    assert steps[0][2] == bench.LEAD_S and stop == pytest.approx(bench.LEAD_S + 4 * bench.LINE_HOLD_S + 20e-12)
    assert sorted(sources) == ["Vhold_nbias", "Vhold_nbias_fb", "Vhold_pbias", "Vhold_pbias_fb"]
    assert "0.303" in sources["Vhold_nbias"] and "0.297" in sources["Vhold_pbias"]
    assert sources["Vhold_nbias_fb"].endswith("PWL(0 0.3)")


def trim_levels(text):
    """The levels of the trim lines t0 to t3 in a deck that holds one trim code."""
    lines = {line.split()[1]: line for line in text.split("\n") if line.startswith("Vt")}
    return [float(lines[f"t{k}"].split()[3]) for k in range(4)]


DECKS = {
    "ring": lambda bench, at, state, **trim: bench.ring_body(at, {}, [5e-9], **trim),
    "noise": lambda bench, at, state, **trim: bench.noise_body(at, state, **trim),
    "lines": lambda bench, at, state, **trim: bench.lines_body(at, {}, state, ("nbias",), **trim)[0],
    "chain": lambda bench, at, state, **trim: bench.chain_body(at, state, 15e3, dict.fromkeys(bench.RING_LINES, 1e9),
                                                               **trim),
}


@pytest.mark.parametrize("deck", DECKS)
def test_decks_hold_the_trim_code_given_and_trim_8_by_default(deck):
    bench = jitter_bench()
    at = SimpleNamespace(vdd=0.7, params={"fallback": 0}, name="ss", temp=125)
    state = {node: 0.5 for node in bench.RING} | {node: 0.3 for node in bench.LINES.values()}
    build = DECKS[deck]

    # Code 5 is 0101 and 8 is 1000, t0 first
    assert trim_levels(build(bench, at, state, trim=5)) == [0.7, 0.0, 0.7, 0.0]
    assert trim_levels(build(bench, at, state)) == [0.0, 0.0, 0.0, 0.7]
    with pytest.raises(ValueError):
        build(bench, at, state, trim=16)
