"""Flow report tests"""

import json

import pytest

from conftest import run_post
from meas.flowreport import (FINISH_COUNTS, ROUTE_COUNTS, FlowReportError, count_violations,
                             parse_corner_slack, worst_slack)

# a corner slack report as flow/corner_slack.tcl writes it
REPORT = """time unit ns

== slow setup
Group                                    Slack
----------------------------------------------
asynchronous                           15.9909
path delay                             19.3753
clk                                    14.0616


== slow hold
Group                                    Slack
----------------------------------------------
asynchronous                            3.4309
clk                                     0.6820


== fast setup
Group                                    Slack
----------------------------------------------
asynchronous                           15.9719
path delay                             19.8060
clk                                    15.3418


== fast hold
Group                                    Slack
----------------------------------------------
asynchronous                            3.8438
clk                                     0.2069
"""

DESIGN = ("sky130hd", "ortaf_ctrl", "base")


def clean_metrics(keys):
    return {key: 0 for key in keys} | {"finish__timing__setup__ws": 14.06}


def write_work(folder, report=REPORT, route=None, finish=None):
    logs = folder.joinpath("logs", *DESIGN)
    reports = folder.joinpath("reports", *DESIGN)
    logs.mkdir(parents=True, exist_ok=True)
    reports.mkdir(parents=True, exist_ok=True)
    (logs / "5_2_route.json").write_text(json.dumps(route or clean_metrics(ROUTE_COUNTS)))
    (logs / "6_report.json").write_text(json.dumps(finish or clean_metrics(FINISH_COUNTS)))
    if report is not None:
        (reports / "6_corner_slack.rpt").write_text(report)
    return folder


def swap_corners(text):
    return text.replace("== slow", "== tmp").replace("== fast", "== slow").replace("== tmp", "== fast")


# Known report

def test_corner_slack_known_report():
    slacks = parse_corner_slack(REPORT)
    assert slacks == {("slow", "setup"): 14.0616, ("slow", "hold"): 0.6820,
                      ("fast", "setup"): 15.3418, ("fast", "hold"): 0.2069}


@pytest.mark.parametrize("corners", [["slow", "fast"], ["fast", "slow"]])
def test_worst_over_two_corners(corners):
    slacks = parse_corner_slack(REPORT)
    assert worst_slack(slacks, "setup", corners) == 14.0616
    assert worst_slack(slacks, "hold", corners) == 0.2069


def test_worst_follows_the_corner():
    # setup worst at fast and hold worst at slow once the corners swap their tables
    slacks = parse_corner_slack(swap_corners(REPORT))
    assert slacks[("fast", "setup")] == 14.0616
    assert worst_slack(slacks, "setup", ["slow", "fast"]) == 14.0616
    assert worst_slack(slacks, "hold", ["fast", "slow"]) == 0.2069


def test_negative_slack_is_kept():
    slacks = parse_corner_slack(REPORT.replace("0.2069", "-0.0312"))
    assert worst_slack(slacks, "hold", ["slow", "fast"]) == -0.0312


def test_violations_counted():
    metrics = clean_metrics(ROUTE_COUNTS) | {"detailedroute__route__drc_errors": 3,
                                             "detailedroute__antenna__violating__nets": 2}
    assert count_violations(metrics, ROUTE_COUNTS) == 5


# Missing and garbled reports

def test_missing_corner_fails():
    slacks = parse_corner_slack(REPORT.split("== fast setup")[0])
    with pytest.raises(FlowReportError, match="no setup slack at corner fast"):
        worst_slack(slacks, "setup", ["slow", "fast"])


@pytest.mark.parametrize("text, message", [
    ("", "time unit"),
    (REPORT.replace("time unit ns", "time unit ps"), "time unit is ps"),
    (REPORT.replace("0.6820", "0.68x"), "unparsed line"),
    (REPORT.replace("clk                                     0.2069", "No paths found."), "unparsed line"),
    (REPORT.replace("asynchronous                            3.8438\nclk"
                    "                                     0.2069\n", ""), "holds no path group"),
    (REPORT + "\n== fast hold\nclk 1.0\n", "appears twice"),
    (REPORT.replace("== slow hold", "== slow removal"), "unknown check"),
    ("time unit ns\nclk 1.0\n", "before the first section"),
    (REPORT.replace("0.2069", "nan"), "unparsed line"),
])
def test_garbled_report_fails(text, message):
    with pytest.raises(FlowReportError, match=message):
        parse_corner_slack(text)


@pytest.mark.parametrize("value", [None, -1, 1.5, "0", True, float("inf")])
def test_bad_count_fails(value):
    metrics = clean_metrics(FINISH_COUNTS)
    if value is None:
        del metrics["finish__timing__drv__max_cap"]
    else:
        metrics["finish__timing__drv__max_cap"] = value
    with pytest.raises(FlowReportError, match="max_cap"):
        count_violations(metrics, FINISH_COUNTS)


# End to end

def test_flow_figures(cases):
    work = write_work(cases / "clean")
    code, figures, stdout, stderr = run_post("flow_figures", ["--work", str(work)])
    assert code == 0, stderr
    assert figures == [("violations", 0), ("setup_slack_ns", 14.0616), ("hold_slack_ns", 0.2069)]


def test_flow_figures_counts_every_violation(cases):
    route = clean_metrics(ROUTE_COUNTS) | {"detailedroute__antenna__violating__pins": 4}
    finish = clean_metrics(FINISH_COUNTS) | {"finish__timing__drv__max_slew": 1}
    work = write_work(cases / "dirty", route=route, finish=finish)
    code, figures, stdout, stderr = run_post("flow_figures", ["--work", str(work)])
    assert code == 0, stderr
    assert figures[0] == ("violations", 5)


@pytest.mark.parametrize("damage", ["no_report", "no_metrics", "bad_json", "garbled"])
def test_flow_figures_broken_run_fails(cases, damage):
    work = write_work(cases / damage, report=None if damage == "no_report" else REPORT)
    logs = work.joinpath("logs", *DESIGN)
    if damage == "no_metrics":
        (logs / "6_report.json").unlink()
    if damage == "bad_json":
        (logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": ')
    if damage == "garbled":
        work.joinpath("reports", *DESIGN, "6_corner_slack.rpt").write_text(REPORT[:len(REPORT) // 3] + "clk ?\n")
    code, figures, stdout, stderr = run_post("flow_figures", ["--work", str(work)])
    assert code != 0
    assert figures == []
    assert stderr.startswith("flow_figures: ")
    assert "Traceback" not in stderr
