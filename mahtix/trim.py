"""Swing trim: the comparator's answers and the sequencer's search"""
import re

import numpy as np

from . import dco, measure, model, spice
from .stimulus import PERIOD

CODES = 16
# The logic's reset codes, at which the sequencer waits before its search
RESET_BAND, RESET_FINE = 16, 512
# Each trim code is held TRIM_CYCLES, from code 15 down, and its last three answers are read just
# before the reference edges that end its hold. The logic holds a code 10 cycles (TRIM_SETTLE), but a
# step of one code settles well inside 6. The deck with the comparator stalled at the first reference
# edge at a 10, 6.7 and 4.4 ps maximum step at tt (trouble at pref), so it starts at 3 ps.
TRIM_CYCLES = 6
TRIM_CHANGE_S = 2e-9
TRIM_STEP_S = 3e-12


def comparator_table(bench, at, bias, band, fine):
    """The swing comparator's answer (1 reached) at each trim code, from the oscillator deck without
    the ring, started from a settled bias."""
    hold = TRIM_CYCLES * PERIOD
    codes = list(range(CODES - 1, -1, -1))
    trims = [(0.0 if index == 0 else TRIM_CHANGE_S + index * hold, code) for index, code in enumerate(codes)]
    stop = TRIM_CHANGE_S + len(codes) * hold
    text = dco.bias_body(at, band, fine, bias, trim=trims, keep=("Xswing",))
    result = spice.Simulation(bench, f"cmp_{dco.tag(at)}", at, ()).run(
        text, save=["v(cmp)"], stop=stop, step=TRIM_STEP_S, floor=dco.BIAS_STEP_FLOOR_S)

    ends = [TRIM_CHANGE_S + (index + 1) * hold for index in range(len(codes))]
    table = held_answers(result.waves["time"], result.waves["v(cmp)"], codes, ends, at.vdd, 3)
    print(f"comparator, fallback {int(at.params['fallback'])}: answers for trim 0 to 15 "
          f"{''.join(map(str, table))} ({result.cpu_seconds:.0f} s of CPU)", flush=True)
    return table


def held_answers(time, line, codes, ends, vdd, count):
    """The comparator's table from a run that holds each trim code of codes until its end in ends:
    the last of `count` answers read before the reference edges that end the hold. Reference edges
    rise at 1 ns + 4 ns k, and each answer is read in the low half period after its decision."""
    if len(codes) != len(ends) or sorted(codes) != list(range(CODES)):
        raise measure.MeasureError(f"a table needs one hold for each of the {CODES} trim codes, got codes {codes!r} "
                                   f"and {len(ends)} ends")
    reads = [end - PERIOD / 2 - 0.5e-9 - k * PERIOD for end in ends for k in range(count - 1, -1, -1)]
    levels = model.logic_levels(time, line, reads, vdd).reshape(-1, count)
    table = [0] * CODES
    for code, answers in zip(codes, levels):
        table[code] = int(answers[-1])
        if len(set(answers)) > 1:
            print(f"comparator at trim {code}: the last {count} answers {''.join(map(str, answers))} differ, "
                  f"the last is kept", flush=True)
    return table


def search(table):
    """The code that the sequencer's trim picks from the comparator's answers, and whether the trim
    passes. From code 15 each bit, highest first, is cleared where the code without it still reads 1
    (reached); the trim passes when the final code reads 1 and is not code 0."""
    if len(table) != CODES or any(answer not in (0, 1) for answer in table):
        raise measure.MeasureError(f"a trim search needs {CODES} answers of 0 or 1, got {table!r}")
    code = CODES - 1
    for bit in (8, 4, 2, 1):
        if table[code & ~bit]:
            code &= ~bit
    return code, bool(table[code]) and code != 0


def searched(bench, at, band=RESET_BAND, fine=RESET_FINE, bias=None):
    """The code that the sequencer's search picks from the comparator's answers at the corner, whether
    that trim passes, the bias that the table started from, and the table. The bias is settled at band
    and fine at trim 8, the logic's reset code, as in the sequencer's wait before its search. Without a
    bias given it settles from power-up. The table comes from operating points and a short run of
    comparator copies (quick_table), which read the same table as the transient of every code
    (comparator_table) wherever both were run (make trim-check, doc/trim_check.rst), at about a
    twentieth of its CPU."""
    if bias is None:
        bias = dco.settle_bias(bench, at, band, fine)
    table, _, read = quick_table(bench, f"trim_{dco.tag(at)}", at, bias, fine=fine)
    code, passed = search(table)
    print(f"{'fb' if at.params['fallback'] else 'rs'}: trim search picked code {code} from answers "
          f"{''.join(map(str, table))} (trim {read[0]} to {read[-1]} read), "
          f"{'passed' if passed else 'failed (no code sets the swing)'}", flush=True)
    return code, passed, bias, table


