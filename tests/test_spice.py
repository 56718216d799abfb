"""Checks of the ngspice runner"""
import os
import threading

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


def lines_by_name(text):
    return {line.split()[1]: line for line in text.split("\n")}


def test_line_sources_drive_the_lines_at_the_bank_and_the_dac():
    # band 19 = 10011; fine 5 * 64 + 37: five unary elements on, binary 100101, both active low
    lines = lines_by_name(dco.line_sources([(0.0, 19, 357)], 0.7))
    assert [level(lines[f"b{k}"], 0.0) for k in range(5)] == [0.7, 0.7, 0.0, 0.0, 0.7]
    assert [level(lines[f"un{k}"], 0.0) for k in range(15)] == [0.0] * 5 + [0.7] * 10
    assert [level(lines[f"ln{k}"], 0.0) for k in range(6)] == [0.0, 0.7, 0.0, 0.7, 0.7, 0.0]


def test_line_sources_step_at_their_time():
    lines = lines_by_name(dco.line_sources([(0.0, 3, 63), (1e-9, 4, 64)], 0.7))
    assert level(lines["un0"], 0.5e-9) == 0.7 and level(lines["un0"], 1.1e-9) == 0.0
    assert level(lines["ln0"], 0.5e-9) == 0.0 and level(lines["ln0"], 1.1e-9) == 0.7
    assert level(lines["b2"], 0.5e-9) == 0.0 and level(lines["b2"], 1.1e-9) == 0.7
    assert level(lines["b0"], 0.5e-9) == 0.7 and level(lines["b0"], 1.1e-9) == 0.0


@pytest.mark.parametrize("codes", [(3, 1024), (3, -1), (32, 0), (-1, 0)])
def test_code_out_of_range_fails(codes):
    with pytest.raises(ValueError):
        dco.body(spice.corner("tt"), codes)


def trim_levels(text):
    """The levels of the trim lines t0 to t3 in a deck that holds one trim code."""
    lines = {line.split()[1]: line for line in text.split("\n") if line.startswith("Vt")}
    return [float(lines[f"t{k}"].split()[3]) for k in range(4)]


