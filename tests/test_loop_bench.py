"""Passes in hold of the loop bench"""
from types import SimpleNamespace

import numpy as np

import pytest

from mahtix.measure import MeasureError
from mahtix.stimulus import PERIOD

import bench_module

VDD = 0.7


def loop_bench():
    return bench_module.load("loop")


def square(time, rises, width):
    """A 0/VDD line high for width after each rise, with 5 ps edges."""
    line = np.zeros_like(time)
    for rise in rises:
        line = np.maximum(line, VDD * np.clip(np.minimum(time - rise, rise + width - time) / 5e-12 + 0.5, 0, 1))
    return line


def fake_pass(bench, monkeypatch, late, divider_hz):
    """A whole deck whose divider runs at divider_hz times 16 and lags the reference by late at the
    closing edge; records the stop time of each run."""
    stops = []

    def run_whole(name, at, edges, writes, presets, stop, save, codes, pause=None):
        stops.append(stop)
        time = np.arange(0.0, stop, 1e-12)
        div_period = bench.DIVIDE / divider_hz
        closing = edges[bench.CLOSE]
        rises = closing + late + div_period * np.arange(-bench.CLOSE, (stop - closing) / div_period + 1)
        waves = {"time": time, "v(xmahtix.ref)": square(time, edges, PERIOD / 2),
                 "v(xmahtix.div)": square(time, rises, div_period / 2)}
        return SimpleNamespace(waves=waves, cpu_seconds=1.0)

    monkeypatch.setattr(bench, "run_whole", run_whole)
    return stops


def test_pass_in_hold_reads_place_and_frequency(monkeypatch):
    bench = loop_bench()
    stops = fake_pass(bench, monkeypatch, -12e-12, 4.002e9)
    at = SimpleNamespace(vdd=VDD, name="tt", params={"fallback": 0, "cwire": 1.5e-16}, temp=25)
    whole = []
    frequency, error, drift = bench.hold_pass(at, 0, 11, 500, 9, "hold", {}, 0.4e6, [], whole)

    assert frequency == pytest.approx(4.002e9, rel=1e-5)
    assert error == pytest.approx(-12e-12, abs=0.3e-12)
    assert drift is None
    edges = bench.edge_times(bench.CLOSE + bench.HOLD_PERIODS + 1)
    assert stops == [pytest.approx(edges[bench.CLOSE + bench.HOLD_PERIODS] + PERIOD / 4)]
    assert whole == [(1.0, bench.CLOSE + bench.HOLD_PERIODS + 0.25)]


def test_pass_with_no_periods_ends_at_the_closing_edge(monkeypatch):
    bench = loop_bench()
    stops = fake_pass(bench, monkeypatch, 7e-12, 3.998e9)
    at = SimpleNamespace(vdd=VDD, name="tt", params={"fallback": 0, "cwire": 1.5e-16}, temp=25)
    whole = []
    frequency, error, drift = bench.hold_pass(at, 0, 11, 500, 9, "land", {}, 0.4e6, [], whole, 0)

    assert frequency is None and drift is None
    assert error == pytest.approx(7e-12, abs=0.3e-12)
    assert stops == [pytest.approx(bench.edge_times(bench.CLOSE + 1)[bench.CLOSE] + PERIOD / 4)]
    assert whole == [(1.0, bench.CLOSE + 0.25)]


def test_pass_with_no_divider_edge_fails(monkeypatch):
    bench = loop_bench()

    def run_whole(name, at, edges, writes, presets, stop, save, codes, pause=None):
        time = np.arange(0.0, stop, 1e-12)
        return SimpleNamespace(waves={"time": time, "v(xmahtix.ref)": square(time, edges, PERIOD / 2),
                                      "v(xmahtix.div)": np.zeros_like(time)}, cpu_seconds=1.0)

    monkeypatch.setattr(bench, "run_whole", run_whole)
    at = SimpleNamespace(vdd=VDD, name="tt", params={"fallback": 0, "cwire": 1.5e-16}, temp=25)
    with pytest.raises(MeasureError, match="no rise crossing"):
        bench.hold_pass(at, 0, 11, 500, 9, "land", {}, 0.4e6, [], [], 0)


def test_a_pass_with_pause_asks_for_the_waves_to_the_closing_edge(monkeypatch):
    bench = loop_bench()
    pauses = []

    def run_whole(name, at, edges, writes, presets, stop, save, codes, pause=None):
        pauses.append(pause)
        time = np.arange(0.0, stop, 1e-12)
        return SimpleNamespace(waves={"time": time, "v(xmahtix.ref)": square(time, edges, PERIOD / 2),
                                      "v(xmahtix.div)": square(time, edges + 3e-12, PERIOD / 2)}, cpu_seconds=1.0)

    monkeypatch.setattr(bench, "run_whole", run_whole)
    at = SimpleNamespace(vdd=VDD, name="tt", params={"fallback": 0, "cwire": 1.5e-16}, temp=25)
    bench.hold_pass(at, 0, 11, 500, 9, "drift", {}, 0.4e6, [], [], bench.DRIFT_PERIODS, True)
    bench.hold_pass(at, 0, 11, 500, 9, "hold", {}, 0.4e6, [], [])
    assert pauses == [pytest.approx(bench.edge_times(bench.CLOSE + 1)[bench.CLOSE] + PERIOD / 4), None]


