"""Tests of the trim search"""
from types import SimpleNamespace

import numpy as np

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

    def quick_table(bench, name, at, bias, leaves=None, fine=trim.RESET_FINE):
        calls.append(("table", bench, fine, bias))
        return table, {}, [7, 8, 9]

    def comparator_table(*args):
        raise AssertionError("the search ran the transient table")

    monkeypatch.setattr(trim.dco, "settle_bias", settle_bias)
    monkeypatch.setattr(trim.dco, "tag", lambda at: "tt")
    monkeypatch.setattr(trim, "quick_table", quick_table)
    monkeypatch.setattr(trim, "comparator_table", comparator_table)
    return calls


def test_searched_settles_at_the_reset_codes_at_trim_8_and_takes_the_table_there(monkeypatch):
    calls = recorded_search(monkeypatch, table_from(5))
    code, passed, bias, table = trim.searched("loop", REDUCED_SWING)

    assert (code, passed, table) == (5, True, table_from(5))
    assert calls == [("settle", "loop", 16, 512, 8), ("table", "loop", 512, bias)]


def test_searched_takes_the_table_from_the_bias_given(monkeypatch):
    calls = recorded_search(monkeypatch, table_from(11))
    given = {"xdco.nbias": 0.31}

    assert trim.searched("dco", REDUCED_SWING, bias=given)[:3] == (11, True, given)
    assert calls == [("table", "dco", 512, given)]


def test_searched_returns_a_failed_trim(monkeypatch):
    recorded_search(monkeypatch, [1] * 16)
    assert trim.searched("dco", REDUCED_SWING, bias={})[:2] == (0, False)


def test_searched_refuses_a_garbled_table(monkeypatch):
    recorded_search(monkeypatch, [0] * 15 + [2])
    with pytest.raises(MeasureError):
        trim.searched("dco", REDUCED_SWING, bias={})


# Answers read from a comparator run

VDD = 0.7
HOLD = trim.TRIM_CYCLES * 4e-9
CODES = list(range(15, -1, -1))
ENDS = [trim.TRIM_CHANGE_S + (index + 1) * HOLD for index in range(16)]


def comparator_line(table, flips=()):
    """The comparator's output holding each code's answer from just after the code's first decision,
    with the answers of flips (code, time) inverted for 1 ns from that time."""
    time = np.arange(0, ENDS[-1] + 1e-9, 0.05e-9)
    line = np.zeros_like(time)
    starts = [0.0] + ENDS[:-1]
    for code, start, end in zip(CODES, starts, ENDS):
        line[(time >= start + 3.2e-9) & (time < end + 3.2e-9)] = VDD * table[code]
    for code, moment in flips:
        line[(time >= moment) & (time < moment + 1e-9)] = VDD * (1 - table[code])
    return time, line


def test_held_answers_read_a_known_table_in_code_order():
    table = [0] * 9 + [1] * 7
    time, line = comparator_line(table)
    assert trim.held_answers(time, line, CODES, ENDS, VDD, 2) == table
    # A table that is not symmetric would read reversed if the holds were taken in the wrong order
    assert trim.held_answers(time, line, CODES, ENDS, VDD, 2)[::-1] != table


def test_held_answers_keep_the_last_of_differing_answers(capsys):
    table = [0] * 8 + [1] * 8
    # Code 8 is held last but seven; its earlier answer reads 0
    index = CODES.index(8)
    time, line = comparator_line(table, flips=[(8, ENDS[index] - 6.8e-9)])
    assert trim.held_answers(time, line, CODES, ENDS, VDD, 2) == table
    assert "trim 8: the last 2 answers 01 differ" in capsys.readouterr().out


def test_held_answers_of_a_garbled_run_fail():
    table = [0] * 8 + [1] * 8
    time, line = comparator_line(table)
    with pytest.raises(MeasureError):
        trim.held_answers(time, line, CODES[:-1], ENDS[:-1], VDD, 2)
    with pytest.raises(MeasureError):
        trim.held_answers(time, np.full_like(line, VDD / 2), CODES, ENDS, VDD, 2)
    with pytest.raises(MeasureError):
        trim.held_answers(time[:-100], line[:-100], CODES, ENDS, VDD, 2)
    garbled = line.copy()
    garbled[40] = np.nan
    with pytest.raises(MeasureError):
        trim.held_answers(time, garbled, CODES, ENDS, VDD, 2)


