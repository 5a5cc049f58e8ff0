#!/usr/bin/env python3
"""Controller flow figures from the OpenROAD reports."""
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def metric(path, key):
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error.msg}")
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is not a number")
    return value


def drc_markers(report):
    """Count the detailed router's violation markers in its DRC report."""
    return sum(1 for line in read(report).splitlines() if line.startswith("violation type"))


def corner_figures(log, corner):
    """Setup slack, hold slack and antenna nets that flow/ctrl_sta.tcl printed for one corner."""
    text = read(log)
    figures = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^corner {corner} {kind} (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"{log}: {len(found)} {kind} slack lines for corner {corner}")
        try:
            figures[kind] = float(found[0])
        except ValueError:
            figures[kind] = math.nan
        if not math.isfinite(figures[kind]):
            raise FlowError(f"{log}: {kind} slack '{found[0]}' is not a number")
    found = re.findall(rf"^corner {corner} antenna_nets (\S+)$", text, re.M)
    if len(found) != 1 or not found[0].isdigit():
        raise FlowError(f"{log}: no antenna count for corner {corner}")
    figures["antenna"] = int(found[0])
    return figures


def figures(reports, logs, run):
    """Violations, worst slack of both corners and area of the routed controller."""
    reports, logs, run = Path(reports), Path(logs), Path(run)

    # check the router's markers against its own count
    markers = drc_markers(reports / "5_route_drc.rpt")
    route_count = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if markers != route_count:
        raise FlowError(f"5_route_drc.rpt lists {markers} violations but the router counted "
                        f"{route_count}")

    # take the worst of the corners
    corners = {corner: corner_figures(run / f"sta_{corner}.log", corner) for corner in CORNERS}
    for corner, values in corners.items():
        print(f"{corner} corner: setup slack {values['setup']:.3f} ns, "
              f"hold slack {values['hold']:.3f} ns")
    antenna = max(values["antenna"] for values in corners.values())
    report = logs / "6_report.json"
    print(f"flow's own two-corner session: setup slack "
          f"{metric(report, 'finish__timing__setup__ws'):.3f} ns, hold slack "
          f"{metric(report, 'finish__timing__hold__ws'):.3f} ns")
    print(f"router DRC violations {markers}, antenna nets {antenna}")
    return {
        "violations": markers + antenna,
        "setup_slack_ns": min(values["setup"] for values in corners.values()),
        "hold_slack_ns": min(values["hold"] for values in corners.values()),
        "area_um2": metric(report, "finish__design__instance__area__stdcell"),
        "core_area_um2": metric(report, "finish__design__core__area"),
    }


def main(argv):
    if len(argv) != 3:
        print("usage: flow_figures.py REPORTS LOGS RUN", file=sys.stderr)
        return 2
    try:
        values = figures(*argv)
    except FlowError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {values['violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"area_um2 = {values['area_um2']:.2f}")
    print(f"core_area_um2 = {values['core_area_um2']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
