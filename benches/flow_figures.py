#!/usr/bin/env python3
"""Figures of the sequencer's OpenROAD flow, read from the reports that flow/flow.sh leaves."""

import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError as FigureError  # noqa: E402
from measure import read_text  # noqa: E402

RUN = os.path.join("ihp-sg13g2", "th_sequencer", "base")
CORNERS = ("slow", "fast")

# OpenSTA gives 1e30 for a slack when no path is timed.
SLACK_LIMIT_NS = 1000.0


def last_count(text, pattern, path):
    """The number in the last line that matches, since a step may report several times."""
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise FigureError(f"{path} has no line matching {pattern!r}")
    return int(counts[-1])


def route_violations(work):
    """Detailed routing's violations and the antenna check's net violations after it."""
    log = os.path.join(work, "logs", RUN, "5_2_route.log")
    text = read_text(log)
    routing = last_count(text, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log)
    antenna = last_count(text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", log)

    # The router's own report lists each violation, and is empty when there is none.
    report = os.path.join(work, "reports", RUN, "5_route_drc.rpt")
    listed = len(re.findall(r"^\s*violation type:", read_text(report), re.MULTILINE))
    if listed != routing:
        raise FigureError(f"{report} lists {listed} violations and {log} counts {routing}")
    return routing + antenna


def drc_violations(work):
    """KLayout DRC errors, the larger of the deck's own count and the report's items."""
    report = os.path.join(work, "drc", "th_sequencer.lyrdb")
    try:
        root = ElementTree.parse(report).getroot()
    except OSError as error:
        raise FigureError(f"cannot read {report}: {error.strerror}") from None
    except ElementTree.ParseError as error:
        raise FigureError(f"{report} is not a report database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FigureError(f"{report} is not a report database")
    log = os.path.join(work, "drc", "drc.log")
    counted = last_count(read_text(log), r"^Number of DRC errors: (\d+)$", log)
    return max(counted, len(items.findall("item")))


def number(values, key, path):
    if key not in values:
        raise FigureError(f"{path} has no {key}")
    try:
        value = float(values[key])
    except ValueError:
        raise FigureError(f"{path}: {key} is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{path}: {key} is not finite")
    return value


def timing(work, corner):
    """Slacks, area and sizes from one corner's timing report (key = value lines)."""
    path = os.path.join(work, "sta", f"{corner}.txt")
    values = {}
    for line in read_text(path).splitlines():
        key, equals, value = line.partition("=")
        if equals:
            values[key.strip()] = value.strip()
    for key in ("constraint_warnings", "unannotated_nets"):
        count = number(values, key, path)
        if count != 0:
            raise FigureError(f"{path}: {key} = {count:g}, so its slacks cannot be trusted")
    result = {}
    for key in ("setup_slack_ns", "hold_slack_ns"):
        slack = number(values, key, path)
        if abs(slack) >= SLACK_LIMIT_NS:
            raise FigureError(f"{path}: {key} = {slack:g}, no path was timed")
        result[key] = slack
    result["area_um2"] = number(values, "area_um2", path)
    result["cells"] = int(number(values, "cells", path))
    if result["area_um2"] <= 0 or result["cells"] <= 0:
        raise FigureError(f"{path} holds no cell")
    for key in ("die_um", "core_um"):
        size = re.fullmatch(r"([0-9.]+) x ([0-9.]+)", values.get(key, ""))
        if not size:
            raise FigureError(f"{path}: {key} is not WIDTH x HEIGHT")
        result[key] = (float(size.group(1)), float(size.group(2)))
    return result


def figures(work):
    corners = {corner: timing(work, corner) for corner in CORNERS}
    slow, fast = corners["slow"], corners["fast"]
    if slow["area_um2"] != fast["area_um2"] or slow["cells"] != fast["cells"]:
        raise FigureError("the two corners' reports do not describe the same layout")
    result = {"violations": route_violations(work) + drc_violations(work)}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = corners[corner]["setup_slack_ns"]
        result[f"hold_slack_{corner}_ns"] = corners[corner]["hold_slack_ns"]
    result["area_um2"] = slow["area_um2"]
    return result, slow


def main(argv):
    if len(argv) > 2:
        print("usage: flow_figures.py [WORK]  (default $SIGNOFF_DIR or build/flow)", file=sys.stderr)
        return 2
    work = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", os.path.join("build", "flow"))
    try:
        result, layout = figures(work)
    except FigureError as error:
        print(f"flow_figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print("flow_figures.py: {} cells, die {:.2f} x {:.2f} um, core {:.2f} x {:.2f} um".format(
        layout["cells"], *layout["die_um"], *layout["core_um"]), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
