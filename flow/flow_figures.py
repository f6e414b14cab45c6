#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow_figures.py  -  slack and violations from the flow's reports
# ---------------------------------------------------------------------------
import json
import math
import os
import re
import sys

# flow folders under the work folder
PLATFORM = "ihp-sg13g2"
DESIGN   = "sopra_ctrl"
VARIANT  = "base"
CORNERS  = ("slow", "fast")

# largest slack taken as timed, eight periods
LARGEST_SLACK_NS = 1000.0

# metrics keys
FINISH_SETUP  = "finish__timing__setup__ws"
FINISH_HOLD   = "finish__timing__hold__ws"
ROUTE_DRC     = "detailedroute__route__drc_errors"
ROUTE_ANTENNA = "detailedroute__antenna__violating__nets"

# corner slack report lines
SLACK_LINE = re.compile(r"^(corner|setup_ns|hold_ns)\s+(\S+)$")

# detailed route DRC report lines
DRC_TYPE    = re.compile(r"^violation type: \S.*$")
DRC_SOURCES = re.compile(r"^\s+srcs:.*$")
DRC_BOX     = re.compile(r"^\s+bbox = \(.*\) - \(.*\) on Layer \S+$")


class FlowError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


# A timer reports a path-less slack as about 1e30: that is no figure.
def slack_value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
        raise FlowError(f"{where}: '{text}' is no slack")
    return value


def whole(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{where}: '{value}' is not a count")
    return value


# corner slack, from corner_slack.tcl
def corner_slacks(reports, corner):
    path = os.path.join(reports, f"6_slack_{corner}.rpt")
    fields = {}
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FlowError(f"{path}: unread line '{line}'")
        key, value = match.groups()
        if key in fields:
            raise FlowError(f"{path}: {key} twice")
        fields[key] = value
    for key in ("corner", "setup_ns", "hold_ns"):
        if key not in fields:
            raise FlowError(f"{path}: no {key}")
    if fields["corner"] != corner:
        raise FlowError(f"{path}: corner {fields['corner']}, not {corner}")
    setup = slack_value(fields["setup_ns"], f"{path} setup_ns")
    hold = slack_value(fields["hold_ns"], f"{path} hold_ns")
    return setup, hold


# metrics json of one flow step
def metrics(logs, step):
    path = os.path.join(logs, f"{step}.json")
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return path, data


def metric(data, path, key):
    if key not in data:
        raise FlowError(f"{path}: no {key}")
    return data[key]


# violation count of the DRC report, one entry of three lines each
def drc_entries(path):
    count = 0
    expected = "type"
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        if expected == "sources" and DRC_SOURCES.match(line):
            expected = "box"
        elif expected == "box" and DRC_BOX.match(line):
            expected = "type"
        elif expected == "type" and DRC_TYPE.match(line):
            count += 1
            expected = "sources"
        else:
            raise FlowError(f"{path}: unread line '{line}'")
    if expected != "type":
        raise FlowError(f"{path}: last entry cut short")
    return count


def figures(work):
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, VARIANT)
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, VARIANT)

    # each corner alone, then the flow's own worst over both
    slacks = []
    for corner in CORNERS:
        slacks.extend(corner_slacks(reports, corner))
    finish_path, finish = metrics(logs, "6_report")
    for key in (FINISH_SETUP, FINISH_HOLD):
        value = metric(finish, finish_path, key)
        slacks.append(slack_value(str(value), f"{finish_path} {key}"))

    # routing DRC, the metric and the report must agree
    route_path, route = metrics(logs, "5_2_route")
    drc = whole(metric(route, route_path, ROUTE_DRC), f"{route_path} {ROUTE_DRC}")
    drc_path = os.path.join(reports, "5_route_drc.rpt")
    listed = drc_entries(drc_path)
    if listed != drc:
        raise FlowError(f"{drc_path}: {listed} entries, metrics say {drc}")

    # antenna check after routing; its report is empty when clean
    antenna = whole(metric(route, route_path, ROUTE_ANTENNA), f"{route_path} {ROUTE_ANTENNA}")
    antenna_path = os.path.join(reports, "drt_antennas.log")
    antenna_text = read_text(antenna_path)
    if bool(antenna_text.strip()) != (antenna > 0):
        raise FlowError(f"{antenna_path}: report and metrics ({antenna}) disagree")

    return min(slacks), drc + antenna


def main(arguments):
    if len(arguments) != 1:
        print("usage: flow_figures.py WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        slack, violations = figures(arguments[0])
    except FlowError as error:
        print(f"flow_figures.py: {error}", file=sys.stderr)
        return 1
    print(f"slack_ns = {slack:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
