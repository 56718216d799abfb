#!/usr/bin/env python3
"""Jitter budget: random jitter of the locked loop in both modes, estimated from device noise"""
import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mahtix import dco, divider, jitter, loop_measure, measure, spice  # noqa: E402

BENCH = "jitter"
MODES = {0: "rs", 1: "fb"}
# Band 5 at fine 512 runs at 4.054 GHz at ss, 125 C in reduced swing (model bench in the signoff run
# of commit 99a3aaf). The ring's frequency is printed against TARGET_HZ, because a resized core moves it.
BAND, FINE = 5, 512
TARGET_HZ = 4.0e9
RING = [f"xdco.ring{stage}{side}" for stage in range(1, 5) for side in "pn"]
LINES = {"nbias": "xdco.nbias", "pbias": "xdco.pbias", "pref": "xdco.pref", "nbias_fb": "xdco.nbias_fb",
         "pbias_fb": "xdco.pbias_fb"}
BIAS = list(LINES.values())
# The lines that the cells' gates see. pref reaches the ring only through nbias and pbias.
RING_LINES = ("nbias", "pbias", "nbias_fb", "pbias_fb")
# In reduced swing the fallback lines sit at the rails behind their switches, so they are held and not
# stepped there
STEPPED = {0: ("nbias", "pbias"), 1: RING_LINES}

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
# One seed for each source, so that independent sources add in power, and one for the loop
SOURCE_SEEDS = {"ring, white": 21, "ring, flicker": 22, "sc_bias": 23, "fine DAC and replica": 24,
                "detector": 25, "divider": 26}
DCO_SOURCES = ("ring, white", "ring, flicker", "sc_bias", "fine DAC and replica")
LOOP_SEED = 12
DCO_BUDGET_PS = 2.5

# Sensitivity run: every ring line held by a source at its mean over the ring's lead window, each
# stepped line moved by +-LINE_STEP_V in turn for LINE_HOLD_S, read over the last LINE_WINDOW_S
LINE_STEP_V = 3e-3
LINE_HOLD_S = 1.5e-9
LINE_WINDOW_S = 1.0e-9
# pref is moved by +-PREF_STEP_V in the operating point of the bias chain, and in a transient for
# PREF_HOLD_S, read over the last PREF_WINDOW_S, with the other lines as the circuit answers. The fine
# DAC and replica answer with a time constant of 2.3 ns at ss in reduced swing, so each hold ends
# within about 2 % of its settled frequency.
PREF_STEP_V = 3e-3
PREF_HOLD_S = 10e-9
PREF_WINDOW_S = 2e-9

# sc_bias's switched capacitor C1 stands in the noise run as a resistor from its integrating node to
# ground, with the reference held high so that the charge switch N7 is off and the reset N8 on. The
# resistor is fitted so that pref matches its mean in the ring transient.
SC_NODE = "xdco.xbias.x"
SC_TOP = "xdco.xbias.top"
SC_SWEEP = np.geomspace(2e3, 500e3, 25)
# The spectra that set timing noise at a switching point run to where the node's own pole has rolled
# them off
DECISION_STOP = 1e12
DETECTOR_RATIO = 16
# The evaluating detector's latch flips past its trip, and the sweep stalls there (at 0.57 of the supply
# at ss), so its input is swept about mid-rail only
DETECTOR_SPAN = (0.4, 0.55)
DIVIDER_OUTPUT = "xdivider.xswallow.divn"
SPOTS = (100e3, 1e6)
PRINTED = re.compile(r"^(\S+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", re.I | re.M)


def ring_body(at, presets, kicks, fine_step_at=None, code=(BAND, FINE), trim=8):
    """The oscillator deck from the settled bias at code (band, fine) and a trim code, with charge kicks
    on ring2p and, if asked, the fine code stepped up and back."""
    band, fine = code
    schedule = [(0.0, band, fine)]
    if fine_step_at is not None:
        schedule += [(fine_step_at, band, fine + FINE_STEP), (fine_step_at + FINE_HOLD_S, band, fine)]
    # Gaussian pulses in one behavioural source: a PWL corner at every kick stalls Newton
    peak = KICK_CHARGE / (KICK_WIDTH * np.sqrt(np.pi))
    terms = [f"{'+' if index % 2 == 0 else '-'}exp(-((time-{time:.6e})/{KICK_WIDTH:g})^2)" for index, time in enumerate(kicks)]
    return "\n".join([dco.body(at, schedule, trim, presets=presets),
                      f"Bkick 0 {KICKED} I={peak:.6e}*(0{''.join(terms)})"])


def ring_schedule(measure_gain=True):
    """Kick times, the fine step's time (or None) and the end of the ring transient."""
    kicks = LEAD_S + PERIOD_GUESS * KICK_SPACING * (np.arange(KICKS) + 0.5)
    stop = kicks[-1] + 4 * PERIOD_GUESS
    step_at = None
    if measure_gain:
        step_at = stop + FINE_WINDOW_S
        stop = step_at + 2 * FINE_HOLD_S
    return kicks, step_at, stop


def ring_run(at, presets, measure_gain=True, code=(BAND, FINE), trim=8):
    """One transient of the ring: start-up, the kicks, and the fine step. Returns the waves, the kick
    times and the fine step's time, or None."""
    kicks, step_at, stop = ring_schedule(measure_gain)
    name = f"ring_{dco.tag(at)}_b{code[0]}_f{code[1]}"
    simulation = spice.Simulation(BENCH, name, at, dco.LEVELS)
    result = simulation.run(ring_body(at, presets, kicks, step_at, code, trim),
                            save=[f"v({node})" for node in RING + BIAS], stop=stop, step=RING_STEP_S,
                            floor=dco.STEP_FLOOR_S)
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
    for node in LINES.values():
        state[node] = float(np.mean(window_values(time, waves[f"v({node})"], start, end)))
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
        found.append(jitter.window_frequency(edges, end - FINE_WINDOW_S, end))
    held = (found[1] - (found[0] + found[2]) / 2) / FINE_STEP
    return gain, tau, delay, held