# Table from operating points

# The fine DAC and the replica settle in nanoseconds once pref has, and the comparator draws no current
# from its filtered inputs at DC. So rep and swref at each trim code come from operating points with
# pref held at its settled level, and a short run with one comparator copy for each code reads them.
# The answers of the decisions at 1 and 5 ns are read in the low half periods after them. The copies
# stalled Newton at the first reference edge at every step down to 3 ps at ff, so they run at 2 ps.
CMP_STOP_S = 9e-9
CMP_READS_S = [4.5e-9, 8.5e-9]
CMP_STEP_S = 2e-12
# Copies cost about 1.4 s of CPU a nanosecond each, so only the codes within CMP_REACH of the one
# nearest the threshold are run, and the window widens by CMP_REACH while it holds no change of
# answer. rep falls with the code and swref does not move, so the codes outside read as the window's
# ends do.
CMP_REACH = 1
LEVEL = dco.BENCH.parent.parent / "spice" / "dco.spice"
OP_PARTS = ("Xdac ", "Xreplica ")
BIAS_LINES = ("nbias", "nbias_fb", "pbias", "pbias_fb", "rep", "swref")
CMP_PARTS = ("Xswing ", "Rrep_cmp ", "Crep_cmp ", "Rswref_cmp ", "Cswref_cmp ", "Cwrep_cmp ", "Cwswref_cmp ",
             "Cwcmp ")
PRINTED = re.compile(r"^\s*([\w.]+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", re.I | re.M)


def level_lines(parts):
    """The lines of the dco level that start with the named parts, each found exactly once."""
    text = re.sub(r"\n\+", " ", LEVEL.read_text())
    lines = [line for line in text.split("\n") if line.startswith(parts)]
    found = [part for part in parts if sum(line.startswith(part) for line in lines) != 1]
    if found:
        raise spice.SimulationError(f"{LEVEL.name}: expected one line for each of {', '.join(found)}")
    return lines


def operating_points(bench, name, at, bias, points, leaves=None):
    """Node voltages of the fine DAC and the replica, named as in the dco level's own nodes
    (xdco.nbias, xdco.xreplica.sense), at each (fine, trim) of points, with pref held at its level
    in bias and the operating point searched from bias."""
    if "xdco.pref" not in bias:
        raise spice.SimulationError(f"{name}: the bias holds no pref")
    lines = ["Vvss vss 0 0", "Vdd vdd 0 {vdd}", f"Vpref pref 0 {bias['xdco.pref']:.9g}", f"Ven en 0 {at.vdd:g}",
             f"Vfallback fallback 0 {at.vdd * int(at.params['fallback']):g}"]
    lines += [f"V{line} {line} 0 {level:g}" for line, level in dco.fine_levels(points[0][0], at.vdd).items()]
    lines += dco.trim_sources(points[0][1], at.vdd)
    lines += level_lines(OP_PARTS)
    lines += [f".nodeset v({node[5:]})={value:.9g}" for node, value in bias.items()
              if node.startswith(("xdco.xdac.", "xdco.xreplica.")) or node[5:] in BIAS_LINES]
    control = []
    for index, (fine, code) in enumerate(points):
        control += [f"alter V{line} {level:g}" for line, level in dco.fine_levels(fine, at.vdd).items()]
        control += [f"alter Vt{k} {at.vdd * (code >> k & 1):g}" for k in range(4)]
        control += ["op", f"echo point {index}", "print all"]
    log, _ = spice.Simulation(bench, name, at, (), leaves=leaves).analyse("\n".join(lines), control)
    sections = re.split(r"(?m)^point (\d+)\s*$", log)
    found = {int(number): text for number, text in zip(sections[1::2], sections[2::2])}
    states = []
    for index, point in enumerate(points):
        if index not in found:
            raise spice.SimulationError(f"{name}: no operating point printed at fine {point[0]}, trim {point[1]}")
        values = {node: float(value) for node, value in PRINTED.findall(found[index])}
        state = {f"xdco.{node}": value for node, value in values.items()
                 if node in BIAS_LINES or node.startswith(("xdac.", "xreplica."))}
        if not {"xdco.rep", "xdco.swref", "xdco.nbias", "xdco.pbias"} <= set(state):
            raise spice.SimulationError(f"{name}: the operating point at fine {point[0]}, trim {point[1]} lacks a "
                                        f"bias line")
        state |= {"xdco.rep_cmp": state["xdco.rep"], "xdco.swref_cmp": state["xdco.swref"]}
        states.append(state)
    return states


