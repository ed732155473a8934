import os
import shutil

import pytest

from gable import measure, runs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
RUN = os.path.join(CASES, "datasheet_run")
CONFIG = "tests/cases/datasheet_config.toml"


@pytest.fixture
def run_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# trim bench folders

def test_trim_summary_known_answer():
    summary = runs.trim_summary(os.path.join(RUN, "spec", "trim", "tt"))
    assert (summary["r1_code"], summary["gm1_code"]) == (6, 14)
    assert summary["f0_mhz"] == {-40.0: 1.76378, 27.0: 1.59599, 125.0: 1.41835}


def test_trimmed_response_is_the_wide_sweep_at_the_codes_and_27_c():
    freq, h = runs.trimmed_response(os.path.join(RUN, "spec", "trim", "tt"))
    assert len(freq) == 25
    assert measure.phase_zero(freq, h) == pytest.approx(1.6e6, rel=0.01)


def test_response_at_minus_40_c():
    freq, h = runs.trimmed_response(os.path.join(RUN, "spec", "trim", "tt"), temp=-40.0)
    assert measure.phase_zero(freq, h) == pytest.approx(1.76e6, rel=0.01)


def test_no_sweep_at_other_codes_fails(run_copy):
    edit(run_copy / "spec/trim/tt/command.log", "gm1_code = 14", "gm1_code = 15")
    with pytest.raises(runs.RunError, match="no wide ac sweep"):
        runs.trimmed_response(str(run_copy / "spec/trim/tt"))


def test_garbled_log_fails(run_copy):
    edit(run_copy / "spec/trim/tt/command.log", "q = 0.9678", "q = nan-ish")
    with pytest.raises(runs.RunError, match="not a figure"):
        runs.trim_summary(str(run_copy / "spec/trim/tt"))


def test_figure_printed_twice_fails(run_copy):
    edit(run_copy / "spec/trim/tt/command.log", "q = 0.9678", "f0_mhz = 1.6")
    with pytest.raises(runs.RunError, match="twice"):
        runs.trim_summary(str(run_copy / "spec/trim/tt"))


def test_missing_figure_fails(run_copy):
    edit(run_copy / "spec/trim/tt/command.log", "f0_hot_mhz = 1.41835\n", "")
    with pytest.raises(runs.RunError, match="f0_hot_mhz"):
        runs.trim_summary(str(run_copy / "spec/trim/tt"))


def test_missing_log_fails(run_copy):
    os.remove(run_copy / "spec/trim/tt/command.log")
    with pytest.raises(runs.RunError, match="missing"):
        runs.trim_summary(str(run_copy / "spec/trim/tt"))


def test_unknown_deck_title_fails(run_copy):
    edit(run_copy / "spec/trim/tt/ac03/ac03.sp", "at 27 C", "at room temperature")
    with pytest.raises(runs.RunError, match="title"):
        runs.trimmed_response(str(run_copy / "spec/trim/tt"))


def test_missing_folder_fails():
    with pytest.raises(runs.RunError, match="no such run folder"):
        runs.bench_folder(RUN, "trim", "ss_cold")


# wake bench folders

def test_wake_run_known_answer():
    (wake,) = runs.wake_runs(os.path.join(RUN, "spec", "wake", "tt"))
    assert (wake["bpi"], wake["lpi"]) == (0.0, 1.8)
    assert wake["release"] == pytest.approx(2e-6)
    assert wake["lp"][0] == pytest.approx(1.2)
    assert len(wake["time"]) == 9


def test_release_is_where_pd_starts_to_fall():
    deck = "t\nVpd pd_src 0 pwl(0 {vdd} 5e-06 {vdd} 5.001e-06 0)\n"
    assert runs.release_time(deck) == pytest.approx(5e-6)
    rising = "t\nVpd pd_src 0 pwl(0 0 5e-06 0 5.001e-06 {vdd})\n"
    with pytest.raises(runs.RunError):
        runs.release_time(rising)


