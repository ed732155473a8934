import json
import os
import shutil

import pytest

from gable import flow

CASE = os.path.join(os.path.dirname(__file__), "cases", "flow_run")
BASE = os.path.join("logs", "sky130hd", "trim_ctrl", "base")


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


# missing or garbled reports

@pytest.mark.parametrize("name", [
    os.path.join(BASE, "5_2_route.json"),
    os.path.join(BASE, "6_report.json"),
    os.path.join("reports", "sky130hd", "trim_ctrl", "base", "6_drc_count.rpt"),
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
