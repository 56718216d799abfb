"""Threshold mismatch draws and the detector's skew search"""
import math

import numpy as np
import pytest

from mahtix import mismatch, skew

NETLIST = """* two cells
.subckt pair a b vdd vss
N1 a b tail vss nmos_slvt l=20n nfin=4 $ four fins
N2 b a tail vss nmos_slvt l=20n nfin=4
N3 tail vdd vss vss nmos_lvt l=20n nfin=1 $ tail
C1 a vss {cwire} $ wire
.ends
.subckt load a vdd
N1 a a vdd vdd pmos_rvt l=20n nfin=16
.ends
"""


def big_cell(fins, count):
    lines = [".subckt many a vss"] + [f"N{index} a a vss vss nmos_lvt l=20n nfin={fins}" for index in range(count)]
    return "\n".join(lines + [".ends"])


# Draws

def test_draw_repeats_for_a_seed_and_differs_between_seeds():
    first = mismatch.draw(NETLIST, ("pair", "load"), 1)
    assert first == mismatch.draw(NETLIST, ("pair", "load"), 1)
    assert first != mismatch.draw(NETLIST, ("pair", "load"), 2)
    assert set(first) == {("pair", "N1"), ("pair", "N2"), ("pair", "N3"), ("load", "N1")}


@pytest.mark.parametrize("fins", [1, 4])
def test_sigma_falls_with_the_root_of_the_fins(fins):
    values = np.array(list(mismatch.draw(big_cell(fins, 4000), ("many",), 7).values()))
    assert np.std(values) == pytest.approx(10e-3 / math.sqrt(fins), rel=0.05)
    assert abs(np.mean(values)) < 0.5e-3


def test_apply_puts_each_offset_on_its_own_line_before_the_comment():
    values = {("pair", "N1"): 1e-3, ("pair", "N2"): -2e-3, ("pair", "N3"): 3e-3}
    text = mismatch.apply(NETLIST, values)
    lines = text.split("\n")
    assert "N1 a b tail vss nmos_slvt l=20n nfin=4 delvtrand=1.000000e-03 $ four fins" in lines
    assert "N2 b a tail vss nmos_slvt l=20n nfin=4 delvtrand=-2.000000e-03" in lines
    assert "N1 a a vdd vdd pmos_rvt l=20n nfin=16" in lines
    assert "C1 a vss {cwire} $ wire" in lines


