#!/usr/bin/env python3
"""Jitter budget: random jitter of the locked loop in both modes, estimated from device noise"""
import argparse
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mahtix import dco, jitter, loop_measure, measure, spice  # noqa: E402

BENCH = "jitter"
MODES = {0: "rs", 1: "fb"}
# Band 5 at fine 512 runs at 4.054 GHz at ss, 125 C in reduced swing (model bench in the signoff run
# of commit 99a3aaf). The ring's frequency is printed against TARGET_HZ, because a resized core moves it.
BAND, FINE = 5, 512
TARGET_HZ = 4.0e9
RING = [f"xdco.ring{stage}{side}" for stage in range(1, 5) for side in "pn"]
BIAS = ["xdco.nbias", "xdco.pbias", "xdco.pref"]

# The ring starts from the bias settled without it and is measured over the last LEAD_WINDOW_S of
# LEAD_S, before the first kick
LEAD_S = 4e-9
LEAD_WINDOW_S = 2e-9
# Kicks on ring2p, alternately positive and negative so that the second-order part of the response
# cancels in the mean. They come every 3.382 expected periods, so that their phases scatter over the
# period whatever the ring's frequency, and each kick has a clean period on both sides.
KICKS = 24
KICK_SPACING = 3.382
PERIOD_GUESS = 250e-12
KICK_CHARGE = 1.5e-15
KICK_WIDTH = 3e-12
KICKED = "xdco.ring2p"
# The fine step's code edges stalled Newton at 1.5 ps at ss in both modes, so the ring runs at 1 ps
RING_STEP_S = 1e-12
# The fine gain is measured FINE_STEP codes up and back after the kicks, each code held FINE_HOLD_S
# after a lead of FINE_WINDOW_S. At ss, 125 C the ring answers after a dead time of about 1.4 ns with a
# time constant of about 3.3 ns, so the settled step is fitted with both and a linear drift, and both
# enter the loop model. The gain read over the last FINE_WINDOW_S of each hold against the holds either
# side is printed beside it.
FINE_STEP = 128
FINE_HOLD_S = 10e-9
FINE_WINDOW_S = 3e-9

# .noise and .ac of the ring frozen at the instant that stage 2 crosses, 10 points a decade
NOISE_START, NOISE_STOP = 1e3, 1e10
# Thermal level taken over this band, above the flicker corner and below the devices' own poles
WHITE_BAND = (1e9, 1e10)
# Loop record: 2^17 reference cycles, 524 us, resolves the 100 kHz end of the band
CYCLES = 2 ** 17
# Proportional gains of the tracking gear tried, in codes; the logic's own is KP = 4
GAINS = (2, 4, 8)
DESIGN_GAIN = 4
SEEDS = (11, 12)
# The reference and the divider have no noise estimate yet. Their share is the plan's 1.0 ps, added
# root-sum-square and printed as an allotment.
REFERENCE_DIVIDER_PS = 1.0
DCO_BUDGET_PS = 2.5
PRINTED = re.compile(r"^(\S+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", re.I | re.M)


def ring_body(at, presets, kicks, fine_step_at=None, code=(BAND, FINE)):
    """The oscillator deck from the settled bias at code (band, fine), with charge kicks on ring2p and,
    if asked, the fine code stepped up and back."""
    band, fine = code
    schedule = [(0.0, band, fine)]
    if fine_step_at is not None:
        schedule += [(fine_step_at, band, fine + FINE_STEP), (fine_step_at + FINE_HOLD_S, band, fine)]
    # Gaussian pulses in one behavioural source: a PWL corner at every kick stalls Newton
    peak = KICK_CHARGE / (KICK_WIDTH * np.sqrt(np.pi))
    terms = [f"{'+' if index % 2 == 0 else '-'}exp(-((time-{time:.6e})/{KICK_WIDTH:g})^2)" for index, time in enumerate(kicks)]
    return "\n".join([dco.body(at, schedule, presets=presets), f"Bkick 0 {KICKED} I={peak:.6e}*(0{''.join(terms)})"])


