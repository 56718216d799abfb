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


@pytest.mark.parametrize("threshold", range(0, 17))
def test_walk_asks_five_codes_at_most_and_agrees_with_the_table(threshold):
    table = table_from(threshold)
    code, passed, asked = trim.walk(table.__getitem__)
    assert (code, passed) == trim.search(table)
    assert len(asked) <= 5


def test_walk_asks_the_codes_the_sequencer_tries():
    # Threshold 9: 7 reads 0, then 11, 9 and 8 are tried, and 9 is kept
    assert trim.walk(table_from(9).__getitem__) == (9, True, [7, 8, 9, 11])
    # Nothing reaches: 15 itself is read at the end
    assert trim.walk(table_from(16).__getitem__) == (15, False, [7, 11, 13, 14, 15])


def test_walk_rejects_an_answer_that_is_not_a_level():
    with pytest.raises(MeasureError):
        trim.walk(lambda code: 0.5)
