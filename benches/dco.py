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
    """Frequencies of every band at fine 0 and fine 1023, and the steps at the unary carries."""
    at = at.replace(fallback=mode)
    tag = MODES[mode]
    print(f"{tag}: settling the bias at {at}", flush=True)
    middle = dco.settle("dco", at)
    presets = {code: dco.settle("dco", at, fine=code, presets=middle) for code in (0, dco.FINE_MAX)}
    ranges = []
    for band in range(dco.BANDS):
        low = dco.frequency("dco", at, band, 0, presets[0])
        high = dco.frequency("dco", at, band, dco.FINE_MAX, presets[dco.FINE_MAX])
        ranges.append((low, high))
        print(f"{tag} band {band:2d}: {low / 1e9:.4f} .. {high / 1e9:.4f} GHz, span {(high - low) / 1e6:.1f} MHz", flush=True)
    if mode:
        return ranges, None
    print(f"{tag}: stepping the fine code through the unary carries at band {MID_BAND}", flush=True)
    steps = dco.carry_steps("dco", at, MID_BAND, middle)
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
    # The carry steps are measured in reduced swing, the mode that the budget of the DAC is set for
    if steps:
        codes = sorted(steps)
        carries = list(range(64, dco.FINE_MAX + 1, 64))
        errors, worst = measure.step_errors(codes, [steps[code] for code in codes], carries)
        for carry in carries:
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
    results = {}
    for mode in MODES:
        results[mode] = sweep(at, mode)
    for mode, (ranges, steps) in results.items():
        report(MODES[mode], ranges, steps)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
