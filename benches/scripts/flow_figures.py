#!/usr/bin/env python3
"""Figures of the OpenROAD flow run"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from meas import flowreport  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="violations and worst slack of a finished flow run")
    parser.add_argument("--work", required=True, help="the flow's WORK_HOME")
    parser.add_argument("--design", default="ortaf_ctrl")
    parser.add_argument("--platform", default="sky130hd")
    parser.add_argument("--corners", default="slow,fast")
    args = parser.parse_args()

    work = Path(args.work)
    logs = work / "logs" / args.platform / args.design / "base"
    reports = work / "reports" / args.platform / args.design / "base"
    corners = [corner for corner in args.corners.split(",") if corner]

    # count the violations of routing and of the final report
    route = flowreport.read_metrics(logs / "5_2_route.json")
    finish = flowreport.read_metrics(logs / "6_report.json")
    routing = flowreport.count_violations(route, flowreport.ROUTE_COUNTS)
    final = flowreport.count_violations(finish, flowreport.FINISH_COUNTS)
    print(f"flow_figures: {routing} routing and antenna violations, {final} in the final report", flush=True)

    # take the worst slack over the corners
    path = reports / "6_corner_slack.rpt"
    try:
        text = path.read_text()
    except OSError as error:
        raise flowreport.FlowReportError(f"{path}: {error.strerror or error}") from None
    try:
        slacks = flowreport.parse_corner_slack(text)
    except flowreport.FlowReportError as error:
        raise flowreport.FlowReportError(f"{path}: {error}") from None
    setup = flowreport.worst_slack(slacks, "setup", corners)
    hold = flowreport.worst_slack(slacks, "hold", corners)
    for corner in corners:
        print(f"flow_figures: {corner}: setup {slacks[(corner, 'setup')]:.4f} ns, "
              f"hold {slacks[(corner, 'hold')]:.4f} ns", flush=True)

    print(f"violations = {routing + final}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except flowreport.FlowReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        sys.exit(1)
