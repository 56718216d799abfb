#!/usr/bin/env python3
"""DCO bench: range, band overlap and fine gain in both modes"""
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mahtix import dco, measure, spice, trim  # noqa: E402
from mahtix.dco import Step  # noqa: E402

MODES = {0: "rs", 1: "fb"}
LOW, HIGH = 3.25e9, 4.75e9
TARGET = 4.0e9
TOP, BOTTOM = 0, dco.BANDS - 1
# The drift is judged at band 8, which the probe measures before either full-scale jump
DRIFT_BAND = 8

# The bias settles without the ring in runs of BIAS_CHUNK_S after the first, so that a bias close to
# its end is not run 200 ns further. Fallback's bias at the reset codes starts from reduced swing's,
# and each mode's bias for the sweep from its own bias at the reset codes. From the reduced-swing bias,
# fallback took 384 ns at tt and 512 ns at ss, 125 C to settle at band 31, fine 0, against 600 ns from
# power-up in a scratch run at ss, 125 C.
BIAS_CHUNK_S = 64e-9
# At a 10 ps maximum step the deck without the ring ends 400 ns from power-up at tt within 7 uV of
# the 5 ps run on every bias line, about 0.005 % of the ring's frequency, for 57 % of the CPU time
BIAS_STEP_S = 10e-12

# The probe run starts the ring at band 31, holds it JOIN_S, and measures each probe band over
# PROBE_PERIODS periods. Its holds are sized for FLOOR_HZ, below band 31 at ss, 125 C in fallback
# (1.57 GHz), because nothing is measured yet. It ends with band 31 at full scale, because the fine
# span grows towards the slow bands (8.1 % at band 0 and 8.7 % at band 24 at ff, -40 C), and only
# the slow edge of the range depends on it.
JOIN_S = 1e-9
FLOOR_HZ = 1.25e9
PROBES = (BOTTOM, 24, 16, DRIFT_BAND, TOP)
PROBE_PERIODS = 2
PROBE_JUMP_S = 3e-9
# The measuring run sizes each hold for a frequency GUARD below the one expected from the probes,
# and holds JUMP_S after each full-scale fine jump before the next hold: at ss, 125 C in fallback
# the ring comes within 0.1 % of its new frequency about 7 ns after a jump, at tt within 4 ns.
# MARGIN bands more than the probes call for are measured on each side of the range. With one band
# more, the last band measured reached 3.2507 GHz in fallback at tt and 3.2599 GHz at ss, 125 C in runs
# of a swing ladder that was tried and not kept, so that the bench could not show that the next band
# stays out of the range.
GUARD = 0.9
JUMP_S = 7e-9
MARGIN = 2


def settle(folder, at, presets, code):
    """The bias of one mode settled without the ring at code (band, fine, trim), from power-up or from
    presets."""
    first = dco.BIAS_SETTLE_S if presets is None else BIAS_CHUNK_S
    band, fine, trim_code = code
    return dco.settle_bias(folder, at, band, fine, presets, first=first, chunk=BIAS_CHUNK_S, step=BIAS_STEP_S,
                           trim=trim_code)


