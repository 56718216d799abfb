"""Tests of the trim search"""
from types import SimpleNamespace

import pytest

from mahtix import trim
from mahtix.measure import MeasureError


def table_from(threshold):
    return [int(code >= threshold) for code in range(16)]


@pytest.mark.parametrize("threshold", range(1, 16))
def test_search_picks_the_lowest_code_that_reaches(threshold):
    assert trim.search(table_from(threshold)) == (threshold, True)


def test_search_of_the_measured_tables():
    # Answers for trim 0 to 15 at ff and ss in reduced swing, and at ff in fallback
    assert trim.search([int(c) for c in "0000000001111111"]) == (9, True)
    assert trim.search([int(c) for c in "0001111111111111"]) == (3, True)
    assert trim.search([int(c) for c in "0000000000011111"]) == (11, True)


def test_search_of_a_railed_replica_fails():
    # Every code reads reached: the search ends at code 0, which sets no swing
    assert trim.search([1] * 16) == (0, False)


def test_search_that_never_reaches_fails():
    assert trim.search([0] * 16) == (15, False)


def test_search_follows_the_bits_not_the_lowest_answer():
    # A table that is not monotonic: the search keeps 8 after 7 reads 0, and 4 is never tried
    table = [0] * 16
    table[4] = 1
    table[8:] = [1] * 8
    assert trim.search(table) == (8, True)


@pytest.mark.parametrize("table", [[1] * 15, [1] * 17, [0] * 15 + [2], [0.5] * 16, []])
def test_search_rejects_garbled_tables(table):
    with pytest.raises(MeasureError):
        trim.search(table)


# Search shared by the benches

REDUCED_SWING = SimpleNamespace(params={"fallback": 0})


def recorded_search(monkeypatch, table):
    calls = []

    def settle_bias(bench, at, band, fine, trim=8):
        calls.append(("settle", bench, band, fine, trim))
        return {"xdco.nbias": 0.3}

    def comparator_table(bench, at, bias, band, fine):
        calls.append(("table", bench, band, fine, bias))
        return table

    monkeypatch.setattr(trim.dco, "settle_bias", settle_bias)
    monkeypatch.setattr(trim, "comparator_table", comparator_table)
    return calls


def test_searched_settles_at_the_reset_codes_at_trim_8_and_takes_the_table_there(monkeypatch):
    calls = recorded_search(monkeypatch, table_from(5))
    code, passed, bias, table = trim.searched("loop", REDUCED_SWING)

    assert (code, passed, table) == (5, True, table_from(5))
    assert calls == [("settle", "loop", 16, 512, 8), ("table", "loop", 16, 512, bias)]


def test_searched_takes_the_table_from_the_bias_given(monkeypatch):
    calls = recorded_search(monkeypatch, table_from(11))
    given = {"xdco.nbias": 0.31}

    assert trim.searched("dco", REDUCED_SWING, bias=given)[:3] == (11, True, given)
    assert calls == [("table", "dco", 16, 512, given)]


def test_searched_returns_a_failed_trim(monkeypatch):
    recorded_search(monkeypatch, [1] * 16)
    assert trim.searched("dco", REDUCED_SWING, bias={})[:2] == (0, False)


def test_searched_refuses_a_garbled_table(monkeypatch):
    recorded_search(monkeypatch, [0] * 15 + [2])
    with pytest.raises(MeasureError):
        trim.searched("dco", REDUCED_SWING, bias={})
