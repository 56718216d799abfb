"""Checks of the ngspice runner"""
import numpy as np
import pytest

from mahtix import dco, spice

GOOD_LOG = "Doing analysis at TEMP = 25\nfreq = 4.0e9\n" + spice.DONE + "\n"


def write_waves(path, rows, names=("time", "v(a)")):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n")


def test_clean_log_passes():
    spice.check(GOOD_LOG, "clean", 0)


@pytest.mark.parametrize("line", ["Error: unknown subckt: xfoo", "doAnalyses: TRAN:  Timestep too small",
                                  "tran simulation(s) aborted", " .meas tran freq when v(a)=5 rise=1 failed!",
                                  "Too few parameters for subcircuit type \"dco\""])
def test_fatal_lines_fail(line):
    with pytest.raises(spice.SimulationError):
        spice.check(GOOD_LOG + line + "\n", "broken", 0)


def test_exit_code_fails():
    with pytest.raises(spice.SimulationError):
        spice.check(GOOD_LOG, "crashed", 1)


def test_run_that_stops_early_fails():
    with pytest.raises(spice.SimulationError):
        spice.check("Doing analysis at TEMP = 25\n", "cut", 0)


def test_waves_read_by_name(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, [(0.0, 0.1), (1e-9, 0.2), (2e-9, 0.3)])
    waves = spice.read_waves(path, 2e-9, "ok")
    assert np.allclose(waves["v(a)"], [0.1, 0.2, 0.3])
    assert waves["time"][-1] == pytest.approx(2e-9)


def test_waves_short_of_the_stop_time_fail(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, [(0.0, 0.1), (1e-9, 0.2)])
    with pytest.raises(spice.SimulationError):
        spice.read_waves(path, 2e-9, "short")


@pytest.mark.parametrize("text", ["", "time v(a)\n0 0.1\n1e-9 garbage\n", "time v(a)\n0 0.1 0.2\n1e-9 0.3 0.4\n"])
def test_garbled_waves_fail(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.read_waves(path, 1e-9, "garbled")


def test_missing_waves_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_waves(tmp_path / "none.txt", 1e-9, "missing")


def test_corners_follow_the_limits_file():
    table = spice.corners()
    assert table["ss"].vdd == pytest.approx(0.665) and table["ss"].temp == 125
    assert table["ff"].params["cscale"] == pytest.approx(0.8)
    assert spice.corner("tt").replace(fallback=1).params["fallback"] == 1


def test_unknown_corner_fails():
    with pytest.raises(spice.SimulationError):
        spice.corner("nokit")


def level(source, time):
    """The value of a PWL source line at a time."""
    words = source[source.index("(") + 1:source.index(")")].split()
    times, values = np.array(words[0::2], float), np.array(words[1::2], float)
    return float(np.interp(time, times, values))


def test_fine_sources_drive_the_inverted_lines():
    # code 5 * 64 + 37: five unary elements on, binary 100101
    lines = dco.fine_sources([(0.0, 357)], 0.7).split("\n")
    unary = [level(line, 0.0) for line in lines[:15]]
    binary = [level(line, 0.0) for line in lines[15:]]
    assert unary == [0.7] * 5 + [0.0] * 10
    assert binary == [0.7, 0.0, 0.7, 0.0, 0.0, 0.7]


def test_fine_sources_step_at_their_time():
    lines = dco.fine_sources([(0.0, 63), (1e-9, 64)], 0.7).split("\n")
    assert level(lines[0], 0.5e-9) == 0.0 and level(lines[0], 1.1e-9) == 0.7
    assert level(lines[15], 0.5e-9) == 0.7 and level(lines[15], 1.1e-9) == 0.0


def test_fine_code_out_of_range_fails():
    with pytest.raises(ValueError):
        dco.body(spice.corner("tt"), 3, 1024)
