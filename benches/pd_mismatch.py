#!/usr/bin/env python3
"""Detector offset bench: static phase offset of the reference and divider paths under mismatch"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mahtix import divider, measure, mismatch, skew, spice  # noqa: E402
from mahtix.dco import tag  # noqa: E402

SEEDS = range(1, 31)
# Every transistor of the blocks on both paths; the kit buffers that stand in for the logic's inputs
# and the converter's output stage stay nominal
CELLS = ("ref_buf", "bbpd", "prescaler", "swallow")
RATIO = 16
CLOCK_HZ = 4.0e9
STEP_S = 1.5e-12

# The divider's first edge after power-up has its delay from the clock within 0.01 ps of the later
# edges (tt), but the counter's state after power-up, and so the time of that edge, moves with the
# seed. Its run ends at one of STOP_PERIODS clock periods after the clock starts and is run again to
# each later stop while that edge has not come, the last a whole count. The first stop tried is the
# one that would have cost the earlier runs of the corner the least: at tt most seeds had their edge
# after the third clock edge, and with the wire loads doubled after the first.
# Its loaded edge is replayed into the detectors from REPLAY_BEFORE to REPLAY_AFTER around its crossing.
STOP_PERIODS = (1, 3, 9, RATIO + 1)
REPLAY_BEFORE = 60e-12
REPLAY_AFTER = 200e-12
RISE_S = 30e-12

# Skew search: copies of ref_buf and the detector with the seed's offsets, each with its reference
# edge at its own skew from the one divider edge. A seed's walk starts where the nominal
# offset and its divider delay put the change of decision.
DIVIDER_EDGE_S = 0.3e-9
REFERENCE_EDGE = 30e-12
REFERENCE_HIGH_S = 2e-9
# The latch is read 135 ps after the reference has fallen. In every copy of the signoff run of 99a3aaf
# (tt, ss, ff) it stood there within 0.2 % of the supply of its level 150 ps later.
READ_AFTER_S = 2.15e-9
# The detector decks take up to COPY_STEP_S between time points, and the edges' breakpoints and the
# truncation error set the steps around them. At 10 ps Newton stalled at the tail of a copy; at tt the
# nominal offset at 3 ps came within 0.02 ps of the one at 0.75 ps.
COPY_STEP_S = 3e-12
COPY_FLOOR_S = 1e-12
# The change is found to 0.1 ps, or to the zone in which the latch's race decides, up to 0.5 ps wide.
# A copy costs about 0.8 s of CPU and a deck's start 0.03 s (tt). The nominal search keeps its small
# grids (two skews 0.3 ps apart, two more a deck on the side of the change, then fine grids of thirds).
# Each seed walks one copy a deck over the same 0.1 ps points, because a copy's decision can move with
# the other copies in its deck, and a lone copy decides alike whatever order the walk takes.
FIRST_STEP_S = 0.3e-12
GRID = skew.Grid(count=2, fine_count=4, resolution=0.1e-12, widest_zone=0.5e-12, extension=2, held=3, widen=3.0,
                 widenings=8)
WALK = skew.Walk(resolution=0.1e-12, widest_zone=0.5e-12, stride=3, growth=1.5, decks=16, aimed=3)
# The sampler's outputs (sdiv - sref) GUIDE_AFTER_S after the reference edge rise by about 100 mV a
# picosecond of skew, long before the latch decides, and where the decision changes they stood within
# 15 mV of each other on the nominal paths and seeds 3 and 5 (tt). The walk aims its copies from that
# reading; only the decisions place the bracket.
GUIDE_AFTER_S = 50e-12
# Copies further than this from the change are left out of the guide's level and slope
AIM_SPAN_S = 1.5e-12


def leaves(folder, seed):
    """The leaf netlists with the seed's threshold offsets on every transistor of CELLS, or as they are
    for seed None."""
    text = "\n".join(path.read_text() for path in spice.leaf_paths())
    if seed is not None:
        text = mismatch.apply(text, mismatch.draw(text, CELLS, seed))
    path = Path(folder) / "leaves.spice"
    path.write_text(text)
    return [path]


# Divider path

def divider_edge(at, name, files, needed):
    """The divider's clock-to-output delay and its loaded output edge around the crossing. needed holds
    the index of the shortest stop that held the edge of each earlier run, and takes this one's."""
    simulation = spice.Simulation("pd_mismatch", f"{name}_divider", at, ("divider",), leaves=files)
    stops = [divider.CLOCK_START_S + periods / CLOCK_HZ + REPLAY_AFTER for periods in STOP_PERIODS]
    cpu = 0.0
    for index in range(divider.first_stop(stops, needed), len(stops)):
        # A shorter run takes the same time points as the first part of a longer one
        result = simulation.run(divider.body(at, RATIO, CLOCK_HZ), save=["v(clk)", "v(div)"], stop=stops[index],
                                step=STEP_S, uic=True)
        cpu += result.cpu_seconds
        waves = result.waves
        rise, clock = divider.settled_rise(waves["time"], waves["v(div)"], waves["v(clk)"], at.vdd, RISE_S, REPLAY_AFTER)
        if rise is not None:
            # Keep the shortest stop that would have held this edge, not the one first tried
            needed.append(min([index] + [shorter for shorter, stop in enumerate(stops) if stop > rise + REPLAY_AFTER]))
            break
    else:
        raise spice.SimulationError(f"{name}: the divider did not rise and stay high within {RATIO + 1} clock periods")
    window = (waves["time"] > rise - REPLAY_BEFORE) & (waves["time"] < rise + REPLAY_AFTER)
    return rise - clock, waves["time"][window] - rise, waves["v(div)"][window], cpu


