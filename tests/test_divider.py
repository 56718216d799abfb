"""Tests of the divider's duty range"""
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
