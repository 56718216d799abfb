"""Fitted behavioural loop: the Verilog-A oscillator and divider with the transistor detector"""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, spice, stimulus

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop_model.sp"
COSIM = ROOT / "build" / "cosim" / "mahtix_cosim.so"
OSDI = ROOT / "build" / "model" / "dco.osdi"
# Without the ring the deck runs clean at a 2.5 ps step; a run whose step collapses steps down to 0.6 ps
STEP_S = 2.5e-12
STEP_FLOOR_S = 0.6e-12
# Rise time of the model's divider output into its kit buffer
EDGE_S = 10e-12
FINE_LINES = [f"fu{k}" for k in range(15)] + [f"fb{k}" for k in range(6)]


@dataclass
class Fit:
    """Oscillator and divider figures measured on the transistors at one corner."""
    fmid: float
    band0: int
    band_step: float
    fine_lsb: float
    tau: float
    duty: float
    delay: float
    dead: float = 0.0

    def frequency(self, band, fine):
        return self.fmid * (1 + self.band_step) ** (self.band0 - band) * (1 + self.fine_lsb / self.fmid * (fine - 512))


def band_step(measured):
    """Relative frequency step a band from {band: frequency at mid-scale fine}, by a straight-line fit
    of the logarithm of frequency against band."""
    if len(measured) < 2:
        raise measure.MeasureError(f"a band step needs at least two bands, got {len(measured)}")
    bands = np.array(sorted(measured), dtype=float)
    frequencies = np.array([measured[band] for band in sorted(measured)], dtype=float)
    if np.any(frequencies <= 0) or not np.all(np.isfinite(frequencies)):
        raise measure.MeasureError("band frequencies must be positive and finite")
    slope = np.polyfit(bands, np.log(frequencies), 1)[0]
    if slope >= 0:
        raise measure.MeasureError("the band frequencies do not fall with the band code")
    return float(np.exp(-slope) - 1)


def card(fit, ndiv, phase0, start, vdd, fine0=512):
    return (f".model mahtix_fitted mahtix_dco vdd={vdd:g} fmid={fit.fmid:.9g} band0={fit.band0} "
            f"band_step={fit.band_step:.6g} fine_lsb={fit.fine_lsb:.6g} tau={fit.tau:.6g} dead={fit.dead:.6g} ndiv={ndiv} "
            f"duty={fit.duty:.6g} delay={fit.delay:.6g} phase0={phase0:.9g} start={start:.9g} fine0={fine0} "
            f"edge_time={EDGE_S:g}")


def drift_source(drift):
    """Vdrift: the oscillator's drift at a fixed code as a PWL of (times, drifts in ppm), or none."""
    if drift is None:
        return "Vdrift drift 0 0"
    times, values = (measure._vector(name, value) for name, value in zip(("drift times", "drifts"), drift))
    measure._same_length(times=times, drifts=values)
    if times.size < 2 or np.any(np.diff(times) <= 0) or times[0] < 0:
        raise measure.MeasureError("a drift needs two or more rising times from zero on")
    pairs = " ".join(f"{time:.12g} {value:.6g}" for time, value in zip(times, values))
    return f"Vdrift drift 0 PWL({pairs})"


def run(bench, name, at, fit, ndiv, edges, writes, stop, phase0, start, save, minutes=30, fine0=512, drift=None,
        step=STEP_S):
    """One run of the fitted loop at time step `step`, with the oscillator's drift at a fixed code where given;
    returns the result and the rising edges at the detector's inputs."""
    for path in (COSIM, OSDI):
        if not path.exists():
            raise spice.SimulationError(f"{path} is missing: run make all first")
    body = "\n".join([DECK.read_text(), card(fit, ndiv, phase0, start, at.vdd, fine0),
                      f'.model mahtix_logic d_cosim simulation="{COSIM}" delay=10p',
                      stimulus.reference_source(edges, at.vdd, stop), stimulus.port_sources(writes, edges, at.vdd),
                      drift_source(drift)])
    # The phase node has no operating point, so the run starts from initial conditions
    result = spice.Simulation(bench, name, at, levels=()).run(body, save=save, stop=stop, step=step, uic=True,
                                                                 floor=STEP_FLOOR_S, minutes=minutes)
    waves = result.waves
    level = at.vdd / 2
    return (result, measure.crossings(waves["time"], waves["v(ref)"], level),
            measure.crossings(waves["time"], waves["v(div)"], level))


