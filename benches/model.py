#!/usr/bin/env python3
"""Model bench: lock from reset in both modes, and the power of the two modes"""
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import dco as dco_bench  # noqa: E402
from benches import jitter as budget  # noqa: E402
from mahtix import dco, divider, jitter, loop_measure, measure, model, spice, stimulus, trim  # noqa: E402
from mahtix.dco import Step  # noqa: E402
from mahtix.stimulus import NDIV, PERIOD  # noqa: E402
from mahtix.trim import RESET_BAND, RESET_FINE  # noqa: E402

MODES = {0: "rs", 1: "fb"}
RATIOS = (13, 16, 19)
TARGET_HZ = 4.0e9

# The bias settles without the ring as in the dco bench, fallback from the settled reduced-swing bias,
# and each mode again at its searched trim code from its own bias at trim 8
BIAS_CHUNK_S = 64e-9
BIAS_STEP_S = 10e-12

# Bands: the dco bench's probe run starts the ring from the settled bias, and the band run follows from
# its end state with the dco bench's schedule over all 32 bands, so that every hold is sized for GUARD
# below the frequency interpolated from the probes. Each frequency is read over BAND_PERIODS periods at
# the end of a hold of five.
BAND_PERIODS = 2
TOP_BIT = dco.BANDS // 2

# Fine gain, time constant and supply current: one step of FINE_SPAN codes either side of mid-scale at
# the band nearest the target and back, each held FINE_HOLD, the first FINE_LEAD longer because the ring
# restarts. The step back parts the settled step from the bias's drift in the fit for the jitter budget,
# so the hold after it is run only where the budget runs.
FINE_SPAN = 128
FINE_HOLD = 16e-9
FINE_WINDOW = 4e-9
FINE_LEAD = 2e-9

# Runs from reset: NDIV written at the third edge, the first that the registers take after the release
# of reset, then the sequencer alone until lock, at most BOUND_S.
# The behavioural deck runs at a 100 ps maximum step: the detector samples the divider at the
# reference's own time points, and the divider's edges need no finer step to be counted.
NDIV_EDGE = 2
BOUND_S = 12e-6
STEP_S = 100e-12
MINUTES = 15

# The port reads STATUS between writes, so that the sequencer's state is on the read-back lines
STATUS = 8
ACQUIRE = 3
# Runs of equal decisions are read over the end of each acquisition, after the pull-in
RUN_TAIL = 64

# Relock: NDIV written from RELOCK_FROM to RELOCK_TO once the loop has had the time to lock that the
# specification allows from reset, and lock again within that time, since band search starts over
RELOCK_FROM, RELOCK_TO = 16, 13
RELOCK_WRITE_S = 8e-6
RELOCK_BOUND_S = 8e-6

# Runs from reset four at a time, one ngspice thread each. With all eight at once the three model runs
# of a signoff run put the machine's load near 34 while the loop runs, the longest, measured their
# oscillators, which then took 26 minutes in place of about 10.
RUNS_AT_ONCE = 4
# The specification sets random jitter at the slow corner, so the budget runs there alone
JITTER_CORNERS = ("ss",)


# Block measurements at the corner

def settle(at, presets, trim_code=8):
    first = dco.BIAS_SETTLE_S if presets is None else BIAS_CHUNK_S
    return dco.settle_bias("model", at, RESET_BAND, RESET_FINE, presets, first=first, chunk=BIAS_CHUNK_S,
                           step=BIAS_STEP_S, trim=trim_code)


def band_schedule(probes, ratio):
    """The holds of the band run and the (band, fine) code of each measured hold, in order, sized from
    the probes at fine 0 and band 31's ratio of full scale to fine 0."""
    if not probes or sorted(probes) != sorted(dco_bench.PROBES):
        raise measure.MeasureError(f"the probes hold bands {sorted(probes or ())}, not {sorted(dco_bench.PROBES)}")
    expected = measure.expected_bands(probes, dco.BANDS)
    steps, codes = dco_bench.schedule(expected, ratio, 0, dco.BANDS - 1, 2 + dco.LEAD_PERIODS + BAND_PERIODS)

    # Lead each change of the top band bit with LEAD_S unmeasured. In fallback at tt the ring took four
    # periods after it to come within 0.05 %, and a hold of five read band 15 at fine 0 0.16 % fast.
    led = []
    for previous, step in zip(steps, steps[1:]):
        if step.measured and (previous.band ^ step.band) & TOP_BIT:
            led.append(Step(step.band, step.fine, dco.LEAD_S, measured=False))
        led.append(step)
    steps = steps[:1] + led

    # End on a whole reference period, so that the next run's reference edges follow on
    total = sum(step.hold for step in steps)
    steps[-1].hold += math.ceil(total / dco.REFERENCE_S - 1e-6) * dco.REFERENCE_S - total
    return steps, codes


