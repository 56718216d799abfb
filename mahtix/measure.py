"""Waveform and edge measurements"""

from dataclasses import dataclass
import math
import numbers

import numpy as np

SPUR_FLOOR_DBC = -200.0


class MeasureError(ValueError):
    """Raised when an input is missing or garbled, or holds nothing to measure."""


# Input checks

def _vector(name, data):
    if data is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(data, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from error
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{name} holds a NaN or infinite value at index {bad[0]}")
    return array


def _times(name, data):
    array = _vector(name, data)
    backwards = np.flatnonzero(np.diff(array) <= 0)
    if backwards.size:
        index = backwards[0]
        raise MeasureError(
            f"{name} is not strictly increasing at index {index + 1} "
            f"({array[index]!r} then {array[index + 1]!r})"
        )
    return array


def _scalar(name, value, positive=False):
    if value is None:
        raise MeasureError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} must be finite, got {value!r}")
    if positive and value <= 0:
        raise MeasureError(f"{name} must be positive, got {value!r}")
    return value


def _count(name, value, minimum):
    if value is None:
        raise MeasureError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise MeasureError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise MeasureError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def _same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) > 1:
        listed = ", ".join(f"{name} has {length}" for name, length in lengths.items())
        raise MeasureError(f"length mismatch: {listed}")


# Threshold crossings

def crossings(time, value, level, edge="rise", required=True):
    """Return the linearly interpolated times at which value crosses level.

    A rising crossing is a step from below level to at or above it, and a
    falling crossing the reverse, so a sample lying exactly on level is
    counted once. A wave without a crossing fails, or gives none where
    not required.
    """
    time = _times("time", time)
    value = _vector("value", value)
    _same_length(time=time, value=value)
    level = _scalar("level", level)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    if time.size < 2:
        raise MeasureError("time needs at least two samples to hold a crossing")

    # Find the sample pairs that straddle the level
    above = value >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    if index.size == 0 and required:
        raise MeasureError(f"no {edge} crossing of {level!r} in the waveform")

    # Interpolate inside each pair
    start_time = time[index]
    start_value = value[index]
    slope = (value[index + 1] - start_value) / (time[index + 1] - start_time)
    return start_time + (level - start_value) / slope


def frequency(time, value, level, periods=None, skip=0.0):
    """Return the mean frequency in Hz from the rising crossings of level.

    Crossings before skip (in seconds) are dropped. The mean is taken over
    the last `periods` full periods, or over all of them when it is None.
    """
    skip = _scalar("skip", skip)
    if periods is not None:
        periods = _count("periods", periods, 1)
    edges = crossings(time, value, level, "rise")

    # Drop the start-up edges
    edges = edges[edges >= skip]
    if edges.size < 2:
        raise MeasureError(
            f"frequency needs at least 2 rising crossings after {skip!r} s, found {edges.size}"
        )

    # Keep the last periods
    if periods is None:
        periods = edges.size - 1
    elif periods > edges.size - 1:
        raise MeasureError(
            f"asked for {periods} periods but only {edges.size - 1} follow {skip!r} s"
        )
    return periods / (edges[-1] - edges[-1 - periods])


# Reference and divider edges

def _pair(ref_edges, div_edges, period):
    ref = _times("ref_edges", ref_edges)
    div = _times("div_edges", div_edges)
    period = _scalar("period", period, positive=True)

    # Count divider edges in a window centred on each reference edge
    low = np.searchsorted(div, ref - period / 2, side="left")
    high = np.searchsorted(div, ref + period / 2, side="left")
    counts = high - low
    if not counts.any():
        raise MeasureError(
            "no divider edge lies within half a period of any reference edge"
        )

    # Take the nearest divider edge on either side
    after = np.clip(np.searchsorted(div, ref), 0, div.size - 1)
    before = np.clip(after - 1, 0, div.size - 1)
    late = div[after] - ref
    early = div[before] - ref
    errors = np.where(np.abs(early) < np.abs(late), early, late)
    return errors, counts != 1


def edge_pairs(ref_edges, div_edges, period):
    """Pair every reference edge with its nearest divider edge.

    Returns the phase errors in seconds (divider edge minus reference edge,
    so positive means the divider is late) and the number of slips. Each
    reference period is the window of one period centred on its edge, and a
    period that holds no divider edge, or more than one, counts as one slip.
    """
    errors, slipped = _pair(ref_edges, div_edges, period)
    return errors, int(np.count_nonzero(slipped))


