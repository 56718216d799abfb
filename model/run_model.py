#!/usr/bin/env python3
"""Behavioural loop runs"""
import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "model"
LOOP_DECK = ROOT / "model" / "loop_behavioural.sp"

# Loop cases: stimulus and stop time
CASES = {
    "tracking": ("model/loop_tracking.vec", "6u"),
    "acquisition": ("model/loop_acquisition.vec", "2.5u"),
}

LOCKED_CODE = 512
HALF_SUPPLY = 0.35
PHASE_BOUND_PS = 5.0
HOLD_CYCLES = 64


def run_deck(deck, log):
    """Run one deck and fail on any sign of an incomplete simulation."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True)
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (finished.ru_utime + finished.ru_stime) - (started.ru_utime + started.ru_stime)
    children = result.stdout + result.stderr
    log.write_text(children)
    if result.returncode != 0 or "No. of Data Rows" not in children:
        sys.exit(f"simulation of {deck.name} did not complete, see {log}")
    for line in children.splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE):
            sys.exit(f"simulation of {deck.name} reported: {line.strip()}")
    return children, cpu


def measure(text, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if match is None:
        sys.exit(f"measurement {name} is missing")
    return float(match.group(1))


def run_edge(vector_file):
    """Time of the register write that sets run, from the stimulus file."""
    for line in (ROOT / vector_file).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        bits = [int(field[0]) for field in fields[1:]]
        address = int("".join(map(str, bits[3:7])), 2)
        if bits[1] and bits[2] and address == 0 and bits[22]:
            return float(fields[0])
    sys.exit(f"{vector_file} never sets run")


def reference_edges(time_axis, reference):
    """Rising crossings of the reference at half supply, interpolated."""
    below = np.nonzero((reference[:-1] < HALF_SUPPLY) & (reference[1:] >= HALF_SUPPLY))[0]
    fraction = (HALF_SUPPLY - reference[below]) / (reference[below + 1] - reference[below])
    return below, time_axis[below] + fraction * (time_axis[below + 1] - time_axis[below])


def loop(case):
    vector_file, stop = CASES[case]
    BUILD.mkdir(parents=True, exist_ok=True)
    output = BUILD / f"loop_{case}.txt"
    output.unlink(missing_ok=True)

    # Point the deck at this case
    deck_text = LOOP_DECK.read_text()
    for old, new in (("model/loop_tracking.vec", vector_file),
                     ("build/model/loop_tracking.txt", str(output.relative_to(ROOT))),
                     ("tran 1p 6u 0 20p uic", f"tran 1p {stop} 0 20p uic")):
        if old not in deck_text:
            sys.exit(f"{LOOP_DECK.name} no longer contains '{old}'")
        deck_text = deck_text.replace(old, new)
    deck = BUILD / f"loop_{case}.sp"
    deck.write_text(deck_text)

    print(f"{case}: running {deck.relative_to(ROOT)} to {stop}", flush=True)
    _, cpu = run_deck(deck, BUILD / f"loop_{case}.log")
    if not output.exists():
        sys.exit(f"{output} was not written")

    # Sample phase error and code at every reference edge
    data = np.loadtxt(output, skiprows=1)
    time_axis, reference, error_ps, code = data.T
    _, edges = reference_edges(time_axis, reference)
    if len(edges) < HOLD_CYCLES * 2:
        sys.exit(f"only {len(edges)} reference edges in {output}")
    error_at_edge = np.interp(edges, time_axis, error_ps)
    code_at_edge = np.interp(edges, time_axis, code)
    start = int(np.searchsorted(edges, run_edge(vector_file)))

    # Settle where the error stays inside the bound to the end
    outside = np.nonzero(np.abs(error_at_edge[start:]) > PHASE_BOUND_PS)[0]
    settled = start + (outside[-1] + 1 if len(outside) else 0)
    held = len(edges) - settled
    locked = int(held >= HOLD_CYCLES)
    tail = slice(len(edges) - HOLD_CYCLES, len(edges))

    print(f"{case}: {len(edges)} reference cycles, run set at cycle {start}", flush=True)
    print(f"locked = {locked}")
    print(f"settling_cycle = {settled - start}")
    print(f"held_cycles = {held}")
    print(f"final_code = {int(round(code_at_edge[-1]))}")
    print(f"mean_code_last_64 = {code_at_edge[tail].mean():.2f}")
    print(f"phase_error_min_ps = {error_at_edge[tail].min():.2f}")
    print(f"phase_error_max_ps = {error_at_edge[tail].max():.2f}")
    print(f"cpu_s = {cpu:.1f}", flush=True)
    return locked


def registers():
    print("registers: running model/cosim_regs.sp", flush=True)
    text, _ = run_deck(ROOT / "model" / "cosim_regs.sp", ROOT / "build" / "model" / "cosim_regs.log")
    wanted = {"band_read": 11, "fine_read": 709, "code_read": 709, "ctrl_read": 54, "fine_lines": 709}
    failures = 0
    for name, value in wanted.items():
        got = measure(text, name)
        print(f"{name} = {got:g} (want {value})")
        failures += got != value
    return failures == 0


def phase():
    print("phase: running model/dco_phase.sp", flush=True)
    text, _ = run_deck(ROOT / "model" / "dco_phase.sp", ROOT / "build" / "model" / "dco_phase.log")
    error = measure(text, "error_ps")
    print(f"phase_error_2us_ps = {error:g}")
    return abs(error) < 0.1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["loop", "registers", "phase"])
    parser.add_argument("--case", choices=sorted(CASES), action="append")
    arguments = parser.parse_args()
    BUILD.mkdir(parents=True, exist_ok=True)

    if arguments.what == "registers":
        ok = registers()
    elif arguments.what == "phase":
        ok = phase()
    else:
        ok = all([loop(case) for case in arguments.case or CASES])
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