def ring_schedule(measure_gain=True):
    """Kick times, the fine step's time (or None) and the end of the ring transient."""
    kicks = LEAD_S + PERIOD_GUESS * KICK_SPACING * (np.arange(KICKS) + 0.5)
    stop = kicks[-1] + 4 * PERIOD_GUESS
    step_at = None
    if measure_gain:
        step_at = stop + FINE_WINDOW_S
        stop = step_at + 2 * FINE_HOLD_S
    return kicks, step_at, stop


def ring_run(at, presets, measure_gain=True, code=(BAND, FINE)):
    """One transient of the ring: start-up, the kicks, and the fine step. Returns the waves, the kick
    times and the fine step's time, or None."""
    kicks, step_at, stop = ring_schedule(measure_gain)
    name = f"ring_{dco.tag(at)}_b{code[0]}_f{code[1]}"
    simulation = spice.Simulation(BENCH, name, at, dco.LEVELS)
    result = simulation.run(ring_body(at, presets, kicks, step_at, code), save=[f"v({node})" for node in RING + BIAS],
                            stop=stop, step=RING_STEP_S, floor=dco.STEP_FLOOR_S)
    return result, kicks, step_at


def differential(waves, stage):
    return waves[f"v(xdco.ring{stage}p)"] - waves[f"v(xdco.ring{stage}n)"]


def window(values, low, high):
    return values[(values >= low) & (values <= high)]


def ring_figures(result, kicks, step_at):
    """Frequency, the ramp of stage 2 and every ring node at its crossings, the kicks' delays and the
    fine gain, from the ring transient."""
    waves = result.waves
    time = waves["time"]
    start, end = LEAD_S - LEAD_WINDOW_S, LEAD_S - PERIOD_GUESS
    reference = measure.crossings(time, differential(waves, 1), 0.0)
    lead = window(reference, start, end)
    if lead.size < 4:
        raise spice.SimulationError(f"the ring ran {lead.size} periods in its lead window: it did not start")
    f0 = (lead.size - 1) / (lead[-1] - lead[0])

    # Ramp of stage 2 and the ring's state at its rising crossings
    rising, slopes = jitter.ramp_at_crossings(time, waves["v(xdco.ring2p)"], waves["v(xdco.ring2n)"])
    keep = (rising >= start) & (rising <= end)
    if keep.sum() < 3:
        raise spice.SimulationError("stage 2 crossed fewer than three times in the lead window")
    state = {node: float(np.mean(np.interp(rising[keep], time, waves[f"v({node})"]))) for node in RING}
    state["xdco.pref"] = float(np.mean(window_values(time, waves["v(xdco.pref)"], start, end)))
    slope = float(np.mean(slopes[keep]))
    swing = float(np.ptp(window_values(time, differential(waves, 2), start, end))) / 2

    # Delay of each kick, per coulomb, with the kick's sign
    phases, delays, used = jitter.kick_delays(reference, kicks)
    signs = np.where(used % 2 == 0, 1.0, -1.0)
    sensitivity = delays / (signs * KICK_CHARGE)

    gain = tau = delay = held = None
    if step_at is not None:
        gain, tau, delay, held = fine_step(reference, step_at)
    return {"f0": f0, "slope": slope, "swing": swing, "state": state, "phases": phases, "sensitivity": sensitivity,
            "kicks": int(used.size), "fine_gain": gain, "fine_tau": tau, "fine_delay": delay, "held_gain": held}


def fine_step(reference, step_at):
    """Settled fine gain in Hz a code, its time constant and dead time, fitted over the step up and back,
    and the gain read over the end of each hold."""
    steps = np.array([step_at, step_at + FINE_HOLD_S])
    edges = window(reference, step_at - FINE_WINDOW_S, step_at + 2 * FINE_HOLD_S)
    step, tau, delay = loop_measure.settled_step(edges, steps, [1.0, -1.0])
    gain = step / FINE_STEP
    if gain <= 0:
        raise spice.SimulationError(f"the fine step of {FINE_STEP} codes moved the ring {step / 1e6:+.2f} MHz")

    # Gain over the end of each hold, for comparison
    found = []
    for end in (step_at, *(steps + FINE_HOLD_S)):
        inside = window(edges, end - FINE_WINDOW_S, end)
        found.append((inside.size - 1) / (inside[-1] - inside[0]))
    held = (found[1] - (found[0] + found[2]) / 2) / FINE_STEP
    return gain, tau, delay, held


