"""Divider runs shared by the loop and model benches"""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import loop_measure, measure, spice
from .dco import tag

BENCH = Path(__file__).resolve().parent.parent / "benches" / "divider.sp"
REFERENCE_S = 4e-9
CLOCK_EDGE = 20e-12
CLOCK_START_S = 200e-12
STEP_S = 1.5e-12
LEVELS = ("divider",)
# Periods of the divider left to start-up, then measured
START_PERIODS = 1
MEASURED_PERIODS = 2


@dataclass
class Divider:
    ratio: int
    duty: float
    delay: float


def ratio_sources(ratio, vdd):
    """Static sources for N = 2P + S: S on n0 and P on n4..n1."""
    if not 13 <= ratio <= 19:
        raise ValueError(f"division ratio {ratio} out of range")
    code = (ratio // 2) << 1 | ratio % 2
    return "\n".join(f"Vn{k} n{k} 0 {vdd * (code >> k & 1):g}" for k in range(5))


def body(at, ratio, clock_hz):
    """The divider bench deck with its ratio, its clock from CLOCK_START_S and the reference."""
    period = 1 / clock_hz
    return "\n".join([BENCH.read_text(), ratio_sources(ratio, at.vdd),
                      f"Vclk clksrc 0 PULSE(0 {at.vdd:g} {CLOCK_START_S:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
                      f"{period / 2 - CLOCK_EDGE:.6g} {period:.6g})",
                      f"Vref refsrc 0 PULSE(0 {at.vdd:g} 1n 30p 30p {REFERENCE_S / 2 - 30e-12:.6g} {REFERENCE_S:g})"])


def run(bench, at, ratio, clock_hz):
    """Duty cycle and clock-to-output delay of the transistor divider at one ratio, clocked at clock_hz.
    The delay runs from the clock's rising edge at the prescaler's input to the divider's rising edge."""
    period = 1 / clock_hz
    stop = (START_PERIODS + MEASURED_PERIODS + 0.5) * ratio * period
    name = f"divider_{tag(at)}_n{ratio}"
    result = spice.Simulation(bench, name, at, LEVELS).run(body(at, ratio, clock_hz), save=["v(clk)", "v(div)"],
                                                           stop=stop, step=STEP_S, uic=True)
    waves = result.waves
    level = at.vdd / 2
    rises = measure.crossings(waves["time"], waves["v(div)"], level, "rise")
    falls = measure.crossings(waves["time"], waves["v(div)"], level, "fall")
    clock = measure.crossings(waves["time"], waves["v(clk)"], level, "rise")
    rises = rises[rises > START_PERIODS * ratio * period]
    errors, counts = loop_measure.count_errors(rises, clock, ratio)
    if errors:
        raise spice.SimulationError(f"{name}: divider periods of {list(counts)} clock periods where {ratio} were set")
    duty = loop_measure.duty_cycle(rises, falls, MEASURED_PERIODS - 1)
    delay = float(loop_measure.edge_delays(clock, rises).mean())
    print(f"divider at N = {ratio}, {clock_hz / 1e9:.3f} GHz: duty {100 * duty:.1f} %, delay {1e12 * delay:.1f} ps "
          f"({result.cpu_seconds:.0f} s of CPU)", flush=True)
    return Divider(ratio, duty, delay), result.cpu_seconds


def settled_rise(time, output, clock, vdd, rise_time, held):
    """The divider's first rise after the first clock edge that stays above 90 % of vdd from rise_time
    to held after its crossing, and the clock edge before it, or (None, None) where no rise of the run
    does. The output can follow the supply up before the first clock edge, and the counter can leave a
    runt while it starts."""
    time, output, clock = (np.asarray(values, dtype=float) for values in (time, output, clock))
    if time.ndim != 1 or time.shape != output.shape or time.shape != clock.shape or len(time) < 2:
        raise measure.MeasureError("a divider edge needs time, output and clock of one length")
    clocks = measure.crossings(time, clock, vdd / 2, "rise")
    if not len(clocks):
        raise measure.MeasureError("the divider's clock never rose")
    try:
        rises = measure.crossings(time, output, vdd / 2, "rise")
    except measure.MeasureError:
        return None, None
    for rise in rises:
        if rise <= clocks[0] or rise + held >= time[-1]:
            continue
        if output[(time > rise + rise_time) & (time < rise + held)].min() > 0.9 * vdd:
            return float(rise), float(clocks[clocks < rise][-1])
    return None, None


def first_stop(stops, needed):
    """Index of the stop that a divider run should try first: the one that, run again to each later
    stop while the edge has not come, would have cost the runs so far the least simulated time.
    needed holds the index of the shortest stop that held the edge of each earlier run."""
    stops = [float(stop) for stop in stops]
    if not stops or any(later <= earlier for earlier, later in zip(stops, stops[1:])) or stops[0] <= 0:
        raise ValueError("a divider run needs rising positive stops")
    if any(not 0 <= index < len(stops) for index in needed):
        raise ValueError(f"stop indices {list(needed)} outside the {len(stops)} stops")
    if not needed:
        return 0
    costs = [sum(sum(stops[start:max(start, index) + 1]) for index in needed) for start in range(len(stops))]
    return int(np.argmin(costs))


def duty_range(cuts):
    """The lowest and highest duty of several measured dividers."""
    duties = [measure._scalar(f"duty at N = {getattr(cut, 'ratio', '?')}", getattr(cut, "duty", None)) for cut in cuts]
    if not duties:
        raise measure.MeasureError("no divider duty was measured")
    if any(not 0 < duty < 1 for duty in duties):
        raise measure.MeasureError("a divider duty lies outside 0 to 1")
    return min(duties), max(duties)