# Table from operating points

def margins_from(threshold):
    """rep less swref at each code, falling 11 mV a code and crossing zero just below threshold."""
    return [11e-3 * (threshold - 0.3 - code) for code in range(16)]


def reader(threshold, asked):
    def read(codes):
        asked.append(list(codes))
        return {code: int(code >= threshold) for code in codes}
    return read


@pytest.mark.parametrize("threshold", [1, 6, 9, 15])
def test_window_table_reads_the_codes_near_the_threshold(threshold):
    asked = []
    table, read = trim.window_table(margins_from(threshold), reader(threshold, asked))
    assert table == table_from(threshold)
    assert len(asked) == 1 and len(read) <= 2 * trim.CMP_REACH + 1
    assert threshold in read and threshold - 1 in read


@pytest.mark.parametrize("offset", [-5, 5])
def test_window_table_widens_when_the_comparator_offset_moves_the_change_outside(offset):
    asked = []
    table, read = trim.window_table(margins_from(8), reader(8 + offset, asked))
    assert table == table_from(8 + offset)
    assert len(asked) > 1
    assert 8 + offset in read and 7 + offset in read


def test_window_table_of_a_railed_comparator_reads_to_the_end():
    table, read = trim.window_table(margins_from(8), lambda codes: {code: 1 for code in codes})
    assert table == [1] * 16 and read[0] == 0
    table, read = trim.window_table(margins_from(8), lambda codes: {code: 0 for code in codes})
    assert table == [0] * 16 and read[-1] == 15


def test_window_table_reads_every_code_where_the_margins_do_not_fall():
    margins = margins_from(8)
    margins[3], margins[4] = margins[4], margins[3]
    asked = []
    table, read = trim.window_table(margins, reader(8, asked))
    assert table == table_from(8) and read == list(range(16)) and len(asked) == 1


def test_window_table_of_garbled_margins_or_answers_fails():
    with pytest.raises(MeasureError):
        trim.window_table(margins_from(8)[:-1], reader(8, []))
    garbled = margins_from(8)
    garbled[8] = float("nan")
    with pytest.raises(MeasureError):
        trim.window_table(garbled, reader(8, []))
    with pytest.raises(MeasureError):
        trim.window_table(margins_from(8), lambda codes: {code: 1 for code in codes[1:]})
    with pytest.raises(MeasureError):
        trim.window_table(margins_from(8), lambda codes: {code: 2 for code in codes})


def copy_lines(answers, flips=()):
    """Comparator copies holding their answers from 2 ns on, each answer of flips (code) inverted
    until 6 ns."""
    time = np.arange(0, 9.5e-9, 0.05e-9)
    lines = {}
    for code, answer in answers.items():
        line = np.where(time >= 2e-9, VDD * answer, 0.0)
        if code in flips:
            line[(time >= 2e-9) & (time < 6e-9)] = VDD * (1 - answer)
        lines[code] = line
    return time, lines


def test_last_answers_read_each_copy_and_keep_the_last(capsys):
    answers = {7: 0, 8: 1, 9: 1, 10: 0}
    time, lines = copy_lines(answers, flips=(9,))
    assert trim.last_answers(time, lines, trim.CMP_READS_S, VDD) == answers
    assert "trim 9: the answers 01 differ" in capsys.readouterr().out


def test_last_answers_of_missing_or_garbled_lines_fail():
    time, lines = copy_lines({7: 0, 8: 1})
    with pytest.raises(MeasureError):
        trim.last_answers(time, {}, trim.CMP_READS_S, VDD)
    with pytest.raises(MeasureError):
        trim.last_answers(time, {7: lines[7], 8: None}, trim.CMP_READS_S, VDD)
    with pytest.raises(MeasureError):
        trim.last_answers(time, {7: np.full_like(time, VDD / 2)}, trim.CMP_READS_S, VDD)
    with pytest.raises(MeasureError):
        trim.last_answers(time[:100], {7: lines[7][:100]}, trim.CMP_READS_S, VDD)