def window_values(time, values, low, high):
    return values[(time >= low) & (time <= high)]


def noise_body(at, state, code=(BAND, FINE), trim=8):
    """The oscillator deck without sc_bias, the ring frozen at stage 2's crossing by sources on its eight
    nodes, and every bias line held noiseless at its mean, so that this deck counts the ring's own
    devices alone. The held nodes' currents are summed by noiseless sources."""
    level = (dco.BENCH.parent.parent / "spice" / "dco.spice").read_text().split("\n")
    kept = [line for line in level if not line.startswith("Xbias ")]
    holds = [f"Vh{node.split('.')[-1]} {node} 0 DC {state[node]:.9g}" + (" AC 1" if node == KICKED else "")
             for node in RING + list(LINES.values())]
    names = [f"i(Vh{node.split('.')[-1]})" for node in RING]
    return "\n".join([dco.body(at, code, trim), *kept, *holds,
                      "Bdiff sense_diff 0 V=i(Vhring2p)-i(Vhring2n)",
                      f"Bsum sense_sum 0 V={'+'.join(names)}", ".options sparse"])


def noise_files(folder, names):
    files = {name: folder / f"{name}.txt" for name in names}
    for path in files.values():
        if path.exists():
            path.unlink()
    return files


def noise_control(outputs, files, source="Vhring2p", stop=NOISE_STOP, points=10, first=0):
    """Control lines for one .noise a named output, each spectrum written to its file. ngspice numbers
    the noise plots on, two for each analysis, from `first` analyses before."""
    control = []
    for index, (name, output) in enumerate(outputs.items()):
        control += [f"noise {output} {source} dec {points} {NOISE_START:g} {stop:g}",
                    f"setplot noise{2 * (first + index) + 1}", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                    f"wrdata {files[name]} onoise_spectrum"]
    return control


def read_spectra(files, stop, name):
    spectra = {}
    for key, path in files.items():
        data = spice.read_waves(path, stop, name)
        spectra[key] = data["onoise_spectrum"] ** 2
    return data["frequency"], spectra


def printed(log, names, name, folder):
    found = {key.lower(): float(value) for key, value in PRINTED.findall(log)}
    missing = [key for key in names if key.lower() not in found]
    if missing:
        raise spice.SimulationError(f"{name}: {', '.join(missing)} was not printed; see {folder}/deck.log")
    return found


def noise_run(at, state, f0, code=(BAND, FINE), trim=8):
    """Short-circuit noise currents of the frozen ring with its lines held, and the differential
    capacitance of stage 2."""
    simulation = spice.Simulation(BENCH, f"noise_{dco.tag(at)}_b{code[0]}_f{code[1]}", at, ())
    files = noise_files(simulation.folder, ("diff", "sum"))
    control = ["op",
               "print i(Vhring2p) i(Vhring2n)",
               "ac dec 40 1e8 1e11",
               "let cdm = imag(i(Vhring2n) - i(Vhring2p)) / (2 * pi * frequency)",
               f"meas ac cdm_f0 find cdm at={f0:.6g}",
               *noise_control({"diff": "v(sense_diff)", "sum": "v(sense_sum)"}, files)]
    log, cpu = simulation.analyse(noise_body(at, state, code, trim), control)
    if "Using SPARSE" not in log:
        raise spice.SimulationError(f"{simulation.name}: the noise analysis did not run on the sparse solver")
    found = printed(log, ("i(vhring2p)", "i(vhring2n)", "cdm_f0"), simulation.name, simulation.folder)
    frequency, spectra = read_spectra(files, NOISE_STOP, simulation.name)
    return frequency, spectra, found, cpu


# Oscillator's sensitivity to its lines

def lines_body(at, presets, state, stepped, code=(BAND, FINE), trim=8):
    """The oscillator deck with every ring line held by a source at its mean, and each stepped line moved
    up and down by LINE_STEP_V in turn after LEAD_S. Returns the deck, its steps for
    jitter.line_sensitivities, and its end."""
    edge = 20e-12
    steps, start = [], LEAD_S
    for line in stepped:
        for offset in (LINE_STEP_V, -LINE_STEP_V):
            steps.append((line, offset, start, start + LINE_HOLD_S))
            start += LINE_HOLD_S
    sources = []
    for line in RING_LINES:
        level = state[LINES[line]]
        points = [(0.0, level)]
        for name, offset, begin, end in steps:
            if name == line:
                points += [(begin, level), (begin + edge, level + offset), (end, level + offset), (end + edge, level)]
        pairs = " ".join(f"{time:.9g} {value:.9g}" for time, value in points)
        sources.append(f"Vhold_{line} {LINES[line]} 0 PWL({pairs})")
    return "\n".join([dco.body(at, code, trim, presets=presets), *sources]), steps, start + edge


def lines_run(at, presets, state, code=(BAND, FINE), trim=8):
    """The sensitivity run: the frequency with every ring line held, and each stepped line's partial
    sensitivity in Hz/V, the other lines held."""
    stepped = STEPPED[int(at.params["fallback"])]
    text, steps, stop = lines_body(at, presets, state, stepped, code, trim)
    simulation = spice.Simulation(BENCH, f"lines_{dco.tag(at)}_b{code[0]}_f{code[1]}", at, dco.LEVELS)
    result = simulation.run(text, save=["v(xdco.ring1p)", "v(xdco.ring1n)"], stop=stop, step=RING_STEP_S,
                            floor=dco.STEP_FLOOR_S)
    waves = result.waves
    reference = measure.crossings(waves["time"], differential(waves, 1), 0.0)
    held = jitter.window_frequency(reference, LEAD_S - LINE_WINDOW_S, LEAD_S)
    found = jitter.line_sensitivities(reference, steps, LINE_WINDOW_S)
    return {line: found.get(line, 0.0) for line in RING_LINES}, held, result.cpu_seconds