def test_hold_run_runs_its_deck_at_the_trim_code_given(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks = []

    def run(self, body, **options):
        decks.append(body)
        return spice.Result("", {}, {"time": np.array([0.0, 1e-9]), "v(clk_i)": np.zeros(2)}, 0.0)

    monkeypatch.setattr(spice.Simulation, "run", run)
    steps = [dco.Step(31, 0, 1e-9, measured=False)]
    at = spice.corner("tt")
    dco.hold_run("test", "hold", at, steps, None, trim=5)
    dco.hold_run("test", "hold", at, steps, None)

    # Code 5 is 0101 and the default 8 is 1000, t0 first
    assert [trim_levels(deck) for deck in decks] == [[at.vdd, 0.0, at.vdd, 0.0], [0.0, 0.0, 0.0, at.vdd]]
    with pytest.raises(ValueError):
        dco.hold_run("test", "hold", at, steps, None, trim=16)


def stalling(monkeypatch, tmp_path, message="doAnalyses: TRAN:  Timestep too small"):
    """A simulation whose every attempt fails with message, recording the steps it tried."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tried = []

    def attempt(self, body, save, stop, step, measures, minutes, extra_control, grid, uic, pause=None):
        tried.append((step, uic) if uic else step)
        raise spice.SimulationError(f"run: ngspice exited with 1: {message}")

    monkeypatch.setattr(spice.Simulation, "attempt", attempt)
    return spice.Simulation("test", "run", spice.corner("tt")), tried


def test_a_collapsed_step_is_retried_once_at_two_thirds(monkeypatch, tmp_path):
    simulation, tried = stalling(monkeypatch, tmp_path)
    with pytest.raises(spice.SimulationError):
        simulation.run("", stop=1e-9, step=1.5e-12)
    assert tried[:2] == pytest.approx([1.5e-12, 1.0e-12])
    assert tried[2:] == [(1.5e-12, True), (1.0e-12, True)]


def test_a_collapsed_step_steps_down_to_its_floor(monkeypatch, tmp_path):
    simulation, tried = stalling(monkeypatch, tmp_path)
    with pytest.raises(spice.SimulationError):
        simulation.run("", stop=1e-9, step=3e-12, floor=1.3e-12)
    assert tried[:3] == pytest.approx([3e-12, 2e-12, 4e-12 / 3])
    assert tried[3:] == [(3e-12, True), (2e-12, True), (pytest.approx(4e-12 / 3), True)]


def test_other_failures_are_not_retried(monkeypatch, tmp_path):
    simulation, tried = stalling(monkeypatch, tmp_path, "singular matrix")
    with pytest.raises(spice.SimulationError):
        simulation.run("", stop=1e-9, step=3e-12, floor=1.3e-12)
    assert tried == [3e-12]


def test_a_stall_at_the_first_time_point_runs_once_from_initial_conditions(monkeypatch, tmp_path):
    simulation, tried = stalling(monkeypatch, tmp_path,
                                 'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "a"')
    with pytest.raises(spice.SimulationError):
        simulation.run("", stop=1e-9, step=1.5e-12, floor=1e-12)
    assert tried[:2] == pytest.approx([1.5e-12, 1.0e-12])
    assert tried[2] == (1.5e-12, True)
    assert len(tried) == 4 and tried[3] == (1.0e-12, True)


def test_a_stall_later_in_the_run_runs_once_from_initial_conditions(monkeypatch, tmp_path):
    simulation, tried = stalling(monkeypatch, tmp_path,
                                 "doAnalyses: TRAN:  Timestep too small; time = 7.00056e-09, trouble with node")
    with pytest.raises(spice.SimulationError):
        simulation.run("", stop=1e-9, step=1.5e-12, floor=1e-12)
    assert tried[:2] == pytest.approx([1.5e-12, 1.0e-12])
    assert tried[2:] == [(1.5e-12, True), (1.0e-12, True)]


def test_a_run_from_initial_conditions_is_not_retried_from_them(monkeypatch, tmp_path):
    simulation, tried = stalling(monkeypatch, tmp_path, "doAnalyses: TRAN:  Timestep too small; initial timepoint")
    with pytest.raises(spice.SimulationError):
        simulation.run("", stop=1e-9, step=1.5e-12, uic=True)
    assert tried == [(1.5e-12, True), (1.0e-12, True)]


# ngspice stand-ins for the runner: each burns CPU or sleeps, then prints the completion line

def fake_ngspice(monkeypatch, tmp_path, script):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + script + f"\necho '{spice.DONE}'\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    monkeypatch.setattr(spice, "header", lambda at: "")
    monkeypatch.setattr(spice, "netlists", lambda *args, **kwargs: "")


BURN = "i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done"


def test_a_run_counts_its_own_cpu_in_its_thread(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, BURN)
    before, mine = spice.Simulation.cpu_seconds, spice.Simulation.thread_cpu()
    log, cpu = spice.Simulation("test", "burn", spice.corner("tt")).analyse("", [])
    assert cpu > 0.02
    assert spice.Simulation.cpu_seconds - before == pytest.approx(cpu)
    assert spice.Simulation.thread_cpu() - mine == pytest.approx(cpu)


def test_runs_in_other_threads_are_not_counted_in_this_one(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, BURN)
    found = {}

    def burn(name, runs):
        start = spice.Simulation.thread_cpu()
        total = sum(spice.Simulation("test", f"{name}{index}", spice.corner("tt")).analyse("", [])[1]
                    for index in range(runs))
        found[name] = (total, spice.Simulation.thread_cpu() - start)

    before = spice.Simulation.cpu_seconds
    workers = [threading.Thread(target=burn, args=("one", 1)), threading.Thread(target=burn, args=("three", 3))]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    for total, counted in found.values():
        assert counted == pytest.approx(total)
    assert found["three"][0] > 2 * found["one"][0]
    assert spice.Simulation.cpu_seconds - before == pytest.approx(found["one"][0] + found["three"][0])


def test_a_run_past_its_minutes_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, "sleep 5")
    with pytest.raises(spice.SimulationError, match="ran out"):
        spice.Simulation("test", "slow", spice.corner("tt")).analyse("", [], minutes=0.005)


def test_a_run_that_exits_non_zero_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, f"echo '{spice.DONE}'; exit 3")
    with pytest.raises(spice.SimulationError, match="exited with 3"):
        spice.Simulation("test", "bad", spice.corner("tt")).analyse("", [])


# A paused run, in ngspice itself: an RC of 1 ns charged from 0 to 1 V at time zero

RC_DECK = "V1 in 0 PWL(0 0 1p 1)\nR1 in out 1k\nC1 out 0 1p"


def rc_run(monkeypatch, tmp_path, **options):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(spice, "header", lambda at: "")
    monkeypatch.setattr(spice, "netlists", lambda *args, **kwargs: "")
    simulation = spice.Simulation("test", "rc", spice.corner("tt"))
    return simulation, simulation.run(RC_DECK, **({"save": ["v(out)"], "stop": 5e-9, "step": 5e-12} | options))


def test_a_paused_run_writes_its_start_and_runs_to_its_end(monkeypatch, tmp_path):
    simulation, result = rc_run(monkeypatch, tmp_path, pause=2e-9)
    start = spice.read_waves(simulation.paused, 2e-9, "rc")
    assert 2e-9 <= start["time"][-1] < 2.02e-9
    # 1 - exp(-2) at the pause, 1 - exp(-5) at the end: a pause at the wrong time or a run that stops
    # there reads otherwise
    assert start["v(out)"][-1] == pytest.approx(1 - np.exp(-start["time"][-1] / 1e-9), abs=2e-3)
    assert result.waves["time"][-1] == pytest.approx(5e-9)
    assert result.waves["v(out)"][-1] == pytest.approx(1 - np.exp(-5), abs=2e-3)
    assert not (simulation.folder / "pausing.txt").exists()


def test_a_run_without_a_pause_writes_no_start(monkeypatch, tmp_path):
    simulation, _ = rc_run(monkeypatch, tmp_path)
    assert not simulation.paused.exists()


@pytest.mark.parametrize("options", [{"pause": 5e-9}, {"pause": 0.0}, {"pause": 1e-9, "save": "all"},
                                     {"pause": 1e-9, "save": []}])
def test_a_pause_outside_the_run_or_without_vectors_fails(monkeypatch, tmp_path, options):
    with pytest.raises(spice.SimulationError, match="pause"):
        rc_run(monkeypatch, tmp_path, **options)
