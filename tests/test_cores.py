"""Tests of the machine's pool of cores for ngspice runs"""
import os
import threading
import time

import pytest

from mahtix import spice


def hold(pool, rank, taken, release, name):
    with pool.slot(rank):
        taken.append(name)
        release.wait(5)


def start(pool, rank, taken, release, name):
    thread = threading.Thread(target=hold, args=(pool, rank, taken, release, name))
    thread.start()
    return thread


def wait_for(condition):
    for _ in range(500):
        if condition():
            return
        time.sleep(0.01)
    raise AssertionError("timed out")


def test_a_run_waits_for_a_free_core(tmp_path):
    pool = spice.Cores(tmp_path, 2, poll=0.01)
    taken, releases = [], [threading.Event() for _ in range(3)]
    threads = [start(pool, 2, taken, releases[index], index) for index in range(3)]
    wait_for(lambda: len(taken) == 2)
    time.sleep(0.1)
    assert len(taken) == 2
    waiting = ({0, 1, 2} - set(taken)).pop()
    releases[taken[0]].set()
    wait_for(lambda: len(taken) == 3)
    assert taken[2] == waiting
    for release in releases:
        release.set()
    for thread in threads:
        thread.join()


@pytest.mark.parametrize("order", [(2, 0, 1), (0, 1, 2), (1, 2, 0)])
def test_runs_take_the_core_by_rank(tmp_path, order):
    pool = spice.Cores(tmp_path, 1, poll=0.01)
    taken, releases = [], {name: threading.Event() for name in ("holder", 0, 1, 2)}
    threads = [start(pool, 2, taken, releases["holder"], "holder")]
    wait_for(lambda: taken == ["holder"])
    for rank in order:
        threads.append(start(pool, rank, taken, releases[rank], rank))
        time.sleep(0.05)
    releases["holder"].set()
    for rank in (0, 1, 2):
        wait_for(lambda: len(taken) == rank + 2)
        assert taken[-1] == rank
        releases[rank].set()
    for thread in threads:
        thread.join()
    assert not list(tmp_path.glob("wait-*"))


def test_a_stale_announcement_is_removed(tmp_path):
    # A first run that died leaves its file unlocked
    (tmp_path / f"wait-0-{os.getpid()}-stale").write_text("")
    pool = spice.Cores(tmp_path, 1, poll=0.01)
    with pool.slot(1):
        pass
    assert not list(tmp_path.glob("wait-*"))


def test_a_pool_without_cores_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.Cores(tmp_path, 0)
