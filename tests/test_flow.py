import json
import os
import shutil

import pytest

from gable import flow

CASE = os.path.join(os.path.dirname(__file__), "cases", "flow_run")
BASE = os.path.join("logs", "sky130hd", "trim_ctrl", "base")
REPORT = os.path.join("reports", "sky130hd", "trim_ctrl", "base", "6_finish.rpt")
REG_SLACK = "          44.47   slack (MET)\n"


def copy_case(tmp_path):
    work = tmp_path / "flow"
    shutil.copytree(CASE, work)
    return work


def edit_json(path, **changes):
    with open(path) as handle:
        metrics = json.load(handle)
    metrics.update(changes)
    with open(path, "w") as handle:
        json.dump(metrics, handle)


# known answer

def test_figures_of_a_run():
    values = flow.figures(CASE)
    # 2 route markers, 1 antenna net and 4 DRC markers
    assert values["violations"] == 7
    assert values["setup_slack_ns"] == pytest.approx(-0.25)
    assert values["hold_slack_ns"] == pytest.approx(0.149627)
    # the report's worst path overall is -0.25 and its shortest register path 0.16
    assert values["reg_setup_slack_ns"] == pytest.approx(44.47)


# register-to-register setup slack from the final report

def edit_report(tmp_path, old, new):
    work = copy_case(tmp_path)
    path = work / REPORT
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return path


def test_violated_register_path(tmp_path):
    path = edit_report(tmp_path, REG_SLACK, "          -1.25   slack (VIOLATED)\n")
    assert flow.reg_setup_slack(str(path)) == pytest.approx(-1.25)


@pytest.mark.parametrize("first, second", [("44.47", "12.50"), ("12.50", "44.47")])
def test_worst_of_two_register_paths(tmp_path, first, second):
    path = edit_report(tmp_path, REG_SLACK, f"          {first}   slack (MET)\n\n          {second}   slack (MET)\n")
    assert flow.reg_setup_slack(str(path)) == pytest.approx(12.5)


@pytest.mark.parametrize("old, new", [
    (REG_SLACK, ""),
    (REG_SLACK, "No paths found.\n"),
    (REG_SLACK, "          4x.47   slack (MET)\n"),
    (REG_SLACK, "          nan   slack (MET)\n"),
    (REG_SLACK, "          44.47   slack (MET) 2\n"),
    (REG_SLACK, "          44.47   slack (UNKNOWN)\n"),
    (REG_SLACK, "          44.47   slack (VIOLATED)\n"),
    (REG_SLACK, "          -44.47   slack (MET)\n"),
    (REG_SLACK, "          -0.00   slack (VIOLATED)\n"),
    ("finish report_checks -path_delay max reg to reg\n", "finish report_checks reg to reg\n"),
    ("finish report_checks -path_delay min reg to reg\n", "finish report_checks -path_delay max reg to reg\n"),
])
def test_garbled_register_slack_fails(tmp_path, old, new):
    path = edit_report(tmp_path, old, new)
    with pytest.raises(flow.FlowError):
        flow.reg_setup_slack(str(path))


# missing or garbled reports

@pytest.mark.parametrize("name", [
    os.path.join(BASE, "5_2_route.json"),
    os.path.join(BASE, "6_report.json"),
    os.path.join("reports", "sky130hd", "trim_ctrl", "base", "6_drc_count.rpt"),
    REPORT,
])
def test_missing_report_fails(tmp_path, name):
    work = copy_case(tmp_path)
    os.remove(work / name)
    with pytest.raises(flow.FlowError):
        flow.figures(str(work))


@pytest.mark.parametrize("changes", [
    {"finish__timing__setup__ws": "N/A"},
    {"finish__timing__hold__ws": 1e30},
    {"finish__timing__hold__ws": None},
    {"finish__timing__setup__ws": True},
])
def test_garbled_slack_fails(tmp_path, changes):
    work = copy_case(tmp_path)
    edit_json(work / BASE / "6_report.json", **changes)
    with pytest.raises(flow.FlowError):
        flow.figures(str(work))


def test_missing_slack_key_fails(tmp_path):
    work = copy_case(tmp_path)
    path = work / BASE / "6_report.json"
    path.write_text('{"finish__timing__setup__ws": 1.0}')
    with pytest.raises(flow.FlowError, match="hold"):
        flow.figures(str(work))


@pytest.mark.parametrize("value", [-1, 2.5])
def test_route_count_that_is_no_count_fails(tmp_path, value):
    work = copy_case(tmp_path)
    edit_json(work / BASE / "5_2_route.json", detailedroute__route__drc_errors=value)
    with pytest.raises(flow.FlowError):
        flow.figures(str(work))


def test_truncated_json_fails(tmp_path):
    work = copy_case(tmp_path)
    path = work / BASE / "5_2_route.json"
    path.write_text(path.read_text()[:40])
    with pytest.raises(flow.FlowError):
        flow.figures(str(work))


@pytest.mark.parametrize("text", ["", "DRC not supported on this platform\n", "3 4\n", "-2\n"])
def test_garbled_drc_count_fails(tmp_path, text):
    work = copy_case(tmp_path)
    (work / "reports" / "sky130hd" / "trim_ctrl" / "base" / "6_drc_count.rpt").write_text(text)
    with pytest.raises(flow.FlowError):
        flow.figures(str(work))


# a flow that cannot start prints no figure

def test_no_flow_home_prints_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main() != 0
    assert capsys.readouterr().out == ""
