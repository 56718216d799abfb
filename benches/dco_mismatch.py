#!/usr/bin/env python3
"""DCO mismatch bench: quadrature spacing, converter edges and fine DAC carries over fixed seeds"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mahtix import dco, measure, mismatch, quadrature, spice, trim  # noqa: E402
from mahtix.dco import Step  # noqa: E402

BENCH = "dco_mismatch"
ROOT = Path(__file__).resolve().parent.parent
SEEDS = range(1, 31)
MODES = {0: "rs", 1: "fb"}
TARGET_HZ = 4.0e9
# Converter edges are also counted at the bands nearest the ends of the range, at mid-scale
EDGE_TARGETS_HZ = (3.25e9, 4.75e9)
MID = dco.FINE_MAX // 2 + 1

# Each of the four stages takes its own draw, so the oscillator level is read with its cells, banks
# and converters renamed to one copy each
STAGES = 4
PER_STAGE = {"dco_cell": "Xcell", "cap_bank": "Xbank", "d2c": "Xd2c"}
DRAWN = ("sc_bias", "fine_dac", "replica_bias", "swing_cmp",
         *(f"{cell}_{stage}" for cell in PER_STAGE for stage in range(1, STAGES + 1)), "ref_buf", "outbuf")

# Band search at mid-scale: the period is near linear in the band, at about this share a band
BAND_SHARE = 0.035
MAX_PROBES = 8
START_BAND = 10

# The bias settles without the ring at each code in runs of BIAS_CHUNK_S after the first, at
# BIAS_STEP_S, as in the dco bench. A chunk of 32 ns, two drift windows, took a second chunk after
# every change of code at tt, where one of 64 ns was enough.
BIAS_CHUNK_S = 64e-9
BIAS_STEP_S = 10e-12
# The nominal ring runs one reference period from its kick at the chosen code, and its end state
# starts every seed, so that the reference edges follow on
NOMINAL_S = dco.REFERENCE_S

# pref drives only gates, so a seed's pref settles in a deck of sc_bias alone, from the nominal's. At
# ff, -40 C seed 21's pref came within 0.3 uV of the one settled in the deck without the ring, for 4 s
# of CPU against 25 s.
PREF_PARTS = ("Xbias ", "Cwpref ", "Cwref ", "Cwen ")

# A seed's DAC and replica come from operating points at each trim code with its own pref
# (trim.quick_table), and at the trim code that its search picks. Its ring starts from the nominal
# ring's nodes with the seed's bias in place and holds the 4.0 GHz code for SEED_S, then the bands
# nearest EDGE_TARGETS_HZ at mid-scale for EDGE_HOLD_S each. The spacing is averaged over the
# periods after SKIP_S, and the converter edges are counted after SKIP_S in the first hold and
# after EDGE_LEAD_S in the others. Against the average from 8 to 12 ns at tt, seed 2 came within
# 0.03 ps, seed 1 within 0.31 ps, and seed 4 read 2.9 ps low (49.3 against 52.3 ps) while its
# frequency fell from 4.03 to 3.88 GHz and went on falling. A run of LONG_S checks this on chosen
# seeds outside signoff (--steady). A seed's own bias can move its ring far from the nominal's: at
# ff, -40 C seed 9 ran at 3.03 GHz at the 4.0 GHz code and gave only three ring crossings at the low
# band in a 1.5 ns window, so each end band's window is 2 ns, four periods at 2 GHz.
SEED_S = 2.5e-9
SKIP_S = 1e-9
EDGE_HOLD_S = 2.5e-9
EDGE_LEAD_S = 0.5e-9
CLOCKS = {"clk_i": "v(clk_i)", "clk_q": "v(clk_q)", "clkout": "v(clkout)"}
RING = ("v(xdco.ring1p)", "v(xdco.ring1n)")
# Top-level lines that sources drive; a preset on them would fight the source at another code
LINES = {f"b{k}" for k in range(5)} | {f"un{k}" for k in range(dco.UNARY)} | {f"ln{k}" for k in range(dco.BINARY)} \
    | {f"t{k}" for k in range(4)} | {"fb", "en", "vdd"}
LONG_S = 12e-9
LONG_SKIP_S = 8e-9
STEADY_PS = 0.1


# Netlists

def joined(text):
    return re.sub(r"\n\+", " ", text)


def stage_level():
    """The oscillator level with each stage's cell, bank and converter on its own copy."""
    text = joined((ROOT / "spice" / "dco.spice").read_text())
    lines, renamed = [], 0
    for line in text.split("\n"):
        words = line.split()
        for cell, prefix in PER_STAGE.items():
            match = re.fullmatch(rf"{prefix}(\d)", words[0]) if words else None
            if match and words[-1] == cell:
                line = f"{line.rstrip()}_{match.group(1)}"
                renamed += 1
        lines.append(line)
    if renamed != STAGES * len(PER_STAGE):
        raise mismatch.MismatchError(f"the oscillator level has {renamed} stage instances, not {STAGES * len(PER_STAGE)}")
    return "\n".join(lines)


