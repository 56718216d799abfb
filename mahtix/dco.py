"""DCO runs shared by the dco and loop benches"""
from dataclasses import dataclass
from pathlib import Path

from . import measure, spice, stimulus

BENCH = Path(__file__).resolve().parent.parent / "benches" / "dco.sp"
BANDS = 32
FINE_MAX = 1023
REFERENCE = 250e6
UNARY, BINARY = 15, 6

# The ring's first nodes, kicked apart in the first settling run because a noiseless ring rests
# at its balanced point
KICK = ["xdco.ring1p", "xdco.ring1n"]
# sc_bias holds its integrating node at vref, half the supply, in both modes. The first settling
# run starts it there, so that the 10 pF on it need not charge from zero.
INTEGRATOR = "xdco.xbias.x"

# The bias takes about 350 ns from power-up to come within 10 uV of its end value, slewed at first by
# sc_bias's amplifier. The oscillator's deck would spend most of its time there, so the bias first
# settles in a deck without the ring, its converters, the swing comparator and the loads, which runs at
# BIAS_STEP_S; the ring loads the bias lines only through gate capacitance. The whole deck then
# settles from that state. That deck too can stall Newton, most often within its first few reference
# edges, so its runs step down to BIAS_STEP_FLOOR_S.
BIAS_SETTLE_S = 400e-9
BIAS_RESETTLE_S = 200e-9
BIAS_STEP_S = 5e-12
BIAS_STEP_FLOOR_S = 1.3e-12
RING_PARTS = ("Xcell", "Xbank", "Xd2c", "Cwring", "Xswing")
BENCH_LOADS = ("Xoutbuf", "Cclkout", "Vref ", "Rref ", "Xrefbuf ")
IDEAL_REFERENCE = "Vrefideal ref 0 PULSE(0 {vdd} 1n 10p 10p {2n - 10p} 4n)"
# Settling runs without the ring go on in chunks until the mean of every bias line moves less than
# SETTLED_V a reference period, for at most SETTLE_CHUNKS chunks. One microvolt on nbias moves the ring
# by about 0.001 %, a tenth of an LSB (scratch runs from power-up at tt), and the bias settles with a
# time constant of seven to twelve reference periods. Every settling run lasts whole reference
# periods, so that its end state fits the start of the next run.
RESETTLE_S = 36e-9
SETTLE_CHUNKS = 12
SETTLED_V = 2e-6
# With the ring running, the bias lines carry its ripple, so the whole deck is judged by the ring's
# own frequency: settled when it moves less than SETTLED_F a reference period, about an LSB at 4 GHz,
# which leaves the ring within about 0.08 % of its end frequency. A run of the whole deck lasts
# RESETTLE_S, its first reference period left to the start.
SETTLED_F = 1e-4
# Means and frequencies are taken over windows of four reference periods
SETTLE_WINDOW_S = 16e-9
REFERENCE_S = 4e-9
LEVELS = ("dco",)
SETTLE_NODES = ["xdco.pbias", "xdco.pref", "xdco.nbias"]
RUN_S = 3e-9
SKIP_S = 1e-9
# BSIM-CMG gates driven from the 50 ohm reference stall Newton at a 2 ps step. The whole oscillator's
# first run from the deck without the ring has stalled at its first reference edge at ff at 1.5 and
# 1 ps, so its settling runs step down to STEP_FLOOR_S.
STEP_S = 1.5e-12
STEP_FLOOR_S = 0.6e-12
# The runs that read frequencies from held codes alone (the dco bench's probe and span, the model
# bench's bands and fine step, the dco_mismatch bench's rings) run at SPAN_STEP_S: at tt, 25 C the dco
# bench's range and overlap moved by at most 0.06 % and 0.03 points from 1.5 ps for 19 % less CPU, and
# at 2.5 ps its runs stalled (doc/failures.rst). The loop bench places its divider to a picosecond and
# keeps STEP_S.
SPAN_STEP_S = 2.0e-12

