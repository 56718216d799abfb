#!/usr/bin/env python3
"""Run times of a signoff build"""
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

DEFAULT = Path("build/signoff/mahtix")
LOG = "command.log"
NOT_PRINTED = "not printed"
CPU_LINE = re.compile(r"^\s*cpu_s\b")
CPU_VALUE = re.compile(r"^\s*cpu_s\s*=\s*([+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class TimeError(Exception):
    pass


@dataclass
class Run:
    name: str
    bench: str
    start: float
    end: float
    cpu: float | None


def run_folders(root):
    """Every folder under root that holds a command.log, sorted by path."""
    if not root.is_dir():
        raise TimeError(f"no build folder at {root}")
    found = sorted(Path(folder) for folder, _, files in os.walk(root) if LOG in files)
    if not found:
        raise TimeError(f"no run folder (none holds a {LOG}) under {root}")
    return found


def naming(root, folder):
    """The run's name and bench: bench/point, or fault: bench/point for a planted fault's rerun."""
    parts = list(folder.relative_to(root).parts)
    fault = None
    if parts[:1] == ["faults"] and len(parts) > 1:
        fault, parts = parts[1], parts[2:]
        if parts[:1] == ["run"]:
            parts = parts[1:]
    if parts[:1] == ["spec"]:
        parts = parts[1:]
    bench = parts[0] if parts else "command"
    name = "/".join(parts) or "command"
    return (f"{fault}: {name}" if fault else name), bench


def cpu_seconds(log):
    """The bench's own cpu_s figure, or None where it printed none."""
    lines = [line for line in log.read_text(errors="replace").splitlines() if CPU_LINE.match(line)]
    if not lines:
        return None
    if len(lines) > 1:
        raise TimeError(f"{log} prints cpu_s {len(lines)} times")
    match = CPU_VALUE.match(lines[0])
    value = float(match.group(1)) if match else math.nan
    if not math.isfinite(value):
        raise TimeError(f"{log} has an unreadable cpu_s line: {lines[0].strip()!r}")
    return value


def read_run(root, folder):
    """One run: its start is the oldest file it holds, its end the last write of its log."""
    times = [entry.stat(follow_symlinks=False).st_mtime for entry in os.scandir(folder)
             if entry.is_file(follow_symlinks=False)]
    name, bench = naming(root, folder)
    return Run(name, bench, min(times), (folder / LOG).stat().st_mtime, cpu_seconds(folder / LOG))


def read_build(root):
    runs = [read_run(root, folder) for folder in run_folders(root)]
    return sorted(runs, key=lambda run: (run.start, run.name))


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def table(runs):
    """The table's lines: one a run, in minutes from the first start, then the totals."""
    first = min(run.start for run in runs)
    last = max(runs, key=lambda run: run.end)
    width = max(len("run"), *(len(run.name) for run in runs))
    lines = [f"{'run':<{width}}  {'start':>7}  {'end':>7}  {'wall':>7}  {'cpu':>11}",
             f"{'':<{width}}  {'min':>7}  {'min':>7}  {'min':>7}  {'min':>11}"]
    for run in runs:
        cpu = NOT_PRINTED if run.cpu is None else minutes(run.cpu)
        lines.append(f"{run.name:<{width}}  {minutes(run.start - first):>7}  {minutes(run.end - first):>7}  "
                     f"{minutes(run.end - run.start):>7}  {cpu:>11}")

    # Add the totals
    printed = [run.cpu for run in runs if run.cpu is not None]
    missing = len(runs) - len(printed)
    span = last.end - first
    lines.append("")
    lines.append(f"span {minutes(span)} min from the first start to the last end ({last.name})")
    lines.append(f"CPU {minutes(sum(printed))} min summed over {len(printed)} of {len(runs)} runs, "
                 f"{missing} {'run' if missing == 1 else 'runs'} with cpu_s {NOT_PRINTED}")
    if span > 0:
        floor = " at least" if missing else ""
        lines.append(f"average load{floor} {sum(printed) / span:.2f} cores over the span")

    # Add each bench's sum
    lines.append("CPU by bench:")
    benches = sorted({run.bench for run in runs})
    bench_width = max(len(bench) for bench in benches)
    for bench in benches:
        own = [run for run in runs if run.bench == bench]
        known = [run.cpu for run in own if run.cpu is not None]
        note = f", {len(own) - len(known)} {NOT_PRINTED}" if len(known) < len(own) else ""
        longest = max(run.end - run.start for run in own)
        lines.append(f"  {bench:<{bench_width}}  {minutes(sum(known)):>7} min over {len(own)} runs{note}, "
                     f"longest wall {minutes(longest)} min")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", type=Path, default=DEFAULT, help=f"signoff build folder (default {DEFAULT})")
    args = parser.parse_args(argv)
    try:
        runs = read_build(args.folder)
    except (TimeError, OSError) as error:
        print(f"ci_time: {error}", file=sys.stderr)
        return 1
    print(f"run times of {len(runs)} runs under {args.folder}", flush=True)
    print("\n".join(table(runs)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
