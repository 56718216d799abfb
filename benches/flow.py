#!/usr/bin/env python3
"""Flow bench: the kit's OpenROAD flow on mahtix_ctrl, timed at slow and fast corners"""
import os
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


class BenchError(Exception):
    pass


def flow_make(work, target, log, *extra):
    """Run one target of the flow's makefile on the project's configuration, with its output in log."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise BenchError("FLOW_HOME is not set")
    command = ["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "FLOW_VARIANT=base",
               "NUM_CORES=1", target, *extra]
    print(f"running the flow's {target} ...", flush=True)
    start = time.monotonic()
    with log.open("w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, text=True)
    print(f"  {target} took {time.monotonic() - start:.0f} s", flush=True)
    if result.returncode != 0:
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise BenchError(f"the flow's {target} exited with {result.returncode}, see {log}\n{tail}")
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

    flow_make(work, "finish", work / "flow.log")
    timing = flow_make(work, "run", work / "timing.log", f"RUN_SCRIPT={TIMING}", "RUN_LOG_NAME_STEM=7_timing")

    # Read the figures
    reports = work / "reports" / "asap7" / DESIGN / "base"
    logs = work / "logs" / "asap7" / DESIGN / "base"
    figures = slacks(timing)
    figures["route_violations"] = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    figures["power_mw"] = power_mw(timing)
    figures["area_um2"], figures["utilization_pct"] = design_area(read(logs / "6_report.log"))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ReportError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