def leaves(folder, seed):
    """The leaf netlists with a copy of each stage's blocks, with the seed's threshold offsets on
    every transistor, or as they are for seed None, and the oscillator level that uses the copies,
    in two files. The deck without the ring holds the dco level itself, so it takes the first alone."""
    text = joined("\n".join(path.read_text() for path in spice.leaf_paths()))
    for cell in PER_STAGE:
        text = mismatch.copies(text, cell, STAGES)
    if seed is not None:
        text = mismatch.apply(text, mismatch.draw(text, DRAWN, seed))
    cells, level = Path(folder) / "leaves.spice", Path(folder) / "level.spice"
    cells.write_text(text + "\n")
    level.write_text(stage_level() + "\n")
    return [cells, level]


# Nominal code nearest the target

def nearest_band(probe, start=START_BAND, target=TARGET_HZ):
    """The band whose frequency at mid-scale is nearest the target, from probe(band), which gives the
    frequency; the frequency falls as the band rises. Returns the band and every probe."""
    measured = {}
    band = start
    for _ in range(MAX_PROBES):
        measured[band] = probe(band)
        fast = [key for key in measured if measured[key] >= target]
        slow = [key for key in measured if measured[key] < target]
        if fast and slow and min(slow) == max(fast) + 1:
            break
        if not slow and max(fast) == dco.BANDS - 1 or not fast and min(slow) == 0:
            break

        # Predict the band from the period, linear in the band
        nearest = sorted(measured, key=lambda key: abs(1 / measured[key] - 1 / target))[:2]
        if len(nearest) == 2:
            slope = (1 / measured[nearest[1]] - 1 / measured[nearest[0]]) / (nearest[1] - nearest[0])
        else:
            slope = BAND_SHARE / measured[band]
        guess = round(nearest[0] + (1 / target - 1 / measured[nearest[0]]) / slope)
        low = max(fast) + 1 if fast else 0
        high = min(slow) - 1 if slow else dco.BANDS - 1
        band = min(max(guess, low), high)
    else:
        raise measure.MeasureError(f"no band brackets {target / 1e9:g} GHz after {MAX_PROBES} probes")
    return min(measured, key=lambda key: abs(measured[key] - target)), measured


def settle(at, band, fine, presets, trim_code=8):
    first = dco.BIAS_SETTLE_S if presets is None else BIAS_CHUNK_S
    return dco.settle_bias(BENCH, at, band, fine, presets, first=first, chunk=BIAS_CHUNK_S, step=BIAS_STEP_S,
                           trim=trim_code)


def pref_body(presets):
    """sc_bias alone with the dco level's loads on its own lines, from presets."""
    lines = ["Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", dco.IDEAL_REFERENCE, "Xdco ref en vdd 0 pref_alone",
             ".subckt pref_alone ref en vdd vss", *trim.level_lines(PREF_PARTS), ".ends pref_alone"]
    kept = {node: value for node, value in presets.items() if node.startswith("xdco.xbias.") or node == "xdco.pref"}
    lines.append(".ic " + " ".join(f"v({node})={value:.9g}" for node, value in kept.items()))
    return "\n".join(lines)


