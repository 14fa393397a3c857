# ==============================================================================
# flow_report.py  Flow figures from the router and timer reports
# ==============================================================================

import argparse
import math
import re
import sys

CORNERS = ("slow", "fast")

# OpenSTA gives 1e30 as the slack of a check that has no path.
SLACK_BOUND_NS = 1000.0

MARKER_LINE = re.compile(r"violation type: \S.*")
SOURCE_LINE = re.compile(r"\tsrcs:( \S+)*\s*")
BOX_LINE    = re.compile(r"\tbbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\)"
                         r" on Layer \S+\s*")

ROUTER_COUNT  = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class FlowReportError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def route_markers(text):
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowReportError(f"{len(lines)} lines, not whole markers of three")

    for start in range(0, len(lines), 3):
        marker, sources, box = lines[start:start + 3]
        if not (MARKER_LINE.fullmatch(marker) and SOURCE_LINE.fullmatch(sources)
                and BOX_LINE.fullmatch(box)):
            raise FlowReportError(f"marker at line {start + 1} is not understood")
    return len(lines) // 3


def route_log_counts(text):
    router = ROUTER_COUNT.findall(text)
    antenna = ANTENNA_COUNT.findall(text)
    if not router:
        raise FlowReportError("no violation count of the detailed router")
    if not antenna:
        raise FlowReportError("no antenna check")
    return int(router[-1]), int(antenna[-1])


def violations(drc_text, log_text):
    markers = route_markers(drc_text)
    counted, antennas = route_log_counts(log_text)
    if markers != counted:
        raise FlowReportError(f"{markers} markers in the report, {counted} in the router's log")
    return markers + antennas


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def corner_slack(text):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name, value = name.strip(), value.strip()
        if not equals or name not in ("corner", "setup_slack_ns", "hold_slack_ns"):
            raise FlowReportError(f"line {number} is not understood")
        if name in values:
            raise FlowReportError(f"{name} given twice")
        values[name] = value

    missing = {"corner", "setup_slack_ns", "hold_slack_ns"} - set(values)
    if missing:
        raise FlowReportError(f"no {', '.join(sorted(missing))}")

    for name in ("setup_slack_ns", "hold_slack_ns"):
        try:
            values[name] = float(values[name])
        except ValueError:
            raise FlowReportError(f"{name} is not a number") from None
        if not math.isfinite(values[name]) or abs(values[name]) >= SLACK_BOUND_NS:
            raise FlowReportError(f"{name} of {values[name]} ns means no constrained path")
    return values


def worst_slack(reports):
    corners = [report["corner"] for report in reports]
    if sorted(corners) != sorted(CORNERS):
        raise FlowReportError(f"corners {', '.join(corners)}, expected {' and '.join(CORNERS)}")
    setup = min(report["setup_slack_ns"] for report in reports)
    hold  = min(report["hold_slack_ns"] for report in reports)
    return setup, hold


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def read(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowReportError(f"{what}: {error.strerror} ({path})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow_report")
    parser.add_argument("--drc", required=True, help="detailed router's marker report")
    parser.add_argument("--route-log", required=True, help="log of the routing step")
    parser.add_argument("slack", nargs="+", help="one slack report for each corner")
    arguments = parser.parse_args(argv)

    try:
        count = violations(read(arguments.drc, "route report"),
                           read(arguments.route_log, "route log"))
        reports = []
        for path in arguments.slack:
            try:
                reports.append(corner_slack(read(path, "slack report")))
            except FlowReportError as error:
                raise FlowReportError(f"{path}: {error}") from None
        setup, hold = worst_slack(reports)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"violations = {count}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