def line_codes(waves, times, vdd, lines, active_high=True):
    """The fine code on 15 unary and 6 binary lines (waveform names in `lines`, unary first) at each
    time, reading each line at the first time point at or after it."""
    index = np.minimum(np.searchsorted(waves["time"], np.asarray(times)), len(waves["time"]) - 1)
    levels = np.array([waves[line][index] for line in lines])
    bits = (levels > vdd / 2) if active_high else (levels < vdd / 2)
    return 64 * bits[:15].sum(axis=0) + sum(bits[15 + k].astype(int) << k for k in range(6))


def fine_codes(waves, times, vdd):
    """The fine code that the model reads at each time, from its active-high lines."""
    return line_codes(waves, times, vdd, [f"v({line})" for line in FINE_LINES])


# Sequencer runs from reset

SEQUENCE_DECK = ROOT / "benches" / "model.sp"
VCO_OSDI = ROOT / "build" / "model" / "vco.osdi"
# Every line of the logic counts as high above half the supply, with a threshold 2 % of it wide
SHARPNESS = 0.02


def _high(node, vdd, inverted=False):
    sign = "-" if inverted else "+"
    return f"(0.5 * (1 {sign} tanh((v({node}) - {vdd / 2:g}) / {SHARPNESS * vdd:g})))"


def _table(code, values):
    if len(values) < 2:
        raise measure.MeasureError(f"a table needs at least two entries, got {len(values)}")
    return f"pwl({code}, {', '.join(f'{index}, {value:.9g}' for index, value in enumerate(values))})"


def frequency_source(ranges, vdd):
    """Bband, Bfine and Bfreq: the band and fine codes on the logic's lines, each as a voltage of one
    volt a code, and the oscillator frequency in GHz. Each mode (0 reduced swing, 1 fallback) gives
    every band's frequencies at fine 0 and at full scale, and the frequency runs straight between them:
    f = f0[band] + (f1023[band] - f0[band]) * fine / 1023."""
    for mode in (0, 1):
        if len(ranges[mode]) != 32 or any(len(pair) != 2 or not 0 < pair[0] < pair[1] for pair in ranges[mode]):
            raise measure.MeasureError(f"mode {mode} needs 32 bands, each with a positive frequency at fine 0 and a "
                                       "higher one at full scale")
    band = " + ".join(f"{1 << k} * {_high(f'bandn{k}', vdd, True)}" for k in range(5))
    fine = " + ".join([f"64 * {_high(f'fu{k}', vdd)}" for k in range(15)] +
                      [f"{1 << k} * {_high(f'fb{k}', vdd)}" for k in range(6)])
    # The codes are nodes of their own because Bfreq reads each of them several times. With the code
    # expressions written into Bfreq, a 3 us run from reset at ss took five times the CPU.
    rows = [f".func fallback_on() {{{_high('fallback', vdd)}}}", f"Bband band 0 V = {band}", f"Bfine fine 0 V = {fine}"]
    modes = []
    for mode in (0, 1):
        low, high = (_table("v(band)", [pair[end] / 1e9 for pair in ranges[mode]]) for end in (0, 1))
        modes.append(f"({low} + ({high} - {low}) * v(fine) / 1023)")
    rows.append(f"Bfreq freq 0 V = (1 - fallback_on()) * {modes[0]} + fallback_on() * {modes[1]}")
    return "\n".join(rows)


def comparator_source(tables, vdd):
    """Bcmp: the swing comparator's answer from the logic's trim and fallback lines, by mode a table
    of 16 answers (1 reached), against the trim code."""
    for mode in (0, 1):
        if len(tables[mode]) != 16 or any(value not in (0, 1) for value in tables[mode]):
            raise measure.MeasureError(f"mode {mode} needs 16 comparator answers of 0 or 1")
    trim = " + ".join(f"{1 << k} * {_high(f'trimn{k}', vdd, True)}" for k in range(4))
    rows = [f".func trim_code() {{{trim}}}"]
    parts = [_table("trim_code()", tables[mode]) for mode in (0, 1)]
    rows.append(f"Bcmp cmp 0 V = {vdd:g} * ((1 - fallback_on()) * {parts[0]} + fallback_on() * {parts[1]})")
    return "\n".join(rows)


def vco_card(fmid, tau, ndiv, delay, vdd):
    return (f".model mahtix_fitted mahtix_vco vdd={vdd:g} fmid={fmid:.9g} tau={tau:.6g} ndiv={ndiv} "
            f"delay={delay:.6g} edge_time={EDGE_S:g}")