def settle_pref(at, presets, files, label):
    """presets with a seed's pref and sc_bias nodes settled from theirs in chunks of BIAS_CHUNK_S."""
    state = presets
    for index in range(dco.SETTLE_CHUNKS):
        found, drift = dco.settle_run(BENCH, f"pref_{dco.tag(at)}_{label}_{index}", at, pref_body(state), BIAS_CHUNK_S,
                                      BIAS_STEP_S, (), False, files, nodes=("xdco.pref",))
        state = state | {node: value for node, value in found.items() if node.startswith("xdco.")}
        print(f"settling pref of {label}: run {index}, drift {1e6 * drift:.2f} uV a period", flush=True)
        if drift < dco.SETTLED_V:
            return state
    raise spice.SimulationError(f"pref of {label} was still moving after {dco.SETTLE_CHUNKS} runs")


def searched_trim(at, name, bias, files=None):
    """The trim code that the sequencer's search picks from the comparator's answers at the reset
    codes, and the answers, from a bias at the reset codes at trim 8."""
    table, inputs, read = trim.quick_table(BENCH, name, at, bias, files)
    code, passed = trim.search(table)
    margins = " ".join(f"{1e3 * (inputs[key][0] - inputs[key][1]):+.1f}" for key in range(trim.CODES))
    print(f"{name}: rep less swref for trim 0 to 15 {margins} mV, answers {''.join(map(str, table))} "
          f"(trim {read[0]} to {read[-1]} read), trim {code}{'' if passed else ', which sets no swing'}", flush=True)
    return code, table


def nominal_point(at, presets, start=START_BAND):
    """Settle the nominal bias at the reset codes, search its trim, find the band and fine code
    nearest TARGET_HZ and the bands nearest EDGE_TARGETS_HZ at mid-scale at that trim, and run the
    nominal ring at the first for one reference period. Returns the code, its frequency, the fine
    gain, the bias at the reset codes, the trim, the edge bands and the ring's end state."""
    tag = MODES[int(at.params["fallback"])]
    bias = settle(at, trim.RESET_BAND, trim.RESET_FINE, presets)
    trim_code, _ = searched_trim(at, f"{dco.tag(at)}_nominal_trim", bias)

    # Check the operating points against the bias settled at the trim
    trimmed = settle(at, trim.RESET_BAND, trim.RESET_FINE, bias, trim_code)
    operating, = trim.operating_points(BENCH, f"{dco.tag(at)}_nominal_trim{trim_code}_op", at, bias,
                                       [(trim.RESET_FINE, trim_code)])
    errors = {line: operating[f"xdco.{line}"] - trimmed[f"xdco.{line}"] for line in trim.BIAS_LINES}
    print(f"{tag}: operating point at trim {trim_code} against the bias settled there: "
          + ", ".join(f"{line} {1e3 * error:+.3f} mV" for line, error in errors.items()), flush=True)
    print(f"{tag}_op_bias_error_mv = {1e3 * max(abs(error) for error in errors.values()):.3f}")
    measured = {}

    def probe(band):
        if band not in measured:
            measured[band] = dco.frequency(BENCH, at, band, MID, dco.kicked(trimmed, at), trim=trim_code,
                                             step=dco.SPAN_STEP_S)
            print(f"{tag}: band {band} at fine {MID}: {measured[band] / 1e9:.4f} GHz", flush=True)
        return measured[band]

    band, _ = nearest_band(probe, start)
    edges = []
    for target in EDGE_TARGETS_HZ:
        edges.append(nearest_band(probe, band, target)[0])
        print(f"{tag}: band {edges[-1]} nearest {target / 1e9:g} GHz at fine {MID}", flush=True)

    # Fine gain towards the target from the end of the fine range
    end = dco.FINE_MAX if measured[band] < TARGET_HZ else 0
    end_bias = settle(at, band, end, trimmed, trim_code)
    reached = dco.frequency(BENCH, at, band, end, dco.kicked(end_bias, at), trim=trim_code, step=dco.SPAN_STEP_S)
    gain = (reached - measured[band]) / (end - MID)
    if not gain > 0:
        raise measure.MeasureError(f"{tag}: fine gain {gain:.3g} Hz a code at band {band} is not positive")
    fine = int(min(max(round(MID + (TARGET_HZ - measured[band]) / gain), 0), dco.FINE_MAX))
    print(f"{tag}: band {band} at fine {end}: {reached / 1e9:.4f} GHz, {gain / 1e6:.4f} MHz a code, "
          f"fine {fine} expected nearest {TARGET_HZ / 1e9:g} GHz", flush=True)

    # Ring at the chosen code from its own settled bias
    code_bias = settle(at, band, fine, trimmed, trim_code)
    found, state = dco.hold_run(BENCH, f"nominal_b{band}_f{fine}", at, [Step(band, fine, NOMINAL_S)],
                                dco.kicked(code_bias, at), keep=True, floor=dco.STEP_FLOOR_S, trim=trim_code)
    print(f"{tag}: nominal ring at band {band} fine {fine} trim {trim_code}: {found[0] / 1e9:.5f} GHz, "
          f"{(found[0] - TARGET_HZ) / gain:+.1f} codes from {TARGET_HZ / 1e9:g} GHz", flush=True)
    return (band, fine), found[0], gain, bias, trim_code, tuple(edges), state