def bands(at, bias, trim_code):
    """Every band's frequencies at fine 0 and at full scale, as (fine 0, full scale) by band, at one
    trim code, and every node at the end of the run."""
    tag = f"bands, fallback {int(at.params['fallback'])}"
    before = spice.Simulation.thread_cpu()
    probes, ratio, state = dco_bench.probe("model", at, MODES[int(at.params["fallback"])], bias, trim_code)
    probed = spice.Simulation.thread_cpu() - before

    # Measure every band from the probe's end state
    steps, codes = band_schedule(probes, ratio)
    found, state = dco.hold_run("model", "bands", at, steps, state, keep=True, periods=BAND_PERIODS,
                                floor=dco.STEP_FLOOR_S, trim=trim_code)
    cpu = spice.Simulation.thread_cpu() - before
    measured = dict(zip(codes, [value for value in found if value is not None]))
    ranges = [(measured[(band, 0)], measured[(band, dco.FINE_MAX)]) for band in range(dco.BANDS)]

    # Compare the last hold with the probe, read before either jump
    drift = measured[(dco_bench.DRIFT_BAND, 0)] / probes[dco_bench.DRIFT_BAND] - 1
    print(f"{tag}: band {dco_bench.DRIFT_BAND} at fine 0 moved {100 * drift:+.4f} % from the probe to the end of "
          f"the run", flush=True)
    if abs(drift) > dco.SWEEP_DRIFT:
        raise spice.SimulationError(f"{tag}: the bias moved {100 * drift:+.3f} % during the run")

    # Both ends must fall with the band code
    for end, fine in enumerate((0, dco.FINE_MAX)):
        values = [pair[end] for pair in ranges]
        if any(not values[band] > values[band + 1] for band in range(dco.BANDS - 1)):
            raise measure.MeasureError(f"{tag}: the frequencies at fine {fine} do not fall with the band code: "
                                       + ", ".join(f"{value / 1e9:.4f}" for value in values))
    for band, (low, high) in enumerate(ranges):
        print(f"{tag}, band {band:2d}: {low / 1e9:.4f} GHz at fine 0, {high / 1e9:.4f} GHz at fine {dco.FINE_MAX}",
              flush=True)
    print(f"{tag}: both fine ends measured in one run of {1e9 * sum(step.hold for step in steps):.1f} ns after the "
          f"probe ({cpu:.0f} s of CPU, {probed:.0f} s of it in the probe)", flush=True)
    return ranges, state


def nearest_band(ranges):
    """The band whose frequencies at fine 0 and at full scale centre nearest the target."""
    return min(range(len(ranges)), key=lambda band: abs(sum(ranges[band]) / 2 - TARGET_HZ))


def fine_schedule(band, fitted):
    """The fine step's two codes, its schedule of (time, band, fine), the times of the step up and the
    step back, the windows read at the end of each hold, and the run's end. Without fitted the run ends
    at the step back, since only the fit over both steps for the jitter budget reads past it."""
    codes = (RESET_FINE - FINE_SPAN, RESET_FINE + FINE_SPAN)
    steps = [FINE_LEAD + FINE_HOLD, FINE_LEAD + 2 * FINE_HOLD]
    schedule = [(0.0, band, codes[0]), (steps[0], band, codes[1]), (steps[1], band, codes[0])]
    windows = [(end - FINE_WINDOW, end) for end in steps]
    stop = FINE_LEAD + 3 * FINE_HOLD if fitted else steps[1]
    return codes, schedule, steps, windows, stop


