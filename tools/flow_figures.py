#!/usr/bin/env python3
# ----------------------------------------------------------------------
# flow_figures.py    Slack and violations from the ORFS reports
# ----------------------------------------------------------------------
"""Print setup_slack_ns, hold_slack_ns and violations of a finished ORFS
run from its reports, or exit with status 1 and print no figure."""
import pathlib
import re
import sys

CORNERS = ("slow", "fast")

TITLE = re.compile(r"^(\S+) report_checks -path_delay (max|min)$")
GROUP = re.compile(r"^(\S+)\s+(-?\d+\.\d+)$")
ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", re.M)
FINISH_COUNTS = ("max slew", "max fanout", "max cap", "setup", "hold")


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------
def corner_slacks(text):
    """Worst slack of each (corner, max|min) section of 6_corners.rpt."""
    slacks = {}
    section = None
    for line in text.splitlines():
        line = line.strip()
        if not line or set(line) <= {"=", "-"} or line.split() == ["Group", "Slack"]:
            continue
        title = TITLE.match(line)
        if title:
            section = (title.group(1), title.group(2))
            if section in slacks:
                raise ReportError(f"section {section} appears twice")
            slacks[section] = None
            continue
        group = GROUP.match(line)
        if not group or section is None:
            raise ReportError(f"unparsed line in the corner report: {line!r}")
        slack = float(group.group(2))
        if slacks[section] is None or slack < slacks[section]:
            slacks[section] = slack
    return slacks


def worst_slack(slacks, delay, corners=CORNERS):
    values = []
    for corner in corners:
        slack = slacks.get((corner, delay))
        if slack is None:
            raise ReportError(f"no {delay} slack for corner {corner}")
        values.append(slack)
    return min(values)


# ----------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------
def drc_count(text):
    return len(re.findall(r"^violation type: ", text, re.M))


def layout_drc_count(text):
    """Items of the KLayout DRC of the final GDS, as the flow counts them."""
    if not re.fullmatch(r"\d+\n?", text):
        raise ReportError(f"unparsed KLayout DRC count: {text[:40]!r}")
    return int(text)


def antenna_count(log):
    """Net violations of the last antenna check in the route log."""
    found = ANTENNA.findall(log)
    if not found:
        raise ReportError("no antenna check in the route log")
    return int(found[-1])


def finish_counts(text):
    counts = {}
    for name in FINISH_COUNTS:
        found = re.findall(rf"^{name} violation count (\d+)$", text, re.M)
        if len(found) != 1:
            raise ReportError(f"no single '{name} violation count' in the final report")
        counts[name] = int(found[0])
    return counts


# ----------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------
def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def figures(reports, logs):
    reports, logs = pathlib.Path(reports), pathlib.Path(logs)
    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    drc = drc_count(read(reports / "5_route_drc.rpt"))
    layout_drc = layout_drc_count(read(reports / "6_drc_count.rpt"))
    antenna = antenna_count(read(logs / "5_2_route.log"))
    finish = finish_counts(read(reports / "6_finish.rpt"))
    parts = {"routing drc": drc, "klayout drc": layout_drc, "antenna nets": antenna} | finish
    return {
        "setup_slack_ns": worst_slack(slacks, "max"),
        "hold_slack_ns":  worst_slack(slacks, "min"),
        "violations":     sum(parts.values()),
    }, parts


def main(argv):
    if len(argv) != 3:
        print("usage: flow_figures.py REPORTS_DIR LOG_DIR", file=sys.stderr)
        return 1
    try:
        values, parts = figures(argv[1], argv[2])
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print("violations by kind: " + ", ".join(f"{name} {count}" for name, count in parts.items()),
          file=sys.stderr)
    print(f"setup_slack_ns = {values['setup_slack_ns']:.2f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.2f}")
    print(f"violations = {values['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