# Rings under a seed

def ring_run(at, name, files, trim_code, schedule, presets, stop):
    """The clocks and the ring's first nodes from one run of the whole deck with the seed's netlists."""
    simulation = spice.Simulation(BENCH, name, at, (), leaves=files)
    result = simulation.run(dco.body(at, schedule, trim_code, presets=presets), save=[*CLOCKS.values(), *RING],
                            stop=stop, step=dco.SPAN_STEP_S, floor=dco.STEP_FLOOR_S)
    return result.waves


def spacing(at, name, waves, stop=SEED_S, skip=SKIP_S):
    """Rising and falling spacing errors of clk_q after clk_i and the period, over the periods from
    skip to stop, or None where the edges cannot give them, with the reason."""
    inside = waves["time"] <= stop
    found = {}
    for edge in ("rise", "fall"):
        try:
            found[edge], period, _ = quadrature.spacing_error(waves["time"][inside], waves["v(clk_i)"][inside],
                                                              waves["v(clk_q)"][inside], at.vdd / 2, skip, edge)
        except measure.MeasureError as error:
            return None, f"{name}, {edge} edges: {error}"
    return (found["rise"], found["fall"], period), None


def edge_holds(at, waves, holds):
    """For each hold (start, end) judged, the ring's frequency (None without two periods), its
    periods and the misses of each clock."""
    found = []
    clocks = {name: waves[vector] for name, vector in CLOCKS.items()}
    for start, end in holds:
        # End the last hold at the record's last point, which can fall a rounding short of the stop time
        end = min(end, float(waves["time"][-1]))
        periods, misses = quadrature.converter_misses(waves["time"], *(waves[node] for node in RING), clocks,
                                                      at.vdd / 2, start, end)
        bounds = quadrature.ring_periods(waves["time"], *(waves[node] for node in RING), start, end)
        frequency = (bounds.size - 1) / (bounds[-1] - bounds[0]) if bounds.size > 1 else None
        found.append((frequency, periods, misses))
    return found


# Carries under a seed

def carry_currents(at, name, files, pref):
    """The nbias diode's current at every carry code, from operating points of the fine DAC with its
    lines at the code and pref held at its settled level. nbias and nbias_fb drive only gates, which
    draw no current at DC, so the diode's current is what the tails mirror."""
    lines = [f"Vdd vdd 0 {at.vdd:g}", f"Vpref pref 0 {pref:.9g}", f"Ven en 0 {at.vdd:g}", "Vfb fb 0 0",
             f"Xdac {' '.join(dco.fine_levels(0, at.vdd))} pref en fb nbias nbias_fb vdd 0 fine_dac",
             "Cwnbias nbias 0 {cwire}", "Cwnbias_fb nbias_fb 0 {cwire}"]
    lines += [f"V{line} {line} 0 {level:g}" for line, level in dco.fine_levels(0, at.vdd).items()]
    control = []
    codes = quadrature.carry_codes()
    for code in codes:
        control += [f"alter V{line} {level:g}" for line, level in dco.fine_levels(code, at.vdd).items()]
        control += ["op", f"let diode{code} = @n.xdac.n2[ids]", f"print diode{code}"]
    log, _ = spice.Simulation(BENCH, name, at, (), leaves=files).analyse("\n".join(lines), control)
    found = {name.lower(): float(value) for name, value in spice.MEASURE.findall(log)}
    missing = [code for code in codes if f"diode{code}" not in found]
    if missing:
        raise spice.SimulationError(f"{name}: no diode current printed at codes {', '.join(map(str, missing))}")
    return {code: found[f"diode{code}"] for code in codes}


