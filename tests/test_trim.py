"""Tests of the trim search"""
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