def divider_source(duties, vdd):
    """Bratio and Bduty: the divider's ratio from the logic's NDIV lines, and its duty at that ratio
    from {ratio: measured duty}, straight between the measured ratios and held beyond them."""
    if len(duties) < 2:
        raise measure.MeasureError(f"the divider's duty needs at least two ratios, got {len(duties)}")
    ratios = sorted(duties)
    if any(not 0 < duties[ratio] < 1 for ratio in ratios):
        raise measure.MeasureError("every duty must lie between 0 and 1")
    ratio = " + ".join(f"{1 << k} * {_high(f'ndivn{k}', vdd, True)}" for k in range(5))
    table = ", ".join(f"{ratio_}, {duties[ratio_]:.6g}" for ratio_ in ratios)
    return "\n".join([f"Bratio ratio 0 V = {ratio}", f"Bduty duty 0 V = pwl(v(ratio), {table})"])


# Sequencer states as the STATUS register reads them
STATES = ("bias", "trim", "search", "acquire", "gear 1", "gear 2", "track", "locked", "cal_fail", "manual")
TRACE = ("v(state)", "v(band)", "v(fine)")


def trace_sources(vdd):
    """Bstate: the sequencer's state from the STATUS read-back lines, as a voltage of one volt a code.
    The band and fine codes are traced on the nodes of frequency_source."""
    state = " + ".join(f"{1 << k} * {_high(f'staten{k}', vdd, True)}" for k in range(4))
    return f"Bstate state 0 V = {state}"


def sequence_trace(waves, times):
    """The sequencer's state, band and fine code at each time, from the nodes of trace_sources and
    frequency_source; a node that is not within a tenth of a code fails."""
    index = np.minimum(np.searchsorted(waves["time"], np.asarray(times)), len(waves["time"]) - 1)
    found = []
    for name in TRACE:
        if name not in waves:
            raise measure.MeasureError(f"the trace has no {name}")
        values = waves[name][index]
        codes = np.rint(values)
        if np.any(np.abs(values - codes) > 0.1):
            bad = np.flatnonzero(np.abs(values - codes) > 0.1)[0]
            raise measure.MeasureError(f"{name} reads {values[bad]:.3f} at {times[bad]:.6g} s, no code")
        found.append(codes.astype(int))
    if np.any((found[0] < 0) | (found[0] >= len(STATES))):
        raise measure.MeasureError("the STATUS lines read a code that is no state")
    return tuple(found)


def sequence_steps(times, states, bands):
    """Times where the state or the band changes: a list of (time, state, band), the first sample
    included."""
    times = measure._vector("times", times)
    states = measure._vector("states", states).astype(int)
    bands = measure._vector("bands", bands).astype(int)
    measure._same_length(times=times, states=states, bands=bands)
    changes = np.flatnonzero((np.diff(states) != 0) | (np.diff(bands) != 0)) + 1
    return [(float(times[k]), int(states[k]), int(bands[k])) for k in np.append(0, changes)]


def longest_run(decisions):
    """The longest run of equal decisions (0 or 1) in a record."""
    decisions = measure._vector("decisions", decisions)
    if not np.all((decisions == 0) | (decisions == 1)):
        raise measure.MeasureError("decisions must hold only 0 and 1")
    breaks = np.flatnonzero(np.diff(decisions) != 0)
    edges = np.concatenate([[-1], breaks, [decisions.size - 1]])
    return int(np.max(np.diff(edges)))


def logic_levels(time, value, times, vdd):
    """The logic level (0 or 1) of a line at each of times; a level between a fifth and four fifths
    of the supply is no logic level and fails."""
    time = measure._times("time", time)
    value = measure._vector("value", value)
    measure._same_length(time=time, value=value)
    times = measure._vector("times", times)
    vdd = measure._scalar("vdd", vdd, positive=True)
    if times.min() < time[0] or times.max() > time[-1]:
        raise measure.MeasureError("a read time lies outside the record")
    levels = np.interp(times, time, value)
    middle = np.flatnonzero((levels > 0.2 * vdd) & (levels < 0.8 * vdd))
    if middle.size:
        raise measure.MeasureError(f"the line reads {levels[middle[0]]:.3g} V at {times[middle[0]]:.6g} s, "
                                   f"no logic level")
    return (levels > vdd / 2).astype(int)


