"""Tests of the divider's duty range"""
import numpy as np
import pytest

from mahtix import divider
from mahtix.measure import MeasureError


def test_duty_range_known_answer_both_orders():
    cuts = [divider.Divider(13, 0.464, 1e-10), divider.Divider(19, 0.528, 1e-10), divider.Divider(16, 0.502, 1e-10)]
    assert divider.duty_range(cuts) == (0.464, 0.528)
    assert divider.duty_range(cuts[::-1]) == (0.464, 0.528)


def test_duty_range_garbled_fails():
    with pytest.raises(MeasureError):
        divider.duty_range([])
    with pytest.raises(MeasureError):
        divider.duty_range([divider.Divider(13, 46.4, 1e-10)])
    with pytest.raises(MeasureError):
        divider.duty_range([divider.Divider(13, None, 1e-10)])


# First settled edge

def edge_waves(runt=10e-12, late=False):
    """A clock from 200 ps with 250 ps periods, an output that follows the supply up to 0.2 V before it, a
    pulse at 0.5 ns, a runt by default, and a rise that holds at 0.87 ns (or too late in the run)."""
    time = np.arange(0.0, 1.4e-9, 1e-12)
    clock = np.where((time > 0.2e-9) & ((time - 0.2e-9) % 250e-12 < 125e-12), 0.7, 0.0)
    output = np.where(time < 0.1e-9, 0.2, 0.0)
    output = np.where((time > 0.5e-9) & (time < 0.5e-9 + runt), 0.7, output)
    start = 1.3e-9 if late else 0.87e-9
    output = np.where(time > start, 0.7, output)
    return time, output, clock


def test_settled_rise_skips_the_runt_and_takes_the_clock_before_it():
    time, output, clock = edge_waves()
    rise, edge = divider.settled_rise(time, output, clock, 0.7, 30e-12, 200e-12)
    assert rise == pytest.approx(0.8705e-9, abs=1e-12)
    assert edge == pytest.approx(0.7005e-9, abs=1e-12)
    rise, edge = divider.settled_rise(*edge_waves(runt=250e-12), 0.7, 30e-12, 200e-12)
    assert rise == pytest.approx(0.5005e-9, abs=1e-12)
    assert edge == pytest.approx(0.4505e-9, abs=1e-12)


def test_settled_rise_wants_the_hold_inside_the_run():
    assert divider.settled_rise(*edge_waves(late=True), 0.7, 30e-12, 200e-12) == (None, None)
    time, output, clock = edge_waves()
    assert divider.settled_rise(time, np.zeros_like(time), clock, 0.7, 30e-12, 200e-12) == (None, None)


def test_settled_rise_garbled_fails():
    time, output, clock = edge_waves()
    with pytest.raises(MeasureError):
        divider.settled_rise(time, output[:-1], clock, 0.7, 30e-12, 200e-12)
    with pytest.raises(MeasureError):
        divider.settled_rise(time, output, np.zeros_like(time), 0.7, 30e-12, 200e-12)


def test_first_stop_follows_the_cheapest_history_both_ways():
    stops = (0.65e-9, 1.15e-9, 2.65e-9, 4.65e-9)
    assert divider.first_stop(stops, []) == 0
    # Mostly early edges start short, mostly later ones skip the short run
    assert divider.first_stop(stops, [0] * 26 + [1] + [2] * 4) == 0
    assert divider.first_stop(stops, [1] * 20 + [0] * 8 + [2] * 3) == 1
    assert divider.first_stop(stops, [2] * 5 + [0]) == 2
    assert divider.first_stop(stops, [3]) == 3


def test_first_stop_garbled_fails():
    with pytest.raises(ValueError):
        divider.first_stop((1e-9, 0.5e-9), [0])
    with pytest.raises(ValueError):
        divider.first_stop((), [])
    with pytest.raises(ValueError):
        divider.first_stop((1e-9, 2e-9), [2])
