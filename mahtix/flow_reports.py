"""Figures of the routed logic from the flow's reports"""
import re

CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(RuntimeError):
    """A report that is missing, garbled or short of a figure."""


def sections(text):
    """The timing log's sections as {title: lines}, each title once, the log ending at '== end'."""
    found = {}
    title = None
    ended = False
    for line in text.splitlines():
        if line.startswith("== "):
            title = line[3:].strip()
            if title == "end":
                ended = True
                break
            if title in found:
                raise ReportError(f"the timing log has two sections '{title}'")
            found[title] = []
        elif title is not None:
            found[title].append(line)
    if not ended:
        raise ReportError("the timing log stops before '== end'")
    return found


def section(found, title):
    if title not in found:
        raise ReportError(f"the timing log has no section '{title}'")
    return found[title]


def check_units(text):
    """The slack tables must be in ns, which the timing script sets after reading the SDC in ps."""
    units = re.findall(r"^\s*time 1(\w+)$", text, re.MULTILINE)
    if units != ["ns"]:
        raise ReportError(f"the timing log gives its time unit as {units}, not once as ns")


def worst_slack(lines, title):
    """The lowest slack of a 'slack_only' table (a group and its slack on each line)."""
    rows = [line for line in lines if line.strip()]
    if len(rows) < 3 or rows[0].split() != ["Group", "Slack"] or set(rows[1].strip()) != {"-"}:
        raise ReportError(f"section '{title}' has no slack table")
    slacks = []
    for row in rows[2:]:
        match = re.fullmatch(rf"(\S.*?)\s+({NUMBER})", row.strip())
        if not match:
            raise ReportError(f"section '{title}' has an unread line: {row!r}")
        slacks.append(float(match.group(2)))
    return min(slacks)


def slacks(text):
    """Worst setup and hold slack at each corner, in ns, as the bench's figures."""
    check_units(text)
    found = sections(text)
    figures = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            title = f"{check} {corner}"
            figures[f"{check}_slack_{corner}_ns"] = worst_slack(section(found, title), title)
    return figures


def power_mw(text):
    """Total power of the 'power typical' section, in mW."""
    lines = section(sections(text), "power typical")
    header = [line for line in lines if "Power (Watts)" in line]
    totals = [line for line in lines if line.split()[:1] == ["Total"]]
    if len(header) != 1 or len(totals) != 1:
        raise ReportError("section 'power typical' has no single power table in watts")
    match = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%", totals[0].strip())
    if not match:
        raise ReportError(f"section 'power typical' has an unread total: {totals[0]!r}")
    internal, switching, leakage, total = (float(value) for value in match.groups())
    if abs(internal + switching + leakage - total) > 0.01 * abs(total) + 1e-12:
        raise ReportError(f"the power total {total} W is not the sum of its parts")
    return total * 1e3


def route_violations(report, log):
    """Violations that detailed routing left, counted in its DRC report, which must agree with the
    last count in the routing log."""
    counted = len(re.findall(r"^violation type:", report, re.MULTILINE))
    logged = re.findall(r"Number of violations = (\d+)", log)
    if not logged:
        raise ReportError("the routing log gives no count of violations")
    if int(logged[-1]) != counted:
        raise ReportError(f"the routing log ends with {logged[-1]} violations, the DRC report lists {counted}")
    if counted == 0 and report.strip():
        raise ReportError("the DRC report lists no violation but is not empty")
    return counted


def design_area(report):
    """Standard-cell area in um2 and utilisation in percent from the last 'Design area' line of a report."""
    found = re.findall(r"^Design area ([\d.]+) um\^2 ([\d.]+)% utilization\.$", report, re.MULTILINE)
    if not found:
        raise ReportError("the report gives no design area")
    area, share = (float(value) for value in found[-1])
    if not (area > 0 and 0 < share <= 100):
        raise ReportError(f"a design area of {area} um2 at {share} % cannot be right")
    return area, share
