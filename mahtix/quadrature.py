"""Quadrature spacing and fine DAC carries"""
import numpy as np

from . import measure
from .measure import MeasureError

# The two clocks must agree in period to this share, or the pair is not one ring's I and Q
PERIOD_AGREEMENT = 0.01
UNARY_STEP = 64
UNARY_COUNT = 15
FULL_SCALE = 1023
# A hold in which the ring gives fewer periods than this is judged a miss of every converter
LEAST_PERIODS = 3


def spacing_error(time, clock_i, clock_q, level, start=0.0, edge="rise", least=3):
    """Mean spacing from each edge of clock_i to the next edge of clock_q, less a quarter of the
    mean period of clock_i, over the edges from `start` on. Q lags I by a quarter period, so a
    swapped pair reads half a period late. Returns the error and the period, in seconds, and the
    number of spacings averaged."""
    found = {}
    for name, clock in (("clk_i", clock_i), ("clk_q", clock_q)):
        try:
            edges = measure.crossings(time, clock, level, edge)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
        found[name] = edges[edges >= start]
    edges_i, edges_q = found["clk_i"], found["clk_q"]
    if edges_i.size < least + 1 or edges_q.size < least:
        raise MeasureError(f"{edge} edges after {start!r} s: {edges_i.size} of clk_i and {edges_q.size} of clk_q, "
                           f"too few for {least} spacings")

    # Check that both clocks run at one frequency
    period = (edges_i[-1] - edges_i[0]) / (edges_i.size - 1)
    period_q = (edges_q[-1] - edges_q[0]) / (edges_q.size - 1)
    if abs(period_q / period - 1) > PERIOD_AGREEMENT:
        raise MeasureError(f"clk_q's period {period_q!r} s differs from clk_i's {period!r} s")

    # Pair each I edge with the first Q edge after it
    following = np.searchsorted(edges_q, edges_i, side="right")
    paired = following < edges_q.size
    spacings = edges_q[following[paired]] - edges_i[paired]
    if spacings.size < least:
        raise MeasureError(f"only {spacings.size} clk_i {edge} edges have a clk_q edge after them")
    if np.any(spacings >= period * (1 + PERIOD_AGREEMENT)):
        raise MeasureError("a clk_i edge has no clk_q edge within a period after it")
    return float(spacings.mean() - period / 4), float(period), int(spacings.size)


def worst(values):
    """The value of largest magnitude, with its sign."""
    if values is None:
        raise MeasureError("values are missing")
    array = np.asarray(list(values), dtype=float)
    if array.size == 0:
        raise MeasureError("values are empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError("values hold a NaN or infinite value")
    return float(array[np.argmax(np.abs(array))])


def carry_codes():
    """The codes whose currents give every unary carry and the full-scale span."""
    codes = {0, FULL_SCALE}
    for k in range(1, UNARY_COUNT + 1):
        codes |= {UNARY_STEP * k - 1, UNARY_STEP * k}
    return sorted(codes)


def carry_errors(currents):
    """Step error at each unary carry in LSB, against the mean LSB over full scale, from the
    settled output current at each code of carry_codes. Returns the errors by carry code and the
    worst, with its sign."""
    if not currents:
        raise MeasureError("currents are missing or empty")
    missing = [code for code in carry_codes() if code not in currents]
    if missing:
        raise MeasureError(f"no current at codes {', '.join(map(str, missing))}")
    lsb = (currents[FULL_SCALE] - currents[0]) / FULL_SCALE
    steps = {UNARY_STEP * k: currents[UNARY_STEP * k] - currents[UNARY_STEP * k - 1]
             for k in range(1, UNARY_COUNT + 1)}
    return measure.carry_errors(steps, lsb)


def ring_periods(time, ring_p, ring_n, start, end):
    """Rising zero crossings of ring_p - ring_n between start and end, which bound the ring's periods."""
    time = measure._times("time", time)
    ring_p = measure._vector("ring_p", ring_p)
    ring_n = measure._vector("ring_n", ring_n)
    measure._same_length(time=time, ring_p=ring_p, ring_n=ring_n)
    start, end = measure._scalar("start", start), measure._scalar("end", end)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"the window {start!r} to {end!r} s does not lie inside the record")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start!r} and {end!r} s")
    return measure.crossings(time[inside], (ring_p - ring_n)[inside], 0.0, required=False)


def converter_misses(time, ring_p, ring_n, clocks, level, start, end, least=LEAST_PERIODS):
    """The ring's periods between start and end, and for each clock of `clocks` (a dict of waves by
    name) the number of those periods that do not hold exactly one rising crossing of level. With
    fewer than `least` periods every clock counts one miss."""
    bounds = ring_periods(time, ring_p, ring_n, start, end)
    time = np.asarray(time, dtype=float)
    level = measure._scalar("level", level)
    if not clocks:
        raise MeasureError("no clocks to count")
    found = {}
    for name, clock in clocks.items():
        clock = measure._vector(name, clock)
        measure._same_length(time=time, **{name: clock})
        if bounds.size < least + 1:
            found[name] = 1
            continue
        counts = np.diff(np.searchsorted(measure.crossings(time, clock, level, required=False), bounds, side="left"))
        found[name] = int(np.count_nonzero(counts != 1))
    return max(bounds.size - 1, 0), found
