"""DCO runs shared by the dco and loop benches"""
from pathlib import Path

from . import measure, spice

BENCH = Path(__file__).resolve().parent.parent / "benches" / "dco.sp"
BANDS = 32
FINE_MAX = 1023
REFERENCE = 250e6

# The ring's first nodes, kicked apart in the first settling run because a noiseless ring rests
# at its balanced point
KICK = ["xdco.ring1p", "xdco.ring1n"]

# Settling runs go on in chunks until the bias lines drift less than SETTLED_V over the last
# reference period, for at most SETTLE_CHUNKS chunks
# Every settling run lasts whole reference periods, so that its end state fits the start of the next run.
SETTLE_S = 200e-9
RESETTLE_S = 32e-9
SETTLE_CHUNKS = 12
SETTLED_V = 0.1e-3
REFERENCE_S = 4e-9
LEVELS = ("dco",)
SETTLE_NODES = ["xdco.pbias", "xdco.pref", "xdco.nbias"]
RUN_S = 3e-9
SKIP_S = 1e-9
# BSIM-CMG gates driven from the 50 ohm reference stall Newton at a 2 ps step
STEP_S = 1.5e-12


def fine_sources(schedule, vdd, edge=20e-12):
    """PWL sources for the fine lines from a list of (time, code): the unary lines carry the
    thermometer code of fine[9:6] and the binary lines fine[5:0], each inverted by its kit inverter."""
    lines = []
    for name, count, level in (("u", 15, lambda code, k: code // 64 > k), ("l", 6, lambda code, k: code >> k & 1)):
        for k in range(count):
            points, last = [], None
            for time, code in schedule:
                value = vdd if level(code, k) else 0.0
                if last is None:
                    points.append((0.0, value))
                elif value != last:
                    points += [(time, last), (time + edge, value)]
                last = value
            pairs = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
            lines.append(f"V{name}{k} c{name}{k} 0 PWL({pairs})")
    return "\n".join(lines)


def body(at, band, fine, trim=8, presets=None):
    """The bench deck at one band, with fine a code or a list of (time, code)."""
    schedule = [(0.0, fine)] if isinstance(fine, int) else list(fine)
    if any(not 0 <= code <= FINE_MAX for _, code in schedule) or not 0 <= band < BANDS:
        raise ValueError(f"code out of range: band {band}, fine {schedule}")
    lines = [BENCH.read_text(), f".param band={band} trim={trim}", fine_sources(schedule, at.vdd)]
    if presets:
        lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in presets.items()))
    return "\n".join(lines)


def settle(bench, at, band=16, fine=FINE_MAX // 2 + 1, presets=None):
    """Run the oscillator until its bias has settled, from power-up or from earlier presets, and
    return every node voltage at the end, to start later runs from."""
    state = presets or {KICK[0]: at.vdd, KICK[1]: at.vdd - 0.2}
    stop = RESETTLE_S if presets else SETTLE_S
    for chunk in range(SETTLE_CHUNKS):
        name = f"settle_{at.name}_fb{int(at.params['fallback'])}_t{at.temp:g}_b{band}_f{fine}_{chunk}"
        result = spice.Simulation(bench, name, at, LEVELS).run(body(at, band, fine, presets=state), save="all",
                                                       stop=stop, step=STEP_S, grid=REFERENCE_S,
                                                       uic=not presets and chunk == 0)
        state = snapshot(result.waves)
        drift = max(abs(result.waves[node][-1] - result.waves[node][-2]) for node in SETTLE_NODES)
        print(f"settling band {band} fine {fine}: run {chunk}, bias drift {1e3 * drift:.3f} mV", flush=True)
        if drift < SETTLED_V:
            return state
        stop, presets = RESETTLE_S, state
    raise spice.SimulationError(f"the bias at band {band}, fine {fine} was still moving after {SETTLE_CHUNKS} runs")


def settled_frequency(bench, at, band, fine, presets):
    """Frequency at a fine code after the bias has settled there, and the settled state."""
    state = settle(bench, at, band, fine, presets)
    return frequency(bench, at, band, fine, state), state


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


def frequency(bench, at, band, fine, presets, trim=8):
    """Oscillator frequency in Hz at one code, from the I-phase CMOS clock over whole reference periods."""
    name = f"f_{at.name}_fb{int(at.params['fallback'])}_t{at.temp:g}_b{band}_f{fine}"
    result = spice.Simulation(bench, name, at, LEVELS).run(body(at, band, fine, trim, presets), save=["v(clk_i)"],
                                                   stop=RUN_S, step=STEP_S)
    waves = result.waves
    return measure.frequency(waves["time"], waves["v(clk_i)"], at.vdd / 2, skip=SKIP_S)


def carry_steps(bench, at, band, presets, hold=3e-9, window=2e-9):
    """Frequency at the codes around every unary carry, each code held for `hold` seconds in one run.

    Returns {code: Hz} for codes c-3 .. c+2 of every carry c, averaged over the last `window` of each hold."""
    codes = [code for carry in range(64, FINE_MAX + 1, 64) for code in range(carry - 3, carry + 3)]
    start = SKIP_S
    schedule = [(0.0, codes[0])] + [(start + index * hold, code) for index, code in enumerate(codes)]
    stop = start + len(codes) * hold
    name = f"carry_{at.name}_fb{int(at.params['fallback'])}_t{at.temp:g}_b{band}"
    result = spice.Simulation(bench, name, at, LEVELS).run(body(at, band, schedule, presets=presets), save=["v(clk_i)"],
                                                   stop=stop, step=STEP_S)
    time, clock = result.waves["time"], result.waves["v(clk_i)"]
    found = {}
    for index, code in enumerate(codes):
        end = start + (index + 1) * hold
        keep = (time >= end - window) & (time <= end)
        found[code] = measure.frequency(time[keep], clock[keep], at.vdd / 2)
    return found
