import os

import pytest

from tools import ci_time

BASE = 1_700_000_000.0


def make_run(root, path, start, end, log="step = 1\n", extra=()):
    """A run folder whose header is written at start and whose log ends at end, in seconds from BASE."""
    folder = root / path
    folder.mkdir(parents=True)
    files = {"header.spice": start, "cells.spice": start + 1, "command.log.cmd": start + 2, **dict(extra)}
    for name, seconds in files.items():
        (folder / name).write_text("* file\n")
        os.utime(folder / name, (BASE + seconds, BASE + seconds))
    (folder / "command.log").write_text(log)
    os.utime(folder / "command.log", (BASE + end, BASE + end))
    return folder


@pytest.fixture
def build(tmp_path):
    root = tmp_path / "mahtix"
    make_run(root, "spec/loop/tt_fallback_0", 60, 3060, "locked = 1\ncpu_s_per_cycle = 1.5\ncpu_s = 2400\n")
    make_run(root, "spec/dco/tt", 0, 1200, "fmax_ghz = 4.9\ncpu_s = 900\n")
    make_run(root, "faults/ndiv/run/spec/logic/tt", 300, 420, "failures = 1\ncpu_s = 100\n")
    return root


def test_order_and_spans(build):
    runs = ci_time.read_build(build)
    assert [run.name for run in runs] == ["dco/tt", "loop/tt_fallback_0", "ndiv: logic/tt"]
    loop = runs[1]
    assert (loop.bench, loop.start - BASE, loop.end - BASE, loop.cpu) == ("loop", 60, 3060, 2400)

    lines = ci_time.table(runs)
    row = next(line for line in lines if line.startswith("loop/tt_fallback_0")).split()
    assert row[1:] == ["1.0", "51.0", "50.0", "40.0"]
    assert "span 51.0 min from the first start to the last end (loop/tt_fallback_0)" in lines
    assert any(line.startswith("CPU 56.7 min summed over 3 of 3 runs, 0 runs") for line in lines)
    assert any(line.split()[:2] == ["dco", "15.0"] for line in lines)


def test_start_is_oldest_file(tmp_path):
    make_run(tmp_path, "spec/dac/tt", 120, 240, "cpu_s = 60\n", extra={"early.spice": 100, "late.spice": 200})
    run, = ci_time.read_build(tmp_path)
    assert (run.start - BASE, run.end - BASE) == (100, 240)


def test_missing_cpu_is_shown(build, capsys):
    make_run(build, "spec/dac/tt", 30, 150, "step_error_lsb_ns = 0.3\n")
    assert ci_time.main([str(build)]) == 0
    out = capsys.readouterr().out
    row = next(line for line in out.splitlines() if line.startswith("dac/tt"))
    assert row.endswith("not printed")
    assert "CPU 56.7 min summed over 3 of 4 runs, 1 run with cpu_s not printed" in out


def test_command_fault_is_named(tmp_path):
    make_run(tmp_path, "faults/clock", 0, 90, "cpu_s = 30\n")
    run, = ci_time.read_build(tmp_path)
    assert (run.name, run.bench, run.cpu) == ("clock: command", "command", 30)


@pytest.mark.parametrize("log", ["cpu_s = abc\n", "cpu_s = -5\n", "cpu_s: 5\n", "cpu_s = 5\ncpu_s = 6\n"])
def test_garbled_cpu_fails(build, log, capsys):
    make_run(build, "spec/dac/tt", 30, 150, log)
    with pytest.raises(ci_time.TimeError):
        ci_time.read_build(build)
    assert ci_time.main([str(build)]) == 1
    assert "cpu_s" in capsys.readouterr().err


def test_missing_folder_fails(tmp_path, capsys):
    assert ci_time.main([str(tmp_path / "absent")]) == 1
    assert "no build folder" in capsys.readouterr().err


def test_folder_without_runs_fails(tmp_path, capsys):
    (tmp_path / "spec" / "dac").mkdir(parents=True)
    assert ci_time.main([str(tmp_path)]) == 1
    assert "no run folder" in capsys.readouterr().err
