#!/usr/bin/env python3
"""DCO mismatch bench: quadrature spacing and fine DAC carries over fixed seeds"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mahtix import dco, measure, mismatch, quadrature, spice  # noqa: E402
from mahtix.dco import Step  # noqa: E402

BENCH = "dco_mismatch"
ROOT = Path(__file__).resolve().parent.parent
SEEDS = range(1, 31)
MODES = {0: "rs", 1: "fb"}
TARGET_HZ = 4.0e9
# The logic's reset trim code, the middle of the search's range
TRIM = 8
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

# Every seed starts from the nominal oscillator's settled nodes and is measured within SEED_S, before
# the bias chain (time constants of 27 to 46 ns) moves far. The chain's mismatch moves the frequency,
# and the I to Q spacing only through it: the converters' duty error is a share of the period. A
# seed's spacing is averaged over the periods after SKIP_S. Against the average from 8 to 12 ns at
# tt, seed 2 came within 0.03 ps, seed 1 within 0.31 ps, and seed 4 read 2.9 ps low (49.3 against
# 52.3 ps) while its frequency fell from 4.03 to 3.88 GHz and went on falling. A run of LONG_S
# checks this on chosen seeds outside signoff (--steady).
SEED_S = 2.5e-9
SKIP_S = 1e-9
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
    """The leaf netlists with a copy of each stage's blocks and the oscillator level that uses them,
    with the seed's threshold offsets on every transistor, or as they are for seed None."""
    text = joined("\n".join(path.read_text() for path in spice.leaf_paths()))
    for cell in PER_STAGE:
        text = mismatch.copies(text, cell, STAGES)
    if seed is not None:
        text = mismatch.apply(text, mismatch.draw(text, DRAWN, seed))
    path = Path(folder) / "leaves.spice"
    path.write_text(text + "\n" + stage_level() + "\n")
    return [path]


# Nominal code nearest the target

def nearest_band(probe, start=START_BAND):
    """The band whose frequency at mid-scale is nearest the target, from probe(band), which gives the
    frequency; the frequency falls as the band rises. Returns the band and every probe."""
    measured = {}
    band = start
    for _ in range(MAX_PROBES):
        measured[band] = probe(band)
        fast = [key for key in measured if measured[key] >= TARGET_HZ]
        slow = [key for key in measured if measured[key] < TARGET_HZ]
        if fast and slow and min(slow) == max(fast) + 1:
            break
        if not slow and max(fast) == dco.BANDS - 1 or not fast and min(slow) == 0:
            break

        # Predict the band from the period, linear in the band
        nearest = sorted(measured, key=lambda key: abs(1 / measured[key] - 1 / TARGET_HZ))[:2]
        if len(nearest) == 2:
            slope = (1 / measured[nearest[1]] - 1 / measured[nearest[0]]) / (nearest[1] - nearest[0])
        else:
            slope = BAND_SHARE / measured[band]
        guess = round(nearest[0] + (1 / TARGET_HZ - 1 / measured[nearest[0]]) / slope)
        low = max(fast) + 1 if fast else 0
        high = min(slow) - 1 if slow else dco.BANDS - 1
        band = min(max(guess, low), high)
    else:
        raise measure.MeasureError(f"no band brackets {TARGET_HZ / 1e9:g} GHz after {MAX_PROBES} probes")
    return min(measured, key=lambda key: abs(measured[key] - TARGET_HZ)), measured


def settle(at, band, fine, presets):
    first = dco.BIAS_SETTLE_S if presets is None else BIAS_CHUNK_S
    return dco.settle_bias(BENCH, at, band, fine, presets, first=first, chunk=BIAS_CHUNK_S, step=BIAS_STEP_S,
                           trim=TRIM)