def pref_run(at, presets, state, code=(BAND, FINE), trim=8):
    """The oscillator's frequency change per volt on pref, with pref held by a source that steps it up
    and down by PREF_STEP_V after LEAD_S and every other line answering as the circuit does."""
    edge = 20e-12
    level = state[LINES["pref"]]
    steps = [("pref", PREF_STEP_V, LEAD_S, LEAD_S + PREF_HOLD_S),
             ("pref", -PREF_STEP_V, LEAD_S + PREF_HOLD_S, LEAD_S + 2 * PREF_HOLD_S)]
    points = [(0.0, level)]
    for _, offset, begin, end in steps:
        points += [(begin, points[-1][1]), (begin + edge, level + offset)]
    pairs = " ".join(f"{time:.9g} {value:.9g}" for time, value in points)
    text = "\n".join([dco.body(at, code, trim, presets=presets), f"Vhold_pref {LINES['pref']} 0 PWL({pairs})"])
    simulation = spice.Simulation(BENCH, f"pref_{dco.tag(at)}_b{code[0]}_f{code[1]}", at, dco.LEVELS)
    result = simulation.run(text, save=["v(xdco.ring1p)", "v(xdco.ring1n)"], stop=steps[-1][3], step=RING_STEP_S,
                            floor=dco.STEP_FLOOR_S)
    waves = result.waves
    reference = measure.crossings(waves["time"], differential(waves, 1), 0.0)
    return jitter.line_sensitivities(reference, steps, PREF_WINDOW_S)["pref"], result.cpu_seconds


# Noise of the bias chain with sc_bias

def chain_body(at, state, resistance, sensitivities, code=(BAND, FINE), pref=None, trim=8):
    """The oscillator deck with sc_bias, its switched capacitor replaced by `resistance` from its
    integrating node and the reference held high, the ring frozen at stage 2's crossing and the lines
    free. fnoise carries the ring's frequency change in Hz from the lines' partial sensitivities, so
    that lines driven by one source add with their correlation. pref, if given, holds pref there."""
    deck = [line if not line.startswith("Vref ") else f"Vref refsrc 0 DC {at.vdd:g}"
            for line in dco.body(at, code, trim).split("\n")]
    holds = [f"Vh{node.split('.')[-1]} {node} 0 DC {state[node]:.9g}" + (" AC 1" if node == KICKED else "")
             for node in RING]
    if pref is not None:
        holds.append(f"Vhpref {LINES['pref']} 0 DC {pref:.9g}")
    terms = "+".join(f"({sensitivities[line]:.9g})*v({LINES[line]})" for line in RING_LINES)
    return "\n".join([*deck, *holds, f"Rsc {SC_NODE} 0 {resistance:.6g}", f"Bfreq fnoise 0 V={terms}",
                      ".options sparse"])


def chain_fit(at, state, sensitivities, code=(BAND, FINE), trim=8):
    """The resistance that stands for sc_bias's switched capacitor: pref at the operating point against
    a sweep of it, matched to pref's mean in the ring transient."""
    simulation = spice.Simulation(BENCH, f"chain_fit_{dco.tag(at)}_b{code[0]}_f{code[1]}", at, dco.LEVELS)
    control = []
    for index, resistance in enumerate(SC_SWEEP):
        control += [f"alter rsc = {resistance:.6g}", "op", f"let pref{index} = v({LINES['pref']})",
                    f"let top{index} = v({SC_TOP})", f"print pref{index} top{index}"]
    log, cpu = simulation.analyse(chain_body(at, state, SC_SWEEP[0], sensitivities, code, trim=trim), control)
    names = [f"{kind}{index}" for index in range(SC_SWEEP.size) for kind in ("pref", "top")]
    found = printed(log, names, simulation.name, simulation.folder)
    levels = np.array([found[f"pref{index}"] for index in range(SC_SWEEP.size)])
    tops = np.array([found[f"top{index}"] for index in range(SC_SWEEP.size)])
    # The reset switch must hold the capacitor's top near ground, or the clock did not open the switches
    if np.max(np.abs(tops)) > 0.05 * at.vdd:
        raise spice.SimulationError(f"{simulation.name}: sc_bias's capacitor top sits at {np.max(np.abs(tops)):.3f} V "
                                    f"with the reference high, so its switches are not as expected")
    return jitter.fit_resistance(SC_SWEEP, levels, state[LINES["pref"]]), cpu


def chain_run(at, state, sensitivities, resistance, code=(BAND, FINE), trim=8):
    """Noise of every line and of the ring's frequency from the bias chain, with sc_bias and with pref
    held, and the lines' DC answer to pref."""
    tag = f"{dco.tag(at)}_b{code[0]}_f{code[1]}"
    simulation = spice.Simulation(BENCH, f"chain_{tag}", at, dco.LEVELS)
    outputs = {line: f"v({node})" for line, node in LINES.items()} | {"frequency": "v(fnoise)"}
    files = noise_files(simulation.folder, outputs)
    control = ["op", "print " + " ".join(f"v({node})" for node in [*LINES.values(), SC_NODE]),
               *noise_control(outputs, files)]
    log, cpu = simulation.analyse(chain_body(at, state, resistance, sensitivities, code, trim=trim), control)
    if "Using SPARSE" not in log:
        raise spice.SimulationError(f"{simulation.name}: the noise analysis did not run on the sparse solver")
    op = printed(log, [f"v({node})" for node in [*LINES.values(), SC_NODE]], simulation.name, simulation.folder)
    frequency, spectra = read_spectra(files, NOISE_STOP, simulation.name)

    # Hold pref for the fine DAC's and the replica's own share and for the lines' answer to pref
    pref = op[f"v({LINES['pref']})"]
    held = spice.Simulation(BENCH, f"chain_held_{tag}", at, dco.LEVELS)
    held_files = noise_files(held.folder, ("frequency",))
    control = ["op", *noise_control({"frequency": "v(fnoise)"}, held_files)]
    for index, offset in enumerate((PREF_STEP_V, -PREF_STEP_V)):
        control += [f"alter vhpref = {pref + offset:.9g}", "op"]
        control += [f"let {line}{index} = v({LINES[line]})" for line in RING_LINES]
        control.append("print " + " ".join(f"{line}{index}" for line in RING_LINES))
    log, held_cpu = held.analyse(chain_body(at, state, resistance, sensitivities, code, pref, trim), control)
    moved = printed(log, [f"{line}{index}" for line in RING_LINES for index in range(2)], held.name, held.folder)
    answer = {line: (moved[f"{line}0"] - moved[f"{line}1"]) / (2 * PREF_STEP_V) for line in RING_LINES}
    _, held_spectra = read_spectra(held_files, NOISE_STOP, held.name)
    spectra["frequency, pref held"] = held_spectra["frequency"]
    return frequency, spectra, op, answer, cpu + held_cpu


