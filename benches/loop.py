#!/usr/bin/env python3
"""Loop bench: a fitted settling run and closed transistor cycles started in lock"""
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mahtix import dco, divider, loop_measure, measure, model, spice, stimulus, trim  # noqa: E402
from mahtix.stimulus import BAND, CTRL, FINE, PERIOD, TRIM, control  # noqa: E402
from mahtix.trim import RESET_BAND, RESET_FINE  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop.sp"
# Every run of the whole deck starts the logic from reset at time zero, so it runs the logic in the
# wrapper that drives the preset band, fine code and mode from time zero until the logic's own writes
# reach them. No code then changes in the pre-roll.
COSIM = ROOT / "build" / "cosim_preset" / "mahtix_cosim.so"

TARGET_HZ = 4.0e9
DIVIDE = 16
GEAR_TRACKING = 3
# The first reference edge comes 1 ns after the start, as in the oscillator deck whose state the loop
# deck starts from, so that sc_bias misses no edge
FIRST_EDGE = 1e-9
STEP = dco.STEP_S

# Oscillator fit: the fine gain and its time constant from one step of FINE_SPAN codes either side of
# the reset code, each held FINE_HOLD
FINE_SPAN = 128
FINE_HOLD = 16e-9
FINE_WINDOW = 4e-9
# The ring restarts from the operating point, so the first code is held FINE_LEAD longer
FINE_LEAD = 2e-9
# The fitted model follows the fine code after a dead time with a pole, both fitted over the step from
# SHAPE_LEAD before it. The restart's drift lasts about 8 ns at ss, 125 C and would enter the fit's
# drift term.
SHAPE_LEAD = 8e-9

# Settling run: gear 0 from the closing edge with the fine code at mid-scale and the divider
# SETTLE_ERROR late, each acquisition gear GEAR_CYCLES, then tracking until HOLD cycles have held lock
SETTLE_CLOSE = 4
SETTLE_ERROR = 60e-12
GEAR_CYCLES = 32
HOLD = 64
WINDOW = 10e-12
SETTLE_MARGIN = 32
# A discrete model of gear 0 (two cycles of latency, 0.12 to 0.38 MHz a code, 60 ps of start error)
# came within 8 LSB and 50 ps of lock, and stayed there for 32 cycles, up to 26 cycles after the pull-in
# time above, at residuals of 0 to 250 LSB of either sign. The fitted run at tt in fallback, 77 LSB from
# the target, left gear 0 at the pull-in time with its code 71 LSB below the target and lost the phase.
RINGDOWN_CYCLES = 2 * GEAR_CYCLES
# The settling run starts at two thirds of the fitted deck's step, the step that it collapses to from
# 2.5 ps: it collapsed at 2.5 ps at tt in both modes and at ff, -40 C, and ran at 1.67 and 1.11 ps
# (clean-clone CI run of commit 51d49aa), after about 800 s of CPU in the runs that collapsed
SETTLE_STEP = 2 * model.STEP_S / 3
# A cycle of the fitted run: at most this many minutes of a slow machine. The run is bounded by its
# cycles; this wall-clock guard only stops a hung run. At 0.05 minutes a cycle it cut off the run at ff,
# -40 C in the clean-clone CI of commit 893d8fc, with three sign-off runs a core.
SETTLE_MINUTES_A_CYCLE = 0.2
# The long run of the whole deck, outside CI: the settling run's start and gears, at most this many cycles
LONG_CYCLES = 300

# Transistor run: the codes on the lines from time zero, the same mode, fine code and band written to
# the logic at edges 2 to 4 after the reset, the loop closed at CLOSE. A first pass in hold measures
# the divider over the periods from CLOSE on, and the run proper closes the loop for CLOSED_CYCLES
# with the reference stepped PHASE_STEP later at edge CLOSE + STEP_CYCLE.
CLOSE = 5
HOLD_PERIODS = 2
MIN_GAIN_SPAN = 4
# Ten closed cycles hold only two code steps of a correct loop: the one from the start and the one
# after the step, whose recovery then takes the rest (every transistor run of the preset start, at
# 12 ps). A cycle model of the tracking gear with the measured gains, time constants and two or three
# cycles of latency reaches the recovery's turn, and so a third code step, at every corner within 18
# cycles with a 6 ps step, which still recovers 5 ps or more over four cycles or more.
CLOSED_CYCLES = 18
STEP_CYCLE = 3
# The drift pass in hold covers the closed periods up to the recovery's end, which came at cycle 7 to 12
# at every point of the clean-clone CI of commit 734b569; the fitted run holds the last drift after it
DRIFT_PERIODS = 14
PHASE_STEP = 6e-12
START_ERROR = 5e-12
START_BOUND = 10e-12
LAND_MOVE = 50e-12
# The third pass is the start of the drift pass, which writes it on its way; the chain polls for it
PAUSE_POLL_S = 2.0
SIGN_THRESHOLD = 3e-12
OFFSET_BOUND_LSB = 1.0
# A pass judges at least this many decisions and code steps. A code step follows the decision taken
# LATENCY reference edges before it, and the fitted response to the code steps starts from the divider
# periods of the FIT_LEAD cycles before the loop closes.
MIN_DECISIONS = 4
MIN_CODE_STEPS = 3
# The whole deck departs from its fitted response to the code steps by up to 0.6 MHz (2 LSB) over the
# closed cycles at tt in fallback, so steps of fewer than KP codes (the integral's) are left out of
# that check, while every step is judged against its decision
LEAST_FITTED_STEP = 4
LATENCY = 2
FIT_LEAD = 2
# The recovery after the step must be at least this share of the fitted model's
MIN_RECOVERY_SHARE = 0.5
# The detector's decision passes an RC delay of about 1 ns and is read by the logic at the next edge
DECISION_DELAY = 3e-9
START_S = 0.8e-9
# The ring states span a divider period at the reset codes, 16 periods down to 2.5 GHz
RING_STATES_S = 6.5e-9
MINUTES_A_CYCLE = 1.0
SOURCES = {"vdd", "refsrc"}
FINE_LINES = [f"un{k}" for k in range(15)] + [f"ln{k}" for k in range(6)]
# Nets around the oscillator that have the same names in the dco bench and in mahtix. The
# reference buffer's inner node is among them: left at zero it sends a false edge into sc_bias.
DCO_NETS = {"ref", "clk_i", "clk_q", "cmp", "en", "fb", *FINE_LINES, *(f"b{k}" for k in range(5)),
            *(f"t{k}" for k in range(4))}
