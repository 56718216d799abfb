"""Tests of the model bench's measurements"""
import math
import re

import numpy as np
import pytest

from mahtix import model, spice
from mahtix.measure import MeasureError

import bench_module

VDD = 0.7


def test_logic_levels_known_answer():
    time = np.linspace(0, 10e-9, 101)
    value = np.where(time < 5e-9, 0.0, VDD)
    assert list(model.logic_levels(time, value, [2e-9, 8e-9], VDD)) == [0, 1]


def test_logic_levels_between_levels_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        model.logic_levels(time, np.full(101, VDD / 2), [2e-9], VDD)


def test_logic_levels_garbled_input_fails():
    with pytest.raises(MeasureError):
        model.logic_levels([0, 1e-9], [0.0], [0.5e-9], VDD)
    with pytest.raises(MeasureError):
        model.logic_levels([0, 1e-9], [0.0, VDD], [2e-9], VDD)


def test_lock_time_known_answer():
    time = np.linspace(0, 10e-6, 10001)
    # Active low: lock asserted from 4.2 us
    lock_n = np.where(time < 4.2e-6, VDD, 0.0)
    assert model.lock_time(time, lock_n, 0.5e-9, VDD) == pytest.approx(4.2e-6 - 0.5e-9, abs=1.1e-9)


def test_lock_time_never_and_garbled():
    time = np.linspace(0, 10e-6, 101)
    assert model.lock_time(time, np.full(101, VDD), 0.5e-9, VDD) is None
    # Low before the logic's first event, then never asserted
    assert model.lock_time(time, np.where(time < 1e-6, 0.0, VDD), 0.5e-9, VDD) is None
    # Low before the first event, asserted at 6 us
    lock_n = np.where((time < 1e-6) | (time >= 6e-6), 0.0, VDD)
    assert model.lock_time(time, lock_n, 0.5e-9, VDD) == pytest.approx(6e-6 - 0.5e-9, abs=0.11e-6)
    with pytest.raises(MeasureError):
        model.lock_time(time[::-1], np.full(101, VDD), 0.5e-9, VDD)
    with pytest.raises(MeasureError):
        model.lock_time(time, None, 0.5e-9, VDD)


def test_worst_lock_both_orders_and_bound():
    assert model.worst_lock([3e-6, 5e-6], 12e-6) == 5e-6
    assert model.worst_lock([5e-6, 3e-6], 12e-6) == 5e-6
    assert model.worst_lock([3e-6, None], 12e-6) == 12e-6
    assert model.worst_lock([None, 3e-6], 12e-6) == 12e-6
    assert model.worst_lock([20e-6], 12e-6) == 12e-6
    with pytest.raises(MeasureError):
        model.worst_lock([], 12e-6)
    with pytest.raises(MeasureError):
        model.worst_lock(["x"], 12e-6)


def test_power_at_known_answer_both_orders():
    assert model.power_at([3.9e9, 4.1e9], [3e-3, 4e-3], 4.0e9) == pytest.approx(3.5e-3)
    assert model.power_at([4.1e9, 3.9e9], [4e-3, 3e-3], 4.0e9) == pytest.approx(3.5e-3)
    assert model.power_at([3.8e9, 3.9e9], [3e-3, 4e-3], 4.0e9) == pytest.approx(5e-3)


def test_power_at_garbled_fails():
    with pytest.raises(MeasureError):
        model.power_at([4e9, 4e9], [3e-3, 4e-3], 4e9)
    with pytest.raises(MeasureError):
        model.power_at([3.9e9], [3e-3], 4e9)
    with pytest.raises(MeasureError):
        model.power_at([3.9e9, 4.1e9], [3e-3, -4e-3], 4e9)


def source_nodes(text, levels):
    """Every node of the B-sources in text, evaluated in order with each line at its level."""
    functions, nodes = {}, dict(levels)

    def pwl(x, *points):
        return float(np.interp(x, points[0::2], points[1::2]))

    for row in text.split("\n"):
        if row.startswith(".func"):
            name, body = re.fullmatch(r"\.func (\w+)\(\) \{(.*)\}", row).groups()
            functions[name] = body
            continue
        node, expression = re.fullmatch(r"B\w+ (\w+) 0 V = (.*)", row).groups()
        for name, body in functions.items():
            expression = expression.replace(f"{name}()", f"({body})")
        expression = re.sub(r"v\((\w+)\)", r'nodes["\1"]', expression)
        nodes[node] = eval(expression, {"tanh": math.tanh, "pwl": pwl, "nodes": nodes})
    return nodes