# Detector and divider at their switching points

def edge_run(at, f0):
    """The divider at N = DETECTOR_RATIO clocked at f0, loaded by the detector: the slew of div at half the
    supply on its rising edges, and of the detector's inverted input against its reference there."""
    simulation = spice.Simulation(BENCH, f"edges_{dco.tag(at)}", at, divider.LEVELS)
    period = DETECTOR_RATIO / f0
    stop = (divider.START_PERIODS + divider.MEASURED_PERIODS + 0.5) * period
    result = simulation.run(divider.body(at, DETECTOR_RATIO, f0), save=["v(div)", "v(xbbpd.divb)", "v(xbbpd.vref)"],
                            stop=stop, step=divider.STEP_S, uic=True)
    waves = result.waves
    time = waves["time"]
    late = time > divider.START_PERIODS * period
    _, div_slews = jitter.ramp_at_crossings(time[late], waves["v(div)"][late], np.full(late.sum(), at.vdd / 2))
    _, input_slews = jitter.ramp_at_crossings(time[late], waves["v(xbbpd.vref)"][late], waves["v(xbbpd.divb)"][late])
    if div_slews.size < divider.MEASURED_PERIODS or input_slews.size < divider.MEASURED_PERIODS:
        raise spice.SimulationError(f"{simulation.name}: div rose {div_slews.size} times and the detector's input "
                                    f"crossed its reference {input_slews.size} times")
    return float(np.mean(div_slews)), float(np.mean(input_slews)), result.cpu_seconds


def decision_run(at, name, text, sweep, crossing, output, span=(0.0, 1.0)):
    """A .noise at a switching point: the held source `sweep` is first swept to find where `crossing`
    is zero, over `span` of the supply, and the operating point there is found, then the .noise starts from that point, and the
    spectrum of `output` is returned with the trip level."""
    simulation = spice.Simulation(BENCH, f"{name}_{dco.tag(at)}_op", at, divider.LEVELS)
    control = [f"dc {sweep} {span[0] * at.vdd:.6g} {span[1] * at.vdd:.6g} 0.5m", f"meas dc trip when {crossing}=0", f"alter {sweep} = trip", "op",
               "print all"]
    log, cpu = simulation.analyse(text, control)
    found = {key.lower(): float(value) for key, value in PRINTED.findall(log)}
    if "trip" not in found:
        raise spice.SimulationError(f"{simulation.name}: {crossing} never crossed zero; see {simulation.folder}/deck.log")
    # The divider's dynamic nodes reach their operating point only by source stepping, which the .noise
    # does not repeat, so every node is set to the point found here
    nodes = {key: value for key, value in found.items() if key != "trip" and "#" not in key and "(" not in key}
    if len(nodes) < 3:
        raise spice.SimulationError(f"{simulation.name}: the operating point printed {len(nodes)} nodes")
    noise = spice.Simulation(BENCH, f"{name}_{dco.tag(at)}", at, divider.LEVELS)
    files = noise_files(noise.folder, ("output",))
    held = [line for line in text.split("\n") if not line.lower().startswith(f"{sweep} ")]
    source = next(line for line in text.split("\n") if line.lower().startswith(f"{sweep} "))
    held.append(" ".join(source.split()[:3] + [f"{found['trip']:.9g}", "AC 1"]))
    held.append(".nodeset " + " ".join(f"v({node})={value:.9g}" for node, value in nodes.items()))
    log, noise_cpu = noise.analyse("\n".join(held), noise_control({"output": output}, files, source=sweep,
                                                                  stop=DECISION_STOP, points=20))
    frequency, spectra = read_spectra(files, DECISION_STOP, noise.name)
    return frequency, spectra["output"], found["trip"], cpu + noise_cpu


def decision_noise(at, f0):
    """Timing noise of the divider's output edge and of the detector's decision, each as the noise
    voltage at its switching point over the slew there. The divider's output inverter is held at its
    own trip point, and the detector's input at the level where its inverted input meets its reference,
    with the reference high so that the detector is evaluating."""
    div_slew, input_slew, cpu = edge_run(at, f0)
    steady = [line for line in divider.body(at, DETECTOR_RATIO, f0).split("\n")
              if not line.startswith(("Vdd ", "Vclk ", "Vref "))]
    text = "\n".join([*steady, f"Vdd vdd 0 {at.vdd:g}", "Vclk clksrc 0 0", "Vref refsrc 0 0",
                      f"vhdivn {DIVIDER_OUTPUT} 0 0", f"Bdivider divider_cross 0 V=v(div)-{at.vdd / 2:g}"])
    frequency, divider_psd, divider_trip, divider_cpu = decision_run(at, "divider_noise", text, "vhdivn",
                                                                     "v(divider_cross)", "v(div)")
    text = "\n".join([f"Vdd vdd 0 {at.vdd:g}", f"Vref ref 0 {at.vdd:g}", "vdiv div 0 0",
                      "Xbbpd ref div early vdd 0 bbpd", "Cwdiv div 0 {cwire}", "Cwearly early 0 {cwire}",
                      "Bdetector detector_cross 0 V=v(xbbpd.divb)-v(xbbpd.vref)"])
    _, detector_psd, detector_trip, detector_cpu = decision_run(at, "detector_noise", text, "vdiv",
                                                                "v(detector_cross)", "v(xbbpd.divb,xbbpd.vref)",
                                                                DETECTOR_SPAN)
    # The crossing node sits near its trip point only for its own edge, vdd over the slew, so the noise
    # that builds up within that time counts, and the whole spectrum is printed as an upper bound
    div_edge, input_edge = at.vdd / abs(div_slew), at.vdd / abs(input_slew)
    return {"divider": jitter.decision_timing(frequency, divider_psd, div_slew, div_edge),
            "detector": jitter.decision_timing(frequency, detector_psd, input_slew, input_edge),
            "divider_frozen": jitter.decision_timing(frequency, divider_psd, div_slew),
            "detector_frozen": jitter.decision_timing(frequency, detector_psd, input_slew),
            "div_edge": div_edge, "input_edge": input_edge,
            "divider_rms": float(np.sqrt(np.trapezoid(divider_psd, frequency))),
            "detector_rms": float(np.sqrt(np.trapezoid(detector_psd, frequency))),
            "div_slew": div_slew, "input_slew": input_slew, "divider_trip": divider_trip,
            "detector_trip": detector_trip}, cpu + divider_cpu + detector_cpu


