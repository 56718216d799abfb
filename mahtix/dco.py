"""DCO runs shared by the dco and loop benches"""
from pathlib import Path

from . import measure, spice

BENCH = Path(__file__).resolve().parent.parent / "benches" / "dco.sp"
BANDS = 32
FINE_MAX = 1023
REFERENCE = 250e6

# Bias nodes preset from a settling run, so that each short run starts settled
PRESETS = []
# Ring nodes preset too, so that the noiseless ring starts at once
KICK = []

SETTLE_S = 150e-9
RUN_S = 6e-9
SKIP_S = 2e-9
STEP_S = 4e-12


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
    lines = [f".param band={band} trim={trim}", BENCH.read_text(), fine_sources(schedule, at.vdd)]
    if presets:
        lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in presets.items()))
    return "\n".join(lines)


def settle(bench, at, band=16, fine=FINE_MAX // 2 + 1):
    """Run the oscillator from power-up until its bias has settled, and return the node voltages to preset."""
    nodes = PRESETS + KICK
    name = f"settle_{at.name}_fb{int(at.params['fallback'])}_t{at.temp:g}"
    result = spice.Simulation(bench, name, at).run(body(at, band, fine), save=[f"v({node})" for node in nodes],
                                                   stop=SETTLE_S, step=STEP_S)
    return {node: float(result.waves[f"v({node})"][-1]) for node in nodes}


def frequency(bench, at, band, fine, presets, trim=8):
    """Oscillator frequency in Hz at one code, from the I-phase CMOS clock over whole reference periods."""
    name = f"f_{at.name}_fb{int(at.params['fallback'])}_t{at.temp:g}_b{band}_f{fine}"
    result = spice.Simulation(bench, name, at).run(body(at, band, fine, trim, presets), save=["v(clk_i)"],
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
    result = spice.Simulation(bench, name, at).run(body(at, band, schedule, presets=presets), save=["v(clk_i)"],
                                                   stop=stop, step=STEP_S)
    time, clock = result.waves["time"], result.waves["v(clk_i)"]
    found = {}
    for index, code in enumerate(codes):
        end = start + (index + 1) * hold
        keep = (time >= end - window) & (time <= end)
        found[code] = measure.frequency(time[keep], clock[keep], at.vdd / 2)
    return found
