"""Measurements of the divider and of the loop's transistor cycles"""

import numpy as np
from scipy import optimize

from .measure import MeasureError, _count, _same_length, _scalar, _times, _vector


def duty_cycle(rises, falls, periods):
    """Share of the period spent high, averaged over the last `periods` whole periods, each from one
    rising edge to the next."""
    rises = _times("rises", rises)
    falls = _times("falls", falls)
    periods = _count("periods", periods, 1)
    if rises.size < periods + 1:
        raise MeasureError(f"duty cycle over {periods} periods needs {periods + 1} rising edges, found {rises.size}")
    shares = []
    for start, end in zip(rises[-periods - 1:-1], rises[-periods:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise MeasureError(f"the period from {start:.6g} s holds {inside.size} falling edges, not one")
        shares.append((inside[0] - start) / (end - start))
    return float(np.mean(shares))


def edge_delays(causes, effects):
    """Time from the latest cause edge before each effect edge to that effect edge."""
    causes = _times("causes", causes)
    effects = _times("effects", effects)
    index = np.searchsorted(causes, effects, side="left") - 1
    if np.any(index < 0):
        raise MeasureError("an effect edge comes before every cause edge")
    return effects - causes[index]


def step_time_constant(edges, step_time):
    """Time constant of a frequency step from the oscillator's rising edges: the time after step_time
    at which the frequency of each period has covered 1 - 1/e of its way from the mean of the periods
    before the step to the mean of the last quarter of the periods after it."""
    edges = _times("edges", edges)
    step_time = _scalar("step_time", step_time)
    middles = (edges[1:] + edges[:-1]) / 2
    frequencies = 1 / np.diff(edges)
    before = frequencies[edges[1:] <= step_time]
    after_time = middles[edges[:-1] >= step_time]
    after = frequencies[edges[:-1] >= step_time]
    if before.size < 2 or after.size < 8:
        raise MeasureError(f"a step needs 2 periods before and 8 after it, found {before.size} and {after.size}")
    start = before.mean()
    end = after[-(after.size // 4):].mean()
    if abs(end - start) < 1e-6 * start:
        raise MeasureError("the frequency did not step")
    covered = (after - start) / (end - start)
    reached = np.flatnonzero(covered >= 1 - np.exp(-1))
    if reached.size == 0:
        raise MeasureError("the frequency never covered 63 % of its step")
    k = reached[0]
    if k == 0:
        return float(max(after_time[0] - step_time, 0.0))
    # Interpolate between the periods either side of the crossing
    fraction = (1 - np.exp(-1) - covered[k - 1]) / (covered[k] - covered[k - 1])
    return float(after_time[k - 1] + fraction * (after_time[k] - after_time[k - 1]) - step_time)


def divider_frequency(divider_edges, ratio, start, end):
    """Frequency of the clock that drives the divider, from the divider's edges between two times."""
    divider_edges = _times("divider_edges", divider_edges)
    ratio = _count("ratio", ratio, 1)
    inside = divider_edges[(divider_edges >= start) & (divider_edges <= end)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two divider edges between {start:.4g} and {end:.4g} s")
    return ratio * (inside.size - 1) / (inside[-1] - inside[0])


def frequency_drift(divider_edges, ratio, start, window_end, end):
    """Drift in ppm of the clock that drives the divider over each whole divider period between start
    and end, against its mean frequency from start to window_end; returns the periods' middles and
    the drifts."""
    divider_edges = _times("divider_edges", divider_edges)
    base = divider_frequency(divider_edges, ratio, start, window_end)
    inside = divider_edges[(divider_edges >= start) & (divider_edges <= end)]
    if inside.size < 3:
        raise MeasureError(f"a drift needs at least three divider edges between {start:.4g} and {end:.4g} s")
    frequencies = ratio / np.diff(inside)
    return (inside[1:] + inside[:-1]) / 2, 1e6 * (frequencies / base - 1)


def code_steps(time, codes, merge=100e-12):
    """Times and sizes of the changes of a code sampled at each time. The lines of one change do not
    switch together, so changes within `merge` of the first are one step, sized from the code before
    the first to the code after the last."""
    time = _times("time", time)
    codes = _vector("codes", codes)
    _same_length(time=time, codes=codes)
    changes = np.flatnonzero(np.diff(codes) != 0) + 1
    times, sizes, k = [], [], 0
    while k < changes.size:
        first = changes[k]
        while k + 1 < changes.size and time[changes[k + 1]] - time[first] < merge:
            k += 1
        size = codes[changes[k]] - codes[first - 1]
        if size:
            times.append(time[first])
            sizes.append(size)
        k += 1
    return np.array(times), np.array(sizes)


def ring_advance(time, edges, cycles):
    """The time point where a ring has run `cycles` periods past the first time point, counting
    periods by its rising edges (and by its first period before the first edge), and the periods it
    has run there."""
    time = _times("time", time)
    edges = _times("edges", edges)
    cycles = _scalar("cycles", cycles)
    if edges.size < 2:
        raise MeasureError("a ring advance needs at least two rising edges")
    if cycles < 0:
        raise MeasureError(f"a ring advance cannot be negative, got {cycles}")
    period = edges[1] - edges[0]
    phase = np.where(time < edges[0], (time - edges[0]) / period, np.interp(time, edges, np.arange(edges.size)))
    if cycles > phase[-1] - phase[0]:
        raise MeasureError(f"the record spans {phase[-1] - phase[0]:.2f} periods, not {cycles:.2f}")
    index = int(np.argmin(abs(phase - phase[0] - cycles)))
    return index, float(phase[index] - phase[0])
def settled_step(edges, step_times, signs):
    """Settled size in Hz, time constant and dead time of a frequency step applied at step_times with
    signs (+1 up, -1 down), from the oscillator's rising edges. The frequency of each whole period is
    fitted with a base, a linear drift and a first-order response to every step after a dead time, so
    that a hold shorter than the settling still gives the settled step. step_time_constant seeds the
    time constant, which is then searched on a log grid at each dead time and refined."""
    edges = _times("edges", edges)
    step_times = _times("step_times", step_times)
    signs = _vector("signs", signs)
    _same_length(step_times=step_times, signs=signs)
    if not np.all(np.abs(signs) == 1):
        raise MeasureError("signs must be +1 or -1")
    if step_times[0] <= edges[1] or step_times[-1] >= edges[-9]:
        raise MeasureError("the steps must fall inside the edges, with periods before the first and after the last")
    longest = float(np.max(np.diff(np.append(step_times, edges[-1]))))

    # Whole periods that hold no step, each placed at its middle
    starts, ends = edges[:-1], edges[1:]
    straddle = np.any((starts[:, None] < step_times) & (ends[:, None] > step_times), axis=1)
    middles = ((starts + ends) / 2)[~straddle]
    frequencies = (1 / (ends - starts))[~straddle]

    def fit(tau, delay):
        since = np.maximum(middles[:, None] - step_times - delay, 0.0)
        response = np.sum(signs * (1 - np.exp(-since / tau)), axis=1)
        basis = np.column_stack([np.ones_like(middles), middles - middles[0], response])
        found, *_ = np.linalg.lstsq(basis, frequencies, rcond=None)
        return float(np.sum((basis @ found - frequencies) ** 2)), found[2]

    # Seed from the first step, search a grid of dead times and time constants, then refine both
    following = step_times[1] if step_times.size > 1 else edges[-1]
    seed = step_time_constant(edges[edges < following], step_times[0])
    period = float(np.median(np.diff(edges)))
    low, high = period / 100, 4 * longest
    taus = np.unique(np.append(np.geomspace(low, high, 61), min(max(seed, low), high)))
    delays = np.arange(0.0, longest / 3, period / 2)
    errors = np.array([[fit(tau, delay)[0] for tau in taus] for delay in delays])
    row, column = np.unravel_index(np.argmin(errors), errors.shape)
    found = optimize.minimize(lambda point: fit(np.exp(point[0]), max(point[1], 0.0) * period)[0],
                              [np.log(taus[column]), delays[row] / period], method="Nelder-Mead",
                              options={"xatol": 1e-4, "fatol": 0.0, "maxiter": 400})
    tau, delay = float(np.exp(found.x[0])), max(float(found.x[1]), 0.0) * period
    if tau > high / 1.1:
        raise MeasureError(f"the step's time constant runs to the fit's bound of {high:.3g} s: the holds are too short")
    if delay >= longest / 3:
        raise MeasureError(f"the step's dead time of {delay:.3g} s fills a third of the hold")
    step = fit(tau, delay)[1]
    if abs(step) < 1e-6 * float(np.mean(frequencies)):
        raise MeasureError("the frequency did not step")
    return float(step), tau, delay


def count_errors(divider_edges, clock_edges, ratio):
    """Divider periods that do not span exactly `ratio` periods of the clock that drives the divider."""
    divider_edges = _times("divider_edges", divider_edges)
    clock_edges = _times("clock_edges", clock_edges)
    ratio = _count("ratio", ratio, 1)
    if divider_edges.size < 2:
        raise MeasureError("counting needs at least two divider edges")
    counts = np.diff(np.searchsorted(clock_edges, divider_edges))
    return int(np.count_nonzero(counts != ratio)), counts


def sign_errors(errors, early, threshold):
    """Decisions of the wrong sign. errors is the divider edge less the reference edge at the detector's
    inputs, early the detector's decision (1 when the divider came first); a cycle whose error is within
    threshold of zero is not judged."""
    errors = _vector("errors", errors)
    early = _vector("early", early)
    _same_length(errors=errors, early=early)
    threshold = _scalar("threshold", threshold, positive=True)
    if not np.all((early == 0) | (early == 1)):
        raise MeasureError("early must hold only 0 and 1")
    judged = np.abs(errors) > threshold
    wrong = judged & ((errors < 0) != (early == 1))
    return int(np.count_nonzero(wrong)), int(np.count_nonzero(judged))


def reversals(early):
    """Changes of decision from one judged cycle to the next."""
    early = _vector("early", early)
    if not np.all((early == 0) | (early == 1)):
        raise MeasureError("early must hold only 0 and 1")
    return int(np.count_nonzero(np.diff(early) != 0))


def code_follow_errors(reference_edges, early, step_times, step_sizes, latency=2):
    """Code steps whose sign is not that of the decision that produced them: the decision at the
    reference edge `latency` edges before the last edge ahead of the step. An early decision (the
    divider came first, so the oscillator is fast) must step the code down. A step whose decision lies
    outside the record is not judged."""
    reference_edges = _times("reference_edges", reference_edges)
    early = _vector("early", early)
    _same_length(reference_edges=reference_edges, early=early)
    step_times = _times("step_times", step_times)
    step_sizes = _vector("step_sizes", step_sizes)
    _same_length(step_times=step_times, step_sizes=step_sizes)
    latency = _count("latency", latency, 1)
    if not np.all((early == 0) | (early == 1)):
        raise MeasureError("early must hold only 0 and 1")
    if np.any(step_sizes == 0):
        raise MeasureError("a code step of zero is not a step")
    wrong, judged = 0, 0
    for time, size in zip(step_times, step_sizes):
        source = int(np.searchsorted(reference_edges, time, side="right")) - 1 - latency
        if source < 0 or source >= early.size:
            continue
        judged += 1
        if np.sign(size) != (-1 if early[source] else 1):
            wrong += 1
    return wrong, judged


def step_response_shares(period_starts, period_ends, step_time, tau):
    """Mean over each period of a first-order step response 1 - exp(-(t - step_time) / tau) that
    is zero before step_time."""
    starts = np.maximum(np.asarray(period_starts, dtype=float), step_time)
    ends = np.asarray(period_ends, dtype=float)
    span = np.maximum(ends - starts, 0.0)
    if tau == 0:
        inside = span
    else:
        inside = span - tau * np.exp(-(starts - step_time) / tau) * (1 - np.exp(-span / tau))
    return inside / (ends - np.asarray(period_starts, dtype=float))


def fitted_code_step_errors(step_times, step_sizes, divider_edges, ratio, gain, tau, within=2, least=1):
    """Code steps that did not move the divider's frequency their way against the deck's response to
    every other step. Each step moves the frequency by gain a code with a first-order response of
    time constant tau (both measured on the deck), from the base frequency of the whole periods
    before the first step. A step is right when one of the `within` whole periods after it (up to the
    next step) lies on its side of that response without it. Steps of fewer than `least` codes enter
    the response but are not judged. Returns the wrong and judged counts and
    the base frequency, or None for all three where fewer than two whole periods come before the
    first step."""
    step_times = _times("step_times", step_times)
    step_sizes = _vector("step_sizes", step_sizes)
    _same_length(step_times=step_times, step_sizes=step_sizes)
    divider_edges = _times("divider_edges", divider_edges)
    ratio = _count("ratio", ratio, 1)
    gain = _scalar("gain", gain, positive=True)
    tau = _scalar("tau", tau)
    within = _count("within", within, 1)
    least = _count("least", least, 1)
    if tau < 0:
        raise MeasureError(f"tau must not be negative, got {tau}")
    if np.any(step_sizes == 0):
        raise MeasureError("a code step of zero is not a step")
    starts, ends = divider_edges[:-1], divider_edges[1:]
    frequencies = ratio / (ends - starts)
    settled = ends <= step_times[0]
    if np.count_nonzero(settled) < 2:
        return None, None, None
    base = float(np.mean(frequencies[settled]))
    moves = np.array([gain * size * step_response_shares(starts, ends, time, tau)
                      for time, size in zip(step_times, step_sizes)])
    wrong, judged = 0, 0
    for index, (time, size) in enumerate(zip(step_times, step_sizes)):
        after = np.flatnonzero(starts >= time)[:within]
        if after.size == 0 or not np.any(ends <= time) or abs(size) < least:
            continue
        following = step_times[index + 1] if index + 1 < step_times.size else np.inf
        after = [k for j, k in enumerate(after) if j == 0 or starts[k] < following]
        others = base + moves.sum(axis=0) - moves[index]
        judged += 1
        if not np.any(np.sign(frequencies[after] - others[after]) == np.sign(size)):
            wrong += 1
    return wrong, judged, base


def recovery_end(early, step_index, side=1):
    """The cycle that ends the recovery from a step: the first cycle after step_index whose decision
    is not `side`, the decision that the step calls for (1, early, for a reference stepped later),
    or the last cycle where none is."""
    early = _vector("early", early)
    step_index = _count("step_index", step_index, 0)
    if not np.all((early == 0) | (early == 1)):
        raise MeasureError("early must hold only 0 and 1")
    if side not in (0, 1):
        raise MeasureError(f"side must be 0 or 1, got {side!r}")
    if step_index >= early.size:
        raise MeasureError(f"the step at cycle {step_index} lies outside {early.size} cycles")
    turned = np.flatnonzero(early[step_index + 1:] != side)
    return int(step_index + 1 + turned[0]) if turned.size else int(early.size - 1)


def recovery_slope(errors, step_index, end=None):
    """Phase change a cycle after a step of the reference, less the change a cycle before it, from
    straight-line fits over the cycles before the step and from the step to `end` (inclusive, the
    last cycle where None), over at least 3 cycles."""
    errors = _vector("errors", errors)
    step_index = _count("step_index", step_index, 2)
    last = errors.size - 1 if end is None else _count("end", end, 0)
    if last >= errors.size:
        raise MeasureError(f"the recovery's end at cycle {last} lies outside {errors.size} cycles")
    last = max(last, step_index + 2)
    if last >= errors.size:
        raise MeasureError(f"a recovery needs 3 cycles from the step, found {errors.size - step_index}")
    cycles = np.arange(errors.size)
    before = np.polyfit(cycles[:step_index], errors[:step_index], 1)[0]
    after = np.polyfit(cycles[step_index:last + 1], errors[step_index:last + 1], 1)[0]
    return float(after - before)