def window_values(time, values, low, high):
    return values[(time >= low) & (time <= high)]


def noise_body(at, state, code=(BAND, FINE)):
    """The oscillator deck without sc_bias, the ring frozen at stage 2's crossing by sources on its eight
    nodes and pref held at its mean. The held nodes' currents are summed by noiseless sources."""
    level = (dco.BENCH.parent.parent / "spice" / "dco.spice").read_text().split("\n")
    kept = [line for line in level if not line.startswith("Xbias ")]
    holds = [f"Vh{node.split('.')[-1]} {node} 0 DC {state[node]:.9g}" + (" AC 1" if node == KICKED else "")
             for node in RING + ["xdco.pref"]]
    names = [f"i(Vh{node.split('.')[-1]})" for node in RING]
    return "\n".join([dco.body(at, code), *kept, *holds,
                      "Bdiff sense_diff 0 V=i(Vhring2p)-i(Vhring2n)",
                      f"Bsum sense_sum 0 V={'+'.join(names)}", ".options sparse"])


def noise_run(at, state, f0, code=(BAND, FINE)):
    """Short-circuit noise currents of the frozen ring and the differential capacitance of stage 2."""
    simulation = spice.Simulation(BENCH, f"noise_{dco.tag(at)}_b{code[0]}_f{code[1]}", at, ())
    folder = simulation.folder
    files = {name: folder / f"{name}.txt" for name in ("diff", "sum", "nbias", "pbias")}
    for path in files.values():
        if path.exists():
            path.unlink()
    control = ["op",
               "print v(xdco.nbias) v(xdco.pbias) i(Vhring2p) i(Vhring2n)",
               "ac dec 40 1e8 1e11",
               "let cdm = imag(i(Vhring2n) - i(Vhring2p)) / (2 * pi * frequency)",
               f"meas ac cdm_f0 find cdm at={f0:.6g}",
               f"noise v(sense_diff) Vhring2p dec 10 {NOISE_START:g} {NOISE_STOP:g}",
               "setplot noise1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               f"wrdata {files['diff']} onoise_spectrum",
               f"noise v(sense_sum) Vhring2p dec 10 {NOISE_START:g} {NOISE_STOP:g}",
               "setplot noise3",
               f"wrdata {files['sum']} onoise_spectrum"]
    for index, line in enumerate(("nbias", "pbias")):
        control += [f"noise v(xdco.{line}) Vhring2p dec 10 {NOISE_START:g} {NOISE_STOP:g}", f"setplot noise{5 + 2 * index}",
                    f"wrdata {files[line]} onoise_spectrum"]
    log, cpu = simulation.analyse(noise_body(at, state, code), control)
    if "Using SPARSE" not in log:
        raise spice.SimulationError(f"{simulation.name}: the noise analysis did not run on the sparse solver")
    found = {name.lower(): float(value) for name, value in PRINTED.findall(log)}
    for name in ("v(xdco.nbias)", "v(xdco.pbias)", "i(vhring2p)", "i(vhring2n)", "cdm_f0"):
        if name not in found:
            raise spice.SimulationError(f"{simulation.name}: {name} was not printed; see {folder}/deck.log")
    spectra = {}
    for name, path in files.items():
        data = spice.read_waves(path, NOISE_STOP, simulation.name)
        spectra[name] = data["onoise_spectrum"] ** 2
    frequency = data["frequency"]
    return frequency, spectra, found, cpu


