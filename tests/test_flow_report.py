# ------------------------------------------------------------------------------
# test_flow_report.py: figures read from an ORFS run of the controller
# ------------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES.parents[1] / "tools"))

import flow_report  # noqa: E402


def read(name):
    return (CASES / name).read_text()


def make_run(root, slack="flow_corner_slack.rpt", sdc="flow_final.sdc",
             finish="flow_finish.rpt", metrics="flow_6_report.json"):
    logs = root / "logs/asap7/pll_ctrl/base"
    reports = root / "reports/asap7/pll_ctrl/base"
    results = root / "results/asap7/pll_ctrl/base"
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "flow_2_1_floorplan.json", logs / "2_1_floorplan.json")
    shutil.copy(CASES / metrics, logs / "6_report.json")
    shutil.copy(CASES / "flow_5_2_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / slack, reports / "6_corner_slack.rpt")
    shutil.copy(CASES / finish, reports / "6_finish.rpt")
    shutil.copy(CASES / sdc, results / "6_final.sdc")
    return root


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_figures_of_a_run(tmp_path):
    figures = flow_report.collect(make_run(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(0.41225)
    assert figures["hold_slack_ns"] == pytest.approx(0.01875)
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["route_violations"] == 0
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.903125)
    assert figures["power_mw"] == pytest.approx(7.44)
    assert figures["cells"] == 6012


def test_main_prints_figures(tmp_path, capsys):
    assert flow_report.main([str(make_run(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 0.41225" in lines
    assert "derate_pct = 5" in lines


# ------------------------------------------------------------------------------
# Worst corner
# ------------------------------------------------------------------------------

def test_worst_corner_slow_setup_fast_hold():
    slack = flow_report.parse_corner_slack(read("flow_corner_slack.rpt"))
    assert flow_report.worst(slack, "setup") == pytest.approx(412.25)
    assert flow_report.worst(slack, "hold") == pytest.approx(18.75)


def test_worst_corner_fast_setup_slow_hold():
    slack = flow_report.parse_corner_slack(read("flow_corner_slack_swapped.rpt"))
    assert flow_report.worst(slack, "setup") == pytest.approx(300.5)
    assert flow_report.worst(slack, "hold") == pytest.approx(12.0)


def test_smallest_derate_of_each_type_is_taken():
    assert flow_report.parse_derate(read("flow_final_by_type.sdc")) == pytest.approx(3.0)


def test_power_of_the_slow_corner():
    assert flow_report.parse_power(read("flow_finish.rpt"), "slow") == pytest.approx(4.27)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["flow_corner_slack_no_fast_hold.rpt",
                                  "flow_corner_slack_garbled.rpt"])
def test_bad_corner_slack_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_corner_slack(read(name))


@pytest.mark.parametrize("name", ["flow_final_no_net_late.sdc", "flow_final_no_derate.sdc"])
def test_missing_derate_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_derate(read(name))


@pytest.mark.parametrize("name", ["flow_finish_no_fast.rpt", "flow_finish_garbled.rpt"])
def test_bad_power_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_power(read(name))


def test_metric_that_disagrees_with_the_corners_fails(tmp_path):
    with pytest.raises(flow_report.ReportError, match="differs"):
        flow_report.collect(make_run(tmp_path, slack="flow_corner_slack_swapped.rpt"))


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "6_finish.rpt", "6_final.sdc",
                                  "5_2_route.json", "2_1_floorplan.json"])
def test_missing_or_empty_report_fails(tmp_path, name, capsys):
    run = make_run(tmp_path)
    target = next(run.rglob(name))
    target.unlink()
    assert flow_report.main([str(run)]) == 1
    assert capsys.readouterr().out == ""
    target.write_text("")
    assert flow_report.main([str(run)]) == 1


def test_route_count_that_is_not_a_number_fails(tmp_path):
    run = make_run(tmp_path)
    next(run.rglob("5_2_route.json")).write_text('{"detailedroute__route__drc_errors": "many"}')
    with pytest.raises(flow_report.ReportError):
        flow_report.collect(run)


def test_time_unit_other_than_ps_fails(tmp_path):
    run = make_run(tmp_path)
    next(run.rglob("2_1_floorplan.json")).write_text('{"run__flow__platform__time_units": "1ns"}')
    with pytest.raises(flow_report.ReportError, match="time unit"):
        flow_report.collect(run)
