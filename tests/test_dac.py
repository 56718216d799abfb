"""Fine DAC step measurements"""
import numpy as np
import pytest

from mahtix import dac
from mahtix.measure import MeasureError

LSB = 0.5e-6
SETTLED = {500: 4.0e-3, 492: 4.0e-3 - 8 * LSB}


def kicked(times, kicks, tau=0.2e-9, base=SETTLED[500]):
    """A current that steps to each code's settled value at each time, with a decaying kick of
    charge `kick` (in coulombs) on the step."""
    time = np.linspace(0, 7e-9, 7001)
    current = np.full_like(time, base)
    for (start, code), kick in zip(times, kicks):
        after = time >= start
        current[after] = SETTLED[code] + kick / tau * np.exp(-(time[after] - start) / tau)
    return time, current


def test_known_kick_reads_its_charge():
    print("a 2 LSB ns kick after a down step")
    kick = -2 * LSB * 1e-9
    time, current = kicked([(1e-9, 492)], [kick])
    errors = dac.step_errors(time, current, [(1e-9, 4e-9, 492)], SETTLED, LSB)
    # Half or twice the charge, or the other sign, falls far outside
    assert errors[0] == pytest.approx(-2.0, abs=0.02)


def test_settled_step_reads_zero_and_holds_are_separate():
    print("a clean step and a kicked step back")
    time, current = kicked([(1e-9, 492), (4e-9, 500)], [0.0, 3 * LSB * 1e-9])
    holds = [(1e-9, 4e-9, 492), (4e-9, 7e-9, 500)]
    errors = dac.step_errors(time, current, holds, SETTLED, LSB)
    assert errors[0] == pytest.approx(0.0, abs=0.02)
    assert errors[1] == pytest.approx(3.0, abs=0.03)


@pytest.mark.parametrize("first,second", [(-2.0, 3.0), (3.0, -2.0), (-3.0, 2.0)])
def test_worst_takes_the_largest_magnitude_in_either_order(first, second):
    print(f"worst of {first} and {second}")
    time, current = kicked([(1e-9, 492), (4e-9, 500)], [first * LSB * 1e-9, second * LSB * 1e-9])
    errors = dac.step_errors(time, current, [(1e-9, 4e-9, 492), (4e-9, 7e-9, 500)], SETTLED, LSB)
    assert dac.worst(errors) == pytest.approx(3.0, abs=0.03)


def test_lsb_is_the_slope_of_the_settled_currents():
    print("LSB from three codes")
    settled = {492: 1e-3, 500: 1e-3 + 8 * LSB, 512: 1e-3 + 20 * LSB}
    assert dac.lsb_current(settled) == pytest.approx(LSB)
    with pytest.raises(MeasureError):
        dac.lsb_current({500: 1e-3})
    with pytest.raises(MeasureError):
        dac.lsb_current({500: 1e-3, 508: 1e-3})


def test_missing_or_garbled_input_fails():
    print("missing and garbled inputs")
    time, current = kicked([(1e-9, 492)], [0.0])
    holds = [(1e-9, 4e-9, 492)]
    with pytest.raises(MeasureError):
        dac.step_errors(time, current[:-1], holds, SETTLED, LSB)
    with pytest.raises(MeasureError):
        dac.step_errors(time, np.where(time > 2e-9, np.nan, current), holds, SETTLED, LSB)
    with pytest.raises(MeasureError):
        dac.step_errors(time, current, [(1e-9, 4e-9, 508)], SETTLED, LSB)
    with pytest.raises(MeasureError):
        dac.step_errors(time, current, [(5e-9, 8e-9, 492)], SETTLED, LSB)
    with pytest.raises(MeasureError):
        dac.step_errors(time, current, holds, SETTLED, 0.0)
    with pytest.raises(MeasureError):
        dac.step_errors(time[::-1], current, holds, SETTLED, LSB)
    with pytest.raises(MeasureError):
        dac.step_errors(None, current, holds, SETTLED, LSB)
    with pytest.raises(MeasureError):
        dac.worst([])


def test_code_levels_are_the_logic_levels_ahead_of_the_inverters():
    print("levels of code 511 and 512")
    low, high = dac.code_levels(511, 0.7), dac.code_levels(512, 0.7)
    assert [low[f"lu{k}_a"] for k in range(8)] == [0.7] * 7 + [0.0]
    assert [high[f"lu{k}_a"] for k in range(9)] == [0.7] * 8 + [0.0]
    assert all(low[f"ll{k}_a"] == 0.7 for k in range(6))
    assert all(high[f"ll{k}_a"] == 0.0 for k in range(6))
    with pytest.raises(ValueError):
        dac.code_levels(1024, 0.7)


def test_sources_move_only_the_lines_that_change():
    print("sources for 500 to 492")
    lines = dac.input_sources([(0.0, 500), (1e-9, 492)], 0.7, 10e-12).split("\n")
    moving = sorted(line.split()[1] for line in lines if "1e-09" in line)
    # 500 = 7 * 64 + 52 and 492 = 7 * 64 + 44: bits 3 and 4 change
    assert moving == ["ll3_a", "ll4_a"]
