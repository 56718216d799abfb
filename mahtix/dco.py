"""DCO runs shared by the dco and loop benches"""
from dataclasses import dataclass
from pathlib import Path

from . import measure, spice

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

# Sweeps hold each code for HOLD_S and take the frequency over its last WINDOW_S, two periods at
# 1.7 GHz.
HOLD_S = 1.4e-9
WINDOW_S = 1.2e-9
LEAD_S = 2e-9
# After a full-scale jump of the fine code the sweep holds the new code this long before it measures:
# the DAC follows in a few nanoseconds, and a slower part, which the sweep's own check bounds, stays
JUMP_S = 40e-9
# The carries whose steps are measured: the first five, each 63 LSB from the last, for the CPU time
CARRIES = (64, 128, 192, 256, 320)
# A sweep ends where it started, at one code; the two frequencies there must agree to this share.
# Band 16 moves 0.06 to 0.3 % over a sweep that starts settled (dco bench at tt, ss and ff), for a
# reason not found yet: the band changes themselves disturb the bias. The drift is printed, and a
# sweep that moves more than SWEEP_DRIFT, 40 MHz at 4 GHz, fails as unsettled.
SWEEP_DRIFT = 1e-2


@dataclass
class Step:
    """One code held for a time in a sweep; measured or not."""
    band: int
    fine: int
    hold: float
    measured: bool = True


