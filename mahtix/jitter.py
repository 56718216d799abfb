"""Jitter budget of the ring"""
import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate, signal, special

from .measure import MeasureError, crossings as find_crossings

STAGES = 4
CROSSINGS = 2 * STAGES
# The last-passage time is taken within one cell period, two stage delays, as in the ramp model of
# "A Novel Model on Phase Noise of Ring Oscillator Based on Last Passage Time", Section IV.A
HORIZON = 2.0
BAND = (100e3, 100e6)
REFERENCE = 250e6


class JitterError(ValueError):
    """Raised when an input is missing, garbled or out of the model's range."""


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise JitterError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise JitterError(f"{name} must be positive and finite, got {value!r}")
    return value


def noise_ratio(barrier, slope, sigma):
    """The ramp's noise in units of the barrier after one stage delay, sigma * sqrt(b / mu) / b. It is
    also the first-passage spread in units of the stage delay b / mu."""
    barrier, slope, sigma = (_positive(name, value) for name, value in
                             (("barrier", barrier), ("slope", slope), ("sigma", sigma)))
    return sigma * math.sqrt(barrier / slope) / barrier


# First passage

def first_passage_density(time, barrier, slope, sigma):
    """Density of the first time a ramp slope * t + sigma * B(t) reaches the barrier."""
    barrier, slope, sigma = (_positive(name, value) for name, value in
                             (("barrier", barrier), ("slope", slope), ("sigma", sigma)))
    time = np.asarray(time, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        density = barrier / (sigma * np.sqrt(2 * np.pi * time ** 3)) * np.exp(
            -(barrier - slope * time) ** 2 / (2 * sigma ** 2 * time))
    return np.where(time > 0, density, 0.0)


def inverse_gaussian_spread(barrier, slope, sigma):
    """Closed form of the first-passage spread: the inverse Gaussian's sqrt(b sigma^2 / mu^3)."""
    barrier, slope, sigma = (_positive(name, value) for name, value in
                             (("barrier", barrier), ("slope", slope), ("sigma", sigma)))
    return math.sqrt(barrier * sigma ** 2 / slope ** 3)


def first_passage_spread(barrier, slope, sigma):
    """Spread of the first-passage time, from its density integrated numerically."""
    ratio = noise_ratio(barrier, slope, sigma)
    delay = barrier / slope

    # Integrate in units of the stage delay, split where the density lives
    def density(u):
        return float(first_passage_density(u, 1.0, 1.0, ratio))

    edges = [0.0, max(1.0 - 10 * ratio, 1e-9), 1.0, 1.0 + 10 * ratio, 1.0 + 60 * ratio + 60 * ratio ** 2, np.inf]
    edges = sorted(set(edges))
    moments = []
    for power in range(3):
        total = 0.0
        for low, high in zip(edges[:-1], edges[1:]):
            total += integrate.quad(lambda u: u ** power * density(u), low, high, limit=200, epsabs=0)[0]
        moments.append(total)
    if abs(moments[0] - 1) > 1e-6:
        raise JitterError(f"the first-passage density integrates to {moments[0]:.8f}, not 1")
    return delay * math.sqrt(max(moments[2] - moments[1] ** 2, 0.0))


# Last passage

def _survival(distance, remaining, ratio):
    """Probability that a path starting `distance` above the barrier, drifting away from it at unit
    slope with noise `ratio`, stays above it for `remaining` stage delays."""
    if remaining <= 0:
        return np.ones_like(distance)
    spread = ratio * math.sqrt(remaining)
    return (special.ndtr((distance + remaining) / spread)
            - np.exp(-2 * distance / ratio ** 2 + special.log_ndtr((remaining - distance) / spread)))


def _last_passage_unit(u, ratio, horizon):
    if u <= 0:
        return 0.0
    if u >= horizon:
        return 1.0
    ends_above = special.ndtr((horizon - 1) / (ratio * math.sqrt(horizon)))
    spread = ratio * math.sqrt(u)

    def integrand(distance):
        position = (distance + 1 - u) / spread
        return np.exp(-position ** 2 / 2) / (spread * math.sqrt(2 * np.pi)) * _survival(distance, horizon - u, ratio)

    top = max(u - 1, 0.0) + 14 * spread
    if top <= 0:
        return 0.0
    centre = max(u - 1, 0.0)
    pieces = [(0.0, centre), (centre, top)] if centre > 0 else [(0.0, top)]
    found = sum(integrate.quad(integrand, low, high, limit=200, epsabs=1e-14)[0] for low, high in pieces)
    return min(found / ends_above, 1.0)


def last_passage_cdf(time, barrier, slope, sigma, horizon=HORIZON):
    """Distribution of the last time within `horizon` stage delays at which the ramp crosses the
    barrier, given that it ends above it. A path counts when it is above the barrier at time s and,
    drifting away from the barrier, never returns to it before the horizon."""
    ratio = noise_ratio(barrier, slope, sigma)
    delay = barrier / slope
    times = np.asarray(time, dtype=float)
    if not np.all(np.isfinite(times)):
        raise JitterError("times must be finite")
    found = np.array([_last_passage_unit(value / delay, ratio, horizon) for value in times.ravel()])
    return found.reshape(times.shape) if times.ndim else float(found[0])


def last_passage_moments(barrier, slope, sigma, points=241):
    """Mean and spread of the last-passage time, from its distribution integrated numerically."""
    ratio = noise_ratio(barrier, slope, sigma)
    if ratio > 0.5:
        raise JitterError(f"noise ratio {ratio:.3g} is beyond the ramp model, whose stage would not switch")
    delay = barrier / slope
    low = max(0.0, 1.0 - 12 * ratio)
    high = min(HORIZON, 1.0 + 12 * ratio)
    grid = np.linspace(low, high, points)
    below = np.array([1.0 - _last_passage_unit(u, ratio, HORIZON) for u in grid])
    if below[0] < 1 - 1e-6 or below[-1] > 1e-6:
        raise JitterError("the last-passage distribution does not fit its integration window")

    # E[L] and E[L^2] from the survival function; below the window L has not happened
    mean = low + integrate.simpson(below, x=grid)
    square = low ** 2 + integrate.simpson(2 * grid * below, x=grid)
    return delay * mean, delay * math.sqrt(max(square - mean ** 2, 0.0))


def last_passage_spread(barrier, slope, sigma):
    """Spread of the last-passage time: the single-stage jitter."""
    return last_passage_moments(barrier, slope, sigma)[1]


def passage_monte_carlo(barrier, slope, sigma, paths=40000, steps=2000, seed=1, last=True):
    """Spread of the last (or first) passage time of seeded ramps, each step bridged so that a crossing
    between two samples on the same side of the barrier is counted with its probability."""
    ratio = noise_ratio(barrier, slope, sigma)
    delay = barrier / slope
    if int(paths) < 100 or int(steps) < 10:
        raise JitterError("the Monte Carlo needs at least 100 paths and 10 steps")
    generator = np.random.default_rng(seed)
    step = HORIZON / steps
    level = np.zeros(paths)
    passage = np.full(paths, np.nan)
    for index in range(steps):
        start = index * step
        following = level + step + ratio * math.sqrt(step) * generator.standard_normal(paths)
        gap_before, gap_after = level - 1, following - 1
        changed = gap_before * gap_after < 0
        same_side = ~changed
        bridged = same_side & (generator.random(paths) < np.exp(
            -2 * np.abs(gap_before) * np.abs(gap_after) / (ratio ** 2 * step)))
        with np.errstate(divide="ignore", invalid="ignore"):
            inside = np.where(changed, gap_before / (gap_before - gap_after), 0.5)
        crossing = changed | bridged
        when = start + inside * step
        if last:
            passage = np.where(crossing, when, passage)
        else:
            passage = np.where(crossing & np.isnan(passage), when, passage)
        level = following
    kept = ~np.isnan(passage) & (level > 1 if last else True)
    if kept.sum() < paths / 2:
        raise JitterError("fewer than half of the ramps crossed the barrier")
    return delay * float(np.std(passage[kept], ddof=1))


# Ring

def cycle_jitter(single_stage):
    """Cycle jitter of the ring: eight independent crossings a period."""
    return math.sqrt(CROSSINGS) * _positive("single-stage jitter", single_stage)


def white_phase_noise(frequency, f0, cycle):
    """Single-sideband phase noise, L(f) = f0^3 sigma_c^2 / f^2, of white noise in the ring."""
    f0, cycle = _positive("f0", f0), _positive("cycle jitter", cycle)
    frequency = np.asarray(frequency, dtype=float)
    return f0 ** 3 * cycle ** 2 / frequency ** 2


def isf_phase_noise(frequency, f0, sensitivity, current_psd):
    """Phase noise of a slow current noise through the DC part of the impulse sensitivity function,
    `sensitivity` in seconds of delay per coulomb: L(f) = f0^2 h0^2 S_i(f) / (2 f^2)."""
    f0 = _positive("f0", f0)
    frequency = np.asarray(frequency, dtype=float)
    return f0 ** 2 * float(sensitivity) ** 2 * np.asarray(current_psd, dtype=float) / (2 * frequency ** 2)


def rms_jitter(frequency, phase_noise, f0, band=BAND):
    """RMS jitter in seconds of a phase noise L(f) integrated over the band."""
    f0 = _positive("f0", f0)
    frequency = np.asarray(frequency, dtype=float)
    phase_noise = np.asarray(phase_noise, dtype=float)
    if frequency.shape != phase_noise.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise JitterError("phase noise needs rising frequencies and one value at each")
    if frequency[0] > band[0] or frequency[-1] < band[1]:
        raise JitterError(f"phase noise from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not span the band")
    if not np.all(np.isfinite(phase_noise)) or np.any(phase_noise < 0):
        raise JitterError("phase noise must be finite and not negative")

    # Integrate on a log grid, interpolating log L against log f
    grid = np.geomspace(*band, 2000)
    with np.errstate(divide="ignore"):
        level = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(phase_noise, 1e-300))))
    return math.sqrt(2 * integrate.trapezoid(level, grid)) / (2 * math.pi * f0)