def estimate(ring, frequency, spectra, op, fine_gain, fine_tau, fine_delay, chain, decisions):
    """Phase noise of the free-running ring by source, the loop's shaping, and the jitter figures.
    chain holds the bias chain's spectra, the lines' partial sensitivities and their answer to pref;
    decisions the detector's and the divider's timing noise."""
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

    # Split the bias chain by root source, since pref held leaves the fine DAC's and the replica's own
    chain_spectra = chain["spectra"]
    total_chain = chain_spectra["frequency"]
    own = np.minimum(chain_spectra["frequency, pref held"], total_chain)
    sources = {"ring, white": jitter.white_phase_noise(frequency, f0, cycle),
               "ring, flicker": jitter.isf_phase_noise(frequency, f0, h0, spectra["sum"]),
               "sc_bias": jitter.frequency_phase_noise(frequency, total_chain - own),
               "fine DAC and replica": jitter.frequency_phase_noise(frequency, own)}
    total = sum(sources.values())

    # Take each line alone through its sensitivity, without its correlation with the others
    sensitivities = dict(chain["sensitivities"])
    sensitivities["pref"] = sum(sensitivities[line] * chain["answer"][line] for line in RING_LINES)
    lines = {line: jitter.frequency_phase_noise(frequency, sensitivities[line] ** 2 * chain_spectra[line])
             for line in LINES}

    # Draw one record a source from its own seed, and the detector's and divider's white timing noise at
    # the detector's input
    noise = jitter.independent_records(frequency, sources, f0, CYCLES, {name: SOURCE_SEEDS[name] for name in sources})
    at_input = {name: jitter.white_record(decisions[name], CYCLES, SOURCE_SEEDS[name]) for name in ("detector", "divider")}
    free_grid, free_psd = jitter.timing_psd(sum(noise.values()))
    gains = {kp: loop_figures(jitter.Loop(f0, fine_gain, kp=kp, fine_tau=fine_tau, fine_delay=fine_delay), noise,
                              at_input, free_psd, frequency, total)
             for kp in GAINS}
    design = gains[DESIGN_GAIN]
    loop = design["loop"]
    quiet = np.zeros(CYCLES)
    alone = {name: loop_rms(loop, values, quiet) for name, values in noise.items()}
    alone |= {name: loop_rms(loop, quiet, values) for name, values in at_input.items()}
    line_records = jitter.independent_records(frequency, lines, f0, CYCLES, {line: SOURCE_SEEDS["sc_bias"] + 10 + index
                                                                              for index, line in enumerate(LINES)})
    lines_alone = {line: loop_rms(loop, values, quiet) for line, values in line_records.items()}
    dco_only = loop_rms(loop, sum(noise.values()), quiet)
    limit_cycle = loop_rms(loop, quiet, quiet)
    grid, psd, timed, gain, transfer, linear = (design[key] for key in
                                                ("grid", "psd", "timed", "detector_gain", "transfer", "linear"))
    return {"f0": f0, "capacitance": capacitance, "frozen_slope": frozen_slope, "slope": slope, "barrier": barrier,
            "sigma": sigma, "white_diff": white_diff, "white_sum": white_sum, "first": first, "last": last,
            "mean": mean, "cycle": cycle, "h0": h0, "frequency": frequency, "sources": sources, "lines": lines,
            "sensitivities": sensitivities, "chain_spectra": chain_spectra, "lines_alone": lines_alone,
            "spectra": spectra, "transfer": transfer, "loop_grid": grid, "loop_psd": psd, "timed": timed,
            "alone": alone, "dco_only": dco_only, "linear": linear, "limit_cycle": limit_cycle, "detector_gain": gain,
            "fine_gain": fine_gain, "fine_tau": fine_tau, "fine_delay": fine_delay,
            "free_running": jitter.rms_jitter(frequency, total, f0), "decisions": decisions,
            "gains": gains, "bandwidth": design["bandwidth"], "rj_ps": 1e12 * timed}


def loop_rms(loop, dco_noise, at_input):
    """RMS timing error over the band of the loop driven by the given records."""
    error, _ = jitter.run_loop(loop, dco_noise, at_input, seed=LOOP_SEED)
    return jitter.psd_rms(*jitter.timing_psd(error))


def loop_figures(loop, noise, at_input, free_psd, frequency, total):
    """The loop at one KP with every source: time-domain jitter and PSD, the bandwidth read from the
    in-loop curve, and the loop linearised with the detector gain of its own input jitter."""
    error, seen = jitter.run_loop(loop, sum(noise.values()), sum(at_input.values()), seed=LOOP_SEED)
    grid, psd = jitter.timing_psd(error)
    timed = jitter.psd_rms(grid, psd)
    gain = np.sqrt(2 / np.pi) / float(np.std(seen))
    transfer = jitter.linear_error_transfer(frequency, loop, gain)
    below = frequency < jitter.REFERENCE / 2
    return {"loop": loop, "grid": grid, "psd": psd, "timed": timed, "detector_gain": gain, "transfer": transfer,
            "linear": jitter.rms_jitter(frequency, total * transfer, loop.f0),
            "bandwidth": jitter.loop_bandwidth(grid, psd, free_psd),
            "linear_bandwidth": jitter.loop_bandwidth(frequency[below], transfer[below], np.ones(below.sum())),
            "rj_ps": 1e12 * timed}