# Nodes that run with the ring: the ring and its banks and converters, the output buffer and its load,
# the divider and the detector. Taking them a time D later from one run of the whole deck, with the
# bias left as settled, moves every divider edge D earlier against the reference.
RING_NODES = ("xmahtix.xdco.ring", "xmahtix.xdco.xcell", "xmahtix.xdco.xbank", "xmahtix.xdco.xd2c",
              "xmahtix.xdco.spare", "xmahtix.clk_i", "xmahtix.clk_q", "xmahtix.xoutbuf.", "clkout", "xload.",
              "xmahtix.xdivider.", "xmahtix.div", "xmahtix.xbbpd.", "xmahtix.early", "xmahtix.xbufdiv.",
              "xmahtix.xbufearly.")


def cpu_note(label, seconds, spent):
    spent.append(seconds)
    print(f"{label}: {seconds:.0f} s of CPU, {sum(spent):.0f} s so far", flush=True)


# Oscillator and divider at the corner

def oscillator(at, code, bias):
    """The band nearest the target at mid-scale fine, the band frequencies met on the way, the fine step
    there, and the oscillator's state settled at the logic's reset codes, all at trim code `code`. The
    fine step gives the gain from the end of each hold and the time to 63 % of the step, and the pole
    and dead time fitted over the step for the fitted model."""
    base = dco.settle("loop", at, RESET_BAND, RESET_FINE, presets=dco.kicked(bias, at), trim=code)
    low, high, measured = 0, dco.BANDS - 1, {}
    while low <= high:
        band = (low + high) // 2
        measured[band] = dco.frequency("loop", at, band, RESET_FINE, base, trim=code)
        print(f"band {band}: {measured[band] / 1e9:.4f} GHz at fine {RESET_FINE}", flush=True)
        if measured[band] > TARGET_HZ:
            low = band + 1
        else:
            high = band - 1
    band = min(measured, key=lambda key: abs(measured[key] - TARGET_HZ))

    # Step the fine code once at that band: gain from the end of each hold, time constant from the step
    codes = (RESET_FINE - FINE_SPAN, RESET_FINE + FINE_SPAN)
    schedule = [(0.0, band, codes[0]), (FINE_LEAD + FINE_HOLD, band, codes[1])]
    stop = FINE_LEAD + 2 * FINE_HOLD
    result = spice.Simulation("loop", f"fine_{dco.tag(at)}_b{band}", at, dco.LEVELS).run(
        dco.body(at, schedule, code, presets=base), save=["v(clk_i)"], stop=stop, step=STEP)
    time, clock = result.waves["time"], result.waves["v(clk_i)"]
    ends = [dco.window_frequency(time, clock, end - FINE_WINDOW, end, at.vdd) for end in (schedule[1][0], stop)]
    gain = (ends[1] - ends[0]) / (codes[1] - codes[0])
    if gain <= 0:
        raise spice.SimulationError(f"fine gain {gain:.3g} Hz per LSB at band {band} is not positive")
    edges = measure.crossings(time, clock, at.vdd / 2)
    tau = loop_measure.step_time_constant(edges[edges > FINE_LEAD], schedule[1][0])
    measured[band] = (ends[0] + ends[1]) / 2
    _, pole, dead = loop_measure.settled_step(edges[edges > schedule[1][0] - SHAPE_LEAD], [schedule[1][0]], [1])
    print(f"band {band}: fine gain {gain / 1e6:.4f} MHz per LSB, time constant {1e9 * tau:.2f} ns, "
          f"{measured[band] / 1e9:.5f} GHz at fine {RESET_FINE}; pole {1e9 * pole:.2f} ns after {1e9 * dead:.2f} ns "
          f"of dead time", flush=True)
    return band, measured, gain, tau, base, (pole, dead)


def fitted(at, spent):
    # Run the divider beside the oscillator's measurements
    with ThreadPoolExecutor(max_workers=1) as pool:
        cutting = pool.submit(divider.run, "loop", at, DIVIDE, TARGET_HZ)
        before = spice.Simulation.thread_cpu()
        code, passed, bias, _ = trim.searched("loop", at)
        band, measured, gain, tau, base, (pole, dead) = oscillator(at, code, bias)
        cpu_note("oscillator", spice.Simulation.thread_cpu() - before, spent)
        cut, cpu = cutting.result()
    cpu_note("divider", cpu, spent)
    fit = model.Fit(fmid=measured[band], band0=band, band_step=model.band_step(measured), fine_lsb=gain, tau=pole,
                    duty=cut.duty, delay=cut.delay, dead=dead)
    print(f"fit: {fit.fmid / 1e9:.5f} GHz at band {band}, band step {100 * fit.band_step:.2f} %, "
          f"{gain / 1e6:.4f} MHz per LSB, pole {1e9 * pole:.2f} ns after {1e9 * dead:.2f} ns, divider duty "
          f"{100 * cut.duty:.1f} %, delay {1e12 * cut.delay:.1f} ps", flush=True)
    return fit, base, (gain, tau), (code, passed)


# Fitted runs

def edge_times(count, shift=0.0, from_edge=None):
    edges = FIRST_EDGE + PERIOD * np.arange(count)
    if from_edge is not None:
        edges[from_edge:] += shift
    return edges


def placed_phase(at, fit, name, close, error, fine0=512):
    """phase0 that puts the fitted divider `error` after the reference at the detector at edge close,
    from a short run at phase0 = 0; the model runs at band0 and fine0 until that edge."""
    edges = edge_times(close + 2)
    stop = edges[close] + PERIOD / 2
    _, reference, div = model.run("loop", f"{name}_place", at, fit, DIVIDE, edges, [], stop, 0.0,
                                  edges[close], ["v(ref)", "v(div)"], fine0=fine0)
    ref_edge = reference[np.argmin(abs(reference - edges[close]))]
    first = div[np.argmin(abs(div - ref_edge))] - ref_edge
    # A later divider edge needs less phase at the start
    before = fit.frequency(fit.band0, fine0)
    return -before * ((error - first) % (DIVIDE / before)), edges[close]