@dataclass(frozen=True)
class LockResult:
    locked: bool
    settle_cycle: int | None
    held_cycles: int
    mean_error: float
    peak_error: float


def lock_check(ref_edges, div_edges, period, hold=64, window=20e-12):
    """Decide whether the loop settled and held lock.

    The phase error e[j] and the slips of every reference cycle j come from
    edge_pairs. The settle cycle is the smallest k for which the cycles
    k to n-1 (n cycles in all) meet every one of these conditions:

    * n - k >= hold,
    * no cycle from k on slips,
    * |e[j] - m| <= window for every j >= k, where m is the mean of e[k:],
    * the mean of |e[k:]| is at most 2 * window.

    locked is True exactly when such a k exists. held_cycles is n - k, and
    mean_error and peak_error (the error of largest magnitude, with its sign)
    are taken over e[k:]. Without a settle cycle, held_cycles is 0 and both
    errors are taken over the whole record.
    """
    hold = _count("hold", hold, 1)
    window = _scalar("window", window, positive=True)
    errors, slipped = _pair(ref_edges, div_edges, period)
    cycles = errors.size

    # Build suffix statistics from the last cycle back
    def suffix(values, reduce):
        return reduce.accumulate(values[::-1])[::-1]

    remaining = np.arange(cycles, 0, -1)
    suffix_mean = suffix(errors, np.add) / remaining
    suffix_mean_abs = suffix(np.abs(errors), np.add) / remaining
    suffix_max = suffix(errors, np.maximum)
    suffix_min = suffix(errors, np.minimum)
    suffix_slip = suffix(slipped, np.logical_or)

    # Pick the first cycle that meets every condition
    settled = (
        (remaining >= hold)
        & ~suffix_slip
        & (suffix_max - suffix_mean <= window)
        & (suffix_mean - suffix_min <= window)
        & (suffix_mean_abs <= 2 * window)
    )
    candidates = np.flatnonzero(settled)
    settle_cycle = int(candidates[0]) if candidates.size else None

    held = errors if settle_cycle is None else errors[settle_cycle:]
    peak = held[np.argmax(np.abs(held))]
    return LockResult(
        locked=settle_cycle is not None,
        settle_cycle=settle_cycle,
        held_cycles=0 if settle_cycle is None else cycles - settle_cycle,
        mean_error=float(np.mean(held)),
        peak_error=float(peak),
    )


# Reference spur

def reference_spur(edges, f_ref):
    """Return the reference spur in dBc from the rising-edge times of a clock.

    The time interval error of edge k is its time less a straight line fitted
    over k. The component of that error at f_ref, of amplitude A seconds, is a
    peak phase deviation beta = 2 pi f0 A at the clock frequency f0, and each
    sideband is 20 log10(beta / 2) dBc. The result is floored at -200 dBc.
    """
    edges = _times("edges", edges)
    f_ref = _scalar("f_ref", f_ref, positive=True)
    if edges.size < 8:
        raise MeasureError(f"reference_spur needs at least 8 edges, got {edges.size}")
    record = edges[-1] - edges[0]
    if record * f_ref < 4:
        raise MeasureError(
            f"record of {record!r} s holds fewer than 4 reference periods of {1 / f_ref!r} s"
        )

    index = np.arange(edges.size, dtype=float)
    offset = edges - edges[0]
    clock_period = np.polyfit(index, offset, 1)[0]
    f0 = 1 / clock_period
    if f_ref >= f0 / 2:
        raise MeasureError(
            f"f_ref of {f_ref!r} Hz is not below half the clock rate of {f0!r} Hz"
        )

    # Fit the trend and the tone together so that a record of a fractional
    # number of reference periods does not leak its trend into the tone.
    phase = 2 * np.pi * f_ref * offset
    basis = np.column_stack([np.ones_like(index), index, np.sin(phase), np.cos(phase)])
    coefficients = np.linalg.lstsq(basis, offset, rcond=None)[0]
    amplitude = math.hypot(coefficients[2], coefficients[3])

    beta = 2 * math.pi * f0 * amplitude
    if beta <= 0:
        return SPUR_FLOOR_DBC
    return max(SPUR_FLOOR_DBC, 20 * math.log10(beta / 2))