# Impulse sensitivity from charge kicks

def kick_delays(crossings, kicks):
    """Delay added by each charge kick, with its phase, from the rising crossings of a ring node. The
    kick's period and the next are compared with the clean periods either side, which cancels a
    frequency still drifting. Returns (phase in [0, 1), delay in s, index of the kick)."""
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if crossings.ndim != 1 or crossings.size < 5 or not np.all(np.isfinite(crossings)):
        raise JitterError("kick delays need at least five finite crossings")
    if np.any(np.diff(crossings) <= 0):
        raise JitterError("crossings must rise")
    if kicks.ndim != 1 or kicks.size == 0 or not np.all(np.isfinite(kicks)):
        raise JitterError("no kick times given")
    periods = np.diff(crossings)
    slot = np.searchsorted(crossings, kicks, side="right") - 1
    phases, delays, used = [], [], []
    for index, (kick, j) in enumerate(zip(kicks, slot)):
        if j < 1 or j + 3 >= crossings.size:
            continue
        # Skip a kick whose clean periods hold another kick
        others = np.delete(kicks, index)
        if np.any((others >= crossings[j - 1]) & (others < crossings[j + 3])):
            continue
        clean = (periods[j - 1] + periods[j + 2]) / 2
        phases.append((kick - crossings[j]) / clean)
        delays.append(periods[j] + periods[j + 1] - 2 * clean)
        used.append(index)
    if not used:
        raise JitterError("no kick has clean periods on both sides")
    return np.array(phases) % 1.0, np.array(delays), np.array(used)