def fine_step(at, state, band, trim_code, fitted=True):
    """Fine step at one band and trim code, its gain printed: the time constant, the frequency and the
    oscillator deck's power at each hold's end, and the settled step for the jitter budget. With fitted,
    the step back is run too and the settled step fitted over both steps, else it is None."""
    codes, schedule, steps, windows, stop = fine_schedule(band, fitted)
    result = spice.Simulation("model", f"fine_{dco.tag(at)}_b{band}", at, dco.LEVELS).run(
        dco.body(at, schedule, trim_code, presets=state), save=["v(clk_i)", "i(vdd)"], stop=stop, step=dco.SPAN_STEP_S,
        floor=dco.STEP_FLOOR_S)
    time, clock = result.waves["time"], result.waves["v(clk_i)"]
    ends = [dco.window_frequency(time, clock, start, end, at.vdd) for start, end in windows]
    # Power of the oscillator deck (benches/dco.sp): sc_bias, fine DAC, replica, comparator, ring and
    # converters, the reference buffer and the output buffer with its load, all on the one supply
    powers = [measure.average_power(time, -result.waves["i(vdd)"], at.vdd, start, end) for start, end in windows]
    gain = (ends[1] - ends[0]) / (codes[1] - codes[0])
    if gain <= 0:
        raise measure.MeasureError(f"fine gain {gain:.3g} Hz per LSB at band {band} is not positive")
    edges = measure.crossings(time, clock, at.vdd / 2)
    tau = loop_measure.step_time_constant(edges[(edges > FINE_LEAD) & (edges < steps[1])], steps[0])
    text = (f"fine step, fallback {int(at.params['fallback'])}, band {band}: {ends[0] / 1e9:.5f} and "
            f"{ends[1] / 1e9:.5f} GHz at fine {codes[0]} and {codes[1]}, {gain / 1e6:.4f} MHz per LSB, time constant "
            f"{1e9 * tau:.2f} ns, power {1e3 * powers[0]:.4f} and {1e3 * powers[1]:.4f} mW")
    if not fitted:
        print(f"{text}, not run back ({result.cpu_seconds:.0f} s of CPU)", flush=True)
        return tau, ends, powers, None
    # Settled step with a dead time and a time constant over the step up and back, for the jitter budget
    step, fitted_tau, dead = loop_measure.settled_step(edges[edges > FINE_LEAD], steps, [1.0, -1.0])
    fitted = (step / (codes[1] - codes[0]), fitted_tau, dead)
    if fitted[0] <= 0:
        raise measure.MeasureError(f"the fitted fine gain {fitted[0]:.3g} Hz per LSB at band {band} is not positive")
    print(f"{text}; fitted {fitted[0] / 1e6:.4f} MHz per LSB settled after a dead time of {1e9 * dead:.2f} ns with "
          f"a time constant of {1e9 * fitted_tau:.2f} ns ({result.cpu_seconds:.0f} s of CPU)", flush=True)
    return tau, ends, powers, fitted


def settled(at, mode, presets):
    """The bias of one mode settled without the ring, from presets or from power-up."""
    at = at.replace(fallback=mode)
    print(f"{MODES[mode]}: settling the bias at {at}", flush=True)
    before = spice.Simulation.thread_cpu()
    bias = settle(at, presets)
    print(f"{MODES[mode]}: bias settled ({spice.Simulation.thread_cpu() - before:.0f} s of CPU)", flush=True)
    return bias


def oscillator(at, mode, reset, noise=None):
    """Trim search, bands and fine step of one mode. The comparator's table is taken from the bias
    settled at trim 8, and the bands and fine step run at the searched code from the bias settled again
    there. Given a pool in noise, the jitter budget's runs start in it from that same bias and code once
    the band nearest the target is known, and the fine step is run back and fitted for the budget."""
    at = at.replace(fallback=mode)
    tag = MODES[mode]
    trim_code, _, _, table = trim.searched("model", at, bias=reset)

    # Settle at the searched code, then measure the bands and the fine step there
    print(f"{tag}: settling the bias at trim {trim_code}", flush=True)
    bias = settle(at, reset, trim_code)
    ranges, state = bands(at, bias, trim_code)
    band = nearest_band(ranges)
    runs = None
    if noise is not None:
        print(f"{tag}: jitter budget started at band {band}, fine {RESET_FINE}, trim {trim_code}, estimated from "
              f"device noise", flush=True)
        runs = noise.submit(budget.mode_runs, at, (band, RESET_FINE), bias, measure_gain=False, trim=trim_code)
    tau, ends, powers, fitted = fine_step(at, state, band, trim_code, fitted=noise is not None)
    power = model.power_at(ends, powers, TARGET_HZ)
    return dict(table=table, trim=trim_code, bands=ranges, band=band, tau=tau, power=power, fitted=fitted,
                runs=runs)


