"""Command line of the dco bench"""
import importlib.util
from pathlib import Path

import pytest

from mahtix import spice


def dco_bench():
    path = Path(__file__).resolve().parent.parent / "benches" / "dco.py"
    spec = importlib.util.spec_from_file_location("dco_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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