def isf_dc(phases, sensitivities, harmonics=3):
    """Mean over the period of a sensitivity sampled at scattered phases, from a least-squares Fourier
    series, which clustered phases do not bias as a quadrature rule would."""
    phases = np.asarray(phases, dtype=float)
    sensitivities = np.asarray(sensitivities, dtype=float)
    if phases.shape != sensitivities.shape or phases.ndim != 1 or phases.size < 2 * harmonics + 2:
        raise JitterError(f"the sensitivity needs at least {2 * harmonics + 2} phases with one value each")
    if not np.all(np.isfinite(sensitivities)) or np.any((phases < 0) | (phases >= 1)):
        raise JitterError("phases must lie in [0, 1) and sensitivities must be finite")
    angle = 2 * np.pi * phases
    columns = [np.ones_like(angle)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * angle), np.sin(order * angle)]
    basis = np.column_stack(columns)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise JitterError("the kicks' phases do not cover the period")
    return float(np.linalg.lstsq(basis, sensitivities, rcond=None)[0][0])


def ramp_at_crossings(time, positive, negative, edge="rise"):
    """Crossing times of a differential pair and the slope of the difference there, in V/s."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    try:
        found = find_crossings(time, difference, 0.0, edge)
    except MeasureError as error:
        raise JitterError(str(error)) from None
    slope = np.gradient(difference, time)
    return found, np.interp(found, time, slope)


# Bang-bang loop

@dataclass
class Loop:
    """The loop in its tracking gear: fine gain in Hz a code, gains in codes, latency in cycles."""
    f0: float
    fine_gain: float
    kp: float = 4
    ki: float = 1 / 16
    latency: int = 2
    reference: float = REFERENCE
    # The oscillator's own lock code falls between two codes, so the loop dithers as in silicon
    code: float = 512.3
    # The oscillator's answer to a fine step: a dead time, then a first-order pole, in seconds
    fine_tau: float = 0.0
    fine_delay: float = 0.0

    def step(self):
        """Timing change of the divider edge a reference cycle for one code, in seconds."""
        return self.fine_gain / (self.reference * self.f0)


class FinePath:
    """The fine path from the code offset held over each reference cycle to the frequency offset averaged
    over that cycle, in codes: a dead time, then a first-order pole, each taken exactly with the hold.
    The state is the pole's output at the cycle's start and the offset held one cycle before, both
    starting at `start`."""

    def __init__(self, loop, start=0.0):
        tau, delay = float(loop.fine_tau), float(loop.fine_delay)
        if not (math.isfinite(tau) and math.isfinite(delay)) or tau < 0 or delay < 0:
            raise JitterError(f"the fine path's time constant and dead time must be finite and not negative, "
                              f"got {tau!r} and {delay!r}")
        period = 1 / loop.reference
        self.cycles = int(delay // period)
        part = delay - self.cycles * period
        first = math.exp(-part / tau) if tau else 0.0
        second = math.exp(-(period - part) / tau) if tau else 0.0
        rise_first, rise_second = tau * (1 - first), tau * (1 - second)
        self.pole = first * second
        self.carry = second * (1 - first)
        self.feed = 1 - second
        self.from_state = (rise_first + first * rise_second) / period
        self.from_before = (part - rise_first + (1 - first) * rise_second) / period
        self.direct = (period - part - rise_second) / period
        self.queue = [float(start)] * self.cycles
        self.state = self.before = float(start)

    def advance(self, offset):
        """Average frequency offset over the cycle in which `offset` is newly held."""
        self.queue.append(float(offset))
        held = self.queue.pop(0)
        averaged = self.from_state * self.state + self.from_before * self.before + self.direct * held
        self.state = self.pole * self.state + self.carry * self.before + self.feed * held
        self.before = held
        return averaged

    def transfer(self, z):
        """The path's response at z = exp(j 2 pi f / reference)."""
        z = np.asarray(z, dtype=complex)
        state = (self.feed * z + self.carry) / (z * (z - self.pole))
        return z ** -self.cycles * (self.from_state * state + self.from_before / z + self.direct)