def gear_schedule(residual, mode, close):
    """Gear writes from gear 0 at the closing edge through gears 1 and 2 into tracking, the cycles of
    gear 0, and the edge at which tracking starts, for a start `residual` LSB from the target."""
    # Gear 0 pulls the integral in at about KI * KP / residual LSB a cycle while the phase slips (KI = 2,
    # KP = 32), which takes 1.5 times the residual squared over 2 KI KP cycles, and the integral then
    # rings down about its end value for RINGDOWN_CYCLES more
    acquisition = int(max(2 * GEAR_CYCLES, 1.5 * residual ** 2 / (2 * 2 * 32))) + RINGDOWN_CYCLES
    tracking = close + acquisition + 2 * GEAR_CYCLES
    writes = [(close, CTRL, control(mode, 1, 0)), (close + acquisition, CTRL, control(mode, 1, 1)),
              (close + acquisition + GEAR_CYCLES, CTRL, control(mode, 1, 2)),
              (tracking, CTRL, control(mode, 1, GEAR_TRACKING))]
    return writes, acquisition, tracking


def settling_run(at, fit, mode):
    """The fitted loop from the preset band with the fine code at mid-scale, the divider SETTLE_ERROR late
    and gear 0, stepped through the gears into tracking; passes when lock holds HOLD cycles in tracking."""
    residual = abs(TARGET_HZ - fit.fmid) / fit.fine_lsb
    gears, acquisition, tracking = gear_schedule(residual, mode, SETTLE_CLOSE)
    count = tracking + HOLD + SETTLE_MARGIN
    writes = [(2, CTRL, control(mode, 0, 0)), (3, BAND, fit.band0)] + gears
    name = f"settle_{dco.tag(at)}"
    phase0, start = placed_phase(at, fit, name, SETTLE_CLOSE, SETTLE_ERROR)
    edges = edge_times(count + 1)
    stop = edges[count - 1] + PERIOD / 2
    print(f"settling run: {residual:.0f} LSB from the target at mid-scale, gear 0 for {acquisition} cycles, "
          f"tracking from cycle {tracking - SETTLE_CLOSE}, {count} cycles in all", flush=True)
    save = ["v(ref)", "v(div)"] + [f"v({line})" for line in model.FINE_LINES]
    result, reference, div = model.run("loop", name, at, fit, DIVIDE, edges, writes, stop, phase0, start, save,
                                       minutes=SETTLE_MINUTES_A_CYCLE * count + 5, step=SETTLE_STEP)
    reference = reference[reference > edges[SETTLE_CLOSE] - PERIOD / 2]
    errors, slips = measure.edge_pairs(reference, div, PERIOD)
    codes = model.fine_codes(result.waves, reference + PERIOD / 2, at.vdd)
    check = measure.lock_check(reference[tracking - SETTLE_CLOSE:], div, PERIOD, hold=HOLD, window=WINDOW)
    held = codes[tracking - SETTLE_CLOSE + (check.settle_cycle or 0):]
    fine = int(round(np.mean(held)))
    print(f"settling run: start error {1e12 * errors[0]:+.1f} ps, {slips} slips; locked {int(check.locked)}, "
          f"held {check.held_cycles} cycles from tracking cycle {check.settle_cycle}, mean error "
          f"{1e12 * check.mean_error:+.2f} ps, peak {1e12 * check.peak_error:+.2f} ps, mean code {np.mean(held):.2f} "
          f"({result.cpu_seconds:.0f} s of CPU)", flush=True)
    return check, errors, codes, fine, tracking - SETTLE_CLOSE, result.cpu_seconds


# Transistor runs

def deck(at, edges, writes, presets, stop, codes):
    library = COSIM
    if not library.exists():
        raise spice.SimulationError(f"no logic library at {library}: run make cosim first")
    port = stimulus.port_sources(writes, edges, at.vdd, stimulus.preset_word(int(at.params["fallback"]), *codes))
    preset = " ".join(f"v({node})={value:.9g}" for node, value in presets.items())
    return "\n".join([DECK.read_text(), f'.model mahtix_logic d_cosim simulation="{library}" delay=10p',
                      stimulus.reference_source(edges, at.vdd, stop), port,
                      f".ic {preset}"])


def run_whole(name, at, edges, writes, presets, stop, save, codes, uic=False, pause=None):
    """The whole deck with the band and fine code of `codes` on the lines from time zero."""
    result = spice.Simulation("loop", name, at).run(deck(at, edges, writes, presets, stop, codes), save=save, stop=stop,
                                                    step=STEP, minutes=MINUTES_A_CYCLE * stop / PERIOD + 10, uic=uic,
                                                    pause=pause)
    return result


def paused_place(path, running, at, name):
    """The divider's place at the closing edge from the waves that a hold pass with pause, running in
    another thread (the future `running`), writes to path on its way; fails where the pass ends or fails
    without them."""
    while not path.exists():
        if running.done():
            running.result()
            raise spice.SimulationError(f"{name}: the pass ended without writing {path}")
        time.sleep(PAUSE_POLL_S)
    edges = edge_times(CLOSE + 1)
    waves = spice.read_waves(path, edges[CLOSE] + PERIOD / 4, name)
    return divider_place(*detector_edges(waves, at.vdd), edges)


def detector_edges(waves, vdd):
    return (measure.crossings(waves["time"], waves["v(xmahtix.ref)"], vdd / 2),
            measure.crossings(waves["time"], waves["v(xmahtix.div)"], vdd / 2))


