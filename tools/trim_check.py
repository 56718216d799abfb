#!/usr/bin/env python3
"""Trim check: the comparator's table from the transient of every trim code against the one from
operating points and comparator copies, at each point that the dco bench runs, in both modes

Each point settles its bias at the logic's reset codes as the dco bench does (fallback from reduced
swing's bias), then reads both tables from that one bias. The benches search the trim from the quick
table; this check runs outside CI and fails where any table differs."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import dco as bench  # noqa: E402
from mahtix import dco, measure, spice, trim  # noqa: E402

TEMPS = (-40, 25, 125)
WIRE2X = 3.0e-16


def points():
    """The dco bench's points: every corner at each temperature, and at its own with the wire loads
    doubled."""
    found = []
    for name in ("tt", "ss", "ff"):
        found += [spice.corner(name, temp=temp) for temp in TEMPS]
        found.append(spice.corner(name).replace(cwire=WIRE2X))
    return found


def check(at, folder):
    """Both tables of both modes at one point, as (mode, transient, quick, codes read) rows."""
    rows, presets = [], None
    for mode in (0, 1):
        mode_at = at.replace(fallback=mode)
        presets = bench.settle(folder, mode_at, presets, (trim.RESET_BAND, trim.RESET_FINE, 8))
        slow = trim.comparator_table(folder, mode_at, presets, trim.RESET_BAND, trim.RESET_FINE)
        quick, _, read = trim.quick_table(folder, f"trim_{dco.tag(mode_at)}", mode_at, presets)
        rows.append((mode, slow, quick, read))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="points run at once, one ngspice thread each")
    parser.add_argument("--only", default=None, help="run the points whose tag holds this text")
    args = parser.parse_args()
    chosen = [at for at in points() if args.only is None or args.only in dco.tag(at)]
    if not chosen:
        raise ValueError(f"no point's tag holds {args.only!r}")
    with ThreadPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
        futures = {dco.tag(at): pool.submit(check, at, "trim_check") for at in chosen}
        differ = 0
        for tag, future in futures.items():
            try:
                rows = future.result()
            except (spice.SimulationError, measure.MeasureError) as error:
                print(f"{tag}: failed: {error}", flush=True)
                differ += 1
                continue
            for mode, slow, quick, read in rows:
                same = slow == quick
                differ += not same
                print(f"{tag} fallback {mode}: transient {''.join(map(str, slow))}, quick {''.join(map(str, quick))} "
                      f"(trim {read[0]} to {read[-1]} read), {'same' if same else 'DIFFERENT'}", flush=True)
    print(f"trim check: {2 * len(chosen)} tables, {differ} differ or failed")
    sys.exit(1 if differ else 0)


if __name__ == "__main__":
    main()