def code_levels(band, fine, fallback):
    """The logic's band, fine and fallback lines at one code, as the model deck's bridges drive them."""
    levels = {f"bandn{k}": 0.0 if band >> k & 1 else VDD for k in range(5)}
    levels |= {f"fu{k}": VDD if fine // 64 > k else 0.0 for k in range(15)}
    levels |= {f"fb{k}": VDD if fine >> k & 1 else 0.0 for k in range(6)}
    return levels | {"fallback": VDD * fallback}


def band_ranges(scale):
    return [(scale * 5.0e9 * 0.97 ** band, scale * 5.2e9 * 0.97 ** band) for band in range(32)]


# Bands 14 and 15 at ss, 125 C in reduced swing at trim 5 (dco bench), spans of 138.7 and 99.4 MHz
RANGES = [band_ranges(1.0), band_ranges(0.95)]
RANGES[0][14], RANGES[0][15] = (3.1314e9, 3.2701e9), (3.0640e9, 3.1634e9)


@pytest.mark.parametrize("mode", [0, 1])
@pytest.mark.parametrize("band", [14, 15])
def test_frequency_source_runs_straight_between_the_band_ends(mode, band):
    text = model.frequency_source(RANGES, VDD)
    low, high = RANGES[mode][band]
    for fine in (0, 512, 1023):
        nodes = source_nodes(text, code_levels(band, fine, mode))
        assert (nodes["band"], nodes["fine"]) == (band, fine)
        assert nodes["freq"] == pytest.approx((low + (high - low) * fine / 1023) / 1e9, rel=1e-8)


def test_frequency_source_known_answer():
    text = model.frequency_source(RANGES, VDD)
    found = [source_nodes(text, code_levels(band, fine, 0))["freq"] for band in (14, 15) for fine in (0, 512, 1023)]
    assert found == pytest.approx([3.1314, 3.20080, 3.2701, 3.0640, 3.11374, 3.1634], abs=5e-5)
    # Fallback reads its own table
    assert source_nodes(text, code_levels(14, 0, 1))["freq"] == pytest.approx(0.95 * 5.0 * 0.97 ** 14, rel=1e-8)


def garbled(mode, band, pair):
    ranges = [list(RANGES[0]), list(RANGES[1])]
    ranges[mode][band] = pair
    return ranges


@pytest.mark.parametrize("ranges", [
    [RANGES[0][:31], RANGES[1]], [RANGES[0], RANGES[1] + [(1e9, 1.1e9)]], garbled(0, 3, (0.0, 4.5e9)),
    garbled(1, 31, (-2.0e9, 2.1e9)), garbled(0, 14, (3.2701e9, 3.1314e9)), garbled(1, 8, (3.9e9, 3.9e9)),
    garbled(0, 5, (4.3e9,)), garbled(1, 5, (4.3e9, 4.4e9, 4.5e9)), garbled(0, 9, (float("nan"), 3.9e9))],
    ids=["31 bands", "33 bands", "zero", "negative", "ends swapped", "ends equal", "one end", "three ends",
         "not a number"])
def test_frequency_source_rejects_garbled_input(ranges):
    with pytest.raises(MeasureError):
        model.frequency_source(ranges, VDD)


def test_tables_in_sources():
    text = model.frequency_source(RANGES, VDD)
    assert text.count("pwl(v(band), 0, ") == 6
    # Band 0 is the fastest, at fine 0 first
    assert f"pwl(v(band), 0, {RANGES[0][0][0] / 1e9:.9g}, 1, " in text
    table = [0] * 6 + [1] * 10
    text = model.comparator_source([table, table], VDD)
    assert "pwl(trim_code(), 0, 0, 1, 0" in text and "15, 1)" in text
    with pytest.raises(MeasureError):
        model.comparator_source([table, [2] * 16], VDD)


def test_divider_source_reads_the_ratio_and_tables_the_duty():
    text = model.divider_source({19: 0.53, 13: 0.46, 16: 0.50}, VDD)
    ratio, duty = text.split("\n")
    assert ratio.startswith("Bratio ratio 0 V = ") and "ndivn4" in ratio and "16 *" in ratio
    # Ratios in rising order whatever the order given
    assert duty == "Bduty duty 0 V = pwl(v(ratio), 13, 0.46, 16, 0.5, 19, 0.53)"


def test_divider_source_garbled_fails():
    with pytest.raises(MeasureError):
        model.divider_source({16: 0.5}, VDD)
    with pytest.raises(MeasureError):
        model.divider_source({13: 0.5, 16: 1.2}, VDD)


def trace_waves(states, bands, fines, noise=0.0):
    time = 4e-9 * np.arange(len(states))
    return {"time": time, "v(state)": np.asarray(states, float) + noise, "v(band)": np.asarray(bands, float),
            "v(fine)": np.asarray(fines, float)}


def test_sequence_trace_known_answer():
    waves = trace_waves([2, 2, 3, 7], [16, 8, 5, 5], [512, 512, 600, 598])
    states, bands, fines = model.sequence_trace(waves, [0.0, 5e-9, 12e-9])
    assert list(states) == [2, 3, 7] and list(bands) == [16, 5, 5] and list(fines) == [512, 600, 598]


def test_sequence_trace_garbled_fails():
    with pytest.raises(MeasureError):
        model.sequence_trace(trace_waves([2, 3], [5, 5], [512, 512], noise=0.4), [0.0])
    with pytest.raises(MeasureError):
        model.sequence_trace(trace_waves([12, 3], [5, 5], [512, 512]), [0.0])
    waves = trace_waves([2, 3], [5, 5], [512, 512])
    del waves["v(band)"]
    with pytest.raises(MeasureError):
        model.sequence_trace(waves, [0.0])


def test_sequence_steps_known_answer():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert model.sequence_steps(times, [2, 2, 2, 3, 3], [16, 16, 8, 8, 8]) == [(0.0, 2, 16), (2.0, 2, 8), (3.0, 3, 8)]
    with pytest.raises(MeasureError):
        model.sequence_steps(times, [2, 2], [16, 16])


def test_longest_run_known_answer_and_both_orders():
    assert model.longest_run([0, 0, 1, 1, 1, 0]) == 3
    assert model.longest_run([1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 1]) == 8
    assert model.longest_run([0] * 8 + [1] * 3) == 8
    assert model.longest_run([1]) == 1
    with pytest.raises(MeasureError):
        model.longest_run([0, 2, 1])


def test_acquisition_run_reads_the_limit_cycle_after_the_pull_in():
    # Pull-in of 40 cycles up, then a limit cycle of 8 steps down and 8 up
    cycle = [-2] * 7 + [62] + [2] * 7 + [-62]
    steps = [2] * 40 + cycle * 20
    fines = np.concatenate([[512], 512 + np.cumsum(steps), [512]])
    states = np.full(fines.size, 3)
    states[:5] = 2
    states[-1] = 2
    assert model.acquisition_run(states, fines, 3, 256) == 8
    # A stretch still running at the record's end is not judged
    assert model.acquisition_run(states[:-1], fines[:-1], 3, 256) is None
    # Over the whole stretch the pull-in from the entry into acquisition is the longest run
    assert model.acquisition_run(states, fines, 3, fines.size) == 35
    # A run of 6 in the limit cycle reads 6
    short = [-2] * 5 + [62] + [2] * 5 + [-62]
    fines = np.concatenate([[512], 512 + np.cumsum(short * 30)])
    states = np.append(np.full(fines.size - 1, 3), 4)
    assert model.acquisition_run(states, fines, 3, 256) == 6
    assert model.acquisition_run(np.full(fines.size, 2), fines, 3, 256) is None
    with pytest.raises(MeasureError):
        model.acquisition_run([3, 3], [512], 3, 256)


def relock_case(lock_at, lost_at, again_at, states_before=7, state_after=2, end_locked=True):
    time = np.linspace(0, 20e-6, 20001)
    locked = (time >= lock_at) & (time < lost_at)
    if again_at is not None:
        locked |= time >= again_at
    if not end_locked:
        locked &= time < 19e-6
    lock_n = np.where(locked, 0.0, VDD)
    reads = np.array([7e-6, 7.9e-6, 8.1e-6, 9e-6])
    states = np.array([states_before, states_before, state_after, 2])
    return time, lock_n, reads, states


def test_relock_time_known_answer():
    time, lock_n, reads, states = relock_case(5e-6, 8.004e-6, 11e-6)
    again, reason = model.relock_time(time, lock_n, VDD, reads, states, 8e-6, 8e-6)
    assert reason is None and again == pytest.approx(3e-6, abs=2e-9)


def test_relock_time_misses():
    # Not locked at the write, no band search after it, too late, and lost again
    for case, written in ((relock_case(9e-6, 30e-6, None), 8e-6), (relock_case(5e-6, 8.004e-6, 11e-6, 3), 8e-6)):
        assert model.relock_time(case[0], case[1], VDD, case[2], case[3], written, 8e-6)[0] is None
    case = relock_case(5e-6, 8.004e-6, 11e-6, state_after=3)
    assert "band search" in model.relock_time(*case[:2], VDD, *case[2:], 8e-6, 8e-6)[1]
    case = relock_case(5e-6, 8.004e-6, 17e-6)
    assert model.relock_time(*case[:2], VDD, *case[2:], 8e-6, 10e-6)[0] == pytest.approx(9e-6, abs=2e-9)
    assert "no lock" in model.relock_time(*case[:2], VDD, *case[2:], 8e-6, 8e-6)[1]
    case = relock_case(5e-6, 8.004e-6, 11e-6, end_locked=False)
    assert "lost" in model.relock_time(*case[:2], VDD, *case[2:], 8e-6, 8e-6)[1]


def test_relock_time_garbled_fails():
    time, lock_n, reads, states = relock_case(5e-6, 8.004e-6, 11e-6)
    with pytest.raises(MeasureError):
        model.relock_time(time, lock_n, VDD, reads, states[:2], 8e-6, 8e-6)
    with pytest.raises(MeasureError):
        model.relock_time(time, lock_n, VDD, reads, states, 10e-6, 8e-6)
    with pytest.raises(MeasureError):
        model.relock_time(time, lock_n, VDD, reads, states, None, 8e-6)


def test_drift_source_writes_the_points():
    text = model.drift_source(([0.0, 21e-9, 23e-9], [0.0, 0.0, -270.0]))
    assert text == "Vdrift drift 0 PWL(0 0 2.1e-08 0 2.3e-08 -270)"
    assert model.drift_source(None) == "Vdrift drift 0 0"


@pytest.mark.parametrize("drift", [([0.0], [1.0]), ([0.0, 1e-9], [1.0]), ([1e-9, 0.0], [1.0, 2.0]),
                                   ([-1e-9, 1e-9], [1.0, 2.0]), ([0.0, 1e-9], [1.0, float("nan")])],
                         ids=["one point", "lengths differ", "unordered", "before zero", "not a number"])
def test_drift_source_rejects_garbled_input(drift):
    with pytest.raises(MeasureError):
        model.drift_source(drift)


def lock_record(spans, end=12e-6):
    """An active-low lock line over `end`, low before the logic's first event at 0.1 us and asserted
    over each (start, stop) span."""
    time = np.linspace(0, end, 12001)
    locked = time < 0.1e-6
    for start, stop in spans:
        locked |= (time >= start) & (time < stop)
    return time, np.where(locked, 0.0, VDD)


def test_lock_time_takes_the_last_assertion_that_holds():
    # Locked at 4 us, lost at 6 us, locked again at 10 us: 10 us, not 4
    time, lock_n = lock_record([(4e-6, 6e-6), (10e-6, 1.0)])
    assert model.lock_time(time, lock_n, 0.5e-9, VDD) == pytest.approx(10e-6 - 0.5e-9, abs=1.1e-9)
    assertions, losses = model.lock_events(time, lock_n, 0.5e-9, VDD)
    assert assertions == pytest.approx([4e-6, 10e-6], abs=1.1e-9)
    assert losses == pytest.approx([6e-6], abs=1.1e-9)
    # The same in the other order: the first lock holds and a short one came before it
    time, lock_n = lock_record([(2e-6, 2.5e-6), (3e-6, 1.0)])
    assert model.lock_time(time, lock_n, 0.5e-9, VDD) == pytest.approx(3e-6 - 0.5e-9, abs=1.1e-9)
    # Locked, then lost for good
    time, lock_n = lock_record([(4e-6, 6e-6)])
    assert model.lock_time(time, lock_n, 0.5e-9, VDD) is None
    assert model.lock_events(time, lock_n, 0.5e-9, VDD)[1] == pytest.approx([6e-6], abs=1.1e-9)


def test_lock_events_garbled_fail():
    time, lock_n = lock_record([(4e-6, 1.0)])
    with pytest.raises(MeasureError):
        model.lock_events(time, lock_n[:-1], 0.5e-9, VDD)
    with pytest.raises(MeasureError):
        model.lock_events(time, lock_n, None, VDD)


def test_relock_time_counts_from_the_last_assertion_after_the_write():
    # Relocked at 11 us, lost at 12 us and locked again at 13 us: 5 us after the write
    time, lock_n, reads, states = relock_case(5e-6, 8.004e-6, 11e-6)
    lock_n = np.where((time >= 12e-6) & (time < 13e-6), VDD, lock_n)
    again, reason = model.relock_time(time, lock_n, VDD, reads, states, 8e-6, 8e-6)
    assert reason is None and again == pytest.approx(5e-6, abs=2e-9)
    # Lost before the write: not locked when written
    time, lock_n, reads, states = relock_case(5e-6, 7.5e-6, 11e-6)
    assert "not locked" in model.relock_time(time, lock_n, VDD, reads, states, 8e-6, 8e-6)[1]


# Band and fine step runs of the model bench

def model_bench():
    return bench_module.load("model")


@pytest.mark.parametrize("fitted", [False, True])
def test_fine_schedule_reads_every_window_before_the_run_ends(fitted):
    bench = model_bench()
    codes, schedule, steps, windows, stop = bench.fine_schedule(11, fitted)

    assert codes == (384, 640)
    assert [time for time, _, _ in schedule] == pytest.approx([0.0, 18e-9, 34e-9])
    assert [(band, fine) for _, band, fine in schedule] == [(11, 384), (11, 640), (11, 384)]
    assert steps == pytest.approx([18e-9, 34e-9])
    assert windows == [pytest.approx((14e-9, 18e-9)), pytest.approx((30e-9, 34e-9))]
    # The run without the fit ends at the step back, where the second window ends; the fit needs the hold after it
    assert stop == pytest.approx(50e-9 if fitted else 34e-9)
    assert all(end <= stop for _, end in windows)
    assert stop >= steps[-1] + (bench.FINE_HOLD if fitted else 0.0)


# A ring whose period is linear in the band, 170 ps at band 0 to 480 ps at band 31, and 8 % faster at
# full scale
RATIO = 1.08


def ring(band, fine=0):
    return (RATIO if fine else 1.0) / (170e-12 + 10e-12 * band)


def probed():
    return {band: ring(band) for band in (31, 24, 16, 8, 0)}


def test_band_schedule_sizes_each_hold_from_the_probes():
    bench = model_bench()
    print("band schedule from probes of a ring 170 to 480 ps")
    steps, codes = bench.band_schedule(probed(), RATIO)

    # Every band at both ends, full scale up from band 0 and fine 0 back down, band 8 last
    assert sorted(codes) == sorted((band, fine) for band in range(32) for fine in (0, 1023))
    assert codes[:32] == [(band, 1023) for band in range(32)]
    assert codes[32:] == [(31, 0)] + [(band, 0) for band in range(30, -1, -1) if band != 8] + [(8, 0)]
    assert [(step.band, step.fine) for step in steps if step.measured] == codes
    assert (steps[0].band, steps[0].fine, steps[0].measured) == (0, 1023, False)

    # One fine change, full scale to fine 0 at band 31, held JUMP_S unmeasured
    changes = [step for before, step in zip(steps, steps[1:]) if step.fine != before.fine]
    assert [(step.band, step.fine, step.measured) for step in changes] == [(31, 0, False)]
    assert changes[0].hold == bench.dco_bench.JUMP_S

    # After the run's own lead, band 16 at full scale and band 15 at fine 0 are each led by LEAD_S unmeasured
    led = [(step.band, step.fine) for step, after in zip(steps, steps[1:])
           if not step.measured and step.hold == 2e-9 and (after.band, after.fine) == (step.band, step.fine)][1:]
    assert led == [(16, 1023), (15, 0)]
    assert sum(not step.measured for step in steps) == 4

    # Five periods at 0.9 of the expected frequency, the last hold padded to a whole reference period
    measured = [step for step in steps if step.measured]
    for step in measured[:-1]:
        assert step.hold == pytest.approx(5 / (0.9 * ring(step.band, step.fine)), rel=1e-9)
    assert measured[0].hold == pytest.approx(0.874486e-9, rel=1e-5)
    assert measured[32].hold == pytest.approx(2.666667e-9, rel=1e-5)
    assert 0 <= measured[-1].hold - 5 / (0.9 * ring(8)) < 4e-9
    total = sum(step.hold for step in steps)
    assert total / 4e-9 == pytest.approx(round(total / 4e-9), abs=1e-6)
    print(f"band run of {1e9 * total:.1f} ns")


@pytest.mark.parametrize("case", ["empty", "missing", "rising", "ratio"])
def test_band_schedule_rejects_garbled_probes(case):
    bench = model_bench()
    probes, ratio = probed(), RATIO
    if case == "empty":
        probes = {}
    elif case == "missing":
        del probes[8]
    elif case == "rising":
        probes[16], probes[24] = probes[24], probes[16]
    else:
        ratio = float("nan")
    with pytest.raises((MeasureError, ValueError)):
        bench.band_schedule(probes, ratio)


def stubbed_bands(monkeypatch, reading):
    """The model bench's band run with the probe and the hold run stubbed: the probe reads the ring,
    and the hold run reads each measured hold through reading(band, fine). Returns the ranges, the end
    state and the presets that the hold run started from."""
    bench = model_bench()
    started = []
    monkeypatch.setattr(bench.dco_bench, "probe", lambda folder, at, tag, bias, trim_code: (probed(), RATIO, "probed"))

    def hold_run(bench_name, name, at, steps, presets, **options):
        started.append(presets)
        return [reading(step.band, step.fine) if step.measured else None for step in steps], "banded"

    monkeypatch.setattr(bench.dco, "hold_run", hold_run)
    ranges, state = bench.bands(spice.corner("tt"), {"xdco.nbias": 0.3}, 9)
    return ranges, state, started


def test_bands_run_from_the_probe_and_pair_both_ends(monkeypatch, capsys):
    ranges, state, started = stubbed_bands(monkeypatch, ring)
    print("bands from a stubbed probe and hold run")
    assert started == ["probed"] and state == "banded"
    assert ranges == [pytest.approx((ring(band), ring(band, 1023)), rel=1e-12) for band in range(32)]
    assert "band 8 at fine 0 moved +0.0000 %" in capsys.readouterr().out


def test_bands_fail_when_a_band_is_out_of_order(monkeypatch):
    def swapped(band, fine):
        return ring({12: 13, 13: 12}.get(band, band), fine)

    with pytest.raises(MeasureError, match="do not fall"):
        stubbed_bands(monkeypatch, swapped)


def test_bands_fail_when_the_end_drifts_from_the_probe(monkeypatch):
    def drifted(band, fine):
        return ring(band, fine) * (1.02 if (band, fine) == (8, 0) else 1.0)

    with pytest.raises(spice.SimulationError, match="moved"):
        stubbed_bands(monkeypatch, drifted)


def test_nearest_band_takes_the_middle_of_the_two_ends():
    bench = model_bench()
    # By fine 0 alone band 2 is nearest 4 GHz, by full scale alone band 0, by the middle band 1
    ranges = [(3.70e9, 4.02e9), (3.90e9, 4.10e9), (3.99e9, 4.15e9)]
    assert bench.nearest_band(ranges) == 1
    assert bench.nearest_band(ranges[::-1]) == 1
