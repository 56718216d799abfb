"""Swing trim: the comparator's answers and the sequencer's search"""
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

    # Read the last three decisions of each hold; reference edges rise at 1 ns + 4 ns k
    ends = [TRIM_CHANGE_S + (index + 1) * hold for index in range(len(codes))]
    reads = [end - PERIOD / 2 - 0.5e-9 - k * PERIOD for end in ends for k in (2, 1, 0)]
    levels = model.logic_levels(result.waves["time"], result.waves["v(cmp)"], reads, at.vdd).reshape(-1, 3)
    table = [0] * CODES
    for code, answers in zip(codes, levels):
        table[code] = int(answers[-1])
        if len(set(answers)) > 1:
            print(f"comparator at trim {code}: the last three answers {''.join(map(str, answers))} differ, "
                  f"the last is kept", flush=True)
    print(f"comparator, fallback {int(at.params['fallback'])}: answers for trim 0 to 15 "
          f"{''.join(map(str, table))} ({result.cpu_seconds:.0f} s of CPU)", flush=True)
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
    bias given it settles from power-up. Every code is measured, because the comparator toggles at the
    code nearest its threshold and a run of the searched codes alone read that code differently at ss,
    125 C."""
    if bias is None:
        bias = dco.settle_bias(bench, at, band, fine)
    table = comparator_table(bench, at, bias, band, fine)
    code, passed = search(table)
    print(f"{'fb' if at.params['fallback'] else 'rs'}: trim search picked code {code} from answers "
          f"{''.join(map(str, table))}, {'passed' if passed else 'failed (no code sets the swing)'}", flush=True)
    return code, passed, bias, table
