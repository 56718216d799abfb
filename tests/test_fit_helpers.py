"""Checks of the fitted oscillator's band step and of the code read back from the DAC lines"""
import math

import numpy as np
import pytest

from mahtix import model
from mahtix.measure import MeasureError

VDD = 0.7


def test_band_step_of_a_geometric_bank():
    measured = {band: 4.0e9 * 1.03 ** (8 - band) for band in (2, 5, 8, 11)}
    assert model.band_step(measured) == pytest.approx(0.03, rel=1e-9)


def test_band_step_does_not_depend_on_order():
    forward = {band: 4.0e9 * 1.045 ** (16 - band) for band in (0, 16, 31)}
    backward = dict(reversed(list(forward.items())))
    assert model.band_step(backward) == pytest.approx(model.band_step(forward)) == pytest.approx(0.045)


@pytest.mark.parametrize("measured", [{8: 4e9}, {8: 4e9, 9: 4.1e9}, {8: 4e9, 9: -1.0}, {8: 4e9, 9: math.nan}],
                         ids=["one band", "rising", "negative", "nan"])
def test_band_step_rejects_garbled_input(measured):
    with pytest.raises(MeasureError):
        model.band_step(measured)


def lines_for(codes, active_high):
    """Waveforms of 15 unary and 6 binary lines carrying each code in turn, one time point a code."""
    names = [f"u{k}" for k in range(15)] + [f"b{k}" for k in range(6)]
    waves = {"time": np.arange(len(codes), dtype=float)}
    for k, name in enumerate(names):
        bits = [(code >> 6 > k) if k < 15 else (code >> (k - 15) & 1) for code in codes]
        level = np.array(bits, dtype=float) if active_high else 1 - np.array(bits, dtype=float)
        waves[name] = VDD * level
    return waves, names


@pytest.mark.parametrize("active_high", [True, False], ids=["model lines", "DAC lines"])
def test_line_codes_read_each_code(active_high):
    codes = [0, 1, 63, 64, 512, 700, 1023]
    waves, names = lines_for(codes, active_high)
    assert list(model.line_codes(waves, waves["time"], VDD, names, active_high)) == codes


def test_line_codes_read_at_the_next_time_point():
    waves, names = lines_for([100, 900], True)
    assert list(model.line_codes(waves, [0.5, 5.0], VDD, names)) == [900, 900]
