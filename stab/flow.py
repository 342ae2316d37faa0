"""Violations and slack of the stab_seq flow, read from its own reports and from OpenSTA."""

import argparse
import math
import re
import sys
from pathlib import Path

from .waves import report

ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", re.M)
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.?\s*$", re.M)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)
STA_LINE = re.compile(r"^sta (\w+) (setup|hold)_slack_ns = (\S+)\s*$", re.M)
LARGEST_SLACK_NS = 1e6


def last_int(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise ValueError(f"no {what} in the route log")
    return int(found[-1])


def route_figures(route_log, drc_report):
    """DRC and antenna counts from the detailed router's log and its DRC report."""
    text = route_log if isinstance(route_log, str) else Path(route_log).read_text()
    entries = len(DRC_ENTRY.findall(Path(drc_report).read_text())) if drc_report is not None else 0
    router = last_int(ROUTER_COUNT, text, "count of routing violations (DRT-0199)")
    nets = last_int(ANTENNA_NETS, text, "antenna net count (ANT-0002)")
    pins = last_int(ANTENNA_PINS, text, "antenna pin count (ANT-0001)")
    drc = max(router, entries)
    return {"drc_violations": drc, "antenna_nets": nets, "antenna_pins": pins, "violations": drc + nets}


def slack_figures(texts, corners=("slow", "fast")):
    """setup_slack_CORNER_ns and hold_slack_CORNER_ns from the lines that flow/sta.tcl prints."""
    found = {}
    for text in texts:
        for corner, kind, value in STA_LINE.findall(text):
            try:
                number = float(value)
            except ValueError:
                raise ValueError(f"unreadable {kind} slack at {corner}: {value!r}") from None
            if not math.isfinite(number) or abs(number) > LARGEST_SLACK_NS:
                raise ValueError(f"{kind} slack at {corner} is {value}: no constrained path")
            name = f"{kind}_slack_{corner}_ns"
            if name in found:
                raise ValueError(f"{name} printed twice")
            found[name] = number
    for corner in corners:
        for kind in ("setup", "hold"):
            if f"{kind}_slack_{corner}_ns" not in found:
                raise ValueError(f"no {kind} slack at the {corner} corner")
    return found


def figures(route_log, drc_report, sta_logs):
    found = route_figures(Path(route_log).read_text(), drc_report)
    found.update(slack_figures([Path(log).read_text() for log in sta_logs]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True, help="the flow's 5_2_route.log")
    parser.add_argument("--drc", required=True, help="the flow's 5_route_drc.rpt")
    parser.add_argument("--sta", action="append", required=True, help="a log of flow/sta.tcl, once per corner")
    args = parser.parse_args(argv)
    return report(lambda: figures(args.route_log, args.drc, args.sta), "flow figures")


if __name__ == "__main__":
    sys.exit(main())