# Seeds

def die_bias(at, point, files, label, reset):
    """A seed's trim and answers in one mode, and its bias at that trim at the 4.0 GHz code, from the
    nominal bias at the reset codes in reduced swing with the seed's pref. Fallback's operating
    points are searched from the nominal fallback bias."""
    tag = f"{dco.tag(at)}{label}"
    start = reset if at.params["fallback"] == 0 else point["bias"] | {"xdco.pref": reset["xdco.pref"]}
    code, table = searched_trim(at, f"{tag}_trim", start, files[:1])
    found = trim.operating_points(BENCH, f"{tag}_trim{code}_op", at, start, [(point["code"][1], code)], files[:1])
    return code, table, reset | found[0]


def run_seed(at, points, pref, seed, carries=True, stop=None):
    """A seed's trim in each mode, with its spacing at the 4.0 GHz code and its converter edges at
    three bands, both from one run of the whole deck, and its carries. With stop, the 4.0 GHz code
    alone is held to stop for the long-run check. Returns the results by mode, the carries, and CPU
    seconds by step."""
    label = "nominal" if seed is None else f"seed{seed}"
    files = leaves(spice.run_folder(BENCH, f"{at.name}_{label}_netlist"), seed)
    cpu = {}

    def account(step, started):
        cpu[step] = cpu.get(step, 0.0) + spice.Simulation.thread_cpu() - started

    # pref, the same in both modes
    started = spice.Simulation.thread_cpu()
    reduced = at.replace(fallback=0)
    reset = settle_pref(reduced, points[0]["bias"], files[:1], label)
    account("pref", started)
    found = {}
    for mode, point in points.items():
        mode_at = at.replace(fallback=mode)
        started = spice.Simulation.thread_cpu()
        code, table, bias = die_bias(mode_at, point, files, f"_{label}", reset)
        account("trim", started)

        # The nominal ring's nodes with the seed's bias
        started = spice.Simulation.thread_cpu()
        presets = {node: value for node, value in point["state"].items() if node not in LINES}
        presets |= {node: value for node, value in bias.items() if node.startswith("xdco.")}
        band, fine = point["code"]
        if stop is None:
            schedule = [(0.0, band, fine), (SEED_S, point["edges"][0], MID),
                        (SEED_S + EDGE_HOLD_S, point["edges"][1], MID)]
            waves = ring_run(mode_at, f"{dco.tag(mode_at)}_{label}_trim{code}", files, code, schedule, presets,
                             SEED_S + 2 * EDGE_HOLD_S)
            quad, reason = spacing(mode_at, f"{MODES[mode]} {label}", waves)
            holds = [(SKIP_S, SEED_S)] + [(SEED_S + index * EDGE_HOLD_S + EDGE_LEAD_S, SEED_S + (index + 1) * EDGE_HOLD_S)
                                          for index in range(len(EDGE_TARGETS_HZ))]
            edges = edge_holds(mode_at, waves, holds)
        else:
            waves = ring_run(mode_at, f"{dco.tag(mode_at)}_{label}_trim{code}_{1e9 * stop:g}ns", files, code,
                             [(0.0, band, fine)], presets, stop)
            quad, reason = spacing(mode_at, f"{MODES[mode]} {label}", waves, stop, LONG_SKIP_S)
            edges = []
        account("ring", started)
        found[mode] = {"table": table, "trim": code, "quad": quad, "reason": reason, "edges": edges,
                       "bands": [point["code"][0], *point["edges"]]}
    errors = None
    if carries:
        started = spice.Simulation.thread_cpu()
        errors = quadrature.carry_errors(carry_currents(reduced, f"{at.name}_{label}_dac", files, pref))
        account("carries", started)
    return found, errors, cpu


