"""Setup and hold slack and the detailed router's violations, read from the reports of flow/run."""

import argparse
import re
import sys

UNIT = re.compile(r"^\s*time\s+1(?P<scale>\w?)s\s*$")
SECTION = re.compile(r"^corner (?P<corner>\S+) (?P<check>setup|hold)\s*$")
SLACK = re.compile(r"^\s*(?P<value>\S+)\s+slack \((?P<verdict>MET|VIOLATED)\)\s*$")
NANOSECONDS = {"p": 1e-3, "n": 1.0, "u": 1e3}
VIOLATION = re.compile(r"^violation type: \S")
BBOX = re.compile(r"^\s+bbox = \(")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (?P<count>\d+)\.")


class ReportError(ValueError):
    pass


def _read(path, what):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as err:
        raise ReportError(f"no {what}: {err}") from None


def corner_slacks(path, corners=("slow", "fast")):
    """Worst slack in ns of each (corner, check) section of the corner report."""
    scale = None
    worst = {}
    section = None
    for line in _read(path, "slack report").splitlines():
        unit = UNIT.match(line)
        if unit:
            if unit["scale"] not in NANOSECONDS:
                raise ReportError(f"{path}: unknown time unit {line.strip()!r}")
            scale = NANOSECONDS[unit["scale"]]
            continue
        header = SECTION.match(line)
        if header:
            section = (header["corner"], header["check"])
            worst.setdefault(section, None)
            continue
        if "slack" not in line or "(" not in line:
            continue
        slack = SLACK.match(line)
        if not slack or section is None:
            raise ReportError(f"{path}: unreadable slack line {line.strip()!r}")
        if scale is None:
            raise ReportError(f"{path}: slack before the time unit")
        try:
            value = float(slack["value"]) * scale
        except ValueError:
            raise ReportError(f"{path}: slack {slack['value']!r} is not a number") from None
        if (value < 0) != (slack["verdict"] == "VIOLATED"):
            raise ReportError(f"{path}: slack {slack['value']} marked {slack['verdict']}")
        if worst[section] is None or value < worst[section]:
            worst[section] = value
    for corner in corners:
        for check in ("setup", "hold"):
            if worst.get((corner, check)) is None:
                raise ReportError(f"{path}: no {check} slack at the {corner} corner")
    return worst


def worst_slack(slacks, check):
    """The worst slack of one check over every corner, with the corner that sets it."""
    found = [(value, corner) for (corner, kind), value in slacks.items() if kind == check and value is not None]
    if not found:
        raise ReportError(f"no {check} slack")
    value, corner = min(found)
    return corner, value


def route_violations(drc_path, log_path):
    """Violations in the router's DRC report, which must agree with the last count in its log.

    A clean route leaves the report empty, so the log's count is what tells a clean route from a lost report."""
    count = 0
    open_entry = False
    for line in _read(drc_path, "route report").splitlines():
        if not line.strip():
            continue
        if VIOLATION.match(line):
            if open_entry:
                raise ReportError(f"{drc_path}: violation without a bbox")
            count += 1
            open_entry = True
        elif line[0] in " \t":
            if not open_entry:
                raise ReportError(f"{drc_path}: unreadable line {line.strip()!r}")
            if BBOX.match(line):
                open_entry = False
        else:
            raise ReportError(f"{drc_path}: unreadable line {line.strip()!r}")
    if open_entry:
        raise ReportError(f"{drc_path}: violation without a bbox")

    counts = ROUTE_COUNT.findall(_read(log_path, "route log"))
    if not counts:
        raise ReportError(f"{log_path}: no violation count from the detailed router")
    if int(counts[-1]) != count:
        raise ReportError(f"{drc_path} lists {count} violations, {log_path} counts {counts[-1]}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slack", required=True, help="corner report, 6_corner_slack.rpt")
    parser.add_argument("--route", required=True, help="detailed router's report, 5_route_drc.rpt")
    parser.add_argument("--route-log", required=True, help="detailed router's log, 5_2_route.log")
    parser.add_argument("--corners", default="slow,fast")
    args = parser.parse_args(argv)

    status = 0
    try:
        slacks = corner_slacks(args.slack, tuple(args.corners.split(",")))
        for check in ("setup", "hold"):
            corner, value = worst_slack(slacks, check)
            print(f"{check}_slack_ns = {value:.4f}")
            print(f"worst {check} at the {corner} corner", file=sys.stderr)
    except ReportError as err:
        print(err, file=sys.stderr)
        status = 1
    try:
        print(f"route_violations = {route_violations(args.route, args.route_log)}")
    except ReportError as err:
        print(err, file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
