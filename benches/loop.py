#!/usr/bin/env python3
"""Loop bench: the whole IP on transistors from preset codes in the tracking gear"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mahtix import dco, measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop.sp"
COSIM = ROOT / "build" / "cosim" / "mahtix_cosim.so"

TARGET_HZ = 4.0e9
DIVIDE = 16
PERIOD = 4e-9
# The first reference edge comes 1 ns after the start, as in the oscillator deck whose state the loop
# deck starts from, so that sc_bias misses no edge: 3 ns without one lift its integrating node by
# about 6 mV, which the bias takes some 40 reference cycles to recover
FIRST_EDGE = 1e-9
RESET_RELEASE = 0.5e-9
REF_EDGE = 30e-12
PORT_EDGE = 20e-12
PHASE_ERROR = 25e-12
# The loop closes at reference edge CLOSE_CYCLE, after a pre-roll in hold in which the register
# writes land and the bias takes the preset codes. The whole deck is run twice: once to measure its
# frequency over the last SETTLED_CYCLES of the pre-roll and its phase where the loop closes, and once
# with the fine code corrected and the reference placed. make loop holds 24 cycles.
CLOSE_CYCLE = 12
SETTLED_CYCLES = 4
# The reference steps its phase once, at this edge, after the last register write
PHASE_STEP_CYCLE = 6
# Closed-loop cycles of a signoff run. A cycle of the whole transistor deck takes about half a
# minute of CPU, so a run fits the CI's time only with a short closed loop, shorter than the 64 held
# cycles that locked = 1 needs; make loop runs 120.
RUN_CYCLES = 12
HOLD = 64
WINDOW = 10e-12
STEP = dco.STEP_S
START_S = 0.8e-9
# Time-out of a run of the whole deck: twice what a reference cycle takes on a slow machine
MINUTES_A_CYCLE = 1.0
SOURCES = {"vdd", "refsrc"}

# Register map of the logic, and the codes that it drives from reset until the presets land
CTRL, BAND, FINE, TRIM, NDIV = 0, 1, 2, 3, 4
RESET_BAND, RESET_FINE = 16, 512
# The fine gain is measured FINE_SPAN codes either side of the reset code, each held FINE_HOLD
FINE_SPAN = 128
FINE_HOLD = 24e-9
GEAR_TRACKING = 3
# CTRL's manual bit stops the sequencer, so the registers drive the codes from the first write on
MANUAL = 1
FINE_LINES = [f"un{k}" for k in range(15)] + [f"ln{k}" for k in range(6)]
# Nets around the oscillator that have the same names in the dco bench and in mahtix. The
# reference buffer's inner node is among them: left at zero it sends a false edge into sc_bias.
DCO_NETS = {"ref", "clk_i", "clk_q", "cmp", "en", "fb", *FINE_LINES, *(f"b{k}" for k in range(5)),
            *(f"t{k}" for k in range(4))}


def find_code(at):
    """Band and fine code nearest the target, measured on the oscillator alone, the fine gain there,
    and the oscillator's state settled at the logic's reset codes, which the whole deck starts from."""
    base = dco.settle("loop", at, RESET_BAND, RESET_FINE)
    low, high, measured = 0, dco.BANDS - 1, {}
    while low <= high:
        band = (low + high) // 2
        measured[band] = dco.frequency("loop", at, band, RESET_FINE, base)
        print(f"band {band}: {measured[band] / 1e9:.4f} GHz at fine {RESET_FINE}", flush=True)
        if measured[band] > TARGET_HZ:
            low = band + 1
        else:
            high = band - 1
    band = min(measured, key=lambda key: abs(measured[key] - TARGET_HZ))
    # Fine gain from two codes around the reset code, each held after a jump
    codes = (RESET_FINE - FINE_SPAN, RESET_FINE + FINE_SPAN)
    low_f, high_f = dco.sweep("loop", f"fine_b{band}", at, [dco.Step(band, code, FINE_HOLD) for code in codes], base)
    gain = (high_f - low_f) / (codes[1] - codes[0])
    if gain <= 0:
        raise spice.SimulationError(f"fine gain {gain:.3g} Hz per LSB at band {band} is not positive")
    fine = min(max(int(round(RESET_FINE + (TARGET_HZ - measured[band]) / gain)), 0), dco.FINE_MAX)
    print(f"band {band}: fine gain {gain / 1e6:.4f} MHz per LSB, fine {fine} expected at "
          f"{(measured[band] + gain * (fine - RESET_FINE)) / 1e9:.5f} GHz", flush=True)
    return band, fine, gain, base


def edge_times(count, shift=0.0):
    """Rising edges of the reference: the nominal grid, with the edges from PHASE_STEP_CYCLE on moved
    by shift. The edges before it, at which the register writes land, stay where they are."""
    edges = FIRST_EDGE + PERIOD * np.arange(count)
    edges[PHASE_STEP_CYCLE:] += shift
    return edges


def reference_source(edges, vdd, stop):
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + PERIOD / 2
        points += [(rise - REF_EDGE / 2, 0.0), (rise + REF_EDGE / 2, vdd), (fall - REF_EDGE / 2, vdd), (fall + REF_EDGE / 2, 0.0)]
    points = [point for point in points if point[0] <= stop]
    pairs = " ".join(f"{time:.12g} {value:.6g}" for time, value in points)
    return f"Vref refsrc 0 PWL({pairs})"


def port_sources(writes, edges, vdd):
    """PWL sources for reset and the register port: rst_n starts low, so that the logic's first
    evaluation resets it, and rises before the first edge. Each write
    (edge index, address, data) is set up half a period before its edge and held half a period after."""
    names = ["reg_sel", "reg_write"] + [f"reg_addr{k}" for k in range(4)] + [f"reg_wdata{k}" for k in range(16)]
    windows = sorted((edges[index] - PERIOD / 2, address, data) for index, address, data in writes)
    changes = {"rst_n": [(0.0, 0), (RESET_RELEASE, 1)]}
    for name in names:
        levels = []
        for start, address, data in windows:
            if name in ("reg_sel", "reg_write"):
                bit = 1
            elif name.startswith("reg_addr"):
                bit = address >> int(name[8:]) & 1
            else:
                bit = data >> int(name[9:]) & 1
            levels.append((start, bit))
            levels.append((start + PERIOD, 0))
        # A write that starts where the last one ends replaces its closing level
        merged = {}
        for time, bit in levels:
            merged[round(time, 15)] = bit
        changes[name] = [(0.0, 0)] + sorted(merged.items())
    lines = []
    for name, steps in changes.items():
        points, last = [(0.0, steps[0][1] * vdd)], steps[0][1]
        for time, bit in steps[1:]:
            if bit != last:
                points += [(time, last * vdd), (time + PORT_EDGE, bit * vdd)]
                last = bit
        pairs = " ".join(f"{time:.12g} {value:.6g}" for time, value in points)
        lines.append(f"Vc{name} c_{name} 0 PWL({pairs})")
    return "\n".join(lines)


def deck(at, edges, writes, presets, stop):
    """The loop deck with every node in presets (full names) held at its value for the operating point."""
    if not COSIM.exists():
        raise spice.SimulationError(f"no logic library at {COSIM}: run make cosim first")
    preset = " ".join(f"v({node})={value:.6g}" for node, value in presets.items())
    return "\n".join([DECK.read_text(), f'.model mahtix_logic d_cosim simulation="{COSIM}" delay=10p',
                      reference_source(edges, at.vdd, stop), port_sources(writes, edges, at.vdd), f".ic {preset}"])


def run_loop(name, at, edges, writes, presets, stop, save, uic=False):
    """One run of the whole deck, with the rising edges at the detector's reference and divider inputs."""
    result = spice.Simulation("loop", name, at).run(deck(at, edges, writes, presets, stop), save=save, stop=stop,
                                                    step=STEP, minutes=MINUTES_A_CYCLE * stop / PERIOD + 10, uic=uic)
    if save == "all":
        return result, None, None
    waves = result.waves
    return (result, measure.crossings(waves["time"], waves["v(xmahtix.ref)"], at.vdd / 2),
            measure.crossings(waves["time"], waves["v(xmahtix.div)"], at.vdd / 2))