def test_wake_without_pd_source_fails(run_copy):
    edit(run_copy / "spec/wake/tt/wake0/wake0.sp", "Vpd pd_src", "Vxx pd_src")
    with pytest.raises(runs.RunError, match="no pd release"):
        runs.wake_runs(str(run_copy / "spec/wake/tt"))


def test_wake_without_table_fails(run_copy):
    os.remove(run_copy / "spec/wake/tt/wake0/wake.txt")
    with pytest.raises(measure.MeasureError):
        runs.wake_runs(str(run_copy / "spec/wake/tt"))


# netlists of a run

def test_extracted_cells():
    assert runs.extracted_cells(os.path.join(RUN, "spec", "trim", "tt")) == {"ddccta", "r1_ladder", "bias", "cap_array"}


# spec table and values

def test_summary_known_answer(monkeypatch):
    monkeypatch.chdir(ROOT)
    rows = runs.summarize(runs.spec_table(RUN), runs.spec_values(RUN), runs.config_rows(CONFIG))
    by_name = {row["name"]: row for row in rows}
    assert [row["name"] for row in rows] == ["f0_trimmed", "f0_drift_stretch", "idd_sleep", "model_f0"]

    f0 = by_name["f0_trimmed"]
    assert (f0["minimum"], f0["maximum"]) == (1.58, 1.62)
    assert f0["typical"] == pytest.approx(1.60)
    assert f0["status"] == "met"

    drift = by_name["f0_drift_stretch"]
    assert (drift["minimum"], drift["typical"], drift["maximum"]) == (11.1, 11.1, 13.2)
    assert drift["status"] == "missed (stretch goal)"

    sleep = by_name["idd_sleep"]
    assert (sleep["minimum"], sleep["typical"], sleep["maximum"]) == (0.03, None, 0.03)

    model = by_name["model_f0"]
    assert model["minimum"] is None and model["status"] == "not yet measured"
    assert model["bench"] == "trim"


def test_least_and_greatest_in_either_order():
    for entries in ([("tt", 2.0), ("ss_cold", 1.0)], [("ss_cold", 1.0), ("tt", 2.0)]):
        table = [{"Row": "x", "Limit": "at most 3", "Unit": "", "Status": "met on the schematic"}]
        names = {"x": {"name": "x", "figure": "ac.x", "stretch": False}}
        (row,) = runs.summarize(table, {"x": entries}, names)
        assert (row["minimum"], row["typical"], row["maximum"]) == (1.0, 2.0, 2.0)