def comparator_answers(bench, name, at, inputs, leaves=None):
    """The comparator's answers from one run of a copy of the comparator, behind its own filters, for
    each trim code of inputs, with rep and swref driven at that code's levels, given as
    {code: (rep, swref)}."""
    if not inputs or not set(inputs) <= set(range(CODES)):
        raise measure.MeasureError(f"comparator inputs at trim codes {sorted(inputs)}, not within 0 to {CODES - 1}")
    nodes = ("rep", "swref", "rep_cmp", "swref_cmp", "cmp")
    lines = ["Vvss vss 0 0", "Vdd vdd 0 {vdd}", dco.IDEAL_REFERENCE]
    codes = sorted(inputs)
    for code, (rep, swref) in inputs.items():
        lines += [f"Vrep{code} rep{code} 0 {rep:.9g}", f"Vswref{code} swref{code} 0 {swref:.9g}",
                  f"Ccmp{code} cmp{code} vss {{0.1f*cscale}}"]
        for line in level_lines(CMP_PARTS):
            words = line.split()
            words = [f"{word}{code}" if index == 0 or word in nodes else word for index, word in enumerate(words)]
            lines.append(" ".join(words))
    # Start every output latch holding 0, so that no copy starts at its balanced point
    lines.append(".ic " + " ".join(f"v(rep_cmp{code})={rep:.9g} v(swref_cmp{code})={swref:.9g} v(cmp{code})=0 "
                                   f"v(xswing{code}.hold)={at.vdd:g}" for code, (rep, swref) in inputs.items()))
    save = [f"v(cmp{code})" for code in codes]
    result = spice.Simulation(bench, name, at, (), leaves=leaves).run(
        "\n".join(lines), save=save, stop=CMP_STOP_S, step=CMP_STEP_S, floor=dco.BIAS_STEP_FLOOR_S)
    waves = result.waves
    return last_answers(waves["time"], {code: waves.get(f"v(cmp{code})") for code in codes}, CMP_READS_S, at.vdd)


def last_answers(time, lines, reads, vdd):
    """The last answer of each comparator copy, from {code: line}, read at each of reads; answers
    that differ from the earlier ones are printed."""
    if not lines:
        raise measure.MeasureError("no comparator lines")
    found = {}
    for code, line in lines.items():
        if line is None:
            raise measure.MeasureError(f"no comparator line at trim {code}")
        answers = model.logic_levels(time, line, reads, vdd)
        found[code] = int(answers[-1])
        if len(set(answers)) > 1:
            print(f"comparator at trim {code}: the answers {''.join(map(str, answers))} differ, the last is kept",
                  flush=True)
    return found


def window_table(margins, read):
    """The table from the comparator's input margins (rep less swref) at every code and read(codes),
    which gives the answers at the codes asked for. The codes near the threshold are read, and the
    others follow from the window's ends. Returns the table and the codes read."""
    if len(margins) != CODES:
        raise measure.MeasureError(f"a table needs {CODES} margins, got {len(margins)}")
    if not all(np.isfinite(margins)):
        raise measure.MeasureError(f"margins {margins!r} hold a NaN or infinite value")
    if any(later >= earlier for earlier, later in zip(margins, margins[1:])):
        found = read(list(range(CODES)))
        if sorted(found) != list(range(CODES)):
            raise measure.MeasureError(f"answers {found!r} for every trim code")
        return [found[code] for code in range(CODES)], list(range(CODES))
    nearest = min(range(CODES), key=lambda code: abs(margins[code]))
    low, high = max(nearest - CMP_REACH, 0), min(nearest + CMP_REACH, CODES - 1)
    found = {}
    while True:
        asked = [code for code in range(low, high + 1) if code not in found]
        answers = read(asked)
        if sorted(answers) != asked or any(answer not in (0, 1) for answer in answers.values()):
            raise measure.MeasureError(f"answers {answers!r} for trim codes {asked}")
        found |= answers
        if found[low] == 1 and low > 0:
            low = max(low - CMP_REACH, 0)
        elif found[high] == 0 and high < CODES - 1:
            high = min(high + CMP_REACH, CODES - 1)
        else:
            break
    table = [found[low]] * low + [found[code] for code in range(low, high + 1)] + [found[high]] * (CODES - 1 - high)
    return table, sorted(found)


def quick_table(bench, name, at, bias, leaves=None, fine=RESET_FINE):
    """The comparator's table at fine code `fine` from operating points and a short run of comparator
    copies, the rep and swref levels at each trim code, and the codes read. The band does not enter:
    the fine DAC and the replica carry no band line."""
    states = operating_points(bench, f"{name}_op", at, bias, [(fine, code) for code in range(CODES)], leaves)
    inputs = {code: (state["xdco.rep"], state["xdco.swref"]) for code, state in enumerate(states)}
    runs = []

    def read(codes):
        runs.append(codes)
        return comparator_answers(bench, f"{name}_cmp{len(runs)}", at, {code: inputs[code] for code in codes}, leaves)

    table, read_codes = window_table([rep - swref for rep, swref in inputs.values()], read)
    return table, inputs, read_codes
