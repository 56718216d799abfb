"""Checks of the reference and register-port sources"""
import re

import pytest

from mahtix import stimulus


def levels(text, name, vdd=0.7):
    """(time, level) pairs of one PWL source."""
    line = next(line for line in text.splitlines() if line.startswith(f"Vc{name} "))
    values = [float(value) for value in re.search(r"PWL\((.*)\)", line).group(1).split()]
    return list(zip(values[::2], [value / vdd for value in values[1::2]]))


def level_at(text, name, time):
    points = levels(text, name)
    found = points[0][1]
    for when, value in points:
        if when <= time:
            found = value
    return round(found)


def test_preset_word_packs_fields():
    assert stimulus.preset_word(1, 21, 700, 5) == (5, 1 << 15 | 21 << 10 | 700)
    assert stimulus.preset_word(0, 3, 1, 12) == (12, 3 << 10 | 1)


@pytest.mark.parametrize("fields", [(2, 16, 512, 8), (0, 32, 512, 8), (0, 16, 1024, 8), (0, 16, 512, 16),
                                    (0, -1, 512, 8)])
def test_preset_word_rejects_out_of_range(fields):
    with pytest.raises(ValueError):
        stimulus.preset_word(*fields)


def test_preset_stands_in_reset_and_leaves_before_writes():
    edges = [1e-9 + 4e-9 * k for k in range(6)]
    address, data = stimulus.preset_word(1, 21, 700, 5)
    text = stimulus.port_sources([(2, stimulus.FINE, 300)], edges, 0.7, (address, data))
    word = sum(level_at(text, f"reg_wdata{k}", 0.2e-9) << k for k in range(16))
    assert word == data
    assert sum(level_at(text, f"reg_addr{k}", 0.2e-9) << k for k in range(4)) == 5
    assert level_at(text, "reg_sel", 0.2e-9) == 0
    assert level_at(text, "rst_n", 0.2e-9) == 0 and level_at(text, "rst_n", 0.6e-9) == 1

    # Gone after reset, then the write's own data at its edge
    assert sum(level_at(text, f"reg_wdata{k}", 2e-9) << k for k in range(16)) == 0
    assert sum(level_at(text, f"reg_wdata{k}", edges[2]) << k for k in range(16)) == 300
    assert level_at(text, "reg_sel", edges[2]) == 1


def test_port_without_preset_starts_at_zero():
    edges = [1e-9 + 4e-9 * k for k in range(6)]
    text = stimulus.port_sources([(3, stimulus.BAND, 21)], edges, 0.7)
    assert all(level_at(text, f"reg_wdata{k}", 0.2e-9) == 0 for k in range(16))
    assert sum(level_at(text, f"reg_wdata{k}", edges[3]) << k for k in range(16)) == 21


def test_write_inside_the_preset_fails():
    edges = [1e-9 + 4e-9 * k for k in range(6)]
    with pytest.raises(ValueError):
        stimulus.port_sources([(0, stimulus.BAND, 21)], edges, 0.7, stimulus.preset_word(0, 16, 512))


def address_at(text, time):
    return sum(level_at(text, f"reg_addr{k}", time) << k for k in range(4))


def test_port_listens_between_writes():
    edges = [1e-9 + 4e-9 * k for k in range(12)]
    text = stimulus.port_sources([(1, stimulus.NDIV, 16), (6, stimulus.NDIV, 13)], edges, 0.7, listen=8)
    # Off the port in reset, then reading STATUS except at the two writes
    assert level_at(text, "reg_sel", 0.2e-9) == 0
    for time in (edges[0] + 0.5e-9, edges[3], edges[9]):
        assert level_at(text, "reg_sel", time) == 1 and level_at(text, "reg_write", time) == 0
        assert address_at(text, time) == 8
    for index, data in ((1, 16), (6, 13)):
        assert level_at(text, "reg_write", edges[index]) == 1 and address_at(text, edges[index]) == stimulus.NDIV
        assert sum(level_at(text, f"reg_wdata{k}", edges[index]) << k for k in range(16)) == data


def test_port_listens_after_a_preset():
    edges = [1e-9 + 4e-9 * k for k in range(6)]
    text = stimulus.port_sources([(3, stimulus.BAND, 21)], edges, 0.7, stimulus.preset_word(0, 16, 512, 5), listen=9)
    assert address_at(text, 0.2e-9) == 5 and level_at(text, "reg_sel", 0.2e-9) == 0
    assert address_at(text, edges[1]) == 9 and level_at(text, "reg_sel", edges[1]) == 1


def test_port_listen_outside_the_map_fails():
    with pytest.raises(ValueError):
        stimulus.port_sources([], [1e-9], 0.7, listen=16)