# Runs from reset

def sequence(at, name, fits, tables, cuts, ratio, tau, writes, stop):
    """The fitted loop from reset with the sequencer, each write (edge, address, data) through the
    register port, which reads STATUS between the writes; the waves and the CPU time."""
    for path in (model.COSIM, model.VCO_OSDI):
        if not path.exists():
            raise spice.SimulationError(f"{path} is missing: run make all first")
    edges = 1e-9 + PERIOD * np.arange(int(stop / PERIOD) + 2)
    duties = {key: cut.duty for key, cut in cuts.items()}
    # The divider's ramp runs at the reference, so that its excess phase stays small at every ratio
    body = "\n".join([model.SEQUENCE_DECK.read_text(),
                      model.vco_card(ratio / PERIOD, tau, ratio, cuts[ratio].delay, at.vdd),
                      f'.model mahtix_logic d_cosim simulation="{model.COSIM}" delay=10p',
                      model.frequency_source([fit["bands"] for fit in fits], at.vdd),
                      model.divider_source(duties, at.vdd), model.comparator_source(tables, at.vdd),
                      model.trace_sources(at.vdd),
                      stimulus.port_sources(writes, edges, at.vdd, listen=STATUS)])
    save = ["v(lockn)", "v(calfailn)", "v(fallback)", *model.TRACE]
    # The phase node has no operating point, so the run starts from initial conditions
    result = spice.Simulation("model", name, at, ()).run(body, save=save, stop=stop, step=STEP_S, uic=True,
                                                            minutes=MINUTES)
    return result.waves, result.cpu_seconds


def trace(waves, writes, stop):
    """The sequencer's state, band and fine code a quarter period after each reference edge, leaving
    out the cycles where a write holds the port off STATUS."""
    edges = 1e-9 + PERIOD * np.arange(int((stop - 1e-9) / PERIOD))
    reads = edges + PERIOD / 4
    writing = np.zeros(reads.size, dtype=bool)
    for index, _, _ in writes:
        writing |= np.abs(reads - (1e-9 + PERIOD * index)) < PERIOD
    reads = reads[~writing & (reads > stimulus.PRESET_END + PERIOD)]
    states, bands, fines = model.sequence_trace(waves, reads)
    return reads, states, bands, fines


def story(reads, states, bands, fines):
    """One line of the sequencer's course: each state entered, its time, the bands it passed, and the
    longest run of equal decisions in acquisition."""
    parts = []
    steps = model.sequence_steps(reads, states, bands)
    for index, (time, state, band) in enumerate(steps):
        if parts and parts[-1][0] == state:
            parts[-1][2].append(band)
        else:
            parts.append((state, time, [band]))
    text = ", ".join(f"{model.STATES[state]} {1e6 * time:.3f} us"
                     + (f" (band {' '.join(map(str, bands_))})" if state >= 2 else "")
                     for state, time, bands_ in parts)
    longest = model.acquisition_run(states, fines, ACQUIRE, RUN_TAIL)
    return text + ("" if longest is None else f"; longest run of equal decisions over the last {RUN_TAIL} cycles "
                                              f"of an acquisition {longest}")


def microseconds(times):
    return ", ".join(f"{1e6 * time:.3f}" for time in times) + " us"


def locked_in_mode(waves, at, since):
    """The last lock after since that holds to the end (model.lock_time) or None, the times lock was
    lost, and cal_fail and fallback at the end."""
    locked = model.lock_time(waves["time"], waves["v(lockn)"], since, at.vdd)
    _, losses = model.lock_events(waves["time"], waves["v(lockn)"], since, at.vdd)
    failed = bool(waves["v(calfailn)"][-1] < at.vdd / 2)
    fallback = bool(waves["v(fallback)"][-1] > at.vdd / 2)
    return locked, losses, failed, fallback