def ring_states(at, base, spent, codes):
    """Every node of the loop deck at a consistent start, and the ring's nodes over a divider period
    after it. A short run from initial conditions gives the divider, detector and interface their state,
    the oscillator keeping its settled one; the TSPC nodes of the divider float at DC, so the operating
    point needs them all. A second run goes on from there for a reference period."""
    held = {f"xmahtix.{node}": value for node, value in base.items()
            if node.startswith(("xdco.", "xrefbuf.")) or node in DCO_NETS}
    edges = edge_times(2)
    tag = dco.tag(at)
    first = run_whole(f"start_{tag}", at, edges, [], held | {"vdd": at.vdd}, START_S, "all", codes, uic=True)
    cpu_note("start of the whole deck", first.cpu_seconds, spent)
    state = {node: value for node, value in dco.snapshot(first.waves).items()
             if node not in SOURCES and not node.startswith("c_")}
    ring = sorted(node for node in state if node.startswith(RING_NODES))
    if not any(node.startswith("xmahtix.xdivider.") for node in ring):
        raise spice.SimulationError("the start run saved no divider node")
    second = run_whole(f"ring_{tag}", at, edges, [], state | {"vdd": at.vdd}, RING_STATES_S,
                       [f"v({node})" for node in ring], codes, uic=True)
    cpu_note("ring states over a divider period", second.cpu_seconds, spent)
    return state | held, ring, second.waves


def advanced(start, ring, waves, cycles):
    """The start state with the ring's nodes taken where the ring has run `cycles` periods further, by
    the edges of clk_q; returns the state and the periods of the nearest time point."""
    clock = waves["v(xmahtix.clk_q)"]
    edges = measure.crossings(waves["time"], clock, 0.5 * max(clock))
    index, periods = loop_measure.ring_advance(waves["time"], edges, cycles)
    state = dict(start) | {node: float(waves[f"v({node})"][index]) for node in ring}
    return state, periods


def preset_writes(mode, band, fine, trim_code):
    return [(1, TRIM, trim_code), (2, CTRL, control(mode, 0, GEAR_TRACKING)), (3, FINE, fine), (4, BAND, band)]


def fine_codes(waves, times, vdd):
    """The fine code at the DAC at each time, read back from its active-low lines."""
    return model.line_codes(waves, times, vdd, [f"v(xmahtix.{line})" for line in FINE_LINES], active_high=False)


def code_steps(waves, vdd):
    """Times and sizes of the changes of the fine code at the DAC."""
    return loop_measure.code_steps(waves["time"], fine_codes(waves, waves["time"], vdd))


def divider_place(reference, div, edges):
    """The divider's edge less the reference's at the closing edge, from the edges of both."""
    ref_edge = reference[np.argmin(abs(reference - edges[CLOSE]))]
    return div[np.argmin(abs(div - ref_edge))] - ref_edge


def hold_pass(at, mode, band, code, trim_code, label, state, gain, spent, whole, periods=HOLD_PERIODS, pause=False):
    """The whole deck in hold at one code from a state for `periods` periods from the closing edge: the
    divider's frequency over the first HOLD_PERIODS of them, its place against the reference at that
    edge, and the drift of the frequency over them all (None over HOLD_PERIODS alone). With no periods
    the run ends a quarter period after the closing edge and gives the place alone (frequency None).
    With pause, the run writes its waves up to that end on the way (paused_place reads them)."""
    edges = edge_times(CLOSE + periods + 1)
    stop = edges[CLOSE + periods] + PERIOD / 4
    result = run_whole(f"{label}_{dco.tag(at)}", at, edges, preset_writes(mode, band, code, trim_code), state, stop,
                       ["v(xmahtix.ref)", "v(xmahtix.div)"], (band, code, trim_code),
                       pause=edges[CLOSE] + PERIOD / 4 if pause else None)
    cpu_note(f"whole deck in hold at fine {code} ({label} pass)", result.cpu_seconds, spent)
    whole.append((result.cpu_seconds, CLOSE + periods + 0.25))
    reference, div = detector_edges(result.waves, at.vdd)
    error = divider_place(reference, div, edges)
    if not periods:
        print(f"whole deck in hold at fine {code} ({label} pass): divider {1e12 * error:+.1f} ps from the reference "
              f"at the closing edge", flush=True)
        return None, error, None
    frequency = loop_measure.divider_frequency(div, DIVIDE, edges[CLOSE], edges[CLOSE + HOLD_PERIODS] + PERIOD / 2)
    print(f"whole deck in hold at fine {code} ({label} pass): {frequency / 1e9:.6f} GHz from the closing edge, "
          f"{(TARGET_HZ - frequency) / gain:+.2f} LSB from the target at the bench's gain; divider "
          f"{1e12 * error:+.1f} ps from the reference at the closing edge", flush=True)
    drift = None
    if periods > HOLD_PERIODS:
        drift = loop_measure.frequency_drift(div, DIVIDE, edges[CLOSE], edges[CLOSE + HOLD_PERIODS] + PERIOD / 2, stop)
        print(f"whole deck in hold at fine {code} ({label} pass): drift " + " ".join(
            f"{value * frequency / 1e6 / gain:+.2f}" for value in drift[1]) + " LSB over the periods from the closing edge",
            flush=True)
    return frequency, error, drift


def second_pass(hold, state, fine, held, first_code, gain):
    """The second pass in hold, at first_code from the state placed by the first: the whole deck's gain,
    the code corrected once more, and the divider's place at the closing edge. A step of a few codes
    gives the gain no better than the oscillator bench does, so under MIN_GAIN_SPAN codes from the
    first pass's the pass ends at the closing edge with the place alone, the bench's gain stands and
    the code stays where the first pass put it; the drift pass reads the frequency there."""
    if abs(first_code - fine) < MIN_GAIN_SPAN:
        _, placed, _ = hold(first_code, "place", state, 0)
        print(f"whole deck: fine {first_code} is {first_code - fine:+d} LSB from the first pass's, under "
              f"{MIN_GAIN_SPAN}, so the bench's gain stands", flush=True)
        return gain, first_code, placed
    again, placed, _ = hold(first_code, "place", state)
    whole_gain = (again - held) / (first_code - fine)
    if whole_gain <= 0:
        raise spice.SimulationError(f"the whole deck's fine gain {whole_gain:.3g} Hz per LSB is not positive")
    offset = (TARGET_HZ - again) / whole_gain
    corrected = min(max(int(round(first_code + offset)), 0), dco.FINE_MAX)
    print(f"whole deck: {whole_gain / 1e6:.4f} MHz per LSB, {offset:+.2f} LSB from the target at fine {first_code}",
          flush=True)
    return whole_gain, corrected, placed


