import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import flowreport
from flowreport import ReportError

CASES = ROOT / "tests" / "cases"


def flow_tree(base, slack="flow_corner_slack.rpt", route="flow_route.json",
              report="flow_report.json", sdc="flow_final.sdc"):
    files = {
        "logs": {"5_2_route.json": route, "6_report.json": report},
        "reports": {"6_corner_slack.rpt": slack},
        "results": {"6_final.sdc": sdc},
    }
    for folder, names in files.items():
        target = base / folder / flowreport.DESIGN
        target.mkdir(parents=True)
        for name, case in names.items():
            if case is not None:
                shutil.copy(CASES / case, target / name)
    return str(base)


# corner slacks

def test_figures_of_a_clean_run(tmp_path):
    values = flowreport.figures(flow_tree(tmp_path))
    assert values["route_violations"] == 0
    assert values["slack_slow_ns"] == pytest.approx(0.4266)
    assert values["slack_fast_ns"] == pytest.approx(0.1776)
    assert values["slow_setup_ns"] == pytest.approx(5.3059)
    assert values["fast_hold_ns"] == pytest.approx(0.1776)


def test_hold_worst_at_both_corners():
    slacks = flowreport.corner_slacks(CASES / "flow_corner_slack_hold_worst.rpt")
    assert min(slacks[("slow", check)] for check in flowreport.CHECKS) == pytest.approx(0.25)
    assert min(slacks[("fast", check)] for check in flowreport.CHECKS) == pytest.approx(-0.031)


def test_setup_worst_at_both_corners(tmp_path):
    values = flowreport.figures(flow_tree(tmp_path, slack="flow_corner_slack_setup_worst.rpt",
                                          report="flow_report_setup_worst.json"))
    assert values["slack_slow_ns"] == pytest.approx(-0.2)
    assert values["slack_fast_ns"] == pytest.approx(0.15)


@pytest.mark.parametrize("case", [
    "flow_corner_slack_missing.rpt",
    "flow_corner_slack_garbled.rpt",
    "flow_corner_slack_twice.rpt",
    "no_such_report.rpt",
])
def test_bad_corner_report_fails(case):
    with pytest.raises(ReportError):
        flowreport.corner_slacks(CASES / case)


def test_corner_report_must_agree_with_the_flow():
    slacks = flowreport.corner_slacks(CASES / "flow_corner_slack_hold_worst.rpt")
    with pytest.raises(ReportError):
        flowreport.check_against_flow(slacks, CASES / "flow_report.json")


# route

def test_route_violations_add_drc_and_antenna():
    assert flowreport.route_violations(CASES / "flow_route.json") == 0
    assert flowreport.route_violations(CASES / "flow_route_violations.json") == 4


@pytest.mark.parametrize("case", ["flow_route_no_antenna.json", "flow_route_garbled.json", "no_such.json"])
def test_bad_route_metrics_fail(case):
    with pytest.raises(ReportError):
        flowreport.route_violations(CASES / case)


# derate

def test_derate_present():
    flowreport.check_derate(CASES / "flow_final.sdc")


def test_derate_missing_fails(tmp_path):
    with pytest.raises(ReportError):
        flowreport.check_derate(CASES / "flow_final_early_missing.sdc")
    with pytest.raises(ReportError):
        flowreport.figures(flow_tree(tmp_path, sdc=None))


def test_missing_corner_report_fails(tmp_path):
    with pytest.raises(ReportError):
        flowreport.figures(flow_tree(tmp_path, slack=None))