def estimate(ring, frequency, spectra, op, fine_gain, fine_tau, fine_delay):
    """Phase noise of the free-running ring by source, the loop's shaping, and the jitter figures."""
    f0 = ring["f0"]
    capacitance = op["cdm_f0"]
    if capacitance <= 0:
        raise spice.SimulationError(f"the frozen stage has a differential capacitance of {capacitance:.3g} F")
    # The held nodes' currents over the capacitance must give the transient's slope
    frozen_slope = (op["i(vhring2p)"] - op["i(vhring2n)"]) / capacitance
    if not 0.7 < frozen_slope / ring["slope"] < 1.3:
        raise spice.SimulationError(f"the frozen stage ramps at {frozen_slope / 1e9:.2f} mV/ps where the ring "
                                    f"ramped at {ring['slope'] / 1e9:.2f} mV/ps")
    white = (frequency >= WHITE_BAND[0]) & (frequency <= WHITE_BAND[1])
    white_diff = float(np.median(spectra["diff"][white]))
    white_sum = float(np.median(spectra["sum"][white]))

    # Ramp model of stage 2: barrier at one stage delay of the measured slope
    delay = 1 / (jitter.CROSSINGS * f0)
    slope = ring["slope"]
    barrier = slope * delay
    sigma = np.sqrt(white_diff / 2) / capacitance
    first = jitter.inverse_gaussian_spread(barrier, slope, sigma)
    mean, last = jitter.last_passage_moments(barrier, slope, sigma)
    cycle = jitter.cycle_jitter(last)
    h0 = jitter.isf_dc(ring["phases"], ring["sensitivity"])

    # Phase noise by source on the .noise grid
    sources = {"white, last passage": jitter.white_phase_noise(frequency, f0, cycle),
               "flicker and bias, ISF": jitter.isf_phase_noise(frequency, f0, h0, spectra["sum"])}
    total = sum(sources.values())

    # Loop in the tracking gear at each KP, seeded, with the fine path's pole
    noise = {name: jitter.timing_noise(frequency, level, f0, CYCLES, seed=SEEDS[0]) for name, level in sources.items()}
    free_grid, free_psd = jitter.timing_psd(sum(noise.values()))
    gains = {kp: loop_figures(jitter.Loop(f0, fine_gain, kp=kp, fine_tau=fine_tau, fine_delay=fine_delay), noise, free_psd,
                              frequency, total)
             for kp in GAINS}
    design = gains[DESIGN_GAIN]
    loop = design["loop"]
    alone = {name: jitter.psd_rms(*jitter.timing_psd(jitter.run_loop(loop, values, seed=SEEDS[1])[0]))
             for name, values in noise.items()}
    quiet, _ = jitter.run_loop(loop, np.zeros(CYCLES), seed=SEEDS[1])
    limit_cycle = jitter.psd_rms(*jitter.timing_psd(quiet))
    grid, psd, timed, gain, transfer, linear = (design[key] for key in
                                                ("grid", "psd", "timed", "detector_gain", "transfer", "linear"))
    return {"f0": f0, "capacitance": capacitance, "frozen_slope": frozen_slope, "slope": slope, "barrier": barrier,
            "sigma": sigma, "white_diff": white_diff, "white_sum": white_sum, "first": first, "last": last,
            "mean": mean, "cycle": cycle, "h0": h0, "frequency": frequency, "sources": sources,
            "spectra": spectra, "transfer": transfer, "loop_grid": grid, "loop_psd": psd, "timed": timed,
            "alone": alone, "linear": linear, "limit_cycle": limit_cycle, "detector_gain": gain,
            "fine_gain": fine_gain, "fine_tau": fine_tau, "fine_delay": fine_delay, "free_running": jitter.rms_jitter(frequency, total, f0),
            "gains": gains, "bandwidth": design["bandwidth"], "rj_ps": design["rj_ps"]}