def mode_tables(fits, mode):
    """Comparator tables by mode for a run of one row. In fallback the comparator never answers 1 at
    200 mV, so that the first trim fails."""
    tables = [fits[0]["table"], fits[1]["table"]]
    if mode:
        tables[0] = [0] * 16
    return tables


def lock_run(at, fits, cuts, mode, ratio):
    """Lock time from reset at one ratio in one mode, or None; every loss of lock is printed."""
    writes = [(NDIV_EDGE, NDIV, ratio)]
    stop = BOUND_S + stimulus.RESET_RELEASE
    waves, cpu = sequence(at.replace(fallback=0), f"lock_{MODES[mode]}_{dco.tag(at)}_n{ratio}", fits,
                          mode_tables(fits, mode), cuts, ratio, fits[mode]["tau"], writes, stop)
    locked, losses, failed, fallback = locked_in_mode(waves, at, stimulus.RESET_RELEASE)
    tag = f"{MODES[mode]} N = {ratio}"
    lost = f", lost at {microseconds(losses)}" if losses.size else ""
    if locked is None:
        print(f"{tag}: no lock held to {1e6 * BOUND_S:g} us of reset{lost}, cal_fail {int(failed)}, fallback "
              f"{int(fallback)}: counted as {1e6 * BOUND_S:g} us, which fails ({cpu:.0f} s of CPU)", flush=True)
    else:
        print(f"{tag}: lock {1e6 * locked:.3f} us after reset and held to {1e6 * BOUND_S:g} us{lost}, fallback "
              f"{int(fallback)} ({cpu:.0f} s of CPU)", flush=True)
    print(f"{tag}: sequencer {story(*trace(waves, writes, stop))}", flush=True)
    # A lock in the other mode is no lock of this row
    if fallback != bool(mode):
        print(f"{tag}: the run ended with fallback {int(fallback)}, which fails", flush=True)
        return None
    return locked