def line_sources(schedule, vdd, edge=20e-12):
    """PWL sources for the band and fine lines from a list of (time, band, fine), at the levels that
    the logic's kit inverters give: band lines active high at the bank, the unary lines carrying the
    thermometer code of fine[9:6] and the binary lines fine[5:0], both active low at the DAC."""
    for _, band, fine in schedule:
        if not 0 <= fine <= FINE_MAX or not 0 <= band < BANDS:
            raise ValueError(f"code out of range: band {band}, fine {fine}")
    lines = []
    groups = (("b", 5, lambda band, fine, k: band >> k & 1),
              ("un", UNARY, lambda band, fine, k: not fine // 64 > k),
              ("ln", BINARY, lambda band, fine, k: not fine >> k & 1))
    for name, count, level in groups:
        for k in range(count):
            points, last = [], None
            for time, band, fine in schedule:
                value = vdd if level(band, fine, k) else 0.0
                if last is None:
                    points.append((0.0, value))
                elif value != last:
                    points += [(time, last), (time + edge, value)]
                last = value
            pairs = " ".join(f"{time:.9g} {value:.6g}" for time, value in points)
            lines.append(f"V{name}{k} {name}{k} 0 PWL({pairs})")
    return "\n".join(lines)


def body(at, schedule, trim=8, presets=None):
    """The bench deck with the codes of schedule, a list of (time, band, fine), or one (band, fine)."""
    if isinstance(schedule, tuple):
        schedule = [(0.0, *schedule)]
    if not 0 <= trim < 16:
        raise ValueError(f"trim {trim} out of range")
    lines = [BENCH.read_text(), line_sources(schedule, at.vdd)]
    lines += [f"Vt{k} t{k} 0 {at.vdd * (trim >> k & 1):g}" for k in range(4)]
    lines += [f"Vfb fb 0 {at.vdd * int(at.params['fallback']):g}", f"Ven en 0 {at.vdd:g}"]
    if presets:
        lines.append(".ic " + " ".join(f"v({node})={value:.9g}" for node, value in presets.items()))
    return "\n".join(lines)


def tag(at):
    return f"{at.name}_fb{int(at.params['fallback'])}_t{at.temp:g}_w{1e18 * at.params.get('cwire', 0):g}"


def bias_body(at, band, fine, presets):
    """The bench deck without the ring: the dco level with its cells, banks and converters left out,
    without the loads on the converters, and with the reference buffer's output driven by an ideal
    pulse with its 10 ps edges. The 50 ohm input stalls Newton at any step above 1.5 ps, and this
    deck only brings the bias near its end state for the whole one."""
    level = (BENCH.parent.parent / "spice" / "dco.spice").read_text()
    kept = [line for line in level.split("\n") if not line.startswith(RING_PARTS)]
    deck = body(at, (band, fine), presets=presets).split("\n")
    reference = ["Vrefideal ref 0 PULSE(0 {vdd} 1n 10p 10p {2n - 10p} 4n)"]
    return "\n".join([line for line in deck if not line.startswith(BENCH_LOADS)] + reference + kept)


def settle_run(bench, name, at, text, stop, step, levels, uic):
    """One settling run that keeps every node's end value, and its drift a reference period from the
    next-to-last window of SETTLE_WINDOW_S to the last: the relative change of the ring's frequency
    where the ring runs, and else the largest change of a bias line's mean, in volts."""
    simulation = spice.Simulation(bench, name, at, levels)
    clock = simulation.folder / "clock.txt"
    names, lines = [], []
    windows = [(stop - 2 * SETTLE_WINDOW_S, stop - SETTLE_WINDOW_S), (stop - SETTLE_WINDOW_S, stop)]
    if levels:
        if clock.exists():
            clock.unlink()
        lines.append(f"wrdata {clock} v(clk_i)")
    else:
        for index, node in enumerate(SETTLE_NODES):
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
        drift = max(abs(means[f"mean{index}_1"] - means[f"mean{index}_0"]) for index in range(len(SETTLE_NODES)))
    return snapshot(result.waves), drift * REFERENCE_S / SETTLE_WINDOW_S


def settle_bias(bench, at, band=16, fine=FINE_MAX // 2 + 1):
    """Settle the bias from power-up in the deck without the ring and return every node voltage at
    the end."""
    state = {INTEGRATOR: at.vdd / 2}
    for chunk in range(SETTLE_CHUNKS):
        state, drift = settle_run(bench, f"settle_{tag(at)}_b{band}_f{fine}_bias{chunk}", at,
                                  bias_body(at, band, fine, state), BIAS_SETTLE_S if chunk == 0 else BIAS_RESETTLE_S,
                                  BIAS_STEP_S, (), chunk == 0)
        print(f"settling the bias without the ring at band {band} fine {fine}: run {chunk}, drift "
              f"{1e6 * drift:.2f} uV a period", flush=True)
        if drift < SETTLED_V:
            break
    return state


def kicked(state, at):
    """A bias state with the ring's first nodes pulled apart, to start the ring from."""
    return state | {KICK[0]: at.vdd, KICK[1]: at.vdd - 0.2}


def settle(bench, at, band=16, fine=FINE_MAX // 2 + 1, presets=None):
    """Run the oscillator until its bias has settled, from power-up or from earlier presets, and
    return every node voltage at the end, to start later runs from. From power-up the bias settles
    first without the ring, and the ring is kicked apart when it joins."""
    if presets is None:
        presets = kicked(settle_bias(bench, at, band, fine), at)
    state = presets
    for chunk in range(SETTLE_CHUNKS):
        state, drift = settle_run(bench, f"settle_{tag(at)}_b{band}_f{fine}_{chunk}", at,
                                  body(at, (band, fine), presets=state), RESETTLE_S, STEP_S, LEVELS, False)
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


def frequency(bench, at, band, fine, presets, trim=8):
    """Oscillator frequency in Hz at one code, from the I-phase CMOS clock."""
    name = f"f_{tag(at)}_b{band}_f{fine}"
    result = spice.Simulation(bench, name, at, LEVELS).run(body(at, (band, fine), trim, presets), save=["v(clk_i)"],
                                                           stop=RUN_S, step=STEP_S)
    waves = result.waves
    return measure.frequency(waves["time"], waves["v(clk_i)"], at.vdd / 2, skip=SKIP_S)


def sweep(bench, name, at, steps, presets):
    """Hold each step's code in turn in one run from a settled state, and return the frequency over
    the last WINDOW_S of each measured hold, in the order of the steps (None where not measured)."""
    # The ring restarts from the operating point at the start of the run, so the first code is held
    # LEAD_S before its own hold
    steps = [Step(steps[0].band, steps[0].fine, LEAD_S, measured=False)] + list(steps)
    schedule, start = [], 0.0
    for step in steps:
        schedule.append((start, step.band, step.fine))
        start += step.hold
    result = spice.Simulation(bench, f"{name}_{tag(at)}", at, LEVELS).run(body(at, schedule, presets=presets),
                                                                          save=["v(clk_i)"], stop=start, step=STEP_S)
    time, clock = result.waves["time"], result.waves["v(clk_i)"]
    found = []
    for (begin, _, _), step in zip(schedule, steps):
        if not step.measured:
            found.append(None)
            continue
        end = begin + step.hold
        found.append(window_frequency(time, clock, end - min(WINDOW_S, step.hold), end, at.vdd))
    return found[1:]


def band_sweep(bench, at, code, presets, start_band=16, jump=0.0):
    """Every band at one fine code in one run, from a state settled at start_band, held `jump` first
    at start_band and this code where the state was settled at another. The run starts and ends at
    start_band, and the two frequencies there must agree to SWEEP_DRIFT, or the bias was still
    moving. Returns the frequency of every band."""
    steps = [Step(start_band, code, jump, measured=False)] if jump else []
    steps += [Step(start_band, code, HOLD_S)] + [Step(band, code, HOLD_S) for band in range(BANDS)]
    steps.append(Step(start_band, code, HOLD_S))
    found = [value for value in sweep(bench, f"bands_f{code}", at, steps, presets) if value is not None]
    drift = (found[-1] - found[0]) / found[0]
    print(f"band sweep at fine {code}: band {start_band} moved {100 * drift:+.4f} % over the sweep", flush=True)
    if abs(drift) > SWEEP_DRIFT:
        raise spice.SimulationError(f"the bias moved {100 * drift:+.3f} % during the band sweep at fine {code}")
    return found[1:-1]


def band_ranges(bench, at, presets, start_band=16):
    """Every band at fine 0 and at fine 1023, from a state settled at start_band and fine 0; the second
    sweep holds fine 1023 for JUMP_S first. Returns [(f at fine 0, f at fine 1023)] for every band."""
    low = band_sweep(bench, at, 0, presets, start_band)
    high = band_sweep(bench, at, FINE_MAX, presets, start_band, jump=JUMP_S)
    return list(zip(low, high))


def carry_steps(bench, at, band, presets, carries=CARRIES, first=12e-9, hold=3e-9):
    """Steps of one LSB across unary carries c, in one run from a settled state: c - 1 for `first`
    after the jump from the last carry, then c and c - 1 again for `hold` each. The step is f(c) less
    the mean of the two holds of c - 1, which cancels a bias still moving slowly after the jump; the
    DAC follows a jump with a time constant of about 2 ns, so `first` leaves 63 LSB under 0.2 LSB.
    Returns {c: step in Hz}."""
    steps = []
    for carry in carries:
        steps += [Step(band, carry - 1, first), Step(band, carry, hold), Step(band, carry - 1, hold)]
    found = sweep(bench, f"carry_b{band}", at, steps, presets)
    return {carry: found[3 * k + 1] - (found[3 * k] + found[3 * k + 2]) / 2 for k, carry in enumerate(carries)}