def probe(folder, at, tag, bias, trim_code):
    """Start the ring from the settled bias and measure the probe bands at fine 0 and band 31 at
    full scale, all at one trim code. Returns the probes at fine 0, the ratio of full scale to fine 0
    at band 31, and the state at the end."""
    floor = dco.hold_time(FLOOR_HZ, 1 + dco.LEAD_PERIODS + PROBE_PERIODS)
    steps = [Step(BOTTOM, 0, JOIN_S, measured=False)] + [Step(band, 0, floor) for band in PROBES]
    # Hold full scale to the end of a whole reference period, so that the next run's reference
    # edges follow on
    held = sum(step.hold for step in steps) + PROBE_JUMP_S + floor
    periods = math.ceil(held / dco.REFERENCE_S - 1e-6)
    steps.append(Step(BOTTOM, dco.FINE_MAX, PROBE_JUMP_S + floor + periods * dco.REFERENCE_S - held))
    # The ring's first run from the deck without it has stalled at ff at 1.5 and 1 ps, as in dco.settle
    print(f"{tag}: starting the ring at band {BOTTOM} and probing bands {', '.join(map(str, PROBES))}", flush=True)
    try:
        found, state = dco.hold_run(folder, f"{tag}_probe", at, steps, dco.kicked(bias, at), keep=True,
                                    periods=PROBE_PERIODS, floor=dco.STEP_FLOOR_S, trim=trim_code)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{tag}: the ring gave no clock of {FLOOR_HZ / 1e9:g} GHz or more in the probe "
                                   f"run: {error}") from None
    fine0 = dict(zip(PROBES, found[1:-1]))
    for band, value in fine0.items():
        print(f"{tag} probe band {band:2d} fine 0: {value / 1e9:.4f} GHz", flush=True)
    ratio = found[-1] / fine0[BOTTOM]
    print(f"{tag} probe band {BOTTOM:2d} fine {dco.FINE_MAX}: {found[-1] / 1e9:.4f} GHz, {100 * (ratio - 1):.2f} % "
          f"over fine 0", flush=True)
    return fine0, ratio, state


def schedule(expected, ratio, first, last, periods=1 + dco.LEAD_PERIODS + dco.WINDOW_PERIODS):
    """The holds of the measuring run and the code that each measured hold stands for, each hold
    `periods` periods long at GUARD times the frequency expected. The run starts at the top band at
    full scale, as the probe ended at full scale, holds every band of the span there, jumps once to
    fine 0 at band 31, comes back up the span, and ends at the drift band, which the probe measured
    before its own jump."""
    def hold(band, fine):
        return dco.hold_time(GUARD * expected[band] * (ratio if fine else 1), periods)

    span = range(first, last + 1)
    codes = [(TOP, dco.FINE_MAX)] + [(band, dco.FINE_MAX) for band in span if band != TOP]
    codes += [(BOTTOM, 0)] + [(band, 0) for band in reversed(span) if band not in (BOTTOM, DRIFT_BAND)]
    codes.append((DRIFT_BAND, 0))
    steps = [Step(TOP, dco.FINE_MAX, dco.LEAD_S, measured=False)]
    steps += dco.coded_steps(codes, dco.FINE_MAX, hold, JUMP_S)
    return steps, codes


def sweep(folder, at, mode, presets):
    """Search one mode's trim code, settle its bias there, probe the bands and measure the span in one
    run. Returns the bias at the reset codes that the search started from, and the figures of the mode,
    or None where the search fails."""
    at = at.replace(fallback=mode)
    tag = MODES[mode]

    # Search the trim from the bias at the logic's reset codes
    print(f"{tag}: settling the bias at band {trim.RESET_BAND}, fine {trim.RESET_FINE}, trim 8 at {at}", flush=True)
    reset = settle(folder, at, presets, (trim.RESET_BAND, trim.RESET_FINE, 8))
    trim_code, passed, _, _ = trim.searched(folder, at, bias=reset)
    # A failed search leaves the logic in cal_fail with no swing set, so the mode prints no figure and its
    # rows fail
    if not passed:
        print(f"{tag}: the trim search failed at code {trim_code}, so no swing is set in this mode and none of its "
              f"figures is printed", flush=True)
        return reset, None

    # Sweep at the searched code
    print(f"{tag}: settling the bias at band {BOTTOM}, fine 0, trim {trim_code}", flush=True)
    bias = settle(folder, at, reset, (BOTTOM, 0, trim_code))
    probes, ratio, state = probe(folder, at, tag, bias, trim_code)

    # The span's bands come from the probes: every band whose fine-0 frequency, interpolated in
    # period, lies below HIGH and whose full scale, at band 31's ratio, reaches LOW, and MARGIN
    # bands more each side. check_margins then shows from the measured edges that no band outside
    # the span reaches the range.
    expected = measure.expected_bands(probes, dco.BANDS)
    first, last = measure.span_bands(expected, ratio, LOW, HIGH, MARGIN)
    steps, codes = schedule(expected, ratio, first, last)
    print(f"{tag}: measuring bands {first} to {last} at both fine ends in one run of "
          f"{1e9 * sum(step.hold for step in steps):.1f} ns", flush=True)
    found = [value for value in dco.hold_run(folder, f"{tag}_span", at, steps, state, trim=trim_code)[0]
             if value is not None]
    measured = dict(zip(codes, found))

    # Drift from the probe, before both full-scale jumps, to the end of the run
    drift = measured[(DRIFT_BAND, 0)] / probes[DRIFT_BAND] - 1
    print(f"{tag}: band {DRIFT_BAND} at fine 0 moved {100 * drift:+.4f} % from the probe to the end of the run",
          flush=True)
    if abs(drift) > dco.SWEEP_DRIFT:
        raise spice.SimulationError(f"{tag}: the bias moved {100 * drift:+.3f} % during the run")
    ranges = [(measured[(band, 0)], measured[(band, dco.FINE_MAX)]) for band in range(first, last + 1)]
    for band, (low, high) in zip(range(first, last + 1), ranges):
        print(f"{tag} band {band:2d}: {low / 1e9:.4f} .. {high / 1e9:.4f} GHz, span {(high - low) / 1e6:.1f} MHz",
              flush=True)
    measure.check_margins(ranges, first, dco.BANDS, LOW, HIGH)
    return reset, {"lowest": measured[(BOTTOM, 0)], "highest": measured[(TOP, dco.FINE_MAX)], "first": first,
                   "ranges": ranges, "trim": trim_code}


