# ------------------------------------------------------------------
# test_flowreport.py: figures read from the sequencer's flow reports
# ------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from tillertap import flowreport
from tillertap.flowreport import FlowReportError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------

def test_positive_slacks_take_the_worst_corner_of_each_check():
    found = flowreport.slacks(case("flow_finish.rpt"))
    assert found["setup_slack_slow_ns"] == pytest.approx(0.1872)
    assert found["setup_slack_fast_ns"] == pytest.approx(1.5830)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.8931)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.2617)
    # setup is worst at slow and hold at fast
    assert found["setup_slack_ns"] == pytest.approx(0.1872)
    assert found["hold_slack_ns"] == pytest.approx(0.2617)


def test_negative_slacks_keep_their_sign_and_the_other_corner_order():
    found = flowreport.slacks(case("flow_finish_negative.rpt"))
    # setup is worst at fast and hold at slow, both negative
    assert found["setup_slack_ns"] == pytest.approx(-0.3120)
    assert found["hold_slack_ns"] == pytest.approx(-0.1340)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.0400)


@pytest.mark.parametrize("name, message", [
    ("flow_finish_garbled.rpt",     "not a number"),
    ("flow_finish_no_fast.rpt",     "-corner fast"),
    ("flow_finish_disagree.rpt",    "differs from the stock"),
    ("flow_finish_unannotated.rpt", "32 drivers lack parasitics"),
])
def test_a_wrong_final_report_fails(name, message):
    with pytest.raises(FlowReportError, match=message):
        flowreport.slacks(case(name))


def test_an_untimed_corner_fails():
    text = case("flow_finish.rpt").replace("worst slack min 0.8931", "worst slack min 1e+30")
    with pytest.raises(FlowReportError, match="no path was timed"):
        flowreport.slacks(text)


def test_an_empty_section_fails():
    text = case("flow_finish.rpt").replace("worst slack max 0.19\n", "")
    with pytest.raises(FlowReportError, match="is empty"):
        flowreport.slacks(text)


def test_a_section_written_twice_fails():
    text = case("flow_finish.rpt")
    with pytest.raises(FlowReportError, match="appears twice"):
        flowreport.slacks(text + text)


# ------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------

def test_route_violations_are_those_of_the_last_iteration():
    assert flowreport.route_violations(case("flow_route.log")) == 0
    text = case("flow_route.log").replace("Number of violations = 0.",
                                          "Number of violations = 12.")
    assert flowreport.route_violations(text) == 12


def test_an_unfinished_route_fails():
    with pytest.raises(FlowReportError, match="did not complete"):
        flowreport.route_violations(case("flow_route_unfinished.log"))


def test_a_second_route_that_stopped_fails():
    text = case("flow_route.log") + case("flow_route_unfinished.log")
    with pytest.raises(FlowReportError, match="did not complete"):
        flowreport.route_violations(text)


def test_a_route_log_without_a_count_fails():
    with pytest.raises(FlowReportError, match="Number of violations"):
        flowreport.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_a_garbled_violation_count_fails():
    text = case("flow_route.log").replace("Number of violations = 0.",
                                          "Number of violations = O.")
    with pytest.raises(FlowReportError, match="reads 'O'"):
        flowreport.route_violations(text)


# ------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------

def work_folder(root):
    reports = root / "reports" / "sky130hd" / "sequencer" / "base"
    logs = root / "logs" / "sky130hd" / "sequencer" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    return reports, logs


def test_a_run_folder_gives_every_figure(tmp_path, capsys):
    work_folder(tmp_path)
    assert flowreport.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "route_violations = 0" in printed
    assert "setup_slack_ns = 0.1872" in printed
    assert "hold_slack_ns = 0.2617" in printed


def test_a_missing_report_fails(tmp_path, capsys):
    reports, logs = work_folder(tmp_path)
    (reports / "6_finish.rpt").unlink()
    assert flowreport.main([str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "6_finish.rpt: missing" in error


def test_a_missing_route_log_fails(tmp_path):
    reports, logs = work_folder(tmp_path)
    (logs / "5_2_route.log").unlink()
    with pytest.raises(FlowReportError, match="5_2_route.log: missing"):
        flowreport.figures(tmp_path)
