"""Violations and slack of the routed logic, from the flow's reports and the openroad runs of each check."""

import math
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


DRC_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"\tsrcs:( \S+)*"),
    re.compile(r"\tcongestion information:.*"),
    re.compile(r"\tbbox = \([-0-9.]+, [-0-9.]+\) - \([-0-9.]+, [-0-9.]+\) on Layer \S+"),
)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text()


def drc_count(path):
    """Violations listed in a detailed router DRC report; an empty report has none."""
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if not any(pattern.fullmatch(line) for pattern in DRC_LINES):
            raise ReportError(f"{path}:{number}: unreadable line {line!r}")
        if line.startswith("violation type:"):
            count += 1
    return count


def route_log_count(path):
    """Violations after the last iteration of the detailed router, from its log."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", read_text(path))
    if not counts:
        raise ReportError(f"{path}: no violation count of the detailed router")
    return int(counts[-1])


def run_figures(path, names):
    """The figures NAME = NUMBER that one openroad run printed, each exactly once and finite."""
    found = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise ReportError(f"{path}: {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError(f"{path}: {name} = {text} is no slack or count of this design")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return found


def figures(drc_report, route_log, layout_out, slow_out, fast_out):
    drc = drc_count(drc_report)
    logged = route_log_count(route_log)
    if drc != logged:
        raise ReportError(f"{drc_report} lists {drc} violations, the router's log {logged}")
    layout = run_figures(layout_out, ["antenna_violations", "unrouted_nets", "cells", "core_area_um2"])
    slow = run_figures(slow_out, ["setup_ns", "hold_ns"])
    fast = run_figures(fast_out, ["setup_ns", "hold_ns"])

    parts = {
        "setup_slow_ns": slow["setup_ns"],
        "hold_slow_ns": slow["hold_ns"],
        "setup_fast_ns": fast["setup_ns"],
        "hold_fast_ns": fast["hold_ns"],
    }
    return {
        "drc_violations": drc,
        "antenna_violations": int(layout["antenna_violations"]),
        "unrouted_nets": int(layout["unrouted_nets"]),
        "violations": drc + int(layout["antenna_violations"]) + int(layout["unrouted_nets"]),
        **parts,
        "slack_ns": min(parts.values()),
        "cells": int(layout["cells"]),
        "core_area_um2": layout["core_area_um2"],
    }


def main(arguments):
    if len(arguments) != 5:
        print("usage: figures.py DRC_REPORT ROUTE_LOG LAYOUT_OUT SLOW_OUT FAST_OUT", file=sys.stderr)
        return 2
    try:
        values = figures(*arguments)
    except ReportError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
