# ======================================================================
# flow_figures.py    violations and derated slack of the controller flow
# ======================================================================
"""Figures of the controller's routed block, printed as 'name = number'."""

import argparse
import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNER_FIGURES = ("derate_pct", "setup_slack_ns", "hold_slack_ns", "antenna_violations", "logic_cells")
ROUTE_KEY = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


def read_corner(path):
    """Figures that timing.tcl printed for one corner, each exactly once."""
    text = Path(path).read_text()
    figures = {}
    for name in CORNER_FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{path}: {name} printed {len(found)} times")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise FlowError(f"{path}: {name} is not a number: {found[0]}") from None
    return figures


def route_violations(path):
    """Violations left by the detailed router, from its metrics."""
    try:
        metrics = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    value = metrics.get(ROUTE_KEY)
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: no count under {ROUTE_KEY}")
    return value


def klayout_violations(path):
    """Markers in a KLayout DRC report."""
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


def combine(corners, derate_pct):
    """Worst figures over the corners; every corner must carry the derate."""
    if not corners:
        raise FlowError("no corner timed")
    for name, figures in corners.items():
        if figures["derate_pct"] != derate_pct:
            raise FlowError(f"{name}: timed with {figures['derate_pct']} % derate, not {derate_pct} %")
    return {
        "antenna_violations": int(max(f["antenna_violations"] for f in corners.values())),
        "setup_slack_ns": min(f["setup_slack_ns"] for f in corners.values()),
        "hold_slack_ns": min(f["hold_slack_ns"] for f in corners.values()),
        "derate_pct": derate_pct,
        "logic_cells": int(max(f["logic_cells"] for f in corners.values())),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--klayout-drc", required=True)
    parser.add_argument("--timing", nargs="+", required=True, help="one log for each corner, named CORNER.log")
    parser.add_argument("--derate-pct", type=float, required=True)
    args = parser.parse_args(argv)

    try:
        corners = {Path(path).stem: read_corner(path) for path in args.timing}
        worst = combine(corners, args.derate_pct)
        routed = route_violations(args.route_metrics)
        drawn = klayout_violations(args.klayout_drc)
    except (OSError, FlowError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for name, figures in corners.items():
        print(f"corner {name}: setup {figures['setup_slack_ns']:.4f} ns, hold {figures['hold_slack_ns']:.4f} ns")
    print(f"routing violations {routed}, KLayout DRC markers {drawn}, standard cells {worst['logic_cells']}")
    print(f"drc_violations = {routed + drawn}")
    print(f"antenna_violations = {worst['antenna_violations']}")
    print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")
    print(f"derate_pct = {worst['derate_pct']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
