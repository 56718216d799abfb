"""Command line of the dco bench"""

import pytest

from mahtix import dco, spice
from mahtix.measure import MeasureError

import bench_module


def dco_bench():
    return bench_module.load("dco")


def test_no_options_leave_the_corner_alone(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    bench = dco_bench()
    args = bench.arguments(["--corner", "ss"])

    assert bench.overrides(args) == {}
    assert args.runs == "dco"
    at = spice.corner(args.corner, **bench.overrides(args))
    limits = spice.corners()["ss"]
    assert (at.vdd, at.temp, at.params) == (limits.vdd, limits.temp, limits.params)


def test_options_reach_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    bench = dco_bench()
    args = bench.arguments(["--corner", "ff", "--temp", "125", "--vdd", "0.665", "--rscale", "1.2", "--cscale", "0.9",
                            "--runs", "dco_ff_hot_low"])
    at = spice.corner(args.corner, **bench.overrides(args))

    assert at.process == "ff"
    assert (at.vdd, at.temp) == (0.665, 125.0)
    # Unequal scales catch a swapped pair
    assert (at.params["rscale"], at.params["cscale"]) == (1.2, 0.9)
    assert at.params["cwire"] == spice.corners()["ff"].params["cwire"]
    assert args.runs == "dco_ff_hot_low"


def test_one_option_changes_only_its_own_setting(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    bench = dco_bench()
    assert bench.overrides(bench.arguments(["--cscale", "1.2"])) == {"cscale": 1.2}
    assert bench.overrides(bench.arguments(["--temp", "-40"])) == {"temp": -40.0}


@pytest.mark.parametrize("option", [["--vdd", "0"], ["--rscale", "-1.2"], ["--cscale", "nan"], ["--temp", "-300"]])
def test_settings_out_of_range_fail(option):
    bench = dco_bench()
    with pytest.raises(ValueError):
        bench.overrides(bench.arguments(option))


def test_garbled_setting_fails():
    bench = dco_bench()
    with pytest.raises(SystemExit):
        bench.arguments(["--vdd", "0.665V"])


def test_settle_passes_band_fine_and_trim_in_order(monkeypatch):
    bench = dco_bench()
    calls = []
    monkeypatch.setattr(bench.dco, "settle_bias",
                        lambda folder, at, band, fine, presets, **options: calls.append((band, fine, presets, options)))
    bench.settle("dco", None, None, (16, 512, 8))
    bench.settle("dco", None, {"xdco.nbias": 0.3}, (31, 0, 5))

    steps = {"chunk": bench.BIAS_CHUNK_S, "step": bench.BIAS_STEP_S}
    assert calls == [(16, 512, None, {"first": dco.BIAS_SETTLE_S, **steps, "trim": 8}),
                     (31, 0, {"xdco.nbias": 0.3}, {"first": bench.BIAS_CHUNK_S, **steps, "trim": 5})]
    with pytest.raises(ValueError):
        bench.settle("dco", None, None, (31, 0))


def searched_sweep(monkeypatch, code, passed):
    """The dco bench's sweep of one mode with the settling runs and the trim search stubbed, stopped at
    the probe run. Returns the codes that the bias settled at and the trim code of the probe."""
    bench = dco_bench()
    settled, probed = [], []
    monkeypatch.setattr(bench, "settle", lambda folder, at, presets, codes: settled.append((presets, codes)) or {})
    monkeypatch.setattr(bench.trim, "searched", lambda folder, at, bias: (code, passed, bias, []))

    def probe(folder, at, tag, bias, trim_code):
        probed.append(trim_code)
        raise MeasureError("probe not run")

    monkeypatch.setattr(bench, "probe", probe)
    with pytest.raises(MeasureError) as error:
        bench.sweep("dco", spice.corner("tt"), 0, None)
    return settled, probed, str(error.value)


def test_sweep_runs_at_the_searched_code_from_the_reset_bias(monkeypatch):
    settled, probed, _ = searched_sweep(monkeypatch, 5, True)
    assert settled == [(None, (16, 512, 8)), ({}, (31, 0, 5))]
    assert probed == [5]


def test_a_failed_trim_search_leaves_the_mode_without_figures(monkeypatch, capsys):
    bench = dco_bench()
    settled = []
    monkeypatch.setattr(bench, "settle", lambda folder, at, presets, codes: settled.append(codes) or {"reset": 1})
    monkeypatch.setattr(bench.trim, "searched", lambda folder, at, bias: (15, False, bias, []))
    monkeypatch.setattr(bench, "probe", lambda *args: pytest.fail("a failed search must not probe the bands"))
    reset, figures = bench.sweep("dco", spice.corner("tt"), 1, None)
    assert figures is None and reset == {"reset": 1}
    assert settled == [(16, 512, 8)]
    assert "fb: the trim search failed at code 15" in capsys.readouterr().out


def test_main_prints_only_the_modes_whose_search_passed(monkeypatch, capsys):
    bench = dco_bench()
    figures = {"ranges": [(4.9e9, 5.3e9), (4.5e9, 4.95e9), (3.9e9, 4.6e9), (3.2e9, 4.0e9), (2.9e9, 3.3e9)],
               "first": 0, "lowest": 2.9e9, "highest": 5.3e9, "trim": 9}
    results = iter([({}, figures), ({}, None)])
    monkeypatch.setattr(bench, "sweep", lambda folder, at, mode, presets: next(results))
    monkeypatch.setattr(bench.sys, "argv", ["dco.py", "--corner", "tt"])
    bench.main()
    printed = capsys.readouterr().out
    assert "rs_trim_passed = 1" in printed and "fb_trim_passed = 0" in printed
    assert "rs_fmin_ghz = 2.9000" in printed and "rs_trim_code = 9" in printed
    assert "fb_fmin_ghz" not in printed and "fb_overlap_pct" not in printed


@pytest.mark.parametrize("periods", [None, 3])
def test_schedule_holds_the_periods_asked_for(periods):
    bench = dco_bench()
    print(f"span schedule at {periods or 'the default'} periods a hold")
    # Period linear in the band, 200 ps at band 0 to 510 ps at band 31, and 10 % faster at full scale
    expected = [1 / (200e-12 + 10e-12 * band) for band in range(dco.BANDS)]
    options = {} if periods is None else {"periods": periods}
    steps, codes = bench.schedule(expected, 1.1, 10, 20, **options)

    measured = {(step.band, step.fine): step.hold for step in steps if step.measured}
    assert sorted(measured) == sorted(codes)
    count = periods or 5
    assert measured[(31, 0)] == pytest.approx(count * 510e-12 / 0.9, rel=1e-9)
    assert measured[(0, 1023)] == pytest.approx(count * 200e-12 / (0.9 * 1.1), rel=1e-9)
    expected[15] = 0.0
    with pytest.raises(ValueError):
        bench.schedule(expected, 1.1, 10, 20, **options)