def transistor_run(at, base, band, fine, trim_code, gain, tau, mode, spent):
    tag = dco.tag(at)

    # Settle the oscillator again at the run's codes, since a band change moves the bias for tens of
    # nanoseconds and the whole deck has only its pre-roll before the loop closes
    before = spice.Simulation.thread_cpu()
    base = dco.settle("loop", at, band, fine, presets=base, trim=trim_code)
    cpu_note(f"oscillator settled at band {band}, fine {fine}", spice.Simulation.thread_cpu() - before, spent)
    start, ring, ring_waves = ring_states(at, base, spent, (band, fine, trim_code))
    hold_state, _ = advanced(start, ring, ring_waves, 0.0)
    save = ["v(xmahtix.ref)", "v(xmahtix.div)"]
    whole = []

    # Measure the whole deck in hold at the settling run's code, then again at the code corrected by the
    # fine gain with the ring's nodes taken where they place the divider. The first pass gives the
    # divider's place and the frequency, the second the place as it comes from the ring's new point in
    # its cycle, and the whole deck's own gain where the code moved by MIN_GAIN_SPAN or more.
    def hold(code, label, state, periods=HOLD_PERIODS, pause=False):
        return hold_pass(at, mode, band, code, trim_code, label, state, gain, spent, whole, periods, pause)

    # Ring periods that move the divider by a time at the target, and a reference period of them
    periods = lambda time: time * TARGET_HZ
    cycle = periods(PERIOD)
    held, error, _ = hold(fine, "hold", hold_state)
    per_code = -gain / TARGET_HZ * (edge_times(CLOSE + 1)[CLOSE] - tau)
    first_code = min(max(int(round(fine + (TARGET_HZ - held) / gain)), 0), dco.FINE_MAX)
    aimed = periods(error + per_code * (first_code - fine) - START_ERROR) % cycle
    state, aimed = advanced(start, ring, ring_waves, aimed)
    whole_gain, corrected, placed = second_pass(hold, state, fine, held, first_code, gain)

    # Place the divider from the second pass: the corrected code moves it by per_code a code at the
    # closing edge, and the ring's nodes taken some periods further move it earlier by as many periods
    moved = per_code * (corrected - first_code)
    cycles = (aimed + periods(placed + moved - START_ERROR)) % cycle
    state, cycles = advanced(start, ring, ring_waves, cycles)
    print(f"fine corrected to {corrected}; divider {1e12 * placed:+.1f} ps at {aimed:.3f} periods further, expected "
          f"{1e12 * moved:+.1f} ps from the code, ring nodes taken {cycles:.3f} periods further", flush=True)

    # A move of the ring's nodes lands within about 4 % of its size. A last move of up to LAND_MOVE lands
    # within about 2 ps of the aim, and the run proper starts from it. A longer one (103 ps at ff, -40 C,
    # which left the start 8.5 ps late with no third pass, so that the fitted run read no recovery) is
    # measured by a third pass in hold at the corrected code, ending at the closing edge, whose place sets
    # a last small move. The state placed by the second pass, held at the corrected code over the closed
    # cycles, gives the drift of the frequency at this code from this start, which drives the fitted run;
    # it runs beside the closed run. The third pass is the drift pass's start: a separate run to the
    # closing edge gave the same time points and waves but the last (the clean-clone CI run of commit
    # 51d49aa at tt), so the drift pass writes its waves there on its way and the third pass is read
    # from them.
    closing = state
    drift_name = f"drift_{dco.tag(at)}"
    landing = spice.Simulation("loop", drift_name, at).paused
    landing.unlink(missing_ok=True)
    with ThreadPoolExecutor(max_workers=1) as pool:
        drifting = pool.submit(hold, corrected, "drift", state, DRIFT_PERIODS, True)
        last_move = abs(cycles - aimed) / TARGET_HZ
        if last_move > LAND_MOVE:
            landed = paused_place(landing, drifting, at, drift_name)
            print(f"whole deck in hold at fine {corrected} (land pass, the drift pass's start): divider "
                  f"{1e12 * landed:+.1f} ps from the reference at the closing edge", flush=True)
            nudged = (cycles + periods(landed - START_ERROR)) % cycle
            closing, nudged = advanced(start, ring, ring_waves, nudged)
            print(f"divider {1e12 * landed:+.2f} ps at fine {corrected} and {cycles:.3f} periods further, ring nodes "
                  f"taken {nudged:.3f} periods further", flush=True)
        else:
            print(f"last move {1e12 * last_move:.1f} ps, within {1e12 * LAND_MOVE:.0f} ps, so "
                  f"no third pass", flush=True)

        # Close the loop in the tracking gear, with the reference's phase stepped once
        count = CLOSE + CLOSED_CYCLES
        edges = edge_times(count + 2, PHASE_STEP, CLOSE + STEP_CYCLE)
        stop = edges[count] + DECISION_DELAY
        writes = preset_writes(mode, band, corrected, trim_code) + [(CLOSE, CTRL, control(mode, 1, GEAR_TRACKING))]
        save += ["v(xmahtix.early)", "v(xmahtix.clk_q)", "v(clkout)", "i(vdd)"] + [f"v(xmahtix.{line})" for line in FINE_LINES]
        second = run_whole(f"loop_{tag}", at, edges, writes, closing, stop, save, (band, corrected, trim_code))
        cpu_note("whole deck, closed loop", second.cpu_seconds, spent)
        final, drift_start, drift = drifting.result()
    print(f"drift pass: divider {1e12 * drift_start:+.2f} ps from the reference at the closing edge", flush=True)
    whole.append((second.cpu_seconds, count + DECISION_DELAY / PERIOD))
    whole_cpu, whole_cycles = np.sum(whole, axis=0)
    return judge_cycles(second.waves, edges, at, corrected, whole_gain, tau) | dict(
        corrected=corrected, band=band, frequency=final, drift=drift,
        cpu_per_cycle=whole_cpu / whole_cycles)