def loop_figures(loop, noise, free_psd, frequency, total):
    """The loop at one KP: time-domain jitter and PSD, the bandwidth read from the in-loop curve, and the
    loop linearised with the detector gain of its own input jitter."""
    error, seen = jitter.run_loop(loop, sum(noise.values()), seed=SEEDS[1])
    grid, psd = jitter.timing_psd(error)
    timed = jitter.psd_rms(grid, psd)
    gain = np.sqrt(2 / np.pi) / float(np.std(seen))
    transfer = jitter.linear_error_transfer(frequency, loop, gain)
    below = frequency < jitter.REFERENCE / 2
    return {"loop": loop, "grid": grid, "psd": psd, "timed": timed, "detector_gain": gain, "transfer": transfer,
            "linear": jitter.rms_jitter(frequency, total * transfer, loop.f0),
            "bandwidth": jitter.loop_bandwidth(grid, psd, free_psd),
            "linear_bandwidth": jitter.loop_bandwidth(frequency[below], transfer[below], np.ones(below.sum())),
            "rj_ps": float(np.hypot(1e12 * timed, REFERENCE_DIVIDER_PS))}


def mode_budget(at, fine=None, code=None):
    """Every run and the estimate in one mode. fine, if given, is the fine gain in Hz a code, its time
    constant and its dead time in s, which spare the ring its fine step. code, if given, is the band
    and fine code that the ring runs at in place of BAND and FINE."""
    tag = MODES[int(at.params["fallback"])]
    code = code or (BAND, FINE)
    before = os.times()
    print(f"{tag}: settling the bias without the ring at band {code[0]}, fine {code[1]}", flush=True)
    presets = dco.kicked(dco.settle_bias(BENCH, at, *code), at)
    after = os.times()
    cpu = {"bias": after.children_user - before.children_user + after.children_system - before.children_system}
    print(f"{tag}: ring transient with {KICKS} charge kicks of {1e15 * KICK_CHARGE:g} fC on {KICKED}"
          + ("" if fine else f" and a fine step of {FINE_STEP} codes"), flush=True)
    result, kicks, step_at = ring_run(at, presets, measure_gain=fine is None, code=code)
    cpu["ring"] = result.cpu_seconds
    ring = ring_figures(result, kicks, step_at)
    fine_gain, fine_tau, fine_delay = fine or (ring["fine_gain"], ring["fine_tau"], ring["fine_delay"])
    print(f"{tag}: {ring['f0'] / 1e9:.4f} GHz ({100 * (ring['f0'] / TARGET_HZ - 1):+.1f} % from "
          f"{TARGET_HZ / 1e9:.1f} GHz), stage 2 ramp {ring['slope'] / 1e9:.2f} mV/ps at its crossing, "
          f"differential swing {1e3 * ring['swing']:.1f} mV, {ring['kicks']} kicks with clean periods", flush=True)
    if fine:
        print(f"{tag}: fine gain {fine_gain / 1e6:.4f} MHz a code, dead time {1e9 * fine_delay:.2f} ns and time "
              f"constant {1e9 * fine_tau:.2f} ns, given", flush=True)
    else:
        print(f"{tag}: fine gain settled {fine_gain / 1e6:.4f} MHz a code after a dead time of "
              f"{1e9 * fine_delay:.2f} ns with a time constant of {1e9 * fine_tau:.2f} ns (fitted); the last {1e9 * FINE_WINDOW_S:g} ns of each "
              f"{1e9 * FINE_HOLD_S:g} ns hold read {ring['held_gain'] / 1e6:.4f} MHz a code", flush=True)
    print(f"{tag}: .noise of the ring frozen at stage 2's crossing", flush=True)
    frequency, spectra, op, cpu["noise"] = noise_run(at, ring["state"], ring["f0"], code)
    figures = estimate(ring, frequency, spectra, op, fine_gain, fine_tau, fine_delay)
    figures["held_gain"] = ring["held_gain"]
    figures["cpu"] = cpu
    figures["op"] = op
    figures["tag"] = tag
    figures["at"] = at
    return figures