def nominal_point(at, presets, start=START_BAND):
    """Settle the nominal bias, find the band and fine code nearest the target, and run the nominal
    ring there for one reference period. Returns the code, its frequency, the fine gain, the bias at
    mid-scale and the ring's end state."""
    tag = MODES[int(at.params["fallback"])]
    bias = settle(at, START_BAND, MID, presets)

    def probe(band):
        found = dco.frequency(BENCH, at, band, MID, dco.kicked(bias, at), trim=TRIM)
        print(f"{tag}: band {band} at fine {MID}: {found / 1e9:.4f} GHz", flush=True)
        return found

    band, measured = nearest_band(probe, start)

    # Fine gain towards the target from the end of the fine range
    end = dco.FINE_MAX if measured[band] < TARGET_HZ else 0
    end_bias = settle(at, band, end, bias)
    reached = dco.frequency(BENCH, at, band, end, dco.kicked(end_bias, at), trim=TRIM)
    gain = (reached - measured[band]) / (end - MID)
    if not gain > 0:
        raise measure.MeasureError(f"{tag}: fine gain {gain:.3g} Hz a code at band {band} is not positive")
    fine = int(min(max(round(MID + (TARGET_HZ - measured[band]) / gain), 0), dco.FINE_MAX))
    print(f"{tag}: band {band} at fine {end}: {reached / 1e9:.4f} GHz, {gain / 1e6:.4f} MHz a code, "
          f"fine {fine} expected nearest {TARGET_HZ / 1e9:g} GHz", flush=True)

    # Ring at the chosen code from its own settled bias
    code_bias = settle(at, band, fine, bias)
    found, state = dco.hold_run(BENCH, f"nominal_b{band}_f{fine}", at, [Step(band, fine, NOMINAL_S)],
                                dco.kicked(code_bias, at), keep=True, floor=dco.STEP_FLOOR_S)
    print(f"{tag}: nominal ring at band {band} fine {fine}: {found[0] / 1e9:.5f} GHz, "
          f"{(found[0] - TARGET_HZ) / gain:+.1f} codes from {TARGET_HZ / 1e9:g} GHz", flush=True)
    return (band, fine), found[0], gain, bias, state


# Quadrature under a seed

def spacing(at, name, files, code, state, stop=SEED_S, skip=SKIP_S):
    """Rising and falling spacing errors of clk_q after clk_i, and the period, from a run of the
    oscillator deck with the given netlists from the nominal ring's state."""
    simulation = spice.Simulation(BENCH, name, at, (), leaves=files)
    result = simulation.run(dco.body(at, code, TRIM, presets=state), save=["v(clk_i)", "v(clk_q)"], stop=stop,
                            step=dco.STEP_S, floor=dco.STEP_FLOOR_S)
    waves = result.waves
    found = {}
    for edge in ("rise", "fall"):
        try:
            found[edge], period, _ = quadrature.spacing_error(waves["time"], waves["v(clk_i)"], waves["v(clk_q)"],
                                                              at.vdd / 2, skip, edge)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{name}: {error}") from None
    return found["rise"], found["fall"], period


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

def run_seed(at, points, pref, seed, stop=SEED_S, skip=SKIP_S, carries=True):
    label = "nominal" if seed is None else f"seed{seed}"
    files = leaves(spice.run_folder(BENCH, f"{at.name}_{label}_netlist"), seed)
    before = spice.Simulation.thread_cpu()
    found = {}
    for mode, (code, state) in points.items():
        mode_at = at.replace(fallback=mode)
        found[mode] = spacing(mode_at, f"{dco.tag(mode_at)}_{label}_{1e9 * stop:g}ns", files, code, state, stop, skip)
    errors = None
    if carries:
        errors = quadrature.carry_errors(carry_currents(at.replace(fallback=0), f"{at.name}_{label}_dac", files, pref))
    return found, errors, spice.Simulation.thread_cpu() - before


def seed_line(label, found, errors, cpu):
    words = [f"{label}:"]
    for mode, (rise, fall, period) in found.items():
        words.append(f"{MODES[mode]} rise {1e12 * rise:+.3f} fall {1e12 * fall:+.3f} ps ({1e-9 / period:.4f} GHz);")
    if errors is not None:
        words.append(f"worst carry {errors[1]:+.2f} LSB at {max(errors[0], key=lambda key: abs(errors[0][key]))};")
    words.append(f"{cpu:.0f} s of CPU")
    return " ".join(words)