def judge_cycles(waves, edges, at, corrected, whole_gain, tau):
    """Every check of the closed transistor cycles but the recovery, which needs the fitted run, with
    power and spur over the cycles."""
    # The decisions of the LATENCY edges before the close make the first code steps
    reference, div = detector_edges(waves, at.vdd)
    decided = reference[reference > edges[CLOSE - LATENCY] - PERIOD / 2][:CLOSED_CYCLES + LATENCY]
    reference = decided[LATENCY:]
    errors, slips = measure.edge_pairs(reference, div, PERIOD)

    # What remains of the offset: the divider's frequency over the cycles before the step, less what
    # the code's moves from the loaded code explain at the whole deck's gain
    before = (reference[0] - tau, reference[STEP_CYCLE] - tau)
    codes_before = fine_codes(waves, np.linspace(*before, 64 * STEP_CYCLE), at.vdd)
    remaining = ((loop_measure.divider_frequency(div, DIVIDE, reference[0], reference[STEP_CYCLE]) - TARGET_HZ) / whole_gain
                 - (codes_before.mean() - corrected))

    # Count, sign and reversal checks
    decisions = (np.interp(decided + DECISION_DELAY, waves["time"], waves["v(xmahtix.early)"]) > at.vdd / 2).astype(float)
    early = decisions[LATENCY:]
    clock = measure.crossings(waves["time"], waves["v(xmahtix.clk_q)"], at.vdd / 2)
    closed_div = div[(div > reference[0] - PERIOD / 2) & (div < reference[-1] + PERIOD / 2)]
    counts, _ = loop_measure.count_errors(closed_div, clock, DIVIDE)
    signs, judged = loop_measure.sign_errors(errors, early, SIGN_THRESHOLD)
    turns = loop_measure.reversals(early)

    # Code steps: in the sign of their decision, and moving the divider against the fitted response
    step_times, step_sizes = code_steps(waves, at.vdd)
    keep = (step_times > reference[0]) & (step_times < reference[-1] + PERIOD / 2)
    step_times, step_sizes = step_times[keep], step_sizes[keep]
    follow, followed, code_errors, code_judged = 0, 0, None, None
    if step_times.size:
        follow, followed = loop_measure.code_follow_errors(decided, decisions, step_times, step_sizes, LATENCY)
        fitted_div = div[(div > edges[CLOSE - FIT_LEAD] - PERIOD / 2) & (div < reference[-1] + PERIOD / 2)]
        code_errors, code_judged, _ = loop_measure.fitted_code_step_errors(step_times, step_sizes, fitted_div, DIVIDE,
                                                                          whole_gain, tau, least=LEAST_FITTED_STEP)
    codes = fine_codes(waves, reference + DECISION_DELAY, at.vdd)
    for cycle, (value, decision, code) in enumerate(zip(errors, early, codes)):
        print(f"cycle {cycle:2d}: divider {1e12 * value:+7.2f} ps, {'early' if decision else 'late '}, fine {code}",
              flush=True)
    passed = (abs(errors[0]) <= START_BOUND and abs(remaining) <= OFFSET_BOUND_LSB and slips == 0 and counts == 0
              and signs == 0 and judged >= MIN_DECISIONS and follow == 0 and followed >= MIN_CODE_STEPS
              and code_errors in (0, None) and turns >= 1)
    fit_note = (f"{code_errors} of {code_judged} code steps the wrong way against the fitted response"
                if code_errors is not None else "no fitted response to judge the code steps by (not part of the pass)")
    print(f"transistor cycles: start {1e12 * errors[0]:+.2f} ps, {remaining:+.2f} LSB left, {counts} count errors, "
          f"{signs} of {judged} decisions of the wrong sign, {follow} of {followed} code steps against their "
          f"decision, {fit_note}, {turns} reversals: {'pass' if passed else 'fail'} before the recovery check",
          flush=True)

    # Power and spur over the closed cycles
    window = (reference[0], reference[-1])
    power = measure.average_power(waves["time"], -waves["i(vdd)"], at.vdd, *window)
    edges_out = measure.crossings(waves["time"], waves["v(clkout)"], at.vdd / 2)
    spur = measure.reference_spur(edges_out[(edges_out >= window[0]) & (edges_out <= window[1])], 1 / PERIOD)
    return dict(passed=passed, errors=errors, early=early, codes=codes, remaining=remaining, counts=counts, signs=signs,
                judged=judged, follow=follow, followed=followed, code_errors=code_errors, code_judged=code_judged,
                turns=turns, power=power, spur=spur)