# Detector copies

def copies_body(at, skews, edge_times, edge_values):
    """The supply ramped from zero as in the divider bench, one divider edge at DIVIDER_EDGE_S replayed
    from the divider run, and a copy of ref_buf and the detector for each skew, loaded as in the IP, with
    its reference edge that skew earlier."""
    points = [(0.0, edge_values[0])] + list(zip(DIVIDER_EDGE_S + edge_times, edge_values))
    replay = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
    lines = ["Vdd vdd 0 PWL(0 0 100p {vdd})", f"Vdiv div 0 PWL({replay})"]
    half = REFERENCE_EDGE / 2
    for index, shift in enumerate(skews):
        edge = DIVIDER_EDGE_S - shift
        fall = edge + REFERENCE_HIGH_S
        lines += [f"Vref{index} refsrc{index} 0 PWL(0 0 {edge - half:.6e} 0 {edge + half:.6e} {at.vdd:g} "
                  f"{fall - half:.6e} {at.vdd:g} {fall + half:.6e} 0)",
                  f"Rref{index} refsrc{index} refin{index} 50",
                  f"Xrefbuf{index} refin{index} ref{index} vdd 0 ref_buf",
                  f"Xbbpd{index} ref{index} div early{index} vdd 0 bbpd",
                  f"Xbufref{index} 0 vdd ref{index} reflogic{index} BUFx2_ASAP7_75t_R",
                  f"Xbufearly{index} 0 vdd early{index} earlylogic{index} BUFx2_ASAP7_75t_R",
                  f"Cwref{index} ref{index} 0 {{cwire}}", f"Cwreflogic{index} reflogic{index} 0 {{cwire}}",
                  f"Cwearly{index} early{index} 0 {{cwire}}", f"Cwearlylogic{index} earlylogic{index} 0 {{cwire}}"]
    lines.append("Cwdiv div 0 {cwire}")
    return "\n".join(lines)


def decisions(at, name, files, skews, edge):
    """Each copy's decision, read from its latch READ_AFTER_S after its reference edge, after the
    reference's fall (1 where it took the divider as early, None where it had not decided), its
    sampler's outputs apart GUIDE_AFTER_S after that edge, and the reference path's delay."""
    edge_times, edge_values = edge
    simulation = spice.Simulation("pd_mismatch", name, at, (), leaves=files)
    save = ["v(refsrc0)", "v(ref0)"] + [f"v(xbbpd{index}.{node})" for index in range(len(skews))
                                        for node in ("decision", "sdiv", "sref")]
    stop = DIVIDER_EDGE_S + max(0.0, -min(skews)) + READ_AFTER_S
    result = simulation.run(copies_body(at, skews, edge_times, edge_values), save=save, stop=stop, step=COPY_STEP_S,
                            uic=True, floor=COPY_FLOOR_S)
    waves = result.waves
    found, guides = [], []
    for index, shift in enumerate(skews):
        read = DIVIDER_EDGE_S - shift + READ_AFTER_S
        level = float(np.interp(read, waves["time"], waves[f"v(xbbpd{index}.decision)"]))
        # Near the change of decision the sampler's outputs can part one way first and turn the other
        # later in the reference's high phase, after the divider's rise has turned off the losing
        # side's input device. The latch is read after the reference falls, as the logic takes it.
        found.append(None if abs(level - at.vdd / 2) < 0.3 * at.vdd else int(level > at.vdd / 2))
        guide = DIVIDER_EDGE_S - shift + GUIDE_AFTER_S
        guides.append(float(np.interp(guide, waves["time"], waves[f"v(xbbpd{index}.sdiv)"])
                            - np.interp(guide, waves["time"], waves[f"v(xbbpd{index}.sref)"])))
    source = measure.crossings(waves["time"], waves["v(refsrc0)"], at.vdd / 2, "rise")
    buffered = measure.crossings(waves["time"], waves["v(ref0)"], at.vdd / 2, "rise")
    return found, guides, buffered[0] - source[0], result.cpu_seconds


