import shutil
from pathlib import Path

import pytest

from alcentro import flowreport
from alcentro.flowreport import FlowReportError

CASES = Path(__file__).parent / "cases"


def case(name):
    return CASES / name


def work_tree(root, **files):
    """A flow's WORK_HOME holding the named case files where the stock flow writes them."""
    logs, reports = flowreport.folders(root)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    places = {
        "route_log": logs / "5_2_route.log",
        "drc": reports / "5_route_drc.rpt",
        "antenna": reports / "drt_antennas.log",
        "slow": reports / "slack_slow.log",
        "fast": reports / "slack_fast.log",
    }
    for key, name in files.items():
        shutil.copy(case(name), places[key])
    return root


def full_tree(root, **changes):
    files = {"route_log": "flow_route_left.log", "drc": "flow_drc_three.rpt",
             "antenna": "flow_antenna_two.log", "slow": "flow_slack_slow.log",
             "fast": "flow_slack_fast.log"}
    files.update(changes)
    return work_tree(root, **{key: name for key, name in files.items() if name})


def test_drc_report_counts_entries():
    assert flowreport.drc_entries(case("flow_drc_three.rpt")) == 3
    assert flowreport.drc_entries(case("flow_drc_clean.rpt")) == 0


def test_antenna_report_counts_nets_not_pins():
    assert flowreport.antenna_nets(case("flow_antenna_two.log")) == 2
    assert flowreport.antenna_nets(case("flow_antenna_clean.log")) == 0


def test_clean_route():
    log = case("flow_route_clean.log")
    assert flowreport.route_violations(log, case("flow_drc_clean.rpt")) == 0
    assert flowreport.antenna_violations(log, case("flow_antenna_clean.log")) == 0


@pytest.mark.parametrize("log", ["flow_route_left.log", "flow_route_rising.log"])
def test_last_count_wins_in_either_order(log):
    assert flowreport.route_violations(case(log), case("flow_drc_three.rpt")) == 3
    assert flowreport.antenna_violations(case(log), case("flow_antenna_two.log")) == 2


@pytest.mark.parametrize("log, report", [
    ("flow_route_clean.log", "flow_drc_three.rpt"),
    ("flow_route_left.log", "flow_drc_clean.rpt"),
])
def test_log_and_drc_report_must_agree(log, report):
    with pytest.raises(FlowReportError, match="lists"):
        flowreport.route_violations(case(log), case(report))


@pytest.mark.parametrize("log, report", [
    ("flow_route_clean.log", "flow_antenna_two.log"),
    ("flow_route_left.log", "flow_antenna_clean.log"),
])
def test_log_and_antenna_report_must_agree(log, report):
    with pytest.raises(FlowReportError, match="lists"):
        flowreport.antenna_violations(case(log), case(report))


@pytest.mark.parametrize("log", ["flow_empty.log", "flow_route_cut.log", "flow_route_garbled.log", "missing.log"])
def test_route_log_without_a_final_count_fails(log):
    with pytest.raises(FlowReportError):
        flowreport.route_violations(case(log), case("flow_drc_three.rpt"))


@pytest.mark.parametrize("log", ["flow_empty.log", "flow_route_cut.log", "flow_route_antenna_garbled.log"])
def test_route_log_without_an_antenna_count_fails(log):
    with pytest.raises(FlowReportError):
        flowreport.antenna_violations(case(log), case("flow_antenna_two.log"))


@pytest.mark.parametrize("report", ["flow_drc_garbled.rpt", "flow_drc_cut.rpt", "missing.rpt"])
def test_bad_drc_report_fails(report):
    with pytest.raises(FlowReportError):
        flowreport.drc_entries(case(report))


@pytest.mark.parametrize("report", ["flow_antenna_garbled.log", "flow_antenna_unviolated.log", "missing.log"])
def test_bad_antenna_report_fails(report):
    with pytest.raises(FlowReportError):
        flowreport.antenna_nets(case(report))


def test_slack_reads_setup_then_hold():
    assert flowreport.slack(case("flow_slack_slow.log")) == ("sky130_fd_sc_hd__ss_100C_1v60", 4.4288, 0.6248)
    assert flowreport.slack(case("flow_slack_fast.log")) == ("sky130_fd_sc_hd__ff_n40C_1v95", 4.7252, 0.1565)


def test_negative_slack_reads_negative():
    _, setup, hold = flowreport.slack(case("flow_slack_negative.log"))
    assert (setup, hold) == (-0.3127, -0.0412)


@pytest.mark.parametrize("log", [
    "flow_slack_garbled.log", "flow_slack_no_hold.log", "flow_slack_infinite.log",
    "flow_slack_two_libraries.log", "flow_empty.log", "missing.log",
])
def test_bad_slack_log_fails(log):
    with pytest.raises(FlowReportError):
        flowreport.slack(case(log))


def test_figures_of_a_work_tree(tmp_path):
    results, libraries = flowreport.figures(full_tree(tmp_path))
    assert results == {
        "route_violations": 5,
        "setup_slack_slow_ns": 4.4288,
        "hold_slack_slow_ns": 0.6248,
        "setup_slack_fast_ns": 4.7252,
        "hold_slack_fast_ns": 0.1565,
    }
    assert libraries == {"slow": "sky130_fd_sc_hd__ss_100C_1v60", "fast": "sky130_fd_sc_hd__ff_n40C_1v95"}
    assert flowreport.report_lines(results) == [
        "route_violations = 5",
        "setup_slack_slow_ns = 4.4288",
        "hold_slack_slow_ns = 0.6248",
        "setup_slack_fast_ns = 4.7252",
        "hold_slack_fast_ns = 0.1565",
    ]


def test_one_library_for_both_corners_fails(tmp_path):
    with pytest.raises(FlowReportError, match="own library"):
        flowreport.figures(full_tree(tmp_path, fast="flow_slack_slow.log"))


@pytest.mark.parametrize("missing", ["route_log", "drc", "antenna", "slow", "fast"])
def test_missing_report_prints_no_figure(tmp_path, capsys, missing):
    full_tree(tmp_path, **{missing: None})
    with pytest.raises(SystemExit) as stop:
        flowreport.main(["--work", str(tmp_path)])
    assert stop.value.code != 0
    assert capsys.readouterr().out == ""


def test_main_prints_every_figure(tmp_path, capsys):
    flowreport.main(["--work", str(full_tree(tmp_path))])
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 5",
        "setup_slack_slow_ns = 4.4288",
        "hold_slack_slow_ns = 0.6248",
        "setup_slack_fast_ns = 4.7252",
        "hold_slack_fast_ns = 0.1565",
    ]
