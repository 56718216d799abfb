"""Fitted behavioural loop: the Verilog-A oscillator and divider with the transistor detector"""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, spice, stimulus

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop_model.sp"
COSIM = ROOT / "build" / "cosim" / "mahtix_cosim.so"
OSDI = ROOT / "build" / "model" / "dco.osdi"
# Without the ring the deck runs clean at a 2.5 ps step; a run whose step collapses steps down to 0.6 ps
STEP_S = 2.5e-12
STEP_FLOOR_S = 0.6e-12
# Rise time of the model's divider output into its kit buffer
EDGE_S = 10e-12
FINE_LINES = [f"fu{k}" for k in range(15)] + [f"fb{k}" for k in range(6)]


@dataclass
class Fit:
    """Oscillator and divider figures measured on the transistors at one corner."""
    fmid: float
    band0: int
    band_step: float
    fine_lsb: float
    tau: float
    duty: float
    delay: float

    def frequency(self, band, fine):
        return self.fmid * (1 + self.band_step) ** (self.band0 - band) * (1 + self.fine_lsb / self.fmid * (fine - 512))


def band_step(measured):
    """Relative frequency step a band from {band: frequency at mid-scale fine}, by a straight-line fit
    of the logarithm of frequency against band."""
    if len(measured) < 2:
        raise measure.MeasureError(f"a band step needs at least two bands, got {len(measured)}")
    bands = np.array(sorted(measured), dtype=float)
    frequencies = np.array([measured[band] for band in sorted(measured)], dtype=float)
    if np.any(frequencies <= 0) or not np.all(np.isfinite(frequencies)):
        raise measure.MeasureError("band frequencies must be positive and finite")
    slope = np.polyfit(bands, np.log(frequencies), 1)[0]
    if slope >= 0:
        raise measure.MeasureError("the band frequencies do not fall with the band code")
    return float(np.exp(-slope) - 1)


def card(fit, ndiv, phase0, start, vdd, fine0=512):
    return (f".model mahtix_fitted mahtix_dco vdd={vdd:g} fmid={fit.fmid:.9g} band0={fit.band0} "
            f"band_step={fit.band_step:.6g} fine_lsb={fit.fine_lsb:.6g} tau={fit.tau:.6g} ndiv={ndiv} "
            f"duty={fit.duty:.6g} delay={fit.delay:.6g} phase0={phase0:.9g} start={start:.9g} fine0={fine0} "
            f"edge_time={EDGE_S:g}")


def run(bench, name, at, fit, ndiv, edges, writes, stop, phase0, start, save, minutes=30, fine0=512):
    """One run of the fitted loop; returns the result and the rising edges at the detector's inputs."""
    for path in (COSIM, OSDI):
        if not path.exists():
            raise spice.SimulationError(f"{path} is missing: run make all first")
    body = "\n".join([DECK.read_text(), card(fit, ndiv, phase0, start, at.vdd, fine0),
                      f'.model mahtix_logic d_cosim simulation="{COSIM}" delay=10p',
                      stimulus.reference_source(edges, at.vdd, stop), stimulus.port_sources(writes, edges, at.vdd)])
    # The phase node has no operating point, so the run starts from initial conditions
    result = spice.Simulation(bench, name, at, levels=()).run(body, save=save, stop=stop, step=STEP_S, uic=True,
                                                                 floor=STEP_FLOOR_S, minutes=minutes)
    waves = result.waves
    level = at.vdd / 2
    return (result, measure.crossings(waves["time"], waves["v(ref)"], level),
            measure.crossings(waves["time"], waves["v(div)"], level))


def line_codes(waves, times, vdd, lines, active_high=True):
    """The fine code on 15 unary and 6 binary lines (waveform names in `lines`, unary first) at each
    time, reading each line at the first time point at or after it."""
    index = np.minimum(np.searchsorted(waves["time"], np.asarray(times)), len(waves["time"]) - 1)
    levels = np.array([waves[line][index] for line in lines])
    bits = (levels > vdd / 2) if active_high else (levels < vdd / 2)
    return 64 * bits[:15].sum(axis=0) + sum(bits[15 + k].astype(int) << k for k in range(6))


def fine_codes(waves, times, vdd):
    """The fine code that the model reads at each time, from its active-high lines."""
    return line_codes(waves, times, vdd, [f"v({line})" for line in FINE_LINES])
