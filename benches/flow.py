#!/usr/bin/env python3
"""Flow bench: the kit's OpenROAD flow on mahtix_ctrl, timed at slow and fast corners"""
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mahtix.flow_reports import ReportError, design_area, power_mw, route_violations, slacks  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
DESIGN = "mahtix_ctrl"
STAGES = ("results", "logs", "reports", "objects")

# The tools give the same database at every thread count, so the count only trades wall time for CPU
# taken from the other benches on the machine.
THREADS = 4


class BenchError(Exception):
    pass


def flow_make(work, label, targets, log, *extra):
    """Run targets of the flow's makefile on the project's configuration, with their output in log."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise BenchError("FLOW_HOME is not set")
    command = ["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "FLOW_VARIANT=base",
               f"NUM_CORES={THREADS}", *targets, *extra]
    print(f"running the flow's {label} ...", flush=True)
    # Let idle OpenMP threads sleep, since spinning ones take cores from the other runs on a loaded machine
    environment = dict(os.environ, OMP_WAIT_POLICY="PASSIVE")
    start = time.monotonic()
    with log.open("w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, text=True, env=environment)
    print(f"  {label} took {time.monotonic() - start:.0f} s", flush=True)
    if result.returncode != 0:
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise BenchError(f"the flow's {label} exited with {result.returncode}, see {log}\n{tail}")
    return log.read_text()


def read(path):
    if not path.is_file():
        raise BenchError(f"no report at {path}")
    return path.read_text()


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Start every run from synthesis
    for stage in STAGES:
        shutil.rmtree(work / stage, ignore_errors=True)

    # Run the flow to its final report, which writes the routed database and its parasitics. The GDS
    # merge of the finish target is read by nothing here, so it is left out.
    reports = work / "reports" / "asap7" / DESIGN / "base"
    logs = work / "logs" / "asap7" / DESIGN / "base"
    flow_make(work, "steps to the final report", [str(logs / "6_report.log"), "elapsed"], work / "flow.log")
    timing = flow_make(work, "timing session", ["run"], work / "timing.log", f"RUN_SCRIPT={TIMING}",
                       "RUN_LOG_NAME_STEM=7_timing")

    # Read the figures
    figures = slacks(timing)
    figures["route_violations"] = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    figures["power_mw"] = power_mw(timing)
    figures["area_um2"], figures["utilization_pct"] = design_area(read(logs / "6_report.log"))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def cpu_seconds():
    """CPU of every finished child process of the bench, the flow's tools included."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ReportError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}", file=sys.stderr)
        sys.exit(1)
    print(f"cpu_s = {cpu_seconds():.0f}")