def mode_runs(at, code=None, bias=None, measure_gain=True, trim=8):
    """Every ngspice run of one mode at code, the band and fine code that the ring runs at (BAND and
    FINE by default), and at a trim code, with the ring's own fine step where measure_gain is set. bias,
    if given, is a bias settled without the ring at this corner, mode and trim code, from which the bias
    settles in place of power-up."""
    tag = MODES[int(at.params["fallback"])]
    code = code or (BAND, FINE)
    before = spice.Simulation.thread_cpu()
    if bias is None:
        print(f"{tag}: settling the bias without the ring at band {code[0]}, fine {code[1]}, trim {trim}", flush=True)
        settled = dco.settle_bias(BENCH, at, *code, trim=trim)
    else:
        print(f"{tag}: settling the bias without the ring at band {code[0]}, fine {code[1]}, trim {trim}, from the "
              f"bias given", flush=True)
        settled = dco.settle_bias(BENCH, at, *code, presets=bias, first=dco.BIAS_RESETTLE_S, trim=trim)
    presets = dco.kicked(settled, at)
    cpu = {"bias": spice.Simulation.thread_cpu() - before}
    print(f"{tag}: ring transient with {KICKS} charge kicks of {1e15 * KICK_CHARGE:g} fC on {KICKED}"
          + (f" and a fine step of {FINE_STEP} codes" if measure_gain else ""), flush=True)
    result, kicks, step_at = ring_run(at, presets, measure_gain=measure_gain, code=code, trim=trim)
    cpu["ring"] = result.cpu_seconds
    ring = ring_figures(result, kicks, step_at)
    print(f"{tag}: {ring['f0'] / 1e9:.4f} GHz ({100 * (ring['f0'] / TARGET_HZ - 1):+.1f} % from "
          f"{TARGET_HZ / 1e9:.1f} GHz), stage 2 ramp {ring['slope'] / 1e9:.2f} mV/ps at its crossing, "
          f"differential swing {1e3 * ring['swing']:.1f} mV, {ring['kicks']} kicks with clean periods", flush=True)

    # Run the pref step, the longest run after the ring, beside the others, which follow one another
    print(f"{tag}: ring with pref stepped by {1e3 * PREF_STEP_V:g} mV either way, the other lines answering, "
          f"beside the runs below", flush=True)
    with ThreadPoolExecutor(max_workers=1) as threads:
        stepping = threads.submit(pref_run, at, presets, ring["state"], code, trim)
        print(f"{tag}: ring with its lines held, each stepped by {1e3 * LINE_STEP_V:g} mV either way in turn",
              flush=True)
        sensitivities, held_f0, cpu["lines"] = lines_run(at, presets, ring["state"], code, trim)
        print(f"{tag}: with its lines held the ring runs at {held_f0 / 1e9:.4f} GHz ("
              f"{100 * (held_f0 / ring['f0'] - 1):+.2f} % from free)", flush=True)

        print(f"{tag}: .noise of the ring frozen at stage 2's crossing, its lines held", flush=True)
        frequency, spectra, op, cpu["ring noise"] = noise_run(at, ring["state"], ring["f0"], code, trim)

        print(f"{tag}: fitting sc_bias's switched capacitor as a resistor to pref's mean of "
              f"{ring['state'][LINES['pref']]:.4f} V", flush=True)
        resistance, cpu["sc_bias fit"] = chain_fit(at, ring["state"], sensitivities, code, trim)
        print(f"{tag}: .noise of the bias chain with sc_bias's capacitor as {resistance / 1e3:.2f} kohm", flush=True)
        chain_frequency, chain_spectra, chain_op, answer, cpu["chain noise"] = chain_run(
            at, ring["state"], sensitivities, resistance, code, trim)
        pref = chain_op[f"v({LINES['pref']})"]
        print(f"{tag}: pref at the bias chain's operating point {pref:.4f} V", flush=True)
        if not np.allclose(chain_frequency, frequency, rtol=1e-6):
            raise spice.SimulationError("the ring's and the bias chain's noise runs have different frequencies")

        print(f"{tag}: .noise of the detector and the divider at their switching points", flush=True)
        decisions, cpu["detector and divider"] = decision_noise(at, ring["f0"])
        pref_sensitivity, cpu["pref"] = stepping.result()
    return {"tag": tag, "at": at, "ring": ring, "frequency": frequency, "spectra": spectra, "op": op,
            "sensitivities": sensitivities, "held_f0": held_f0, "pref_sensitivity": pref_sensitivity,
            "resistance": resistance, "chain_spectra": chain_spectra, "chain_op": chain_op, "answer": answer,
            "decisions": decisions, "cpu": cpu}


def mode_estimate(runs, fine=None):
    """The estimate of one mode from its runs (mode_runs). fine, if given, is the fine gain in Hz a code,
    its time constant and its dead time in s, in place of the ring's own fine step."""
    tag, ring = runs["tag"], runs["ring"]
    if fine is None and ring["fine_gain"] is None:
        raise spice.SimulationError(f"{tag}: the ring ran no fine step and no fine gain was given")
    fine_gain, fine_tau, fine_delay = fine or (ring["fine_gain"], ring["fine_tau"], ring["fine_delay"])
    if fine:
        print(f"{tag}: fine gain {fine_gain / 1e6:.4f} MHz a code, dead time {1e9 * fine_delay:.2f} ns and time "
              f"constant {1e9 * fine_tau:.2f} ns, given", flush=True)
    else:
        print(f"{tag}: fine gain settled {fine_gain / 1e6:.4f} MHz a code after a dead time of "
              f"{1e9 * fine_delay:.2f} ns with a time constant of {1e9 * fine_tau:.2f} ns (fitted); the last {1e9 * FINE_WINDOW_S:g} ns of each "
              f"{1e9 * FINE_HOLD_S:g} ns hold read {ring['held_gain'] / 1e6:.4f} MHz a code", flush=True)
    chain = {"spectra": runs["chain_spectra"], "sensitivities": runs["sensitivities"], "answer": runs["answer"]}
    figures = estimate(ring, runs["frequency"], runs["spectra"], runs["op"], fine_gain, fine_tau, fine_delay, chain,
                       runs["decisions"])
    figures |= {"held_gain": ring["held_gain"], "cpu": runs["cpu"], "op": runs["op"], "chain_op": runs["chain_op"],
                "tag": tag, "at": runs["at"], "resistance": runs["resistance"], "held_f0": runs["held_f0"],
                "answer": runs["answer"], "state": ring["state"], "pref_sensitivity": runs["pref_sensitivity"]}
    return figures