def lock_events(time, lock_n, release, vdd):
    """Times after release at which the active-low lock line is asserted and at which it is lost, as
    two arrays."""
    release = measure._scalar("release", release)
    time = measure._times("time", time)
    lock_n = measure._vector("lock_n", lock_n)
    measure._same_length(time=time, lock_n=lock_n)
    level = measure._scalar("vdd", vdd, positive=True) / 2
    # The line starts low until the logic's first event, so only a rise after a fall is a loss
    below = lock_n < level
    if not np.any(below[1:] & ~below[:-1]):
        return np.array([]), np.array([])
    falls = measure.crossings(time, lock_n, level, "fall")
    rises = np.array([])
    if np.any(~below[1:] & below[:-1]):
        rises = measure.crossings(time, lock_n, level, "rise")
        rises = rises[rises > falls[0]]
    return falls[falls > release], rises[rises > release]


def lock_time(time, lock_n, release, vdd):
    """Time from release to the last assertion of the active-low lock line that holds to the end of the
    record, or None when lock is not held at the end or was never asserted after release. A lock that
    is lost and comes again counts from its last assertion."""
    assertions, _ = lock_events(time, lock_n, release, vdd)
    if not assertions.size or not lock_n[-1] < vdd / 2:
        return None
    return float(assertions[-1] - release)


def worst_lock(times, bound):
    """The worst lock time of several runs, each a time or None (no lock); a run that did not lock
    counts as the bound, and so does a time beyond it."""
    bound = measure._scalar("bound", bound, positive=True)
    if not times:
        raise measure.MeasureError("no lock times")
    found = []
    for value in times:
        if value is None:
            found.append(bound)
        else:
            found.append(min(measure._scalar("lock time", value), bound))
    return max(found)


def power_at(frequencies, powers, target):
    """Power at the target frequency, on the straight line through two measured points."""
    frequencies = measure._vector("frequencies", frequencies)
    powers = measure._vector("powers", powers)
    measure._same_length(frequencies=frequencies, powers=powers)
    target = measure._scalar("target", target, positive=True)
    if frequencies.size != 2 or abs(frequencies[1] - frequencies[0]) < 1e-6 * target:
        raise measure.MeasureError("power at a frequency needs two points at different frequencies")
    if np.any(powers <= 0) or np.any(frequencies <= 0):
        raise measure.MeasureError("frequencies and powers must be positive")
    slope = (powers[1] - powers[0]) / (frequencies[1] - frequencies[0])
    return float(powers[0] + slope * (target - frequencies[0]))


def acquisition_run(states, fines, acquire, tail):
    """The longest run of equal decisions over the last `tail` cycles of each stretch in state
    `acquire` that ends inside the record, each decision read from the sign of a change of the fine
    code from one cycle to the next; None without one."""
    states = measure._vector("states", states).astype(int)
    fines = measure._vector("fines", fines)
    measure._same_length(states=states, fines=fines)
    tail = measure._count("tail", tail, 2)
    inside = states == acquire
    longest = None
    for start in np.flatnonzero(inside & ~np.append(False, inside[:-1])):
        end = start
        while end + 1 < states.size and inside[end + 1]:
            end += 1
        if end == states.size - 1:
            continue
        steps = np.diff(fines[max(start, end + 1 - tail):end + 1])
        steps = steps[steps != 0]
        if steps.size:
            run = longest_run((steps < 0).astype(int))
            longest = run if longest is None else max(longest, run)
    return longest


def relock_time(time, lock_n, vdd, reads, states, written, bound):
    """Time from an NDIV write at `written` to the last assertion of lock, which must hold to the
    record's end, and None or the reason there is none: the loop must be locked at the write (lock
    asserted and not lost before it, and the state read last before it LOCKED), the first read after
    it must find band search, and lock must come again within bound of the write."""
    written = measure._scalar("written", written, positive=True)
    bound = measure._scalar("bound", bound, positive=True)
    reads = measure._times("reads", reads)
    states = measure._vector("states", states).astype(int)
    measure._same_length(reads=reads, states=states)
    before, after = states[reads < written], states[reads > written]
    if not before.size or not after.size:
        raise measure.MeasureError("the reads do not span the write")
    assertions, losses = lock_events(time, lock_n, 0.0, vdd)
    held = assertions[assertions < written]
    if not held.size or np.any((losses > held[-1]) & (losses < written)) or STATES[before[-1]] != "locked":
        return None, f"the loop was not locked when NDIV was written, state {STATES[before[-1]]}"
    if STATES[after[0]] != "search":
        return None, f"the write left the sequencer in {STATES[after[0]]}, not in band search"
    again = lock_time(time, lock_n, written, vdd)
    if again is None and np.any(assertions > written):
        return None, "lock came again but was lost before the record's end"
    if again is None or again > bound:
        return None, f"no lock within {1e6 * bound:g} us of the write"
    return again, None