# Supply power

def average_power(time, current, volts, start, stop):
    """Return the average of current times volts over [start, stop] in W.

    volts is a scalar or a waveform on the same time points. The current is
    used with the sign given, so pass the supply current as drawn (positive).
    """
    time = _times("time", time)
    current = _vector("current", current)
    _same_length(time=time, current=current)
    if volts is not None and np.ndim(volts) == 0:
        volts = np.full(time.size, _scalar("volts", volts))
    else:
        volts = _vector("volts", volts)
        _same_length(time=time, volts=volts)
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if not stop > start:
        raise MeasureError(f"stop {stop!r} must follow start {start!r}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window [{start!r}, {stop!r}] lies outside the record [{time[0]!r}, {time[-1]!r}]"
        )

    # Interpolate the window ends
    inside = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inside], [stop]))
    power = np.interp(window, time, current) * np.interp(window, time, volts)
    energy = np.sum((power[1:] + power[:-1]) * np.diff(window)) / 2
    return float(energy / (stop - start))


# Fine DAC carries

def carry_errors(steps, lsb):
    """Return the fine DAC step error at each unary carry, in LSB.

    steps maps each carry code c to the measured step f(c) - f(c-1) in Hz,
    and lsb is the mean step of the DAC in Hz (its span over its codes).
    The error is step / lsb - 1. Returns a dict of carry to error and the
    error of largest magnitude, with its sign.
    """
    if not steps:
        raise MeasureError("steps is missing or empty")
    lsb = _scalar("lsb", lsb)
    if lsb == 0:
        raise MeasureError("lsb is zero")
    errors = {}
    for carry, step in steps.items():
        carry = _count("carry", carry, 1)
        errors[carry] = float(_scalar(f"step at carry {carry}", step) / lsb - 1)
    worst = max(errors.values(), key=abs)
    return errors, worst


# Coarse band overlap

def _ranges(band_ranges, least):
    if band_ranges is None:
        raise MeasureError("band_ranges is missing")
    try:
        bands = np.asarray(band_ranges, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"band_ranges is not numeric: {error}") from error
    if bands.ndim != 2 or bands.shape[1] != 2:
        raise MeasureError(f"band_ranges must be (fmin, fmax) pairs, got shape {bands.shape}")
    if bands.shape[0] < least:
        raise MeasureError(f"band_ranges needs at least {least} bands, got {bands.shape[0]}")
    if not np.all(np.isfinite(bands)):
        raise MeasureError("band_ranges holds a NaN or infinite value")
    fmin, fmax = bands[:, 0], bands[:, 1]
    narrow = np.flatnonzero(fmax <= fmin)
    if narrow.size:
        raise MeasureError(f"band {narrow[0]} has fmax at or below fmin")
    rising = np.flatnonzero(np.diff(fmin + fmax) >= 0)
    if rising.size:
        raise MeasureError(
            f"band {rising[0] + 1} is not below band {rising[0]}, so the bands are out of order"
        )
    return bands


def _range(low, high):
    low = _scalar("low", low, positive=True)
    high = _scalar("high", high, positive=True)
    if not high > low:
        raise MeasureError(f"high {high!r} must exceed low {low!r}")
    return low, high

def band_overlap(band_ranges, low=3.25e9, high=4.75e9):
    """Return the least overlap of adjacent bands in percent and the coverage.

    band_ranges holds (fmin, fmax) for every band in band order, with the
    frequency falling as the band rises. The overlap of bands k and k+1 is
    (fmax[k+1] - fmin[k]) / (fmax[k] - fmin[k]) * 100, negative for a gap.
    Only pairs in which either band reaches into [low, high] are counted.
    The second value is True when the bands cover [low, high] without a gap.
    """
    bands = _ranges(band_ranges, 2)
    low, high = _range(low, high)
    fmin, fmax = bands[:, 0], bands[:, 1]

    # Score the pairs that touch the range
    reaches = (fmax >= low) & (fmin <= high)
    counted = reaches[:-1] | reaches[1:]
    if not counted.any():
        raise MeasureError(f"no band reaches into [{low!r}, {high!r}] Hz")
    overlaps = (fmax[1:] - fmin[:-1]) / (fmax[:-1] - fmin[:-1]) * 100
    least = float(overlaps[counted].min())

    # Walk the range from the bottom
    reach = low
    for band_min, band_max in sorted(zip(fmin, fmax)):
        if band_min > reach:
            break
        reach = max(reach, band_max)
    covered = bool(reach >= high)
    return least, covered


