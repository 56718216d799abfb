"""Fine DAC step measurements"""
import math

import numpy as np

from . import stimulus
from .measure import MeasureError, _times, _vector

UNARY, BINARY = 15, 6
FINE_MAX = 1023


def code_levels(fine, vdd):
    """The logic's levels ahead of the kit inverters for one fine code: unary lines from fine[9:6] as a
    thermometer, binary lines from fine[5:0], both active high."""
    if not 0 <= fine <= FINE_MAX:
        raise ValueError(f"fine code {fine} out of range")
    levels = {f"lu{k}_a": vdd * (fine // 64 > k) for k in range(UNARY)}
    levels |= {f"ll{k}_a": vdd * (fine >> k & 1) for k in range(BINARY)}
    return levels


def input_sources(schedule, vdd, edge):
    """PWL sources at the kit inverters' inputs for a list of (time, fine), each line at its logic
    level and moving with edges of `edge`."""
    if not schedule:
        raise ValueError("no codes to drive")
    levels = [(time, code_levels(fine, vdd)) for time, fine in schedule]
    lines = []
    for node in levels[0][1]:
        points = stimulus.stepped([(time, values[node]) for time, values in levels], edge)
        lines.append(f"V{node} {node} 0 PWL({stimulus.pwl(points)})")
    return "\n".join(lines)


def lsb_current(settled):
    """Current of one LSB from the settled currents by code: the least-squares slope over the codes."""
    if not settled or len(settled) < 2:
        raise MeasureError("an LSB needs the settled currents of two codes or more")
    codes = np.array(sorted(settled), dtype=float)
    currents = _vector("settled currents", [settled[code] for code in sorted(settled)])
    slope = np.polyfit(codes, currents, 1)[0]
    span = abs(slope) * (codes[-1] - codes[0])
    if not math.isfinite(slope) or span <= 1e-9 * np.max(np.abs(currents)):
        raise MeasureError(f"the settled currents give no LSB (slope {slope})")
    return abs(slope)


def step_errors(time, current, holds, settled, lsb):
    """The time integral of current less the settled current of each hold's code, over the hold, in
    LSB times ns. holds is a list of (start, end, code)."""
    time = _times("time", time)
    current = _vector("current", current)
    if time.size != current.size:
        raise MeasureError(f"{time.size} time points against {current.size} currents")
    if not lsb or not math.isfinite(lsb) or lsb <= 0:
        raise MeasureError(f"the LSB current {lsb} is not a positive number")
    if not holds:
        raise MeasureError("no holds to integrate")
    errors = []
    for start, end, code in holds:
        if code not in settled:
            raise MeasureError(f"no settled current for code {code}")
        if not end > start:
            raise MeasureError(f"the hold of code {code} from {start:.4g} s ends at {end:.4g} s")
        if start < time[0] or end > time[-1]:
            raise MeasureError(f"the hold of code {code} from {start:.4g} to {end:.4g} s lies outside the "
                               f"waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
        inside = (time > start) & (time < end)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"the hold of code {code} from {start:.4g} s holds fewer than two time points")
        span = np.concatenate(([start], time[inside], [end]))
        values = np.interp(span, time, current) - settled[code]
        area = float(np.sum((values[1:] + values[:-1]) * np.diff(span)) / 2)
        errors.append(area / lsb / 1e-9)
    return errors


def worst(errors):
    """The largest magnitude of the step errors."""
    if not errors:
        raise MeasureError("no step errors")
    values = _vector("step errors", errors)
    return float(np.max(np.abs(values)))