def report(tag, figures):
    ranges, first = figures["ranges"], figures["first"]
    overlap, covered = measure.band_overlap(ranges, LOW, HIGH)
    # Fine gain at the band whose span is centred nearest the target
    centre = min(range(len(ranges)), key=lambda index: abs(sum(ranges[index]) / 2 - TARGET))
    gain = (ranges[centre][1] - ranges[centre][0]) / dco.FINE_MAX
    print(f"{tag}: 3.25 to 4.75 GHz covered with no gap: {'yes' if covered else 'no'}", flush=True)
    print(f"{tag}: fine gain taken at band {first + centre}", flush=True)
    print(f"{tag}_fmin_ghz = {figures['lowest'] / 1e9:.4f}")
    print(f"{tag}_fmax_ghz = {figures['highest'] / 1e9:.4f}")
    print(f"{tag}_overlap_pct = {overlap:.2f}")
    print(f"{tag}_fine_lsb_mhz = {gain / 1e6:.4f}")
    print(f"{tag}_trim_code = {figures['trim']}")


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="corner of the limits file when signoff does not set one")
    parser.add_argument("--temp", type=float, default=None, help="temperature in C instead of the corner's")
    parser.add_argument("--vdd", type=float, default=None, help="supply in V instead of the corner's")
    parser.add_argument("--rscale", type=float, default=None, help="resistor scale instead of the corner's")
    parser.add_argument("--cscale", type=float, default=None, help="capacitor scale instead of the corner's")
    parser.add_argument("--runs", default="dco", help="folder of the ngspice runs under build/run")
    return parser.parse_args(argv)


def overrides(args):
    """The corner settings given on the command line, and none that were left out."""
    given = {key: getattr(args, key) for key in ("temp", "vdd", "rscale", "cscale")}
    for key, value in given.items():
        if value is not None and not (math.isfinite(value) and value > (-273.15 if key == "temp" else 0)):
            raise ValueError(f"--{key} {value:g} is out of range")
    return {key: value for key, value in given.items() if value is not None}


def main():
    args = arguments()
    at = spice.corner(args.corner, **overrides(args))
    print(f"dco bench at {at}", flush=True)
    results, bias = {}, None
    for mode in MODES:
        bias, results[mode] = sweep(args.runs, at, mode, bias)
    for mode, figures in results.items():
        print(f"{MODES[mode]}_trim_passed = {int(figures is not None)}")
        if figures is not None:
            report(MODES[mode], figures)
    print(f"cpu_s = {spice.Simulation.cpu_seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.Simulation.cpu_seconds:.0f}", file=sys.stderr)
        sys.exit(1)