# Every frequency is taken over the last WINDOW_PERIODS periods of its hold, and at least
# LEAD_PERIODS whole periods must lie between the hold's first rising crossing and the window: after a
# change from band 9 to band 7 at tt the first whole period ran 0.7 % fast and the second 0.05 %. A
# hold sized by hold_time spans one period more than both at the lowest frequency expected, for the
# phase of the first crossing, so that a slow code, such as band 31 at ss, 125 C in fallback
# (1.57 GHz), fills its window as a fast one does.
WINDOW_PERIODS = 3
LEAD_PERIODS = 1
LEAD_S = 2e-9
# A code measured before and after a run of band changes and full-scale fine jumps must read the
# same to this share. Those changes move the bias by a path not found yet (band 16 moved 0.06 to
# 0.3 % over the earlier one-run band sweeps at tt, ss and ff); a run that moves more than
# SWEEP_DRIFT, 40 MHz at 4 GHz, fails as unsettled.
SWEEP_DRIFT = 1e-2


@dataclass
class Step:
    """One code held for a time in a sweep; measured or not."""
    band: int
    fine: int
    hold: float
    measured: bool = True


def fine_levels(fine, vdd):
    """Levels of the unary lines (the thermometer code of fine[9:6]) and the binary lines (fine[5:0]),
    both active low at the DAC, as the logic's kit inverters give them."""
    levels = {f"un{k}": 0.0 if fine // 64 > k else vdd for k in range(UNARY)}
    return levels | {f"ln{k}": 0.0 if fine >> k & 1 else vdd for k in range(BINARY)}


def line_sources(schedule, vdd, edge=20e-12):
    """PWL sources for the band and fine lines from a list of (time, band, fine), at the levels that
    the logic's kit inverters give: band lines active high at the bank, and the fine lines of
    fine_levels."""
    for _, band, fine in schedule:
        if not 0 <= fine <= FINE_MAX or not 0 <= band < BANDS:
            raise ValueError(f"code out of range: band {band}, fine {fine}")
    levels = [(time, {f"b{k}": vdd if band >> k & 1 else 0.0 for k in range(5)} | fine_levels(fine, vdd))
              for time, band, fine in schedule]
    lines = []
    for node in levels[0][1]:
        points = stimulus.stepped([(time, values[node]) for time, values in levels], edge)
        lines.append(f"V{node} {node} 0 PWL({stimulus.pwl(points)})")
    return "\n".join(lines)


def trim_sources(trims, vdd, edge=20e-12):
    """Sources for the trim lines t0-t3, active high: one code, or a list of (time, code)."""
    if isinstance(trims, int):
        trims = [(0.0, trims)]
    for _, code in trims:
        if not 0 <= code < 16:
            raise ValueError(f"trim {code} out of range")
    lines = []
    for k in range(4):
        points = stimulus.stepped([(time, vdd * (code >> k & 1)) for time, code in trims], edge)
        if len(points) == 1:
            lines.append(f"Vt{k} t{k} 0 {points[0][1]:g}")
        else:
            lines.append(f"Vt{k} t{k} 0 PWL({stimulus.pwl(points)})")
    return lines


def body(at, schedule, trim=8, presets=None):
    """The bench deck with the codes of schedule, a list of (time, band, fine), or one (band, fine),
    and the trim code, or a list of (time, trim)."""
    if isinstance(schedule, tuple):
        schedule = [(0.0, *schedule)]
    lines = [BENCH.read_text(), line_sources(schedule, at.vdd)]
    lines += trim_sources(trim, at.vdd)
    lines += [f"Vfb fb 0 {at.vdd * int(at.params['fallback']):g}", f"Ven en 0 {at.vdd:g}"]
    if presets:
        lines.append(".ic " + " ".join(f"v({node})={value:.9g}" for node, value in presets.items()))
    return "\n".join(lines)


def tag(at):
    return f"{at.name}_fb{int(at.params['fallback'])}_t{at.temp:g}_w{1e18 * at.params.get('cwire', 0):g}"


def bias_body(at, band, fine, presets, trim=8, keep=()):
    """The bench deck without the ring: the dco level with its cells, banks and converters left out
    (but for the parts named in keep), without the loads on the converters, and with the reference
    buffer's output driven by an ideal pulse with its 10 ps edges. The 50 ohm input stalls Newton at
    any step above 1.5 ps, and this deck only brings the bias near its end state for the whole one."""
    level = (BENCH.parent.parent / "spice" / "dco.spice").read_text()
    dropped = tuple(part for part in RING_PARTS if part not in keep)
    kept = [line for line in level.split("\n") if not line.startswith(dropped)]
    deck = body(at, (band, fine), trim, presets=presets).split("\n")
    return "\n".join([line for line in deck if not line.startswith(BENCH_LOADS)] + [IDEAL_REFERENCE] + kept)


def settle_run(bench, name, at, text, stop, step, levels, uic, leaves=None, nodes=SETTLE_NODES):
    """One settling run that keeps every node's end value, and its drift a reference period from the
    next-to-last window of SETTLE_WINDOW_S to the last: the relative change of the ring's frequency
    where the ring runs, and else the largest change of the mean of a line of nodes, in volts."""
    simulation = spice.Simulation(bench, name, at, levels, leaves=leaves)
    clock = simulation.folder / "clock.txt"
    names, lines = [], []
    windows = [(stop - 2 * SETTLE_WINDOW_S, stop - SETTLE_WINDOW_S), (stop - SETTLE_WINDOW_S, stop)]
    if levels:
        if clock.exists():
            clock.unlink()
        lines.append(f"wrdata {clock} v(clk_i)")
    else:
        for index, node in enumerate(nodes):
            for half, (start, end) in enumerate(windows):
                names.append(f"mean{index}_{half}")
                lines.append(f"meas tran {names[-1]} avg v({node}) from={start:.9g} to={end:.9g}")
    result = simulation.run(text, save="all", stop=stop, step=step, grid=SETTLE_WINDOW_S, uic=uic, measures=names,
                            extra_control="\n".join(lines), floor=STEP_FLOOR_S if levels else BIAS_STEP_FLOOR_S)
    if levels:
        waves = spice.read_waves(clock, stop, name)
        found = [window_frequency(waves["time"], waves["v(clk_i)"], start, end, at.vdd) for start, end in windows]
        drift = abs(found[1] - found[0]) / found[0]
    else:
        means = result.measures
        drift = max(abs(means[f"mean{index}_1"] - means[f"mean{index}_0"]) for index in range(len(nodes)))
    return snapshot(result.waves), drift * REFERENCE_S / SETTLE_WINDOW_S


def settle_bias(bench, at, band, fine, presets=None, first=BIAS_SETTLE_S, chunk=BIAS_RESETTLE_S, step=BIAS_STEP_S,
                trim=8):
    """Settle the bias in the deck without the ring, from power-up or from presets, over a first run
    of `first` and then runs of `chunk`, each at a maximum step of `step`, and return every node
    voltage at the end."""
    state = {INTEGRATOR: at.vdd / 2} if presets is None else presets
    for index in range(SETTLE_CHUNKS):
        state, drift = settle_run(bench, f"settle_{tag(at)}_b{band}_f{fine}_trim{trim}_bias{index}", at,
                                  bias_body(at, band, fine, state, trim), first if index == 0 else chunk,
                                  step, (), index == 0 and presets is None)
        print(f"settling the bias without the ring at band {band} fine {fine} trim {trim}: run {index}, drift "
              f"{1e6 * drift:.2f} uV a period", flush=True)
        if drift < SETTLED_V:
            return state
    raise spice.SimulationError(f"the bias at band {band}, fine {fine} was still moving after {SETTLE_CHUNKS} runs")


def kicked(state, at):
    """A settled state with the ring's first nodes pulled apart, to start the ring."""
    return state | {KICK[0]: at.vdd, KICK[1]: at.vdd - 0.2}


def settle(bench, at, band=16, fine=FINE_MAX // 2 + 1, presets=None, trim=8):
    """Run the oscillator until its bias has settled, from power-up or from earlier presets, and
    return every node voltage at the end, to start later runs from. From power-up the bias settles
    first without the ring, and the ring is kicked apart when it joins."""
    if presets is None:
        presets = kicked(settle_bias(bench, at, band, fine, trim=trim), at)
    state = presets
    for chunk in range(SETTLE_CHUNKS):
        state, drift = settle_run(bench, f"settle_{tag(at)}_b{band}_f{fine}_{chunk}", at,
                                  body(at, (band, fine), trim, presets=state), RESETTLE_S, STEP_S, LEVELS, False)
        print(f"settling band {band} fine {fine}: run {chunk}, frequency drift {1e6 * drift:.2f} ppm a period",
              flush=True)
        if drift < SETTLED_F:
            return state
    raise spice.SimulationError(f"the oscillator at band {band}, fine {fine} was still moving after {SETTLE_CHUNKS} runs")


def snapshot(waves):
    """The last value of every node voltage, leaving out device-internal nodes and branch currents."""
    found = {}
    for name, values in waves.items():
        if name.startswith("v(") and "#" not in name:
            found[name[2:-1]] = float(values[-1])
        elif name != "time" and "#" not in name and "(" not in name:
            found[name] = float(values[-1])
    if not found:
        raise spice.SimulationError("the settling run saved no node voltages")
    return found


def window_frequency(time, clock, start, end, vdd):
    """Frequency of the CMOS clock between start and end, from its rising crossings of half the supply."""
    keep = (time >= start) & (time <= end)
    return measure.frequency(time[keep], clock[keep], vdd / 2)


def frequency(bench, at, band, fine, presets, trim=8, step=STEP_S):
    """Oscillator frequency in Hz at one code, from the I-phase CMOS clock."""
    name = f"f_{tag(at)}_b{band}_f{fine}"
    result = spice.Simulation(bench, name, at, LEVELS).run(body(at, (band, fine), trim, presets), save=["v(clk_i)"],
                                                           stop=RUN_S, step=step)
    waves = result.waves
    return measure.frequency(waves["time"], waves["v(clk_i)"], at.vdd / 2, skip=SKIP_S)


def hold_time(lowest, periods=1 + LEAD_PERIODS + WINDOW_PERIODS):
    """How long a code must be held to give `periods` periods at the lowest frequency expected."""
    if not lowest > 0:
        raise ValueError(f"expected frequency {lowest} is not positive")
    return periods / lowest


def coded_steps(codes, fine, hold, jump):
    """Steps that hold each (band, fine) code of codes in turn for hold(band, fine), each change of the
    fine code from the one before (the first from fine) led by an unmeasured hold of jump."""
    steps = []
    for (band, code), previous in zip(codes, [fine] + [code for _, code in codes]):
        if code != previous:
            steps.append(Step(band, code, jump, measured=False))
        steps.append(Step(band, code, hold(band, code)))
    return steps


def hold_run(bench, name, at, steps, presets, keep=False, periods=WINDOW_PERIODS, floor=None, trim=8,
             time_step=SPAN_STEP_S):
    """Hold each step's code in turn in one run from presets at one trim code at `time_step`, and
    return the frequency over the last `periods` periods of each measured hold, in the order of the steps
    (None where not measured), and with keep every node voltage at the end (else None). A run whose step
    collapses is run again at a smaller step, down to `floor`."""
    schedule, start = [], 0.0
    for step in steps:
        schedule.append((start, step.band, step.fine))
        start += step.hold
    simulation = spice.Simulation(bench, f"{name}_{tag(at)}", at, LEVELS)
    text = body(at, schedule, trim, presets=presets)
    if keep:
        # Every vector is kept over the whole run and written for its end alone, and the clock is
        # written before that resampling
        clock = simulation.folder / "clock.txt"
        if clock.exists():
            clock.unlink()
        result = simulation.run(text, save="all", stop=start, step=time_step, grid=start / 2,
                                extra_control=f"wrdata {clock} v(clk_i)", floor=floor)
        waves = spice.read_waves(clock, start, simulation.name)
        state = snapshot(result.waves)
    else:
        waves = simulation.run(text, save=["v(clk_i)"], stop=start, step=time_step, floor=floor).waves
        state = None
    time, clock = waves["time"], waves["v(clk_i)"]
    found = []
    for (begin, band, fine), step in zip(schedule, steps):
        if not step.measured:
            found.append(None)
            continue
        inside = (time >= begin) & (time <= begin + step.hold)
        try:
            edges = measure.crossings(time[inside], clock[inside], at.vdd / 2)
            if edges.size <= LEAD_PERIODS:
                raise measure.MeasureError(f"too few rising crossings ({edges.size}) for a lead of {LEAD_PERIODS} "
                                           f"periods")
            found.append(measure.frequency(time[inside], clock[inside], at.vdd / 2, periods=periods,
                                           skip=edges[LEAD_PERIODS]))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{simulation.name}, band {band}, fine {fine} held {1e9 * step.hold:.3g} ns "
                                       f"from {1e9 * begin:.4g} ns: {error}") from None
    return found, state


def sweep(bench, name, at, steps, presets, trim=8):
    """Hold each step's code in turn in one run from a settled state, and return the frequency over
    the last WINDOW_PERIODS periods of each measured hold, in the order of the steps (None where
    not measured)."""
    # The ring restarts from the operating point at the start of the run, so the first code is held
    # LEAD_S before its own hold
    steps = [Step(steps[0].band, steps[0].fine, LEAD_S, measured=False)] + list(steps)
    return hold_run(bench, name, at, steps, presets, trim=trim)[0][1:]