def measure_seed(at, seed, aim, needed):
    """Divider delay, reference delay and the skew at which the detector's decision changes."""
    name = f"{tag(at)}_{'nominal' if seed is None else f'seed{seed}'}"
    # One draw a seed serves the divider run and every detector deck
    files = leaves(spice.run_folder("pd_mismatch", f"{name}_netlist"), seed)
    delay, edge_times, edge_values, cpu = divider_edge(at, name, files, needed)
    spent = {"cpu": cpu, "grids": 0, "reference": None}
    aim.start()

    def run(skews):
        spent["grids"] += 1
        found, guides, reference, seconds = decisions(at, f"{name}_grid{spent['grids']}", files, skews,
                                                      (edge_times, edge_values))
        aim.add(skews, guides)
        spent["cpu"] += seconds
        spent["reference"] = reference
        return found

    return delay, spent, run


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="corner of the limits file when signoff does not set one")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="run the first this many seeds")
    args = parser.parse_args()
    at = spice.corner(args.corner)
    print(f"pd_mismatch bench at {at}, N = {RATIO}, {CLOCK_HZ / 1e9:g} GHz clock", flush=True)

    # Nominal paths, searched about the reference delay of a first copy at zero skew
    aim, needed = skew.Aim(AIM_SPAN_S), []
    delay, spent, run = measure_seed(at, None, aim, needed)
    run([0.0])
    flip_skew, width = skew.search(run, spent["reference"], FIRST_STEP_S, GRID)
    aim.learn(flip_skew)
    reference = spent["reference"]
    nominal = (delay, reference)
    own = skew.offset(flip_skew, delay, nominal)
    print(f"nominal: divider delay {1e12 * delay:.2f} ps, reference delay {1e12 * reference:.2f} ps, detector offset "
          f"at its inputs {1e12 * (flip_skew - reference):+.2f} ps in a {1e12 * width:.2f} ps bracket "
          f"({spent['cpu']:.0f} s of CPU)", flush=True)

    # Seeds
    offsets, widths = [], [width]
    for seed in list(SEEDS)[:args.seeds]:
        delay, spent, run = measure_seed(at, seed, aim, needed)
        flip_skew, width = skew.walk(run, nominal[1] + own + (delay - nominal[0]), WALK, aim)
        aim.learn(flip_skew)
        value = skew.offset(flip_skew, delay, nominal)
        offsets.append(value)
        widths.append(width)
        print(f"seed {seed}: offset {1e12 * value:+.2f} ps in a {1e12 * width:.2f} ps bracket (divider {1e12 * (delay - nominal[0]):+.2f} ps, reference "
              f"{1e12 * (spent['reference'] - nominal[1]):+.2f} ps from nominal; {spent['grids']} grids, "
              f"{spent['cpu']:.0f} s of CPU)", flush=True)

    offsets = np.array(offsets)
    print(f"offset_ps = {1e12 * np.max(np.abs(offsets)):.3f}")
    print(f"offset_mean_ps = {1e12 * offsets.mean():.3f}")
    print(f"offset_sigma_ps = {1e12 * offsets.std(ddof=1):.3f}")
    print(f"nominal_offset_ps = {1e12 * own:.3f}")
    print(f"offset_bracket_ps = {1e12 * max(widths):.3f}")
    print(f"cpu_s = {spice.Simulation.cpu_seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, mismatch.MismatchError, skew.SearchError, ValueError) as error:
        print(f"pd_mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
