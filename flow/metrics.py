import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DRC_REPORT = "5_route_drc.rpt"

TIME_UNITS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
UNIT_LINE = re.compile(r"^\s*time\s+(\d*\.?\d*)\s*(ps|ns|us)\s*$")
CORNER_LINE = re.compile(r"^corner\s+(\S+)\s*$")
SLACK_LINES = {side: re.compile(rf"^worst slack {side}\s+(\S+)\s*$") for side in ("max", "min")}
UNROUTED_LINE = re.compile(r"^unrouted nets\s+(\S+)\s*$")

VIOLATION_LINE = re.compile(r"^violation type:\s*\S.*$")
SOURCES_LINE = re.compile(r"^\s+srcs:.*$")
BOX_LINE = re.compile(r"^\s+bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+\s*$")


class MetricsError(Exception):
    pass


def only_match(pattern, lines, what, path):
    found = [match for match in map(pattern.match, lines) if match]
    if len(found) != 1:
        raise MetricsError(f"{path}: expected one {what} line, found {len(found)}")
    return found[0]


def number(text, what, path):
    try:
        value = float(text)
    except ValueError:
        raise MetricsError(f"{path}: {what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MetricsError(f"{path}: {what} is {text}")
    return value


def read_timing(path, corner):
    """Worst setup and hold slack in ns, and the unrouted net count, of one corner's report."""
    if not path.is_file():
        raise MetricsError(f"{path}: missing")
    lines = path.read_text().splitlines()

    named = only_match(CORNER_LINE, lines, "corner", path).group(1)
    if named != corner:
        raise MetricsError(f"{path}: report is for corner {named}, not {corner}")

    unit = only_match(UNIT_LINE, lines, "time unit", path)
    scale = number(unit.group(1) or "1", "time unit", path) * TIME_UNITS[unit.group(2)]

    # an unconstrained path has no slack, so check_setup must be silent
    if lines.count("check_setup begin") != 1 or lines.count("check_setup end") != 1:
        raise MetricsError(f"{path}: no check_setup section")
    begin = lines.index("check_setup begin")
    end = lines.index("check_setup end")
    if end < begin:
        raise MetricsError(f"{path}: check_setup section out of order")
    complaints = [line for line in lines[begin + 1:end] if line.strip()]
    if complaints:
        raise MetricsError(f"{path}: check_setup is not clean: {complaints[0]}")

    slacks = {}
    for side, pattern in SLACK_LINES.items():
        text = only_match(pattern, lines, f"worst slack {side}", path).group(1)
        slacks[side] = number(text, f"worst slack {side}", path) * scale

    count = only_match(UNROUTED_LINE, lines, "unrouted nets", path).group(1)
    if not count.isdigit():
        raise MetricsError(f"{path}: unrouted net count '{count}' is not a count")
    return slacks["max"], slacks["min"], int(count)


def read_drc(path):
    """Number of violations in the detailed router's final report."""
    if not path.is_file():
        raise MetricsError(f"{path}: missing")
    violations = boxes = 0
    for line in path.read_text().splitlines():
        if not line.strip() or SOURCES_LINE.match(line):
            continue
        if VIOLATION_LINE.match(line):
            violations += 1
        elif BOX_LINE.match(line):
            boxes += 1
        else:
            raise MetricsError(f"{path}: unreadable line '{line}'")
    if boxes != violations:
        raise MetricsError(f"{path}: {violations} violations but {boxes} places")
    return violations


def metrics(reports):
    reports = Path(reports)
    timings = [read_timing(reports / f"timing_{corner}.rpt", corner) for corner in CORNERS]
    setup = min(timing[0] for timing in timings)
    hold = min(timing[1] for timing in timings)
    unrouted = max(timing[2] for timing in timings)
    return setup, hold, read_drc(reports / DRC_REPORT) + unrouted


def main(argv):
    if len(argv) != 2:
        print("usage: metrics.py REPORTS_DIR", file=sys.stderr)
        return 2
    try:
        setup, hold, violations = metrics(argv[1])
    except MetricsError as error:
        print(f"metrics: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