def long_run(at, base, band, trim_code, gain, mode, spent, cycles=LONG_CYCLES):
    """The whole deck from the band with the fine code at mid-scale, the divider SETTLE_ERROR late and
    gear 0, stepped through the gears into tracking; passes when lock holds HOLD cycles in tracking
    within `cycles`. The divider is placed as in the transistor run, by two passes in hold at mid-scale."""
    start, ring, ring_waves = ring_states(at, base, spent, (band, RESET_FINE, trim_code))
    hold_state, _ = advanced(start, ring, ring_waves, 0.0)
    whole = []
    periods = lambda time: time * TARGET_HZ
    cycle = periods(PERIOD)
    held, error, _ = hold_pass(at, mode, band, RESET_FINE, trim_code, "long_hold", hold_state, gain, spent, whole)
    state, aimed = advanced(start, ring, ring_waves, periods(error - SETTLE_ERROR) % cycle)
    _, placed, _ = hold_pass(at, mode, band, RESET_FINE, trim_code, "long_place", state, gain, spent, whole)
    state, _ = advanced(start, ring, ring_waves, (aimed + periods(placed - SETTLE_ERROR)) % cycle)

    # Run the staged gears from the closing edge
    gears, acquisition, tracking = gear_schedule(abs(TARGET_HZ - held) / gain, mode, CLOSE)
    count = min(tracking + HOLD + SETTLE_MARGIN, cycles)
    print(f"long run: {(TARGET_HZ - held) / gain:+.0f} LSB from the target at mid-scale, gear 0 for {acquisition} "
          f"cycles, tracking from cycle {tracking - CLOSE}, {count} cycles in all", flush=True)
    edges = edge_times(count + 1)
    stop = edges[count - 1] + PERIOD / 2
    save = ["v(xmahtix.ref)", "v(xmahtix.div)"] + [f"v(xmahtix.{line})" for line in FINE_LINES]
    writes = [write for write in preset_writes(mode, band, RESET_FINE, trim_code) + gears if write[0] < count]
    result = run_whole(f"long_{dco.tag(at)}", at, edges, writes, state, stop, save, (band, RESET_FINE, trim_code))
    cpu_note("whole deck, long run", result.cpu_seconds, spent)
    reference, div = detector_edges(result.waves, at.vdd)
    reference = reference[reference > edges[CLOSE] - PERIOD / 2]
    errors, slips = measure.edge_pairs(reference, div, PERIOD)
    codes = fine_codes(result.waves, reference + DECISION_DELAY, at.vdd)
    # A run cut short before tracking is judged on its last two cycles, which cannot hold lock
    check = measure.lock_check(reference[min(tracking - CLOSE, reference.size - 2):], div, PERIOD, hold=HOLD,
                               window=WINDOW)
    print(f"long run: start error {1e12 * errors[0]:+.1f} ps, {slips} slips; locked {int(check.locked)}, held "
          f"{check.held_cycles} cycles from tracking cycle {check.settle_cycle}, mean error "
          f"{1e12 * check.mean_error:+.2f} ps, peak {1e12 * check.peak_error:+.2f} ps", flush=True)
    return check, errors, codes, tracking - CLOSE


def model_step(at, fit, band, fine, trim_code, frequency, drift, start_error, mode):
    """The fitted loop from the transistor run's corrected start with the same step and the whole deck's
    drift at a fixed code from that start (periods' middles and ppm); its phase errors."""
    # Run the model at the whole deck's frequency at that code
    shifted = model.Fit(**(vars(fit) | {"fmid": frequency / fit.frequency(band, fine) * fit.fmid}))
    writes = preset_writes(mode, band, fine, trim_code) + [(CLOSE, CTRL, control(mode, 1, GEAR_TRACKING))]
    name = f"step_{dco.tag(at)}"
    phase0, start = placed_phase(at, shifted, name, CLOSE, start_error, fine)
    count = CLOSE + CLOSED_CYCLES
    edges = edge_times(count + 2, PHASE_STEP, CLOSE + STEP_CYCLE)
    stop = edges[count] + DECISION_DELAY
    # Hold the drift at zero up to the closing edge, where the model's placement ends
    times, ppm = drift
    drift = (np.concatenate(([0.0, start], times[times > start])), np.concatenate(([0.0, 0.0], ppm[times > start])))
    result, reference, div = model.run("loop", name, at, shifted, DIVIDE, edges, writes, stop, phase0, start,
                                       ["v(ref)", "v(div)"], fine0=fine, drift=drift)
    reference = reference[reference > edges[CLOSE] - PERIOD / 2][:CLOSED_CYCLES]
    errors, _ = measure.edge_pairs(reference, div, PERIOD)
    return errors, result.cpu_seconds


def settling_panels(phase_axis, code_axis, run, title):
    """Phase error and fine code against cycles of a run from gear 0, tracking marked."""
    _, errors, codes, tracking = run
    phase_axis.plot(1e12 * errors, ".-", markersize=2, linewidth=0.6)
    phase_axis.axvline(tracking, color="grey", linewidth=0.8)
    phase_axis.set_ylabel("divider - reference (ps)")
    phase_axis.set_title(title, fontsize=9)
    code_axis.step(range(len(codes)), codes, where="post")
    code_axis.set_ylabel("fine code")
    code_axis.set_xlabel("reference cycle after the loop closes")
    for axis in (phase_axis, code_axis):
        axis.grid(True, alpha=0.3)