def relock_run(at, fits, cuts, mode):
    """Lock at RELOCK_FROM from reset, NDIV written to RELOCK_TO at RELOCK_WRITE_S: the time from that
    write to lock again, or None (model.relock_time)."""
    tag = MODES[mode]
    edge = int(round((RELOCK_WRITE_S + stimulus.RESET_RELEASE - 1e-9) / PERIOD))
    written = 1e-9 + PERIOD * edge
    stop = written + RELOCK_BOUND_S + PERIOD
    writes = [(NDIV_EDGE, NDIV, RELOCK_FROM), (edge, NDIV, RELOCK_TO)]
    waves, cpu = sequence(at.replace(fallback=0), f"relock_{tag}_{dco.tag(at)}_n{RELOCK_FROM}_n{RELOCK_TO}", fits,
                          mode_tables(fits, mode), cuts, RELOCK_FROM, fits[mode]["tau"], writes, stop)
    reads, states, bands, fines = trace(waves, writes, stop)
    print(f"{tag} relock: sequencer {story(reads, states, bands, fines)}", flush=True)
    again, reason = model.relock_time(waves["time"], waves["v(lockn)"], at.vdd, reads, states, written, RELOCK_BOUND_S)
    fallback = bool(waves["v(fallback)"][-1] > at.vdd / 2)
    _, losses = model.lock_events(waves["time"], waves["v(lockn)"], written, at.vdd)
    if losses.size:
        print(f"{tag} relock: lock lost at {microseconds(losses)}", flush=True)
    if again is not None and fallback != bool(mode):
        again, reason = None, f"the run ended with fallback {int(fallback)}"
    if again is None:
        print(f"{tag} relock: NDIV written from {RELOCK_FROM} to {RELOCK_TO} at {1e6 * written:.3f} us: {reason}, "
              f"which fails ({cpu:.0f} s of CPU)", flush=True)
    else:
        print(f"{tag} relock: NDIV written from {RELOCK_FROM} to {RELOCK_TO} at {1e6 * written:.3f} us, locked again "
              f"{1e6 * again:.3f} us after the write and held to {1e6 * stop:.3f} us ({cpu:.0f} s of CPU)", flush=True)
    return again


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="corner of the limits file when signoff does not set one")
    parser.add_argument("--runs", type=int, default=RUNS_AT_ONCE, help="lock runs side by side")
    parser.add_argument("--jitter", action=argparse.BooleanOptionalAction, default=None,
                        help="run the jitter budget (by default at the corners of JITTER_CORNERS alone)")
    args = parser.parse_args()
    at = spice.corner(args.corner)
    jitter_here = at.name in JITTER_CORNERS if args.jitter is None else args.jitter
    print(f"model bench at {at}", flush=True)

    # Measure the blocks: fallback settles from the reduced-swing bias, and each mode's trim search, bands
    # and fine step then run beside the other's, with the dividers beside them. The jitter budget's runs
    # start in their own pool, which is left running under the lock runs.
    with ThreadPoolExecutor(max_workers=len(MODES)) as noise:
        with ThreadPoolExecutor(max_workers=len(RATIOS) + 1) as threads:
            cutting = {ratio: threads.submit(divider.run, "model", at, ratio, TARGET_HZ) for ratio in RATIOS}
            pool = noise if jitter_here else None
            biases = [settled(at, 0, None)]
            measuring = threads.submit(oscillator, at, 0, biases[0], pool)
            biases.append(settled(at, 1, biases[0]))
            fits = [None, oscillator(at, 1, biases[1], pool)]
            fits[0] = measuring.result()
            cuts = {ratio: job.result()[0] for ratio, job in cutting.items()}
        if not jitter_here:
            print(f"jitter budget not run at {at.name}: it is judged at {', '.join(JITTER_CORNERS)} alone", flush=True)

        # Run the fitted loop from reset at each ratio, and relock after an NDIV write, the relocks first
        # because they run longest
        with ThreadPoolExecutor(max_workers=args.runs) as threads:
            relocking = {mode: threads.submit(relock_run, at, fits, cuts, mode) for mode in MODES}
            locking = {(mode, ratio): threads.submit(lock_run, at, fits, cuts, mode, ratio)
                       for mode in MODES for ratio in RATIOS}
            # Estimate the jitter with the fine step fitted here while the lock runs go on
            found = [budget.mode_estimate(fits[mode]["runs"].result(), fits[mode]["fitted"])
                     for mode in MODES if jitter_here]
            times = {mode: {ratio: locking[mode, ratio].result() for ratio in RATIOS} for mode in MODES}
            relocks = {mode: job.result() for mode, job in relocking.items()}

    for figures in found:
        budget.report(figures)
    for mode, name in MODES.items():
        print(f"trim_{name}_code = {fits[mode]['trim']}")
    for mode, name in MODES.items():
        for ratio, value in times[mode].items():
            print(f"lock_{name}_n{ratio}_us = {1e6 * (BOUND_S if value is None else value):.3f}")
        print(f"lock_{name}_us = {1e6 * model.worst_lock(list(times[mode].values()), BOUND_S):.3f}")
    # A missed relock prints no figure, so that its row fails
    for mode, name in MODES.items():
        if relocks[mode] is not None:
            print(f"relock_{name}_n{RELOCK_FROM}_n{RELOCK_TO}_us = {1e6 * relocks[mode]:.3f}")

    # Divider duty over the ratios
    low, high = divider.duty_range(cuts.values())
    print(f"divider_duty_min_pct = {100 * low:.2f}")
    print(f"divider_duty_max_pct = {100 * high:.2f}")

    # Power of the two modes at the target
    for mode, name in MODES.items():
        print(f"power_{name}_mw = {1e3 * fits[mode]['power']:.4f}")
    print(f"power_ratio_pct = {100 * fits[0]['power'] / fits[1]['power']:.2f}")
    # Count every ngspice run, since the budget's runs, the modes and the lock runs all go in this process's threads
    print(f"cpu_s = {spice.Simulation.cpu_seconds:.0f}")

    missed = [MODES[mode] for mode in MODES if relocks[mode] is None]
    if missed:
        print(f"relock missed: no relock within {1e6 * RELOCK_BOUND_S:g} us of the NDIV write in "
              + " and ".join(missed) + ", so no relock figure is printed there", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, jitter.JitterError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.Simulation.cpu_seconds:.0f}", file=sys.stderr)
        sys.exit(1)