def test_missing_cell_or_partial_draw_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw(NETLIST, ("nokit_cell",), 1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(NETLIST, {("pair", "N1"): 1e-3})
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw(NETLIST, (), 1)


def test_garbled_transistor_lines_fail():
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw(NETLIST.replace("nfin=16", "w=1u"), ("load",), 1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw(NETLIST.replace("nfin=16", "nfin=16 delvtrand=0.01"), ("load",), 1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw(NETLIST.replace("N1 a a vdd vdd pmos_rvt", "N1 a a vdd pmos_rvt"), ("load",), 1)


# Skew search

def detector(threshold, undecided=0.0):
    """Early (1) where the skew is below the threshold, undecided within `undecided` of it."""
    calls = []

    def run(skews):
        calls.append(np.array(skews))
        return [None if abs(value - threshold) < undecided else int(value < threshold) for value in skews]
    return run, calls


GRID = skew.Grid(count=2, fine_count=4, resolution=0.1e-12, widest_zone=0.5e-12, extension=2, held=3, widen=3.0,
                 widenings=8)


@pytest.mark.parametrize("threshold, decks", [(-3.37e-12, 7), (0.41e-12, 3), (6.93e-12, 9)])
def test_search_finds_the_threshold_to_its_resolution(threshold, decks):
    run, calls = detector(threshold)
    found, width = skew.search(run, 0.0, 0.3e-12, GRID)
    assert abs(found - threshold) <= 0.05e-12 + 1e-18
    assert width <= 0.1e-12 + 1e-18
    assert len(calls) == decks


@pytest.mark.parametrize("threshold", [-1.23e-12, 1.23e-12])
def test_search_extends_towards_the_change_only(threshold):
    run, calls = detector(threshold)
    skew.search(run, 0.0, 0.3e-12, GRID)
    first, extensions = calls[0], calls[1:3]
    assert len(calls) == 4
    for skews in extensions:
        assert len(skews) == 2
        assert np.all(skews > first.max()) if threshold > 0 else np.all(skews < first.min())
    edges = np.sort(np.concatenate([first, *extensions]))
    assert np.diff(edges) == pytest.approx([0.3e-12] * 5)


def test_extension_widens_after_the_held_decks():
    run, calls = detector(30e-12)
    found, _ = skew.search(run, 0.0, 0.3e-12, GRID)
    assert found == pytest.approx(30e-12, abs=0.05e-12)
    spacings = [np.diff(skews)[0] for skews in calls[1:7]]
    assert spacings == pytest.approx([0.3e-12, 0.3e-12, 0.3e-12, 0.9e-12, 2.7e-12, 8.1e-12], rel=1e-6)
    assert calls[4][0] - calls[3][-1] == pytest.approx(0.9e-12)


def test_undecided_first_grid_extends_both_ways_and_narrows_in_from_the_ends():
    run, calls = detector(0.0, undecided=0.16e-12)
    found, width = skew.search(run, 0.0, 0.3e-12, GRID)
    assert np.allclose(calls[1], [-0.75e-12, -0.45e-12, 0.45e-12, 0.75e-12])
    # The thirds of the first bracket are both undecided, so the next grid halves its outer parts
    assert np.allclose(calls[3], [-0.45e-12, -0.3e-12, 0.3e-12, 0.45e-12])
    assert abs(found) <= 0.05e-12
    assert 0.32e-12 <= width <= 0.5e-12 + 1e-18


def test_undecided_zone_wider_than_the_widest_fails():
    run, _ = detector(0.0, undecided=0.3e-12)
    with pytest.raises(skew.SearchError):
        skew.search(run, 0.0, 0.3e-12, GRID)


def test_search_narrows_past_undecided_copies():
    run, _ = detector(1.23e-12, undecided=0.03e-12)
    assert skew.search(run, 1.0e-12, 0.5e-12, GRID)[0] == pytest.approx(1.23e-12, abs=0.05e-12)


def racing(threshold, zone):
    """A detector that, within `zone` of its threshold, decides the other way at each call."""
    calls = []

    def run(skews):
        calls.append(1)
        return [(len(calls) % 2 if abs(value - threshold) < zone else int(value < threshold)) for value in skews]
    return run


def test_search_ends_in_a_race_zone_and_fails_when_it_is_wide():
    run, _ = detector(0.0)
    flipped = lambda skews: [1 - value for value in run(skews)]  # noqa: E731
    with pytest.raises(skew.SearchError):
        skew.search(flipped, 0.3e-12, 0.5e-12, GRID)
    found, width = skew.search(racing(2.1e-12, 0.2e-12), 2.0e-12, 0.5e-12, GRID)
    assert abs(found - 2.1e-12) <= 0.25e-12
    assert 0.1e-12 < width <= 0.5e-12
    with pytest.raises(skew.SearchError):
        skew.search(racing(2.1e-12, 2e-12), 2.0e-12, 2e-12, GRID)


def test_a_turned_end_moves_the_bracket_once():
    """The copy at 1.05 ps takes the divider as early in a deck of two copies and as late in a deck of four."""
    def run(skews):
        return [int(value < (1.1e-12 if len(skews) == 2 and abs(value - 1.05e-12) < 1e-15 else 0.9e-12))
                for value in skews]
    found, width = skew.search(run, 0.0, 0.3e-12, GRID)
    assert abs(found - 0.9e-12) <= 0.05e-12
    assert width <= 0.1e-12 + 1e-18


def test_flip_reads_both_orders_and_rejects_a_swapped_detector():
    skews = [0.0, 1.0, 2.0, 3.0]
    assert skew.flip(skews, [1, 1, 0, 0]) == (1.0, 2.0)
    assert skew.flip(skews, [1, 0, 0, 0]) == (0.0, 1.0)
    assert skew.flip(skews, [1, None, None, 0]) == (0.0, 3.0)
    assert skew.flip(skews, [1, 1, 1, 1]) is None
    assert skew.flip(skews, [None, 0, 0, 0]) is None
    with pytest.raises(skew.SearchError):
        skew.flip(skews, [0, 0, 1, 1])
    with pytest.raises(skew.SearchError):
        skew.flip(skews, [1, 0, 1, 0])


def test_garbled_grids_fail():
    with pytest.raises(skew.SearchError):
        skew.flip([0.0, 2.0, 1.0], [1, 0, 0])
    with pytest.raises(skew.SearchError):
        skew.flip([0.0, 1.0], [1])
    with pytest.raises(skew.SearchError):
        skew.flip([0.0, 1.0], [1, 2])
    run, _ = detector(500e-12)
    with pytest.raises(skew.SearchError):
        skew.search(run, 0.0, 0.5e-12, GRID)
    with pytest.raises(skew.SearchError):
        skew.search(run, 0.0, 0.0, GRID)


# Walk of one copy a deck

WALK = skew.Walk(resolution=0.1e-12, widest_zone=0.5e-12, stride=3, growth=1.5, decks=16)


@pytest.mark.parametrize("threshold, copies", [(0.03e-12, 3), (1.23e-12, 7), (-1.23e-12, 7), (-6.87e-12, 13)])
def test_walk_finds_the_threshold_one_copy_a_deck(threshold, copies):
    run, calls = detector(threshold)
    found, width = skew.walk(run, 0.0, WALK)
    print(f"threshold {1e12 * threshold:+.2f} ps: found {1e12 * found:+.3f} ps in {len(calls)} decks")
    assert abs(found - threshold) <= 0.05e-12 + 1e-18
    assert width == pytest.approx(0.1e-12)
    assert all(len(skews) == 1 for skews in calls)
    assert len(calls) == copies


@pytest.mark.parametrize("threshold", [-2.34e-12, 0.0, 2.34e-12])
def test_walk_takes_the_points_of_the_grids_and_ends_where_they_do(threshold):
    centre = 140.7e-12
    run, calls = detector(centre + threshold)
    walked = skew.walk(run, centre, WALK)
    points = (np.concatenate(calls) - centre) / 0.1e-12 - 0.5
    assert np.allclose(points, np.round(points), atol=1e-6)
    gridded = skew.search(detector(centre + threshold)[0], centre, 0.3e-12, GRID)
    assert walked == pytest.approx(gridded, abs=1e-18)


def test_walk_strides_away_from_the_start_only_on_the_side_of_the_change():
    run, calls = detector(3.0e-12)
    skew.walk(run, 0.0, WALK)
    skews = [float(values[0]) for values in calls]
    assert skews[:4] == pytest.approx([-0.05e-12, 0.25e-12, 0.65e-12, 1.25e-12])
    run, calls = detector(-3.0e-12)
    skew.walk(run, 0.0, WALK)
    skews = [float(values[0]) for values in calls]
    assert skews[:4] == pytest.approx([-0.05e-12, -0.35e-12, -0.75e-12, -1.35e-12])


def test_walk_steps_around_undecided_copies_and_fails_on_a_wide_zone():
    run, calls = detector(0.0, undecided=0.06e-12)
    found, width = skew.walk(run, 0.0, WALK)
    assert abs(found) <= 0.05e-12 + 1e-18
    assert width == pytest.approx(0.2e-12)
    run, _ = detector(0.0, undecided=0.3e-12)
    with pytest.raises(skew.SearchError):
        skew.walk(run, 0.0, WALK)


def test_walk_rejects_a_swapped_detector_and_garbled_decisions():
    run, _ = detector(0.0)
    with pytest.raises(skew.SearchError):
        skew.walk(lambda skews: [1 - value for value in run(skews)], 0.3e-12, WALK)
    with pytest.raises(skew.SearchError):
        skew.walk(lambda skews: [1, 0], 0.0, WALK)
    with pytest.raises(skew.SearchError):
        skew.walk(lambda skews: [2], 0.0, WALK)
    with pytest.raises(skew.SearchError):
        skew.walk(lambda skews: [], 0.0, WALK)
    far, _ = detector(500e-12)
    with pytest.raises(skew.SearchError):
        skew.walk(far, 0.0, WALK)
    with pytest.raises(skew.SearchError):
        skew.walk(run, 0.0, skew.Walk(resolution=0.0, widest_zone=0.5e-12))

# Aim from the sampler's reading

def sampler(threshold, level=0.38, slope=100e9):
    """Readings that rise by `slope` volts a second of skew and pass `level` at the threshold."""
    return lambda skews: [level + slope * (value - threshold) for value in skews]


def learnt(threshold=0.7e-12, skews=(0.35e-12, 0.65e-12, 0.75e-12, 1.05e-12)):
    aim = skew.Aim(1.5e-12)
    aim.add(skews, sampler(threshold)(skews))
    aim.learn(threshold)
    return aim


def test_aim_learns_level_and_slope_and_points_at_the_change():
    aim = learnt()
    assert aim.levels == pytest.approx([0.38])
    assert aim.slopes == pytest.approx([100e9])
    aim.start()
    assert aim() is None
    # One copy 2 ps below a change at -1.4 ps: the learnt slope carries it
    aim.add([-3.4e-12], sampler(-1.4e-12)([-3.4e-12]))
    assert aim()[0] == pytest.approx(-1.4e-12, abs=1e-15)
    # A second copy gives the walk's own slope, here half the learnt one
    aim.start()
    readings = sampler(2.0e-12, slope=50e9)
    aim.add([1.0e-12, 1.5e-12], readings([1.0e-12, 1.5e-12]))
    assert aim()[0] == pytest.approx(2.0e-12, abs=1e-15)


def test_aim_leaves_out_readings_beyond_its_span():
    aim = learnt()
    aim.start()
    aim.add([-0.3e-12, 0.2e-12, 9.0e-12], sampler(0.1e-12)([-0.3e-12, 0.2e-12]) + [-0.7])
    assert aim()[0] == pytest.approx(0.1e-12, abs=1e-15)


def test_aim_rejects_garbled_readings():
    aim = skew.Aim(1.5e-12)
    with pytest.raises(skew.SearchError):
        aim.add([0.0, 1e-12], [0.3])
    with pytest.raises(skew.SearchError):
        aim.add([0.0], [float("nan")])
    with pytest.raises(skew.SearchError):
        skew.Aim(0.0)
    aim.add([0.0], [0.3])
    aim.learn(5e-12)
    assert aim() is None


@pytest.mark.parametrize("threshold", [-1.23e-12, 1.23e-12, 4.56e-12])
def test_an_aimed_walk_takes_three_copies_and_ends_where_the_plain_one_does(threshold):
    aim = learnt()
    aim.start()
    run, calls = detector(threshold)
    readings = sampler(threshold)

    def aimed(skews):
        aim.add(skews, readings(skews))
        return run(skews)
    found = skew.walk(aimed, 0.0, WALK, aim)
    print(f"threshold {1e12 * threshold:+.2f} ps: {len(calls)} decks")
    assert found == pytest.approx(skew.walk(detector(threshold)[0], 0.0, WALK), abs=1e-18)
    assert len(calls) == 3


def test_aim_spread_is_the_levels_spread_in_skew():
    aim = learnt()
    assert aim()[1] is None
    skews = (0.35e-12, 0.65e-12, 0.75e-12, 1.05e-12)
    aim.start()
    aim.add(skews, sampler(0.7e-12, level=0.40)(skews))
    aim.learn(0.7e-12)
    # Levels 0.38 and 0.40 V at 100 mV a picosecond: a sample deviation of 0.141 ps
    assert aim()[1] == pytest.approx(0.02 / 2 ** 0.5 / 100e9, rel=1e-6)


@pytest.mark.parametrize("threshold", [2.93e-12, 6.07e-12])
def test_a_widely_spread_aim_takes_one_copy_then_strides_by_its_spread(threshold):
    aim = learnt()
    aim.levels = [0.33, 0.43]
    aim.start()
    run, calls = detector(threshold)
    readings = sampler(2.93e-12, level=0.38)

    def aimed(skews):
        aim.add(skews, readings(skews))
        return run(skews)
    found, _ = skew.walk(aimed, 0.0, WALK, aim)
    skews = [float(values[0]) for values in calls]
    assert abs(found - threshold) <= 0.05e-12 + 1e-18
    # Aimed at 2.93 ps, then halving where that copy closed the bracket, else 7 points up: the levels'
    # spread of 0.71 ps
    assert skews[1] == pytest.approx(2.95e-12)
    assert skews[2] == pytest.approx(1.45e-12 if threshold < 2.95e-12 else 2.95e-12 + 0.7e-12)


@pytest.mark.parametrize("error", [-2.0e-12, 0.3e-12, 2.0e-12])
def test_a_misaimed_walk_still_ends_at_the_change(error):
    aim = learnt()
    aim.start()
    run, calls = detector(1.23e-12)
    readings = sampler(1.23e-12 + error)

    def aimed(skews):
        aim.add(skews, readings(skews))
        return run(skews)
    found, width = skew.walk(aimed, 0.0, WALK, aim)
    assert abs(found - 1.23e-12) <= 0.05e-12 + 1e-18
    assert width == pytest.approx(0.1e-12)
    assert len(calls) <= 12
    found, _ = skew.walk(detector(1.23e-12)[0], 0.0, WALK, lambda: (float("nan"), None))
    assert abs(found - 1.23e-12) <= 0.05e-12 + 1e-18

def test_offset_takes_the_nominal_paths_out():
    nominal = (140e-12, 10e-12)
    # An ideal detector on nominal paths changes its decision at the reference delay
    assert skew.offset(10e-12, 140e-12, nominal) == pytest.approx(0.0)
    # A divider 2 ps slower locks the clock 2 ps early
    assert skew.offset(10e-12, 142e-12, nominal) == pytest.approx(-2e-12)
    # A detector that wants the divider 1.5 ps late, and a reference 1.5 ps slow, lock it 1.5 ps late
    assert skew.offset(11.5e-12, 140e-12, nominal) == pytest.approx(1.5e-12)