def seed_lines(label, found, errors, cpu):
    lines = []
    for mode, result in found.items():
        words = [f"{label} {MODES[mode]}: answers {''.join(map(str, result['table']))}, trim {result['trim']};"]
        if result["quad"] is None:
            words.append(f"spacing cannot be read ({result['reason']});")
        else:
            rise, fall, period = result["quad"]
            words.append(f"rise {1e12 * rise:+.3f} fall {1e12 * fall:+.3f} ps ({1e-9 / period:.4f} GHz);")
        for band, (frequency, periods, misses) in zip(result["bands"], result["edges"]):
            if periods < quadrature.LEAST_PERIODS:
                words.append(f"band {band}: ring gives {periods} periods, a miss of every clock;")
            else:
                words.append(f"band {band} {frequency / 1e9:.3f} GHz, {periods} periods, missed by "
                             + " ".join(f"{name} {count}" for name, count in misses.items()) + ";")
        lines.append(" ".join(words))
    if errors is not None:
        lines.append(f"{label}: worst carry {errors[1]:+.2f} LSB at {max(errors[0], key=lambda key: abs(errors[0][key]))}")
    lines.append(f"{label}: {sum(cpu.values()):.0f} s of CPU ("
                 + ", ".join(f"{step} {seconds:.1f} s" for step, seconds in cpu.items()) + ")")
    return "\n".join(lines)


def misses(found):
    return sum(count for result in found.values() for _, _, counted in result["edges"] for count in counted.values())