def start_state(at, oscillator):
    """Every node of the loop deck at a consistent start: a short run from initial conditions gives the
    divider, detector and interface their state, and the oscillator keeps its settled one. The TSPC nodes
    of the divider float at DC, so the operating point needs them all."""
    held = {f"xmahtix.{node}": value for node, value in oscillator.items()}
    edges = edge_times(2)
    first, _, _ = run_loop(f"start_{at.name}_fb{int(at.params['fallback'])}", at, edges, [],
                           held | {"vdd": at.vdd}, START_S, "all", uic=True)
    found = {node: value for node, value in dco.snapshot(first.waves).items()
             if node not in SOURCES and not node.startswith("c_")}
    return found | held


def presets_written(fallback, band, fine):
    """Register writes of the pre-roll, at the first edges after the reset's release: the mode and the
    fine code first, because until they land the reset codes hold the bias away from the presets."""
    return [(2, CTRL, control(fallback, 0)), (3, FINE, fine), (4, BAND, band), (5, NDIV, DIVIDE)]


def control(fallback, run):
    return run | GEAR_TRACKING << 1 | fallback << 3 | 1 << 4 | MANUAL << 5


def fine_codes(waves, times, vdd):
    """The fine code at the DAC at each time, read back from its active-low lines."""
    codes = []
    for time in times:
        index = min(np.searchsorted(waves["time"], time), len(waves["time"]) - 1)
        low = [waves[f"v(xmahtix.{line})"][index] < vdd / 2 for line in FINE_LINES]
        codes.append(64 * sum(low[:15]) + sum(bit << k for k, bit in enumerate(low[15:])))
    return np.array(codes)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="corner of the limits file when signoff does not set one")
    parser.add_argument("--fallback", type=int, default=None)
    parser.add_argument("--cycles", type=int, default=RUN_CYCLES, help="closed-loop reference cycles")
    parser.add_argument("--hold-cycles", type=int, default=CLOSE_CYCLE, help="reference cycles in hold before the loop closes")
    parser.add_argument("--plot", default=None, help="write the lock transient to this PNG")
    args = parser.parse_args()
    if args.cycles < 1:
        raise ValueError(f"--cycles {args.cycles} is not a count of cycles")
    if args.hold_cycles < max(PHASE_STEP_CYCLE + 1, 2 * SETTLED_CYCLES):
        raise ValueError(f"--hold-cycles {args.hold_cycles} leaves no room for the writes and the measurement")
    close = args.hold_cycles
    at = spice.corner(args.corner)
    if args.fallback is not None:
        at = at.replace(fallback=args.fallback)
    fallback = int(at.params["fallback"])
    print(f"loop bench at {at}, {args.cycles} closed-loop cycles", flush=True)

    # Find the codes on the oscillator alone, and start the whole deck from its state at the reset codes
    band, fine, gain, base = find_code(at)
    oscillator = {node: value for node, value in base.items()
                  if node.startswith(("xdco.", "xrefbuf.")) or node in DCO_NETS}
    presets = start_state(at, oscillator)
    save = ["v(xmahtix.ref)", "v(xmahtix.div)"]

    # First run of the whole deck, in hold up to the edge where the loop will close: its frequency
    # over the last cycles, and the reference and divider edges there
    edges = edge_times(close + 2)
    stop = edges[close] + PERIOD / 2
    first, reference, divider = run_loop(f"hold_{at.name}_fb{fallback}", at, edges,
                                         presets_written(fallback, band, fine), presets, stop, save)
    windows = []
    for end in (close - SETTLED_CYCLES, close):
        late = divider[(divider > edges[end - SETTLED_CYCLES]) & (divider <= edges[end])]
        windows.append(DIVIDE * (len(late) - 1) / (late[-1] - late[0]))
    measured = windows[-1]
    ref_edge = reference[np.argmin(abs(reference - edges[close]))]
    div_edge = divider[np.argmin(abs(divider - ref_edge))]
    print(f"whole deck in hold at fine {fine}: {windows[0] / 1e9:.5f} GHz over cycles "
          f"{close - 2 * SETTLED_CYCLES}-{close - SETTLED_CYCLES}, {measured / 1e9:.5f} GHz over the "
          f"last {SETTLED_CYCLES}; divider {1e12 * (div_edge - ref_edge):+.1f} ps from the reference", flush=True)

    # Correct the fine code by the whole deck's frequency, predict where the divider edge moves with it
    # from the edge where the fine write lands, and step the reference's phase after the writes so that its edge
    # leads the divider by the phase error where the loop closes
    corrected = min(max(int(round(fine + (TARGET_HZ - measured) / gain)), 0), dco.FINE_MAX)
    fine_edge = next(index for index, address, _ in presets_written(fallback, band, fine) if address == FINE)
    moved = gain * (corrected - fine) / TARGET_HZ * (div_edge - edges[fine_edge])
    shift = (div_edge - moved - PHASE_ERROR - ref_edge + PERIOD / 2) % PERIOD - PERIOD / 2
    fine = corrected
    print(f"fine corrected to {fine}, divider expected {1e12 * -moved:+.1f} ps later; reference phase stepped "
          f"{1e12 * shift:+.1f} ps at edge {PHASE_STEP_CYCLE}", flush=True)

    # Second run: the same pre-roll with the corrected code and the reference placed, then the closed loop
    count = close + args.cycles
    edges = edge_times(count + 1, shift)
    stop = edges[count - 1] + PERIOD / 2
    writes = presets_written(fallback, band, fine) + [(close + 1, CTRL, control(fallback, 1))]
    save += ["v(clkout)", "i(vdd)"] + [f"v(xmahtix.{line})" for line in FINE_LINES]
    print(f"closed loop for {args.cycles} reference cycles", flush=True)
    second, reference, divider = run_loop(f"loop_{at.name}_fb{fallback}", at, edges, writes, presets, stop, save)
    waves = second.waves
    reference = reference[reference > edges[close + 1]]
    check = measure.lock_check(reference, divider, PERIOD, hold=HOLD, window=WINDOW)
    errors, slips = measure.edge_pairs(reference, divider, PERIOD)
    codes = fine_codes(waves, reference + PERIOD / 2, at.vdd)
    for cycle, (error, code) in enumerate(zip(errors, codes)):
        print(f"cycle {cycle:3d}: divider {1e12 * error:+7.2f} ps, fine {code}", flush=True)

    # Figures over the held cycles, or over the last HOLD cycles (all of a shorter run) where the loop
    # did not lock
    start = reference[check.settle_cycle] if check.locked else reference[max(len(reference) - HOLD, 0)]
    end = reference[-1]
    current = -waves["i(vdd)"]
    power = measure.average_power(waves["time"], current, at.vdd, start, end)
    clock = measure.crossings(waves["time"], waves["v(clkout)"], at.vdd / 2)
    spur = measure.reference_spur(clock[(clock >= start) & (clock <= end)], 1 / PERIOD)
    cycles = (first.cpu_seconds + second.cpu_seconds) / (close + 1 + count)
    print(f"settled at cycle {check.settle_cycle}, held {check.held_cycles} cycles, mean error "
          f"{1e12 * check.mean_error:+.2f} ps, peak {1e12 * check.peak_error:.2f} ps, slips {slips}", flush=True)
    if args.plot:
        plot(args.plot, errors, codes, at)
    print(f"locked = {1 if check.locked else 0}")
    print(f"power_mw = {1e3 * power:.4f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"cpu_s_per_cycle = {cycles:.3f}")
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    print(f"final_fine = {int(codes[-1])}")


def plot(path, errors, codes, at):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(1e12 * np.asarray(errors), ".-", markersize=3)
    top.set_ylabel("divider - reference (ps)")
    top.grid(True, alpha=0.3)
    bottom.step(range(len(codes)), codes, where="post")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("reference cycle after the loop is closed")
    bottom.grid(True, alpha=0.3)
    figure.suptitle(f"Transistor loop at {at.name}, fallback {int(at.params['fallback'])}: lock transient (schematic)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    print(f"wrote {path}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