def mode_budget(at, fine=None, code=None, bias=None):
    """Every run and the estimate in one mode. fine, if given, is the fine gain in Hz a code, its time
    constant and its dead time in s, which spare the ring its fine step. code, if given, is the band
    and fine code that the ring runs at in place of BAND and FINE, and bias a settled bias to start
    from (mode_runs)."""
    return mode_estimate(mode_runs(at, code, bias, measure_gain=fine is None), fine)


def report(figures):
    """Print one mode's figures, every jitter figure labelled as an estimate."""
    tag = figures["tag"]
    op = figures["chain_op"]
    decisions = figures["decisions"]
    lines = [
        "bias chain at its operating point: " + ", ".join(f"{line} {op[f'v({node})']:.4f} V" for line, node in LINES.items())
        + f"; sc_bias's capacitor as {figures['resistance'] / 1e3:.2f} kohm",
        f"frozen stage 2: differential capacitance {1e15 * figures['capacitance']:.1f} fF at {figures['f0'] / 1e9:.3f} GHz, "
        f"held currents ramp it at {figures['frozen_slope'] / 1e9:.2f} mV/ps",
        f"white noise current with the lines held, differential {np.sqrt(figures['white_diff']) * 1e12:.2f} pA/rtHz, "
        f"sum of the eight nodes {np.sqrt(figures['white_sum']) * 1e12:.2f} pA/rtHz",
        f"ramp: slope {figures['slope'] / 1e9:.2f} mV/ps, barrier {1e3 * figures['barrier']:.1f} mV, "
        f"noise {figures['sigma']:.4g} V/rts, noise ratio {figures['sigma'] * np.sqrt(figures['barrier'] / figures['slope']) / figures['barrier']:.4g}",
        f"single stage (estimate): first passage {1e15 * figures['first']:.1f} fs, last passage "
        f"{1e15 * figures['last']:.1f} fs; cycle jitter {1e15 * figures['cycle']:.1f} fs",
        f"ISF DC term {figures['h0'] * 1e-3:.4g} ps/fC",
        f"divider: {1e3 * decisions['divider_rms']:.3f} mV rms on div at half the supply, slew "
        f"{decisions['div_slew'] / 1e9:.2f} mV/ps, {1e15 * decisions['divider']:.1f} fs built up over its "
        f"{1e12 * decisions['div_edge']:.1f} ps edge, {1e15 * decisions['divider_frozen']:.1f} fs from the whole "
        f"spectrum (estimate)",
        f"detector: {1e3 * decisions['detector_rms']:.3f} mV rms between its inverted input and its reference at "
        f"div = {decisions['detector_trip']:.4f} V, slew {abs(decisions['input_slew']) / 1e9:.2f} mV/ps, "
        f"{1e15 * decisions['detector']:.1f} fs built up over its {1e12 * decisions['input_edge']:.1f} ps edge, "
        f"{1e15 * decisions['detector_frozen']:.1f} fs from the whole spectrum (estimate)",
        f"free-running ring, 100 kHz to 100 MHz (estimate): {1e12 * figures['free_running']:.2f} ps",
        f"loop: detector gain {figures['detector_gain'] * 1e-12:.3f} /ps, fine gain {figures['fine_gain'] / 1e6:.4f} MHz "
        f"a code, fine path's dead time {1e9 * figures['fine_delay']:.2f} ns and pole {1e9 * figures['fine_tau']:.2f} ns",
    ]
    for line in lines:
        print(f"{tag}: {line}", flush=True)

    # Print each line's noise, sensitivity and share
    frequency, chain_spectra = figures["frequency"], figures["chain_spectra"]
    f0 = figures["f0"]
    print(f"{tag}: bias lines at {figures['at'].name}, {figures['at'].temp:g} C (estimate from device noise; each "
          f"line alone through the loop with its limit cycle, its correlation with the others left out)", flush=True)
    print(f"{tag}:   {'line':<10} {'nV/rtHz 100k':>13} {'nV/rtHz 1M':>11} {'MHz/V':>9} {'%/mV':>8} {'loop ps':>8}",
          flush=True)
    for line in LINES:
        noise = [1e9 * np.sqrt(jitter.spot(frequency, chain_spectra[line], at)) for at in SPOTS]
        sensitivity = figures["sensitivities"].get(line, 0.0)
        note = " (through nbias and pbias, DC answer)" if line == "pref" else ""
        print(f"{tag}:   {line:<10} {noise[0]:13.2f} {noise[1]:11.2f} {sensitivity / 1e6:9.2f} "
              f"{1e-1 * sensitivity / f0:8.4f} {1e12 * figures['lines_alone'][line]:8.3f}{note}", flush=True)
    answer = ", ".join(f"{line} {value:+.4f}" for line, value in figures["answer"].items())
    print(f"{tag}: lines' DC answer to pref, V/V: {answer}", flush=True)
    direct = figures["pref_sensitivity"]
    print(f"{tag}: pref moved in a transient with the lines answering: {direct / 1e6:.2f} MHz/V "
          f"({1e-1 * direct / f0:+.4f} %/mV), against {figures['sensitivities']['pref'] / 1e6:.2f} MHz/V from the "
          f"partial sensitivities and the DC answer", flush=True)

    # Print each source's phase noise and share
    print(f"{tag}: sources, each alone through the loop at KP {DESIGN_GAIN} with its limit cycle of "
          f"{1e12 * figures['limit_cycle']:.2f} ps (estimate from device noise)", flush=True)
    print(f"{tag}:   {'source':<22} {'dBc/Hz 100k':>12} {'dBc/Hz 1M':>10} {'loop ps':>8}", flush=True)
    for name, value in figures["alone"].items():
        if name in figures["sources"]:
            level = [10 * np.log10(jitter.spot(frequency, figures["sources"][name], at)) for at in SPOTS]
            spots = f"{level[0]:12.1f} {level[1]:10.1f}"
        else:
            spots = f"{'white':>12} {'at input':>10}"
        print(f"{tag}:   {name:<22} {spots} {1e12 * value:8.3f}", flush=True)
    for kp, found in figures["gains"].items():
        step = found["loop"].step() * found["loop"].kp
        print(f"{tag}: KP {kp}: step {1e12 * step:.2f} ps a reference cycle, loop with every source "
              f"(estimate) {1e12 * found['timed']:.3f} ps, the DCO's linearised {1e12 * found['linear']:.3f} ps, bandwidth "
              f"{found['bandwidth'] / 1e6:.3f} MHz from the in-loop curve, {found['linear_bandwidth'] / 1e6:.3f} MHz "
              f"linearised", flush=True)
    print(f"{tag}: loop without noise, its limit cycle (deterministic, not random jitter): "
          f"{1e12 * figures['limit_cycle']:.3f} ps", flush=True)
    dco_ps = 1e12 * figures["dco_only"]
    verdict = "within" if dco_ps <= DCO_BUDGET_PS else "over"
    print(f"{tag}: the DCO's share of {dco_ps:.2f} ps (ring and bias chain), bang-bang action included, is {verdict} "
          f"its {DCO_BUDGET_PS} ps budget (estimate)", flush=True)
    print(f"{tag}: KP {DESIGN_GAIN}, loop with every source (estimate): {figures['rj_ps']:.3f} ps", flush=True)
    parts = ", ".join(f"{name} {seconds:.0f} s" for name, seconds in figures["cpu"].items())
    print(f"{tag}: CPU of ngspice {sum(figures['cpu'].values()):.0f} s ({parts})", flush=True)
    spot_1m = [1e9 * np.sqrt(jitter.spot(frequency, chain_spectra[line], 1e6)) for line in ("pbias", "pref")]
    print(f"rj_{tag}_ps = {figures['rj_ps']:.3f}")
    print(f"rj_{tag}_dco_ps = {dco_ps:.3f}")
    print(f"rj_{tag}_limit_cycle_ps = {1e12 * figures['limit_cycle']:.3f}")
    for kp, found in figures["gains"].items():
        print(f"rj_{tag}_kp{kp}_ps = {found['rj_ps']:.3f}")
    print(f"loop_bandwidth_{tag}_mhz = {figures['bandwidth'] / 1e6:.4f}")
    print(f"pbias_noise_{tag}_nv_1mhz = {spot_1m[0]:.2f}")
    print(f"pref_noise_{tag}_nv_1mhz = {spot_1m[1]:.2f}")
    print(f"fine_gain_{tag}_mhz = {figures['fine_gain'] / 1e6:.4f}")
    print(f"fine_tau_{tag}_ns = {1e9 * figures['fine_tau']:.3f}")
    print(f"fine_delay_{tag}_ns = {1e9 * figures['fine_delay']:.3f}")


