"""Tests of the model bench's measurements"""
import numpy as np
import pytest

from mahtix import model
from mahtix.measure import MeasureError

VDD = 0.7


def test_logic_levels_known_answer():
    time = np.linspace(0, 10e-9, 101)
    value = np.where(time < 5e-9, 0.0, VDD)
    assert list(model.logic_levels(time, value, [2e-9, 8e-9], VDD)) == [0, 1]


def test_logic_levels_between_levels_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        model.logic_levels(time, np.full(101, VDD / 2), [2e-9], VDD)


def test_logic_levels_garbled_input_fails():
    with pytest.raises(MeasureError):
        model.logic_levels([0, 1e-9], [0.0], [0.5e-9], VDD)
    with pytest.raises(MeasureError):
        model.logic_levels([0, 1e-9], [0.0, VDD], [2e-9], VDD)


def test_lock_time_known_answer():
    time = np.linspace(0, 10e-6, 10001)
    # Active low: lock asserted from 4.2 us
    lock_n = np.where(time < 4.2e-6, VDD, 0.0)
    assert model.lock_time(time, lock_n, 0.5e-9, VDD) == pytest.approx(4.2e-6 - 0.5e-9, abs=1.1e-9)


def test_lock_time_never_and_garbled():
    time = np.linspace(0, 10e-6, 101)
    assert model.lock_time(time, np.full(101, VDD), 0.5e-9, VDD) is None
    # Low before the logic's first event, then never asserted
    assert model.lock_time(time, np.where(time < 1e-6, 0.0, VDD), 0.5e-9, VDD) is None
    # Low before the first event, asserted at 6 us
    lock_n = np.where((time < 1e-6) | (time >= 6e-6), 0.0, VDD)
    assert model.lock_time(time, lock_n, 0.5e-9, VDD) == pytest.approx(6e-6 - 0.5e-9, abs=0.11e-6)
    with pytest.raises(MeasureError):
        model.lock_time(time[::-1], np.full(101, VDD), 0.5e-9, VDD)
    with pytest.raises(MeasureError):
        model.lock_time(time, None, 0.5e-9, VDD)


def test_worst_lock_both_orders_and_bound():
    assert model.worst_lock([3e-6, 5e-6], 12e-6) == 5e-6
    assert model.worst_lock([5e-6, 3e-6], 12e-6) == 5e-6
    assert model.worst_lock([3e-6, None], 12e-6) == 12e-6
    assert model.worst_lock([None, 3e-6], 12e-6) == 12e-6
    assert model.worst_lock([20e-6], 12e-6) == 12e-6
    with pytest.raises(MeasureError):
        model.worst_lock([], 12e-6)
    with pytest.raises(MeasureError):
        model.worst_lock(["x"], 12e-6)


def test_power_at_known_answer_both_orders():
    assert model.power_at([3.9e9, 4.1e9], [3e-3, 4e-3], 4.0e9) == pytest.approx(3.5e-3)
    assert model.power_at([4.1e9, 3.9e9], [4e-3, 3e-3], 4.0e9) == pytest.approx(3.5e-3)
    assert model.power_at([3.8e9, 3.9e9], [3e-3, 4e-3], 4.0e9) == pytest.approx(5e-3)


def test_power_at_garbled_fails():
    with pytest.raises(MeasureError):
        model.power_at([4e9, 4e9], [3e-3, 4e-3], 4e9)
    with pytest.raises(MeasureError):
        model.power_at([3.9e9], [3e-3], 4e9)
    with pytest.raises(MeasureError):
        model.power_at([3.9e9, 4.1e9], [3e-3, -4e-3], 4e9)


def test_tables_in_sources():
    bands = [[4e9 * 1.03 ** (16 - band) for band in range(32)]] * 2
    text = model.frequency_source(bands, [9e-5, 9e-5], VDD)
    assert "pwl(band_code(), 0, " in text and text.count("pwl(") == 2
    # Band 0 is the fastest
    assert f"0, {bands[0][0] / 1e9:.9g}" in text
    with pytest.raises(MeasureError):
        model.frequency_source([bands[0][:31], bands[1]], [9e-5, 9e-5], VDD)
    table = [0] * 6 + [1] * 10
    text = model.comparator_source([table, table], VDD)
    assert "pwl(trim_code(), 0, 0, 1, 0" in text and "15, 1)" in text
    with pytest.raises(MeasureError):
        model.comparator_source([table, [2] * 16], VDD)


def test_drift_source_writes_the_points():
    text = model.drift_source(([0.0, 21e-9, 23e-9], [0.0, 0.0, -270.0]))
    assert text == "Vdrift drift 0 PWL(0 0 2.1e-08 0 2.3e-08 -270)"
    assert model.drift_source(None) == "Vdrift drift 0 0"


@pytest.mark.parametrize("drift", [([0.0], [1.0]), ([0.0, 1e-9], [1.0]), ([1e-9, 0.0], [1.0, 2.0]),
                                   ([-1e-9, 1e-9], [1.0, 2.0]), ([0.0, 1e-9], [1.0, float("nan")])],
                         ids=["one point", "lengths differ", "unordered", "before zero", "not a number"])
def test_drift_source_rejects_garbled_input(drift):
    with pytest.raises(MeasureError):
        model.drift_source(drift)
