#!/usr/bin/env python3
"""Logic bench: the closed-loop Verilator bench, the registered outputs in a Yosys netlist and the
Icarus reset test of mahtix_ctrl"""
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mahtix import logic_netlist  # noqa: E402

RTL = ROOT / "rtl" / "mahtix_ctrl.sv"
BENCH = ROOT / "rtl" / "test" / "mahtix_ctrl_bench.sv"
RESET_TEST = ROOT / "rtl" / "test" / "mahtix_ctrl_reset.sv"
INCLUDE = ROOT / "rtl" / "test"

# Outputs that must come straight from flip-flops, so that no decode of the state can glitch them
REGISTERED = ("lock", "cal_fail")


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
    return passed, failed


def registered_outputs(work):
    """Synthesize the logic with Yosys and check that each output of REGISTERED comes from a flop."""
    build = work / "netlist"
    build.mkdir(parents=True, exist_ok=True)
    netlist = build / "mahtix_ctrl.json"
    netlist.unlink(missing_ok=True)
    script = f"read_slang {RTL}; synth -top mahtix_ctrl -flatten; write_json {netlist}"
    run(["yosys", "-q", "-p", script], build / "yosys.log", work)
    text = netlist.read_text()
    name = "case lock and cal_fail from flip-flops"
    print(name, flush=True)
    misses = 0
    for port in REGISTERED:
        if not logic_netlist.from_flops(text, "mahtix_ctrl", port):
            drivers = sorted({str(driver) for driver in logic_netlist.output_drivers(text, "mahtix_ctrl", port)})
            print(f"  miss: {port} driven by {', '.join(drivers)}", flush=True)
            misses += 1
    print(f"{name}: {'FAIL' if misses else 'pass'}", flush=True)
    return (0, 1) if misses else (1, 0)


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


def child_cpu():
    """User and system CPU seconds of the tools run so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--require-pass", action="store_true", help="exit non-zero when a case fails or an output is unknown")
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    passed, failed = closed_loop(work)
    flops_passed, flops_failed = registered_outputs(work)
    passed, failed = passed + flops_passed, failed + flops_failed
    print(f"{passed + failed} cases, {failed} failed", flush=True)
    failures = failed
    unknowns = reset_test(work)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {child_cpu():.0f}")
    if args.require_pass and (failures or unknowns):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FileNotFoundError, logic_netlist.NetlistError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {child_cpu():.0f}", file=sys.stderr)
        sys.exit(1)
