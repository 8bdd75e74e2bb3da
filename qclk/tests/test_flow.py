"""Reading the ORFS flow's reports of the controller"""

import shutil
from pathlib import Path

import pytest

from qclk import flow

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "flow"


def copy_run(tmp_path):
    shutil.copytree(CASES / "run", tmp_path / "run")
    return tmp_path / "run"


def test_known_run_gives_its_worst_slacks_in_ns_and_its_violations():
    out = flow.figures(CASES / "run")
    # ps in the reports: -41.25 ps of setup at slow, 12.5 ps of hold at fast
    assert out["setup_slack_ns"] == pytest.approx(-0.04125)
    assert out["setup_corner"] == "slow"
    assert out["hold_slack_ns"] == pytest.approx(0.0125)
    assert out["hold_corner"] == "fast"
    assert out["setup_slack_fast_ns"] == pytest.approx(0.25)
    # three DRC errors from the router and two antenna nets
    assert out["violations"] == 5
    assert out["cells"] == 3504
    assert out["die_area_um2"] == pytest.approx(1042.58)


def test_worst_picks_the_least_slack_in_either_order():
    corners, antenna = flow.parse_corners((CASES / "swapped.rpt").read_text())
    assert antenna == 0
    assert flow.worst(corners, 0) == (-7.0, "fast")
    assert flow.worst(corners, 1) == (-3.0, "slow")
    reverse = dict(reversed(list(corners.items())))
    assert flow.worst(reverse, 0) == (-7.0, "fast")
    assert flow.worst(reverse, 1) == (-3.0, "slow")


def test_garbled_line_fails():
    with pytest.raises(flow.FlowError, match="line not understood"):
        flow.parse_corners((CASES / "garbled.rpt").read_text())
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.parse_corners("corner slow setup_ws 1.0 hold_ws x2\ncorner fast setup_ws 1 hold_ws 1\n"
                           "antenna_violating_nets 0\n")


def test_missing_corner_or_antenna_count_fails():
    with pytest.raises(flow.FlowError, match="no corner fast"):
        flow.parse_corners("corner slow setup_ws 1 hold_ws 1\nantenna_violating_nets 0\n")
    with pytest.raises(flow.FlowError, match="no antenna count"):
        flow.parse_corners("corner slow setup_ws 1 hold_ws 1\ncorner fast setup_ws 1 hold_ws 1\n")


def test_missing_report_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "reports/asap7/qclk_ctrl/base/6_qclk_corners.rpt").unlink()
    with pytest.raises(flow.FlowError, match="wrote no"):
        flow.figures(run)
    run = copy_run(tmp_path / "second")
    (run / "logs/asap7/qclk_ctrl/base/5_2_route.json").unlink()
    with pytest.raises(flow.FlowError, match="wrote no"):
        flow.figures(run)


def test_missing_metric_and_unknown_unit_fail(tmp_path):
    run = copy_run(tmp_path)
    route = run / "logs/asap7/qclk_ctrl/base/5_2_route.json"
    route.write_text(route.read_text().replace('"detailedroute__route__drc_errors": 3,', ""))
    with pytest.raises(flow.FlowError, match="no detailedroute__route__drc_errors"):
        flow.figures(run)
    run = copy_run(tmp_path / "second")
    plan = run / "logs/asap7/qclk_ctrl/base/2_1_floorplan.json"
    plan.write_text(plan.read_text().replace('"1ps"', '"1 furlong"'))
    with pytest.raises(flow.FlowError, match="time unit"):
        flow.figures(run)


def test_a_unit_of_ns_is_not_read_as_ps(tmp_path):
    run = copy_run(tmp_path)
    plan = run / "logs/asap7/qclk_ctrl/base/2_1_floorplan.json"
    plan.write_text(plan.read_text().replace('"1ps"', '"1ns"'))
    assert flow.figures(run)["setup_slack_ns"] == pytest.approx(-41.25)


def test_corners_that_disagree_with_the_final_metrics_fail(tmp_path):
    run = copy_run(tmp_path)
    final = run / "logs/asap7/qclk_ctrl/base/6_report.json"
    final.write_text(final.read_text().replace("-41.25", "-20.625"))
    with pytest.raises(flow.FlowError, match="against -20.625"):
        flow.figures(run)


def test_a_negative_or_fractional_count_fails(tmp_path):
    run = copy_run(tmp_path)
    route = run / "logs/asap7/qclk_ctrl/base/5_2_route.json"
    route.write_text(route.read_text().replace('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 2.5'))
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.figures(run)