def timing_noise(frequency, phase_noise, f0, cycles, reference=REFERENCE, seed=1):
    """Seeded timing error of the oscillator at each reference edge, synthesised in the frequency
    domain from its phase noise L(f)."""
    f0 = _positive("f0", f0)
    if int(cycles) < 1024:
        raise JitterError("the noise record needs at least 1024 cycles")
    generator = np.random.default_rng(seed)
    bins = np.fft.rfftfreq(cycles, 1 / reference)
    level = np.interp(np.log(bins[1:]), np.log(frequency), np.log(np.maximum(phase_noise, 1e-300)))
    timing_psd = 2 * np.exp(level) / (2 * np.pi * f0) ** 2
    spectrum = np.zeros(bins.size, dtype=complex)
    scale = np.sqrt(timing_psd * cycles * reference / 2)
    spectrum[1:] = scale * (generator.standard_normal(bins.size - 1) + 1j * generator.standard_normal(bins.size - 1)) / math.sqrt(2)
    if cycles % 2 == 0:
        spectrum[-1] = 0
    return np.fft.irfft(spectrum, n=cycles)


def run_loop(loop, dco, detector_noise=0.0, seed=2):
    """The tracking gear cycle by cycle: the divider edge's timing error against a clean reference,
    with the oscillator's own timing noise `dco` added and jitter at the detector's input, either a
    record of one value a cycle or the spread of a white one drawn here. The fine code follows the
    decisions as the logic does, with the integral's fractional bits."""
    dco = np.asarray(dco, dtype=float)
    if np.ndim(detector_noise) == 0:
        generator = np.random.default_rng(seed)
        jitter = float(detector_noise) * generator.standard_normal(dco.size)
    else:
        jitter = np.asarray(detector_noise, dtype=float)
        if jitter.shape != dco.shape or not np.all(np.isfinite(jitter)):
            raise JitterError("the detector's noise record must be finite and as long as the oscillator's")
    fraction = 16
    integral = int(round(loop.code * fraction))
    decisions = np.zeros(dco.size + loop.latency)
    error = np.zeros(dco.size)
    seen = np.zeros(dco.size)
    step = loop.step()
    drift = 0.0
    code = integral // fraction
    path = FinePath(loop, loop.code - code)
    for k in range(dco.size):
        error[k] = drift + dco[k]
        seen[k] = error[k] + jitter[k]
        # Early when the divider edge leads the reference: step the code down
        decisions[k + loop.latency] = 1.0 if seen[k] < 0 else -1.0
        decision = decisions[k]
        if k >= loop.latency:
            code = min(max(integral // fraction - decision * loop.kp, 0), 1023)
            integral = min(max(integral - int(decision * loop.ki * fraction), 0), 1023 * fraction)
        drift += step * path.advance(loop.code - code)
    return error, seen


def independent_records(frequency, sources, f0, cycles, seeds, reference=REFERENCE):
    """One timing record a source, each from its own phase noise L(f) and its own fixed seed, so that
    the sources add in power. A seed used twice fails, because those sources would add in amplitude."""
    if set(sources) != set(seeds):
        raise JitterError(f"sources {sorted(sources)} and seeds {sorted(seeds)} do not match")
    drawn = [int(seeds[name]) for name in sources]
    if len(set(drawn)) != len(drawn):
        raise JitterError(f"two sources share a seed: {dict(seeds)}")
    return {name: timing_noise(frequency, level, f0, cycles, reference, seed=seeds[name]) for name, level in sources.items()}


def white_record(spread, cycles, seed):
    """White timing noise of the given spread, one value a reference cycle, from its own seed."""
    if not math.isfinite(float(spread)) or spread < 0:
        raise JitterError(f"a timing spread must be finite and not negative, got {spread!r}")
    return float(spread) * np.random.default_rng(seed).standard_normal(int(cycles))


def linear_error_transfer(frequency, loop, detector_gain):
    """|1 / (1 + G)|^2 of the linearised loop at each frequency, G the open loop of the tracking gear."""
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / loop.reference)
    delay = z ** -1
    filtered = loop.kp + loop.ki * delay / (1 - delay)
    pole = FinePath(loop).transfer(z)
    open_loop = detector_gain * loop.step() * delay ** (1 + loop.latency) * filtered * pole / (1 - delay)
    return np.abs(1 / (1 + open_loop)) ** 2


def timing_psd(error, reference=REFERENCE):
    """One-sided PSD of a timing error sampled once a reference cycle, and its frequencies."""
    segment = min(2 ** 15, error.size)
    return signal.welch(error, fs=reference, window="hann", nperseg=segment, detrend="linear")


def psd_rms(frequency, psd, band=BAND):
    """RMS over the band of a timing PSD on a uniform grid."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 4:
        raise JitterError("the PSD has too few bins in the band")
    return math.sqrt(float(np.sum(psd[inside])) * (frequency[1] - frequency[0]))


def loop_bandwidth(frequency, in_loop, free_running, per_decade=10):
    """Lowest offset at which the in-loop PSD rises to half the free-running one, the -3 dB corner of
    the loop's error transfer. Both PSDs are summed in bands of 1/per_decade decade first, so that the
    scatter of a periodogram does not move the corner."""
    frequency = np.asarray(frequency, dtype=float)
    in_loop = np.asarray(in_loop, dtype=float)
    free_running = np.asarray(free_running, dtype=float)
    if not (frequency.shape == in_loop.shape == free_running.shape) or frequency.ndim != 1 or frequency.size < 8:
        raise JitterError("the bandwidth needs at least eight frequencies with one value of each PSD")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(in_loop)) and np.all(np.isfinite(free_running))):
        raise JitterError("frequencies and PSDs must be finite")
    if np.any(np.diff(frequency) <= 0) or np.any(in_loop < 0) or np.any(free_running < 0):
        raise JitterError("frequencies must rise and PSDs must not be negative")

    # Sum both PSDs in log-spaced bands
    keep = frequency > 0
    frequency, in_loop, free_running = frequency[keep], in_loop[keep], free_running[keep]
    count = max(int(np.ceil(per_decade * np.log10(frequency[-1] / frequency[0]))), 1)
    band = np.minimum((per_decade * np.log10(frequency / frequency[0])).astype(int), count - 1)
    centres, ratios = [], []
    for index in np.unique(band):
        inside = band == index
        if free_running[inside].sum() > 0:
            centres.append(np.exp(np.mean(np.log(frequency[inside]))))
            ratios.append(in_loop[inside].sum() / free_running[inside].sum())
    centres, ratios = np.array(centres), np.array(ratios)
    if centres.size < 2 or ratios[0] >= 0.5:
        raise JitterError("the loop does not suppress the lowest offsets to half, so it has no corner")
    above = np.flatnonzero(ratios >= 0.5)
    if above.size == 0:
        raise JitterError("the in-loop PSD never rises to half the free-running one")

    # Interpolate log ratio against log frequency across the first rise through one half
    k = above[0]
    low, high = np.log(ratios[k - 1]) if ratios[k - 1] > 0 else -700.0, np.log(ratios[k])
    share = (np.log(0.5) - low) / (high - low)
    return float(np.exp(np.log(centres[k - 1]) + share * np.log(centres[k] / centres[k - 1])))


# Bias lines and switching points

def frequency_phase_noise(frequency, frequency_psd):
    """L(f) of a one-sided frequency noise S_f in Hz^2/Hz: S_f / (2 f^2)."""
    frequency = np.asarray(frequency, dtype=float)
    frequency_psd = np.asarray(frequency_psd, dtype=float)
    if frequency.shape != frequency_psd.shape or np.any(frequency <= 0) or np.any(frequency_psd < 0):
        raise JitterError("frequency noise needs positive frequencies and one value, not negative, at each")
    return frequency_psd / (2 * frequency ** 2)


def spot(frequency, psd, at):
    """A PSD read at one frequency, interpolated on log axes."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise JitterError("a spectrum needs rising frequencies and one value at each")
    if not frequency[0] <= at <= frequency[-1]:
        raise JitterError(f"{at:.3g} Hz lies outside the spectrum's {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(psd, 1e-300)))))


def window_frequency(crossings, start, end, least=3):
    """Mean frequency from the rising crossings inside [start, end]."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or not np.all(np.isfinite(crossings)) or np.any(np.diff(crossings) <= 0):
        raise JitterError("crossings must be finite and rising")
    inside = crossings[(crossings >= start) & (crossings <= end)]
    if inside.size < least:
        raise JitterError(f"{inside.size} crossings between {start:.4g} and {end:.4g} s, fewer than {least}")
    return (inside.size - 1) / (inside[-1] - inside[0])


def line_sensitivities(crossings, steps, window):
    """The oscillator's frequency change per volt on each line, from a run in which each line is held
    in turn at two offsets: steps is a list of (line, offset in V, start, end), and the frequency is read
    over the last `window` seconds of each. Returns {line: Hz/V} from the difference of its two holds."""
    found = {}
    for line, offset, start, end in steps:
        if end - window < start:
            raise JitterError(f"the hold of {line} from {start:.4g} to {end:.4g} s is shorter than its window")
        found.setdefault(line, []).append((float(offset), window_frequency(crossings, end - window, end)))
    sensitivities = {}
    for line, points in found.items():
        if len(points) != 2 or points[0][0] == points[1][0]:
            raise JitterError(f"{line} needs exactly two holds at different offsets, got {points}")
        (low, f_low), (high, f_high) = sorted(points)
        sensitivities[line] = (f_high - f_low) / (high - low)
    if not sensitivities:
        raise JitterError("no line was stepped")
    return sensitivities


def fit_resistance(resistances, levels, target):
    """The resistance at which a node reaches target, interpolated on log resistance between the two
    swept values that bracket it. The sweep must move the node one way only."""
    resistances = np.asarray(resistances, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if resistances.shape != levels.shape or resistances.size < 2 or not np.all(np.isfinite(levels)):
        raise JitterError("the sweep needs at least two resistances, each with one finite level")
    if np.any(resistances <= 0) or np.any(np.diff(resistances) <= 0):
        raise JitterError("the swept resistances must be positive and rising")
    steps = np.diff(levels)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise JitterError("the node does not move one way over the sweep")
    if not min(levels[0], levels[-1]) <= target <= max(levels[0], levels[-1]):
        raise JitterError(f"the target {target:.6g} V lies outside the sweep's {levels.min():.6g} to {levels.max():.6g} V")
    order = np.argsort(levels)
    return float(np.exp(np.interp(target, levels[order], np.log(resistances[order]))))


def decision_timing(frequency, voltage_psd, slew, window=None):
    """Timing noise of a decision: the rms of a node's noise voltage over the slew of the signal that
    crosses there. Without a window the noise is integrated over the whole spectrum. With one, only the
    noise that builds up within `window` seconds counts, each frequency weighted by 4 sin^2(pi f T) and
    by its mean of 2 above 1 / 2T, where the spectrum's grid cannot follow it."""
    frequency = np.asarray(frequency, dtype=float)
    voltage_psd = np.asarray(voltage_psd, dtype=float)
    if frequency.shape != voltage_psd.shape or frequency.size < 8 or np.any(np.diff(frequency) <= 0):
        raise JitterError("the noise needs at least eight rising frequencies and one value at each")
    if not np.all(np.isfinite(voltage_psd)) or np.any(voltage_psd < 0):
        raise JitterError("a noise PSD must be finite and not negative")
    slew = abs(float(slew))
    if not math.isfinite(slew) or slew == 0:
        raise JitterError(f"the slew at the decision must be finite and not zero, got {slew!r}")
    weight = np.ones_like(frequency)
    if window is not None:
        window = _positive("window", window)
        weight = np.where(frequency * window < 0.5, 4 * np.sin(np.pi * frequency * window) ** 2, 2.0)
    weighted = voltage_psd * weight
    total = integrate.trapezoid(weighted, frequency)
    # The spectrum must have rolled off at its top, so that the rest adds little
    if total <= 0 or weighted[-1] * frequency[-1] > 0.05 * total:
        raise JitterError("the noise has not rolled off by the top of its spectrum")
    return math.sqrt(total) / slew