def report(figures):
    """Print one mode's figures, every jitter figure labelled as an estimate."""
    tag = figures["tag"]
    op = figures["op"]
    lines = [
        f"frozen stage 2: nbias {op['v(xdco.nbias)']:.4f} V, pbias {op['v(xdco.pbias)']:.4f} V, differential "
        f"capacitance {1e15 * figures['capacitance']:.1f} fF at {figures['f0'] / 1e9:.3f} GHz, held currents "
        f"ramp it at {figures['frozen_slope'] / 1e9:.2f} mV/ps",
        f"white noise current, differential {np.sqrt(figures['white_diff']) * 1e12:.2f} pA/rtHz, sum of the eight "
        f"nodes {np.sqrt(figures['white_sum']) * 1e12:.2f} pA/rtHz",
        f"ramp: slope {figures['slope'] / 1e9:.2f} mV/ps, barrier {1e3 * figures['barrier']:.1f} mV, "
        f"noise {figures['sigma']:.4g} V/rts, noise ratio {figures['sigma'] * np.sqrt(figures['barrier'] / figures['slope']) / figures['barrier']:.4g}",
        f"single stage (estimate): first passage {1e15 * figures['first']:.1f} fs, last passage "
        f"{1e15 * figures['last']:.1f} fs; cycle jitter {1e15 * figures['cycle']:.1f} fs",
        f"ISF DC term {figures['h0'] * 1e-3:.4g} ps/fC",
        f"free-running ring, 100 kHz to 100 MHz (estimate): {1e12 * figures['free_running']:.2f} ps",
        f"loop: detector gain {figures['detector_gain'] * 1e-12:.3f} /ps, fine gain {figures['fine_gain'] / 1e6:.4f} MHz "
        f"a code, fine path's dead time {1e9 * figures['fine_delay']:.2f} ns and pole {1e9 * figures['fine_tau']:.2f} ns",
    ]
    for line in lines:
        print(f"{tag}: {line}", flush=True)
    frequency, spectra = figures["frequency"], figures["spectra"]
    spot = np.argmin(np.abs(frequency - 1e6))
    print(f"{tag}: noise at {frequency[spot] / 1e6:.3g} MHz: sum of the eight node currents "
          f"{np.sqrt(spectra['sum'][spot]) * 1e12:.0f} pA/rtHz, nbias {np.sqrt(spectra['nbias'][spot]) * 1e9:.1f} nV/rtHz, "
          f"pbias {np.sqrt(spectra['pbias'][spot]) * 1e9:.1f} nV/rtHz", flush=True)
    for kp, found in figures["gains"].items():
        step = found["loop"].step() * found["loop"].kp
        print(f"{tag}: KP {kp}: step {1e12 * step:.2f} ps a reference cycle, loop with all of the DCO's noise "
              f"(estimate) {1e12 * found['timed']:.3f} ps, linearised {1e12 * found['linear']:.3f} ps, bandwidth "
              f"{found['bandwidth'] / 1e6:.3f} MHz from the in-loop curve, {found['linear_bandwidth'] / 1e6:.3f} MHz "
              f"linearised", flush=True)
    for name, value in figures["alone"].items():
        print(f"{tag}: loop with the DCO's {name} alone (estimate): {1e12 * value:.3f} ps", flush=True)
    print(f"{tag}: loop without noise, its limit cycle (deterministic, not random jitter): "
          f"{1e12 * figures['limit_cycle']:.3f} ps", flush=True)
    print(f"{tag}: KP {DESIGN_GAIN}, loop with all of the DCO's noise (estimate): {1e12 * figures['timed']:.3f} ps, "
          f"linearised {1e12 * figures['linear']:.3f} ps", flush=True)
    print(f"{tag}: reference and divider: {REFERENCE_DIVIDER_PS:.1f} ps, the plan's allotment, not estimated", flush=True)
    dco_ps = 1e12 * figures["timed"]
    verdict = "within" if dco_ps <= DCO_BUDGET_PS else "over"
    print(f"{tag}: the DCO's share of {dco_ps:.2f} ps, bang-bang action included, is {verdict} its "
          f"{DCO_BUDGET_PS} ps budget (estimate)", flush=True)
    parts = ", ".join(f"{name} {seconds:.0f} s" for name, seconds in figures["cpu"].items())
    print(f"{tag}: CPU of ngspice {sum(figures['cpu'].values()):.0f} s ({parts})", flush=True)
    print(f"rj_{tag}_ps = {figures['rj_ps']:.3f}")
    print(f"rj_{tag}_dco_ps = {dco_ps:.3f}")
    print(f"rj_{tag}_limit_cycle_ps = {1e12 * figures['limit_cycle']:.3f}")
    for kp, found in figures["gains"].items():
        print(f"rj_{tag}_kp{kp}_ps = {found['rj_ps']:.3f}")
    print(f"loop_bandwidth_{tag}_mhz = {figures['bandwidth'] / 1e6:.4f}")
    print(f"pbias_noise_{tag}_nv_1mhz = {np.sqrt(spectra['pbias'][spot]) * 1e9:.2f}")
    print(f"fine_gain_{tag}_mhz = {figures['fine_gain'] / 1e6:.4f}")
    print(f"fine_tau_{tag}_ns = {1e9 * figures['fine_tau']:.3f}")
    print(f"fine_delay_{tag}_ns = {1e9 * figures['fine_delay']:.3f}")