def steady(at, points, pref, seeds):
    """Run the named seeds for LONG_S and compare their spacing after LONG_SKIP_S with the short run's."""
    worst = 0.0
    for seed in seeds:
        short, _, _ = run_seed(at, points, pref, seed, carries=False)
        long, _, cpu = run_seed(at, points, pref, seed, LONG_S, LONG_SKIP_S, carries=False)
        for mode in points:
            for index, edge in enumerate(("rise", "fall")):
                change = long[mode][index] - short[mode][index]
                worst = max(worst, abs(change))
                print(f"seed {seed} {MODES[mode]} {edge}: {1e12 * short[mode][index]:+.3f} ps over "
                      f"{1e9 * SKIP_S:g} to {1e9 * SEED_S:g} ns, {1e12 * long[mode][index]:+.3f} ps over "
                      f"{1e9 * LONG_SKIP_S:g} to {1e9 * LONG_S:g} ns, change {1e12 * change:+.3f} ps", flush=True)
    print(f"steady_change_ps = {1e12 * worst:.3f}")
    if worst > STEADY_PS * 1e-12:
        raise measure.MeasureError(f"the spacing moved {1e12 * worst:.3f} ps in the long run, over {STEADY_PS} ps")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="corner of the limits file when signoff does not set one")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="run the first this many seeds")
    parser.add_argument("--workers", type=int, default=2, help="seeds run side by side")
    parser.add_argument("--steady", default="", help="comma-separated seeds to run again for the long-run check alone")
    args = parser.parse_args()
    at = spice.corner(args.corner)
    seeds = list(SEEDS)[:args.seeds]
    print(f"dco_mismatch bench at {at}, trim {TRIM}, seeds {seeds[0]} to {seeds[-1]}", flush=True)

    # Nominal code and state of each mode, fallback from reduced swing's bias
    # Fallback runs within a few percent of reduced swing at the same code, so its search starts at
    # reduced swing's band
    points, presets, pref, start = {}, None, None, START_BAND
    for mode, tag in MODES.items():
        code, frequency, gain, presets, state = nominal_point(at.replace(fallback=mode), presets, start)
        start = code[0]
        points[mode] = (code, state)
        pref = presets["xdco.pref"] if pref is None else pref
        print(f"{tag}_band = {code[0]}")
        print(f"{tag}_fine = {code[1]}")
        print(f"{tag}_freq_ghz = {frequency / 1e9:.5f}")
    print(f"nominal points: {spice.Simulation.cpu_seconds:.0f} s of CPU", flush=True)

    if args.steady:
        steady(at, points, pref, [int(word) for word in args.steady.split(",")])
        print(f"cpu_s = {spice.Simulation.cpu_seconds:.0f}")
        return

    # Nominal circuit through the seeds' path, then every seed
    found, errors, cpu = run_seed(at, points, pref, None)
    print(seed_line("nominal", found, errors, cpu), flush=True)
    nominal = found
    results = {}
    with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
        for seed, outcome in zip(seeds, pool.map(lambda seed: run_seed(at, points, pref, seed), seeds)):
            results[seed] = outcome
            print(seed_line(f"seed {seed}", *outcome), flush=True)

    # Figures
    every = []
    for mode, tag in MODES.items():
        rise = np.array([results[seed][0][mode][0] for seed in seeds])
        fall = np.array([results[seed][0][mode][1] for seed in seeds])
        signed = np.array([quadrature.worst(pair) for pair in zip(rise, fall)])
        every += list(signed)
        print(f"{tag}_quad_nominal_ps = {1e12 * quadrature.worst(nominal[mode][:2]):.3f}")
        print(f"{tag}_quad_mean_ps = {1e12 * signed.mean():.3f}")
        if len(seeds) > 1:
            print(f"{tag}_quad_sigma_ps = {1e12 * signed.std(ddof=1):.3f}")
        print(f"{tag}_quad_worst_ps = {1e12 * quadrature.worst(signed):.3f}")
    print(f"quad_error_ps = {1e12 * abs(quadrature.worst(every)):.3f}")
    carries = [results[seed][1][1] for seed in seeds]
    print(f"carry_nominal_lsb = {errors[1]:.3f}")
    print(f"carry_sigma_lsb = {np.std([value for seed in seeds for value in results[seed][1][0].values()], ddof=1):.3f}")
    print(f"carry_error_lsb = {abs(quadrature.worst(carries)):.3f}")
    print(f"cpu_s = {spice.Simulation.cpu_seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, mismatch.MismatchError, ValueError) as error:
        print(f"dco_mismatch bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.Simulation.cpu_seconds:.0f}", file=sys.stderr)
        sys.exit(1)
