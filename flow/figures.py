"""Figures of the routed logic, read from the ORFS reports that flow/run.sh leaves."""

import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
STAGE_PATH = Path("ihp-sg13g2") / "robgear_logic" / "base"

# The corner tables print three decimals, the metrics full precision.
AGREEMENT_NS = 0.001

RULE = re.compile(r"^={20,}$")
DASHES = re.compile(r"^-{20,}$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_ROW = re.compile(rf"^(\S+)\s+({NUMBER})$")
UNROUTED = re.compile(r"^unrouted nets (\d+)$")
VIOLATION = re.compile(r"^violation type: \S.*$")
VIOLATION_SOURCES = re.compile(r"^\s+srcs:.*$")
VIOLATION_BOX = re.compile(rf"^\s+bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+$")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")


class ReportError(RuntimeError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def sections(text, source):
    """Each titled section of an ORFS-style report, as its title and its body lines."""
    found = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        if not RULE.match(lines[index].strip()):
            if lines[index].strip():
                raise ReportError(f"{source}: line {index + 1} lies outside any section: {lines[index]!r}")
            index += 1
            continue
        if index + 2 >= len(lines) or not DASHES.match(lines[index + 2].strip()):
            raise ReportError(f"{source}: section at line {index + 1} has no title and rule")
        title = lines[index + 1].strip()
        if title in found:
            raise ReportError(f"{source}: section {title!r} appears twice")
        body = []
        index += 3
        while index < len(lines) and not RULE.match(lines[index].strip()):
            body.append(lines[index])
            index += 1
        found[title] = body
    return found


def worst_of_table(body, title):
    """The least slack of a report_checks -format slack_only table."""
    rows = [line.strip() for line in body if line.strip()]
    if len(rows) < 2 or rows[0].split() != ["Group", "Slack"] or not DASHES.match(rows[1]):
        raise ReportError(f"section {title!r} holds no slack table")
    slacks = []
    for row in rows[2:]:
        match = SLACK_ROW.match(row)
        if not match:
            raise ReportError(f"section {title!r}: unreadable row {row!r}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise ReportError(f"section {title!r}: slack {row!r} is not finite")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"section {title!r} lists no path group")
    return min(slacks)


def final_checks(text, source="6_final_checks.rpt"):
    """Setup and hold slack at each corner, and the unrouted nets, from the final checks."""
    found = sections(text, source)
    slack = {}
    for corner in CORNERS:
        for delay in ("max", "min"):
            title = f"{corner} report_checks -path_delay {delay}"
            if title not in found:
                raise ReportError(f"{source} has no section {title!r}")
            slack[corner, delay] = worst_of_table(found[title], title)
    if "unrouted nets" not in found:
        raise ReportError(f"{source} has no section 'unrouted nets'")
    counts = [line.strip() for line in found["unrouted nets"] if line.strip()]
    match = UNROUTED.match(counts[0]) if len(counts) == 1 else None
    if not match:
        raise ReportError(f"{source}: unreadable unrouted count {counts!r}")
    return slack, int(match.group(1))


def drc_violations(text, source="5_route_drc.rpt"):
    """Violations in the detailed router's DRC report; an empty report is a clean route."""
    count = 0
    expect_box = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            if expect_box:
                raise ReportError(f"{source}: line {number} starts a violation before the last one's box")
            count += 1
            expect_box = True
        elif VIOLATION_SOURCES.match(line) and expect_box:
            continue
        elif VIOLATION_BOX.match(line) and expect_box:
            expect_box = False
        else:
            raise ReportError(f"{source}: unreadable line {number}: {line!r}")
    if expect_box:
        raise ReportError(f"{source}: the last violation has no box")
    return count


def antenna_violations(route_log, antenna_report, source="5_2_route.log"):
    """Nets that break the antenna rule in the flow's last check_antennas after routing."""
    counts = [int(match.group(1)) for match in map(ANTENNA_NETS.match, route_log.splitlines()) if match]
    if not counts:
        raise ReportError(f"{source} holds no check_antennas result")
    count = counts[-1]
    if (count == 0) != (antenna_report.strip() == ""):
        raise ReportError(f"{source} counts {count} antenna nets, which its report file contradicts")
    return count


def metric(metrics, key, source="6_report.json"):
    if key not in metrics:
        raise ReportError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{source}: {key} is {value!r}, not a number")
    return float(value)


def figures(checks_text, drc_text, route_log, antenna_report, metrics_text):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"6_report.json is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError("6_report.json holds no metrics table")

    slack, unrouted = final_checks(checks_text)
    setup = min(slack[corner, "max"] for corner in CORNERS)
    hold = min(slack[corner, "min"] for corner in CORNERS)

    # Both reports come from one session on the same parasitics, so they must agree.
    for name, worst, key in (("setup", setup, "finish__timing__setup__ws"),
                             ("hold", hold, "finish__timing__hold__ws")):
        overall = metric(metrics, key)
        if abs(worst - overall) > AGREEMENT_NS:
            raise ReportError(f"worst {name} slack {worst:.3f} ns at the corners, {overall:.3f} ns in 6_report.json")

    drc = drc_violations(drc_text)
    antenna = antenna_violations(route_log, antenna_report)
    values = {f"setup_{corner}_ns": slack[corner, "max"] for corner in CORNERS}
    values |= {f"hold_{corner}_ns": slack[corner, "min"] for corner in CORNERS}
    values |= {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "drc_violations": drc,
        "antenna_violations": antenna,
        "unrouted_nets": unrouted,
        "violations": drc + antenna + unrouted,
        "cell_count": int(metric(metrics, "finish__design__instance__count__stdcell")),
        "area_um2": metric(metrics, "finish__design__instance__area__stdcell"),
        "die_area_um2": metric(metrics, "finish__design__die__area"),
    }
    return values


def report_paths(work):
    reports = work / "reports" / STAGE_PATH
    logs = work / "logs" / STAGE_PATH
    return (reports / "6_final_checks.rpt", reports / "5_route_drc.rpt", logs / "5_2_route.log",
            reports / "drt_antennas.log", logs / "6_report.json")


def main():
    work = Path(os.environ.get("FLOW_WORK", ROOT / "build" / "flow"))
    values = figures(*(read(path) for path in report_paths(work)))
    for name, value in values.items():
        text = f"{value:.3f}" if isinstance(value, float) else str(value)
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        sys.exit(1)