def write_paused(path, late):
    """A paused file of the whole deck to a quarter period past the closing edge, the divider late by late."""
    bench = loop_bench()
    edges = bench.edge_times(bench.CLOSE + 1)
    time = np.arange(0.0, edges[bench.CLOSE] + PERIOD / 4 + 1e-12, 1e-12)
    rows = np.column_stack([time, square(time, edges, PERIOD / 2), square(time, edges + late, PERIOD / 2)])
    path.write_text("time v(xmahtix.ref) v(xmahtix.div)\n" + "\n".join(" ".join(f"{value:.12e}" for value in row)
                                                                        for row in rows) + "\n")


@pytest.mark.parametrize("late", [6e-12, -11e-12])
def test_the_paused_start_gives_the_place_at_the_closing_edge(tmp_path, late):
    bench = loop_bench()
    path = tmp_path / "paused.txt"
    write_paused(path, late)
    running = SimpleNamespace(done=lambda: False)
    assert bench.paused_place(path, running, SimpleNamespace(vdd=VDD), "drift") == pytest.approx(late, abs=0.3e-12)


def test_a_pass_that_fails_before_its_pause_fails_the_wait(tmp_path):
    bench = loop_bench()

    def result():
        raise bench.spice.SimulationError("drift: the time step collapsed")

    running = SimpleNamespace(done=lambda: True, result=result)
    with pytest.raises(bench.spice.SimulationError, match="collapsed"):
        bench.paused_place(tmp_path / "paused.txt", running, SimpleNamespace(vdd=VDD), "drift")


def test_a_pass_that_ends_without_its_pause_fails_the_wait(tmp_path):
    bench = loop_bench()
    running = SimpleNamespace(done=lambda: True, result=lambda: None)
    with pytest.raises(bench.spice.SimulationError, match="without writing"):
        bench.paused_place(tmp_path / "paused.txt", running, SimpleNamespace(vdd=VDD), "drift")


def test_a_garbled_paused_start_fails(tmp_path):
    bench = loop_bench()
    path = tmp_path / "paused.txt"
    path.write_text("time v(xmahtix.ref) v(xmahtix.div)\n0 0 nope\n")
    with pytest.raises(bench.spice.SimulationError, match="unreadable"):
        bench.paused_place(path, SimpleNamespace(done=lambda: False), SimpleNamespace(vdd=VDD), "drift")


def hold_calls(results):
    """A pass in hold that returns results in turn and records (code, label, periods) of each call."""
    calls = []

    def hold(code, label, state, periods=None):
        calls.append((code, label, periods))
        return results.pop(0)

    return hold, calls


def test_second_pass_under_the_gain_span_reads_the_place_alone():
    bench = loop_bench()
    hold, calls = hold_calls([(None, 6e-12, None)])
    gain, corrected, placed = bench.second_pass(hold, {}, 500, 4.001e9, 500 - bench.MIN_GAIN_SPAN + 1, 0.38e6)

    assert calls == [(500 - bench.MIN_GAIN_SPAN + 1, "place", 0)]
    assert (gain, corrected, placed) == (0.38e6, 500 - bench.MIN_GAIN_SPAN + 1, 6e-12)


def test_second_pass_over_the_gain_span_corrects_by_the_whole_deck_gain():
    bench = loop_bench()
    # 8 codes up from 500 raise the divider from 3.9968 to 4.0004 GHz: 0.45 MHz a code, 0.89 LSB over
    # the target, so the code goes one down
    hold, calls = hold_calls([(4.0004e9, -3e-12, None)])
    gain, corrected, placed = bench.second_pass(hold, {}, 500, 3.9968e9, 508, 0.3e6)

    assert calls == [(508, "place", None)]
    assert gain == pytest.approx(0.45e6)
    assert corrected == 507 and placed == -3e-12
    # The same step the other way round, from 508 down to 500, gives the same gain and moves the code up
    hold, calls = hold_calls([(3.9996e9, 2e-12, None)])
    gain, corrected, _ = bench.second_pass(hold, {}, 508, 4.0032e9, 500, 0.3e6)
    assert gain == pytest.approx(0.45e6) and corrected == 501


def test_second_pass_with_a_gain_of_the_wrong_sign_fails():
    bench = loop_bench()
    hold, _ = hold_calls([(3.99e9, 0.0, None)])
    with pytest.raises(bench.spice.SimulationError, match="not positive"):
        bench.second_pass(hold, {}, 500, 4.0e9, 508, 0.3e6)
