#!/usr/bin/env python3
"""Logic bench: the closed-loop Verilator bench and the Icarus reset test of mahtix_ctrl"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "mahtix_ctrl.sv"
BENCH = ROOT / "rtl" / "test" / "mahtix_ctrl_bench.sv"
RESET_TEST = ROOT / "rtl" / "test" / "mahtix_ctrl_reset.sv"
INCLUDE = ROOT / "rtl" / "test"


class BenchError(Exception):
    pass


def run(command, log, cwd):
    """Run one tool, keep its output in log, and fail on a non-zero exit."""
    print(f"running {' '.join(str(part) for part in command[:3])} ...", flush=True)
    result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")
    return result.stdout


def figure(text, name, source):
    """The one 'name = N' line of a tool's output."""
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{source} printed {len(found)} lines of {name}")
    return int(found[0])


def closed_loop(work):
    """Build and run the Verilator bench; the failures it prints must match its failed cases."""
    build = work / "bench"
    build.mkdir(parents=True, exist_ok=True)
    run(["verilator", "--binary", "--timing", "--build-jobs", "2", "-Wno-fatal", "--top-module",
         "mahtix_ctrl_bench", f"-I{INCLUDE}", "--Mdir", build, "-o", "Vmahtix_ctrl_bench", BENCH, RTL], build / "build.log", work)
    output = run([build / "Vmahtix_ctrl_bench"], build / "run.log", work)
    for line in output.splitlines():
        if line.startswith("case ") and line.endswith((": pass", ": FAIL")):
            print(line, flush=True)
    passed = len(re.findall(r"^case .*: pass$", output, re.MULTILINE))
    failed = len(re.findall(r"^case .*: FAIL$", output, re.MULTILINE))
    failures = figure(output, "failures", "the logic bench")
    if failures != failed or passed + failed == 0:
        raise BenchError(f"the logic bench printed failures = {failures} after {failed} failed and {passed} passed cases")
    print(f"{passed + failed} cases, {failed} failed", flush=True)
    return failures


def reset_test(work):
    """Compile and run the reset test in Icarus."""
    build = work / "reset"
    build.mkdir(parents=True, exist_ok=True)
    image = build / "mahtix_ctrl_reset.vvp"
    run(["iverilog", "-g2012", "-I", INCLUDE, "-o", image, RESET_TEST, RTL], build / "build.log", work)
    output = run(["vvp", "-n", image], build / "run.log", work)
    for line in output.splitlines():
        if line.startswith("  "):
            print(line, flush=True)
    return figure(output, "reset_unknowns", "the reset test")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--require-pass", action="store_true", help="exit non-zero when a case fails or an output is unknown")
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    failures = closed_loop(work)
    unknowns = reset_test(work)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    if args.require_pass and (failures or unknowns):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FileNotFoundError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
