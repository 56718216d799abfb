from pathlib import Path

import pytest

from mahtix import flow_reports
from mahtix.flow_reports import design_area, ReportError

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def swap_rows(text, first, second):
    lines = text.splitlines()
    a, b = lines.index(first), lines.index(second)
    lines[a], lines[b] = lines[b], lines[a]
    return "\n".join(lines) + "\n"


def test_slacks_of_a_known_log():
    figures = flow_reports.slacks(case("timing.log"))
    assert figures == {
        "setup_slack_slow_ns": pytest.approx(0.8358),
        "hold_slack_slow_ns": pytest.approx(0.0418),
        "setup_slack_fast_ns": pytest.approx(0.9261),
        "hold_slack_fast_ns": pytest.approx(0.0084),
    }


def test_worst_slack_in_either_order():
    lines = ["Group                                    Slack",
             "----------------------------------------------",
             "path delay                              0.5000",
             "ref_clk                                -0.0200"]
    assert flow_reports.worst_slack(lines, "setup slow") == pytest.approx(-0.02)
    lines[2], lines[3] = lines[3], lines[2]
    assert flow_reports.worst_slack(lines, "setup slow") == pytest.approx(-0.02)


def test_slacks_keep_the_corners_apart():
    text = case("timing.log")
    swapped = text.replace("== setup slow", "== setup tmp").replace("== setup fast", "== setup slow")
    figures = flow_reports.slacks(swapped.replace("== setup tmp", "== setup fast"))
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.9261)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.8358)


def test_power_of_a_known_log():
    assert flow_reports.power_mw(case("timing.log")) == pytest.approx(0.44957, abs=1e-5)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("== hold fast\n", ""),
    lambda text: text.replace("== end\n", ""),
    lambda text: text.replace(" time 1ns", " time 1ps"),
    lambda text: text.replace("div_clk                                 3.5953", "div_clk                                 n/a"),
    lambda text: text.replace("== end\n", "== setup slow\n== end\n"),
])
def test_garbled_timing_log_fails(garble):
    with pytest.raises(ReportError):
        flow_reports.slacks(garble(case("timing.log")))


def test_empty_slack_table_fails():
    with pytest.raises(ReportError):
        flow_reports.worst_slack(["Group    Slack", "---------"], "hold fast")


def test_garbled_power_fails():
    text = case("timing.log")
    with pytest.raises(ReportError):
        flow_reports.power_mw(text.replace("== power typical", "== power slow"))
    total = [line for line in text.splitlines() if line.startswith("Total ")][0]
    with pytest.raises(ReportError):
        flow_reports.power_mw(text.replace(total, total.replace("e-04", "e-03", 1)))


def test_route_violations_counted():
    assert flow_reports.route_violations(case("route_drc.rpt"), case("route.log")) == 2


def test_clean_route():
    log = case("route.log").replace("= 2.", "= 0.")
    assert flow_reports.route_violations("", log) == 0


def test_route_report_and_log_must_agree():
    with pytest.raises(ReportError):
        flow_reports.route_violations("", case("route.log"))
    with pytest.raises(ReportError):
        flow_reports.route_violations(case("route_drc.rpt"), "[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(ReportError):
        flow_reports.route_violations("garbled\n", case("route.log").replace("= 2.", "= 0."))


def test_empty_reports_fail():
    with pytest.raises(ReportError):
        flow_reports.slacks("")
    with pytest.raises(ReportError):
        flow_reports.power_mw("")
    with pytest.raises(ReportError):
        flow_reports.route_violations("", "")


def test_design_area_takes_the_last_line():
    report = "Design area 356 um^2 44% utilization.\nother\nDesign area 384 um^2 47% utilization.\n"
    assert design_area(report) == (384.0, 47.0)


@pytest.mark.parametrize("report", ["", "Design area um^2 47% utilization.\n", "Design area 384 um^2 147% utilization.\n",
                                    "Design area 0 um^2 47% utilization.\n"])
def test_garbled_design_area_fails(report):
    with pytest.raises(ReportError):
        design_area(report)