def budget(at, fine=None, workers=2):
    """Random jitter at the corner in both modes, estimated from device noise: {mode: figures}. The
    fine gain in Hz a code, its time constant and dead time in s, if given by mode, spare the ring its fine
    step."""
    fine = fine or {}
    points = [at.replace(fallback=mode) for mode in MODES]
    # Each mode runs in its own process, so that the CPU time of its ngspice runs is its own
    with ProcessPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(mode_budget, points, [fine.get(mode) for mode in MODES]))
    return {figures["tag"]: figures for figures in done}


def plot(path, found):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, len(found), figsize=(9, 3.6), sharey=True)
    for axis, (tag, figures) in zip(np.atleast_1d(axes), found.items()):
        frequency = figures["frequency"]
        for name, level in figures["sources"].items():
            axis.semilogx(frequency, 10 * np.log10(level), label=f"free running, {name}")
        # The sampled loop's transfer means nothing above half the reference
        closed = np.where(frequency < jitter.REFERENCE / 2, sum(figures["sources"].values()) * figures["transfer"], np.nan)
        axis.semilogx(frequency, 10 * np.log10(sum(figures["sources"].values())), "k:", lw=0.8, label="free running, total")
        axis.semilogx(frequency, 10 * np.log10(closed), label="in the loop, linearised")
        grid, psd = figures["loop_grid"][1:], figures["loop_psd"][1:]
        axis.semilogx(grid, 10 * np.log10(psd * (2 * np.pi * figures["f0"]) ** 2 / 2), lw=0.6,
                      label="in the loop, time domain")
        axis.set_xlim(1e4, 1e10)
        axis.set_ylim(-180, -40)
        axis.axvspan(*jitter.BAND, color="0.9")
        axis.axvline(figures["bandwidth"], color="0.4", ls="--", lw=0.8,
                     label=f"loop bandwidth, KP {DESIGN_GAIN}, {figures['bandwidth'] / 1e6:.2f} MHz")
        axis.set_title(f"{tag}, {figures['at'].name}: estimate from device noise", fontsize=9)
        axis.set_xlabel("offset (Hz)")
        axis.grid(True, alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("L(f) (dBc/Hz)")
    np.atleast_1d(axes)[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    print(f"wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="corner of the limits file when signoff does not set one")
    parser.add_argument("--plot", default=None, help="write the phase noise by source to this PNG")
    parser.add_argument("--workers", type=int, default=2, help="modes run side by side")
    args = parser.parse_args()
    at = spice.corner(args.corner)
    print(f"jitter budget at {at}, schematic, estimated from device noise", flush=True)
    found = budget(at, workers=args.workers)
    for figures in found.values():
        report(figures)
    if args.plot:
        plot(args.plot, found)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, jitter.JitterError, ValueError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