# Bands to measure

def expected_bands(probes, count):
    """Return the expected frequency of each of count bands at one fine code.

    probes maps at least two bands to their measured frequency at that code,
    falling as the band rises. The period is taken as linear in the band
    between probes, as equal steps of bank capacitance give, and is
    extrapolated from the end pairs.
    """
    if not probes:
        raise MeasureError("probes is missing or empty")
    count = _count("count", count, 2)
    bands = sorted(_count("probe band", band, 0) for band in probes)
    if len(bands) < 2:
        raise MeasureError(f"probes needs at least 2 bands, got {len(bands)}")
    if bands[-1] >= count:
        raise MeasureError(f"probe band {bands[-1]} is beyond the {count} bands")
    periods = np.array([1 / _scalar(f"probe at band {band}", probes[band], positive=True) for band in bands])
    if np.any(np.diff(periods) <= 0):
        raise MeasureError("the probes do not fall in frequency as the band rises")

    # Interpolate the period, and extend the end segments
    every = np.arange(count)
    slope_below = (periods[1] - periods[0]) / (bands[1] - bands[0])
    slope_above = (periods[-1] - periods[-2]) / (bands[-1] - bands[-2])
    period = np.interp(every, bands, periods)
    period = np.where(every < bands[0], periods[0] + (every - bands[0]) * slope_below, period)
    period = np.where(every > bands[-1], periods[-1] + (every - bands[-1]) * slope_above, period)
    if np.any(period <= 0):
        raise MeasureError("the probes extrapolate to a band with no period")
    return 1 / period


def span_bands(expected, fine_ratio, low=3.25e9, high=4.75e9, margin=1):
    """Return the first and last band whose span can meet [low, high], widened by margin bands.

    expected holds the frequency of every band at fine 0, in band order, and
    fine_ratio is f(full scale) / f(fine 0), measured at one band and taken
    for all. The result is clipped to the bands given.
    """
    slowest = _vector("expected", expected)
    if np.any(slowest <= 0):
        raise MeasureError("expected holds a frequency at or below zero")
    fine_ratio = _scalar("fine_ratio", fine_ratio, positive=True)
    if fine_ratio <= 1:
        raise MeasureError(f"fine_ratio {fine_ratio!r} does not raise the frequency")
    margin = _count("margin", margin, 0)
    low, high = _range(low, high)
    meets = np.flatnonzero((slowest * fine_ratio >= low) & (slowest <= high))
    if not meets.size:
        raise MeasureError(f"no band is expected to reach into [{low!r}, {high!r}] Hz")
    return max(int(meets[0]) - margin, 0), min(int(meets[-1]) + margin, slowest.size - 1)


def check_margins(band_ranges, first, count, low=3.25e9, high=4.75e9):
    """Check that no band outside a measured run of bands can reach [low, high].

    band_ranges holds (fmin, fmax) of bands first, first + 1, and so on, with
    the frequency falling as the band rises. Unless the run starts at band 0,
    its first band must lie wholly above high, and unless it ends at the last
    of count bands, its last band wholly below low. Raises MeasureError
    otherwise.
    """
    bands = _ranges(band_ranges, 1)
    first = _count("first", first, 0)
    count = _count("count", count, 1)
    low, high = _range(low, high)
    last = first + len(bands) - 1
    if last >= count:
        raise MeasureError(f"bands {first} to {last} run beyond the {count} bands")
    if first > 0 and bands[0, 0] <= high:
        raise MeasureError(f"band {first}, the first measured, reaches down to {bands[0, 0]!r} Hz, "
                           f"so band {first - 1} may reach into the range too")
    if last < count - 1 and bands[-1, 1] >= low:
        raise MeasureError(f"band {last}, the last measured, reaches up to {bands[-1, 1]!r} Hz, "
                           f"so band {last + 1} may reach into the range too")
