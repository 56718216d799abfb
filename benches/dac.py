#!/usr/bin/env python3
"""DAC step bench"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mahtix import dac, dco, measure, spice  # noqa: E402

DECK = Path(__file__).resolve().parent / "dac.sp"
LEAVES = ("fine_dac", "replica_bias", "dco_cell")
# Codes in the order run: an 8 LSB step each way around the loop's usual code, then the carries of the
# largest and a lower unary element, each both ways
CODES = (500, 492, 500, 508, 500, 511, 512, 511, 447, 448, 447)
HOLD_S = 3e-9
LEAD_S = 1e-9
EDGE_S = 10e-12
STEP_S = 1e-12
SENSES = ("vs1", "vs2", "vs3", "vs4")
# pref is taken from the bias settled without the ring, as the dco bench settles it, and then held by a
# source: sc_bias's output barely moves in the few nanoseconds after a fine step
BIAS_BAND = 16
BIAS_FIRST_S = dco.BIAS_SETTLE_S
BIAS_CHUNK_S = 64e-9
BIAS_STEP_S = 10e-12


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name from the limits file (default: signoff's, else tt)")
    parser.add_argument("--temp", type=float, help="temperature in C, over the corner's")
    parser.add_argument("--fallback", type=int, choices=(0, 1), help="mode, over the corner's")
    parser.add_argument("--pref", type=float, help="pref in V, to skip the bias settling")
    return parser.parse_args(argv)


def body(pref, sources):
    return "\n".join([DECK.read_text(), f"Vpref pref 0 {pref:.9g}", sources])


def settled_currents(at, pref):
    """The summed tail current at each code from its operating point."""
    codes = sorted(set(CODES))
    levels = dac.code_levels(codes[0], at.vdd)
    sources = "\n".join(f"V{node} {node} 0 {value:g}" for node, value in levels.items())
    total = " + ".join(f"i({sense})" for sense in SENSES)
    control, names = [], []
    for code in codes:
        for node, value in dac.code_levels(code, at.vdd).items():
            if value != levels[node]:
                control.append(f"alter v{node} {value:g}")
        levels = dac.code_levels(code, at.vdd)
        names.append(f"settled_{code}")
        control += ["op", f"let {names[-1]} = {total}", f"print {names[-1]}"]
    simulation = spice.Simulation("dac", f"dac_settled_{dco.tag(at)}", at, levels=[], leaves=leaf_paths())
    log, _ = simulation.analyse(body(pref, sources), control)
    found = {name.lower(): float(value) for name, value in spice.MEASURE.findall(log)}
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationError(f"{simulation.name}: no value for {', '.join(missing)}; see {simulation.folder}")
    return {code: found[f"settled_{code}"] for code in codes}


def leaf_paths():
    paths = spice.leaf_paths()
    if "SIGNOFF_NETLIST" in os.environ:
        return paths
    return [path for path in paths if path.stem in LEAVES]


def step_run(at, pref):
    """One run through the codes, each held HOLD_S, and the holds as (start, end, code)."""
    schedule = [(0.0, CODES[0])] + [(LEAD_S + index * HOLD_S, code) for index, code in enumerate(CODES[1:])]
    stop = LEAD_S + (len(CODES) - 1) * HOLD_S
    holds = [(start, start + HOLD_S, code) for start, code in schedule[1:]]
    simulation = spice.Simulation("dac", f"dac_steps_{dco.tag(at)}", at, levels=[], leaves=leaf_paths())
    save = [f"i({sense})" for sense in SENSES] + ["v(nbias)"]
    result = simulation.run(body(pref, dac.input_sources(schedule, at.vdd, EDGE_S)), save=save, stop=stop,
                            step=STEP_S)
    waves = result.waves
    total = sum(waves[f"i({sense})"] for sense in SENSES)
    return waves["time"], total, holds


def main(argv=None):
    args = arguments(argv)
    overrides = {key: value for key, value in (("temp", args.temp), ("fallback", args.fallback)) if value is not None}
    at = spice.corner(args.corner, **overrides)
    print(f"dac bench at {at}", flush=True)

    # Settle the bias for pref
    pref = args.pref
    if pref is None:
        state = dco.settle_bias("dac", at, BIAS_BAND, CODES[0], first=BIAS_FIRST_S, chunk=BIAS_CHUNK_S,
                                step=BIAS_STEP_S)
        pref = state["xdco.pref"]
    print(f"pref {pref:.6f} V", flush=True)

    # Measure each code's settled current
    settled = settled_currents(at, pref)
    for code, current in settled.items():
        print(f"code {code}: summed tail current {1e3 * current:.5f} mA settled", flush=True)
    lsb = dac.lsb_current(settled)
    print(f"LSB {1e9 * lsb:.2f} nA of summed tail current", flush=True)

    # Integrate each step's error
    time, total, holds = step_run(at, pref)
    errors = dac.step_errors(time, total, holds, settled, lsb)
    previous = CODES[0]
    for (start, _, code), error in zip(holds, errors):
        print(f"step {previous} to {code} at {1e9 * start:.0f} ns: {error:+.3f} LSB ns", flush=True)
        previous = code
    print(f"step_error_lsb_ns = {dac.worst(errors):.4f}")
    print(f"cpu_s = {spice.Simulation.cpu_seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"dac bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.Simulation.cpu_seconds:.0f}", file=sys.stderr)
        sys.exit(1)
