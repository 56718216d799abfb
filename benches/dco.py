#!/usr/bin/env python3
"""DCO bench: every band at both fine ends in both modes"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mahtix import dco, measure, spice  # noqa: E402

MODES = {0: "rs", 1: "fb"}
MID_BAND = 16


def sweep(at, mode):
    """Frequencies of every band at fine 0 and fine 1023, each mode settled from power-up, and the steps
    at the unary carries in reduced swing at the typical corner and 25 C, where the DAC is budgeted."""
    at = at.replace(fallback=mode)
    tag = MODES[mode]
    print(f"{tag}: settling the bias at {at}", flush=True)
    state = dco.settle("dco", at, MID_BAND, 0)
    ranges = dco.band_ranges("dco", at, state)
    for band, (low, high) in enumerate(ranges):
        print(f"{tag} band {band:2d}: {low / 1e9:.4f} .. {high / 1e9:.4f} GHz, span {(high - low) / 1e6:.1f} MHz",
              flush=True)
    steps = None
    if mode == 0 and at.name == "tt" and at.temp == 25:
        print(f"{tag}: stepping the fine code across the unary carries {dco.CARRIES} at band {MID_BAND}", flush=True)
        steps = dco.carry_steps("dco", at, MID_BAND, state)
    return ranges, steps


def report(tag, ranges, steps):
    overlap, covered = measure.band_overlap(ranges)
    lows = [low for low, _ in ranges]
    highs = [high for _, high in ranges]
    gain = (ranges[MID_BAND][1] - ranges[MID_BAND][0]) / dco.FINE_MAX
    print(f"{tag}: 3.25 to 4.75 GHz covered with no gap: {'yes' if covered else 'no'}", flush=True)
    print(f"{tag}_fmin_ghz = {min(lows) / 1e9:.4f}")
    print(f"{tag}_fmax_ghz = {max(highs) / 1e9:.4f}")
    print(f"{tag}_overlap_pct = {overlap:.2f}")
    print(f"{tag}_fine_lsb_mhz = {gain / 1e6:.4f}")
    # The carry steps are measured in reduced swing, the mode that the budget of the DAC is set for,
    # against the mean LSB of the same band
    if steps:
        errors, worst = measure.carry_errors(steps, gain)
        for carry in sorted(errors):
            print(f"{tag} carry {carry:4d}: step error {errors[carry]:+.2f} LSB", flush=True)
        print(f"{tag}_carry_error_lsb = {worst:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="corner of the limits file when signoff does not set one")
    parser.add_argument("--temp", type=float, default=None)
    args = parser.parse_args()
    overrides = {} if args.temp is None else {"temp": args.temp}
    at = spice.corner(args.corner, **overrides)
    print(f"dco bench at {at}", flush=True)
    results = {mode: sweep(at, mode) for mode in MODES}
    for mode, (ranges, steps) in results.items():
        report(MODES[mode], ranges, steps)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