def test_corners_from_the_included_limits(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert [corner["name"] for corner in runs.corners(CONFIG)] == ["tt", "ss_cold"]


def test_row_not_in_configuration_fails(monkeypatch, run_copy):
    monkeypatch.chdir(ROOT)
    edit(run_copy / "spec/table.md", "| f0 after trim |", "| f0 after the trim |")
    with pytest.raises(runs.RunError, match="not in the configuration"):
        runs.summarize(runs.spec_table(str(run_copy)), runs.spec_values(str(run_copy)),
                       runs.config_rows(CONFIG))


def test_measured_row_without_values_fails(monkeypatch, run_copy):
    monkeypatch.chdir(ROOT)
    edit(run_copy / "spec/values.csv", "idd_sleep,ff_hot,0.03,uA,schematic\n", "")
    with pytest.raises(runs.RunError, match="idd_sleep"):
        runs.summarize(runs.spec_table(str(run_copy)), runs.spec_values(str(run_copy)),
                       runs.config_rows(CONFIG))


def test_garbled_table_fails(run_copy):
    edit(run_copy / "spec/table.md", "| met on the schematic |\n| f0 drift", "| fine |\n| f0 drift")
    with pytest.raises(runs.RunError, match="unknown status"):
        runs.spec_table(str(run_copy))


def test_table_with_other_columns_fails(run_copy):
    edit(run_copy / "spec/table.md", "| Worst |", "| Typical |")
    with pytest.raises(runs.RunError, match="columns"):
        runs.spec_table(str(run_copy))


def test_garbled_value_fails(run_copy):
    edit(run_copy / "spec/values.csv", "fs_hot_low,12.5,", "fs_hot_low,12,5,")
    with pytest.raises(runs.RunError, match="fields"):
        runs.spec_values(str(run_copy))
    edit(run_copy / "spec/values.csv", "fs_hot_low,12,5,", "fs_hot_low,twelve,")
    with pytest.raises(runs.RunError, match="unreadable"):
        runs.spec_values(str(run_copy))


def test_missing_values_fail(run_copy):
    os.remove(run_copy / "spec/values.csv")
    with pytest.raises(runs.RunError, match="missing"):
        runs.spec_values(str(run_copy))


# THD table of the model

def test_thd_table_known_answer():
    table = runs.read_thd_table(os.path.join(CASES, "thd_model.txt"))
    assert table["amplitude_mv"] == [10.0, 50.0, 100.0]
    assert table["thd_bp_pct"] == [0.004, 0.09, 0.36]
    assert table["thd_lp_pct"] == [0.01, 0.2, 0.5]


def test_garbled_thd_table_fails(tmp_path):
    with pytest.raises(runs.RunError, match="unreadable"):
        runs.read_thd_table(os.path.join(CASES, "thd_garbled.txt"))
    falling = tmp_path / "falling.txt"
    falling.write_text("amplitude_mv thd_bp_pct thd_lp_pct\n100 0.3 0.4\n50 0.1 0.2\n")
    with pytest.raises(runs.RunError, match="do not rise"):
        runs.read_thd_table(str(falling))
    old = tmp_path / "old.txt"
    old.write_text("amplitude_mv thd_pct\n50 0.1\n100 0.3\n")
    with pytest.raises(runs.RunError, match="header"):
        runs.read_thd_table(str(old))
    with pytest.raises(runs.RunError, match="missing"):
        runs.read_thd_table(str(tmp_path / "none.txt"))


# data of the linearity record

LINEARITY = """corner amplitude_mv thd_bp_pct thd_lp_pct model_thd_bp_pct model_thd_lp_pct
tt 50 0.1400 0.2700 0.1200 0.2500
tt 100 0.2819 0.5410 0.2512 0.5100
fs_hot_low 50 0.2700 0.2600 0.2800 0.3000
fs_hot_low 100 0.5371 0.5230 0.5611 0.5700
"""


def test_linearity_rows_of_one_corner(tmp_path):
    path = tmp_path / "linearity.txt"
    path.write_text(LINEARITY)
    tt = runs.read_linearity(str(path), "tt")
    assert tt["amplitude_mv"] == [50.0, 100.0]
    assert tt["thd_bp_pct"] == [0.14, 0.2819]
    assert tt["model_thd_lp_pct"] == [0.25, 0.51]
    hot = runs.read_linearity(str(path), "fs_hot_low")
    assert hot["thd_lp_pct"] == [0.26, 0.523]


@pytest.mark.parametrize("old, new, says", [
    ("tt 100 0.2819", "tt 100 x", "unreadable"),
    ("tt 100 0.2819 0.5410", "tt 100 0.2819", "fields"),
    ("tt 100", "tt 40", "do not rise"),
    ("model_thd_lp_pct\n", "\n", "header"),
])
def test_garbled_linearity_fails(tmp_path, old, new, says):
    path = tmp_path / "linearity.txt"
    path.write_text(LINEARITY.replace(old, new, 1))
    with pytest.raises(runs.RunError, match=says):
        runs.read_linearity(str(path), "tt")


def test_linearity_without_the_corner_fails(tmp_path):
    path = tmp_path / "linearity.txt"
    path.write_text(LINEARITY)
    with pytest.raises(runs.RunError, match="no rows"):
        runs.read_linearity(str(path), "ss_cold")


def test_netlist_kind_known_answers():
    assert runs.netlist_kind({"gable_biquad"}) == "macro"
    assert runs.netlist_kind(runs.DRAWN_CELLS | {"gable_biquad"}) == "macro"
    assert runs.netlist_kind(set(runs.DRAWN_CELLS)) == "cells"
    assert runs.netlist_kind({"ddccta", "r1_ladder"}) == "some"
    assert runs.netlist_kind(set()) == "schematic"