def budget(at, fine=None, workers=2):
    """Random jitter at the corner in both modes, estimated from device noise: {mode: figures}. The
    fine gain in Hz a code, its time constant and dead time in s, if given by mode, spare the ring its fine
    step."""
    fine = fine or {}
    points = [at.replace(fallback=mode) for mode in MODES]
    # Each mode runs in its own process, so that the two estimates' loop records are drawn side by side
    with ProcessPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(mode_budget, points, [fine.get(mode) for mode in MODES]))
    return {figures["tag"]: figures for figures in done}


def plot(path, found):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, len(found), figsize=(10, 4.8), sharey=True)
    for axis, (tag, figures) in zip(np.atleast_1d(axes), found.items()):
        frequency = figures["frequency"]
        for name, level in figures["sources"].items():
            axis.semilogx(frequency, 10 * np.log10(level), label=f"free running, {name}")
        # Draw the detector's and divider's white timing noise as the phase noise it would be on the divider edge
        below = frequency < jitter.REFERENCE / 2
        for name in ("detector", "divider"):
            level = (2 * np.pi * figures["f0"]) ** 2 * figures["decisions"][name] ** 2 / jitter.REFERENCE
            axis.semilogx(frequency[below], np.full(below.sum(), 10 * np.log10(level)), ls="--", lw=0.8,
                          label=f"{name}, at the detector's input")
        # The sampled loop's transfer means nothing above half the reference
        closed = np.where(frequency < jitter.REFERENCE / 2, sum(figures["sources"].values()) * figures["transfer"], np.nan)
        axis.semilogx(frequency, 10 * np.log10(sum(figures["sources"].values())), "k:", lw=0.8, label="free running, total")
        axis.semilogx(frequency, 10 * np.log10(closed), label="in the loop, linearised")
        grid, psd = figures["loop_grid"][1:], figures["loop_psd"][1:]
        axis.semilogx(grid, 10 * np.log10(psd * (2 * np.pi * figures["f0"]) ** 2 / 2), lw=0.6,
                      label="in the loop, time domain")
        axis.set_xlim(1e4, 1e10)
        axis.set_ylim(-180, -20)
        axis.axvspan(*jitter.BAND, color="0.9")
        axis.axvline(figures["bandwidth"], color="0.4", ls="--", lw=0.8,
                     label=f"loop bandwidth, KP {DESIGN_GAIN}, {figures['bandwidth'] / 1e6:.2f} MHz")
        axis.set_title(f"{tag}, {figures['at'].name}: estimate from device noise", fontsize=9)
        axis.set_xlabel("offset (Hz)")
        axis.grid(True, alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("L(f) (dBc/Hz)")
    np.atleast_1d(axes)[0].legend(fontsize=6, loc="lower left")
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