def plot_long(path, at, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.4), sharex=True)
    settling_panels(axes[0], axes[1], run, "whole transistor deck from mid-scale in gear 0")
    figure.suptitle(f"Long run at {at.name}, fallback {int(at.params['fallback'])} (schematic)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    print(f"wrote {path}", flush=True)


def plot(path, at, settle, transistor, model_errors):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(2, 2, figsize=(9.6, 5.4))
    settling_panels(axes[0][0], axes[1][0], settle, "settling run (fitted oscillator and divider)")
    cycles = np.arange(len(transistor["errors"]))
    axes[0][1].plot(cycles, 1e12 * transistor["errors"], "o-", markersize=3, label="transistors")
    axes[0][1].plot(cycles, 1e12 * model_errors, "s--", markersize=3, label="fitted model")
    axes[0][1].legend(fontsize=8)
    axes[0][1].set_title(f"transistor cycles started in lock, {1e12 * PHASE_STEP:.0f} ps step", fontsize=9)
    axes[1][1].step(cycles, transistor["codes"], where="post", label="fine code")
    twin = axes[1][1].twinx()
    twin.plot(cycles, transistor["early"].astype(int), "x", color="tab:red", label="early")
    twin.set_yticks([0, 1])
    axes[1][1].set_xlabel("closed reference cycle")
    for axis in (axes[0][1], axes[1][1]):
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"Loop at {at.name}, fallback {int(at.params['fallback'])} (schematic and fitted model)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    print(f"wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="corner of the limits file when signoff does not set one")
    parser.add_argument("--fallback", type=int, default=None)
    parser.add_argument("--cwire", type=float, default=None, help="wire load on every local net, in F")
    parser.add_argument("--plot", default=None, help="write both runs to this PNG")
    parser.add_argument("--long", type=int, default=None, metavar="CYCLES",
                        help="run only the whole deck from mid-scale in gear 0, for at most CYCLES cycles")
    args = parser.parse_args()
    at = spice.corner(args.corner)
    if args.fallback is not None:
        at = at.replace(fallback=args.fallback)
    if args.cwire is not None:
        at = at.replace(cwire=args.cwire)
    mode = int(at.params["fallback"])
    print(f"loop bench at {at}", flush=True)
    spent = []

    if args.long is not None:
        trim_code, _, bias, _ = trim.searched("loop", at)
        band, _, gain, _, base, _ = oscillator(at, trim_code, bias)
        run = long_run(at, base, band, trim_code, gain, mode, spent, args.long)
        if args.plot:
            plot_long(args.plot, at, run)
        check, _, _, tracking = run
        print(f"long_locked = {int(check.locked)}")
        print(f"long_settle_cycles = {check.settle_cycle + tracking if check.locked else -1}")
        return

    fit, base, (gain, tau), (trim_code, trim_passed) = fitted(at, spent)
    failures = []

    # The transistor run starts from the fitted code, which is where the fitted settling run locks, so
    # that the two run side by side. A settling run that cannot finish leaves locked at 0.
    start_code = min(max(int(round(RESET_FINE + (TARGET_HZ - fit.fmid) / fit.fine_lsb)), 0), dco.FINE_MAX)
    with ThreadPoolExecutor(max_workers=1) as pool:
        settling = pool.submit(settling_run, at, fit, mode)
        transistor = transistor_run(at, base, fit.band0, start_code, trim_code, gain, tau, mode, spent)
        try:
            check, errors, codes, fine, tracking, cpu = settling.result()
            cpu_note("settling run", cpu, spent)
            settled = check.locked
        except (spice.SimulationError, measure.MeasureError) as error:
            print(f"settling run failed: {error}", flush=True)
            failures.append("settling run")
            check, settled, fine = None, False, None
    if fine is not None:
        print(f"settling run's mean code {fine}, transistor run started at the fitted code {start_code}"
              + ("" if fine == start_code else f", {fine - start_code:+d} LSB apart"), flush=True)

    # Compare the recovery from the step with the fitted model's over the same cycles, from the step to
    # the first decision against the step's. The reference steps later, so a loop that recovers has a
    # rising phase.
    slope, slope_model, step_error, model_errors = None, None, None, None
    try:
        model_errors, cpu = model_step(at, fit, fit.band0, transistor["corrected"], trim_code, transistor["frequency"],
                                       transistor["drift"], transistor["errors"][0], mode)
        cpu_note("fitted step run", cpu, spent)
        end = loop_measure.recovery_end(transistor["early"], STEP_CYCLE, int(PHASE_STEP > 0))
        if end >= DRIFT_PERIODS:
            print(f"the recovery ends at cycle {end}, past the {DRIFT_PERIODS} periods of the drift pass, so the "
                  f"fitted run holds the last drift over its end", flush=True)
        slope = loop_measure.recovery_slope(transistor["errors"], STEP_CYCLE, end)
        slope_model = loop_measure.recovery_slope(model_errors, STEP_CYCLE, end)
        print(f"recovery over cycles {STEP_CYCLE} to {max(end, STEP_CYCLE + 2)}: transistors {1e12 * slope:+.3f} ps, "
              f"fitted model {1e12 * slope_model:+.3f} ps a cycle", flush=True)
        if slope_model > 1e-13:
            step_error = 100 * abs(slope - slope_model) / slope_model
        else:
            print("the fitted run did not recover from the step, so step_error_pct is not printed", flush=True)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"fitted step run failed, so step_error_pct is not printed and the recovery is not judged: {error}",
              flush=True)
        failures.append("fitted step run")
    recovered = slope_model is not None and slope_model > 1e-13 and slope >= MIN_RECOVERY_SHARE * slope_model > 0
    total_cpu = spice.Simulation.cpu_seconds
    if args.plot and check is not None and model_errors is not None:
        plot(args.plot, at, (check, errors, codes, tracking), transistor, model_errors)

    passed = transistor["passed"] and recovered
    # A trim that fails leaves no swing set in this mode, so nothing locks in it
    locked = settled and passed and trim_passed
    print(f"trim_code = {trim_code}")
    print(f"trim_passed = {int(trim_passed)}")
    print(f"settle_locked = {int(settled)}")
    print(f"settle_cycles = {check.settle_cycle + tracking if settled else -1}")
    if fine is not None:
        print(f"settle_fine = {fine}")
    print(f"transistor_start_fine = {start_code}")
    print(f"transistor_passed = {int(passed)}")
    print(f"transistor_offset_lsb = {transistor['remaining']:.3f}")
    print(f"transistor_start_error_ps = {1e12 * transistor['errors'][0]:.2f}")
    print(f"transistor_count_errors = {transistor['counts']}")
    print(f"transistor_sign_errors = {transistor['signs']}")
    print(f"transistor_decisions_judged = {transistor['judged']}")
    print(f"transistor_follow_errors = {transistor['follow']}")
    print(f"transistor_steps_judged = {transistor['followed']}")
    if transistor["code_errors"] is not None:
        print(f"transistor_code_errors = {transistor['code_errors']}")
    print(f"transistor_reversals = {transistor['turns']}")
    print(f"transistor_recovered = {int(recovered)}")
    if step_error is not None:
        print(f"transistor_recovery_ps = {1e12 * slope:.3f}")
        print(f"model_recovery_ps = {1e12 * slope_model:.3f}")
        print(f"step_error_pct = {step_error:.2f}")
    print(f"locked = {int(locked)}")
    # Power and spur are defined in lock, so only a locked loop gives them
    if locked:
        print(f"power_mw = {1e3 * transistor['power']:.4f}")
        print(f"spur_dbc = {transistor['spur']:.2f}")
    else:
        print(f"the loop is not locked, so power ({1e3 * transistor['power']:.4f} mW) and spur "
              f"({transistor['spur']:.2f} dBc) are not printed as figures", flush=True)
    print(f"cpu_s_per_cycle = {transistor['cpu_per_cycle']:.3f}")
    print(f"cpu_s = {total_cpu:.0f}")
    if failures:
        print(f"loop bench failed: the {' and the '.join(failures)} did not run to the end", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