def steady(at, points, pref, seeds):
    """Run the named seeds for LONG_S and compare their spacing after LONG_SKIP_S with the short run's."""
    worst = 0.0
    for seed in seeds:
        short, _, _ = run_seed(at, points, pref, seed, carries=False)
        long, _, _ = run_seed(at, points, pref, seed, carries=False, stop=LONG_S)
        for mode in points:
            if short[mode]["quad"] is None or long[mode]["quad"] is None:
                raise measure.MeasureError(f"seed {seed} {MODES[mode]}: {short[mode]['reason'] or long[mode]['reason']}")
            for index, edge in enumerate(("rise", "fall")):
                change = long[mode]["quad"][index] - short[mode]["quad"][index]
                worst = max(worst, abs(change))
                print(f"seed {seed} {MODES[mode]} {edge}: {1e12 * short[mode]['quad'][index]:+.3f} ps over "
                      f"{1e9 * SKIP_S:g} to {1e9 * SEED_S:g} ns, {1e12 * long[mode]['quad'][index]:+.3f} ps over "
                      f"{1e9 * LONG_SKIP_S:g} to {1e9 * LONG_S:g} ns, change {1e12 * change:+.3f} ps", flush=True)
    print(f"steady_change_ps = {1e12 * worst:.3f}")
    if worst > STEADY_PS * 1e-12:
        raise measure.MeasureError(f"the spacing moved {1e12 * worst:.3f} ps in the long run, over {STEADY_PS} ps")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="corner of the limits file when signoff does not set one")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="run the first this many seeds")
    parser.add_argument("--seed-list", default="", help="comma-separated seeds to run in place of the first --seeds")
    parser.add_argument("--workers", type=int, default=2, help="seeds run side by side")
    parser.add_argument("--steady", default="", help="comma-separated seeds to run again for the long-run check alone")
    args = parser.parse_args()
    at = spice.corner(args.corner)
    seeds = [int(word) for word in args.seed_list.split(",")] if args.seed_list else list(SEEDS)[:args.seeds]
    print(f"dco_mismatch bench at {at}, seeds {', '.join(map(str, seeds))}", flush=True)

    # Nominal code and state of each mode, fallback from reduced swing's bias
    # Fallback runs within a few percent of reduced swing at the same code, so its search starts at
    # reduced swing's band
    points, presets, pref, start = {}, None, None, START_BAND
    for mode, tag in MODES.items():
        code, frequency, gain, presets, trim_code, edges, state = nominal_point(at.replace(fallback=mode), presets,
                                                                                start)
        start = code[0]
        points[mode] = {"code": code, "bias": presets, "trim": trim_code, "edges": edges, "state": state}
        pref = presets["xdco.pref"] if pref is None else pref
        print(f"{tag}_trim = {trim_code}")
        print(f"{tag}_band = {code[0]}")
        print(f"{tag}_fine = {code[1]}")
        print(f"{tag}_freq_ghz = {frequency / 1e9:.5f}")
        print(f"{tag}_edge_bands = {edges[0]}, {edges[1]}")
    print(f"nominal points: {spice.Simulation.cpu_seconds:.0f} s of CPU", flush=True)

    if args.steady:
        steady(at, points, pref, [int(word) for word in args.steady.split(",")])
        print(f"cpu_s = {spice.Simulation.cpu_seconds:.0f}")
        return

    # Nominal circuit through the seeds' path, then every seed
    nominal, errors, cpu = run_seed(at, points, pref, None)
    print(seed_lines("nominal", nominal, errors, cpu), flush=True)
    results = {}
    with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
        for seed, outcome in zip(seeds, pool.map(lambda seed: run_seed(at, points, pref, seed), seeds)):
            results[seed] = outcome
            print(seed_lines(f"seed {seed}", *outcome), flush=True)

    # Converter edges
    trims = [results[seed][0][mode]["trim"] for seed in seeds for mode in MODES]
    print(f"converter_misses_nominal = {misses(nominal)}")
    print(f"converter_trim_min = {min(trims)}")
    print(f"converter_trim_max = {max(trims)}")
    print(f"converter_misses = {sum(misses(results[seed][0]) for seed in seeds)}")

    # Quadrature, where every seed's spacing can be read
    unread = [f"{label} {MODES[mode]}" for label, found in [("nominal", nominal)] + [(f"seed {seed}", results[seed][0])
                                                                                     for seed in seeds]
              for mode in MODES if found[mode]["quad"] is None]
    if unread:
        print(f"quadrature: the spacing cannot be read at {', '.join(unread)}, so no quadrature figure is given")
    else:
        every = []
        for mode, tag in MODES.items():
            rise = np.array([results[seed][0][mode]["quad"][0] for seed in seeds])
            fall = np.array([results[seed][0][mode]["quad"][1] for seed in seeds])
            signed = np.array([quadrature.worst(pair) for pair in zip(rise, fall)])
            every += list(signed)
            print(f"{tag}_quad_nominal_ps = {1e12 * quadrature.worst(nominal[mode]['quad'][:2]):.3f}")
            print(f"{tag}_quad_mean_ps = {1e12 * signed.mean():.3f}")
            if len(seeds) > 1:
                print(f"{tag}_quad_sigma_ps = {1e12 * signed.std(ddof=1):.3f}")
            print(f"{tag}_quad_worst_ps = {1e12 * quadrature.worst(signed):.3f}")
        print(f"quad_error_ps = {1e12 * abs(quadrature.worst(every)):.3f}")

    # Carries
    carries = [results[seed][1][1] for seed in seeds]
    print(f"carry_nominal_lsb = {errors[1]:.3f}")
    print(f"carry_sigma_lsb = {np.std([value for seed in seeds for value in results[seed][1][0].values()], ddof=1):.3f}")
    print(f"carry_error_lsb = {abs(quadrature.worst(carries)):.3f}")
    per_seed = [sum(results[seed][2].values()) for seed in seeds]
    print(f"seed_cpu_s = {np.mean(per_seed):.0f}")
    print(f"cpu_s = {spice.Simulation.cpu_seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, mismatch.MismatchError, ValueError) as error:
        print(f"dco_mismatch bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.Simulation.cpu_seconds:.0f}", file=sys.stderr)
        sys.exit(1)
