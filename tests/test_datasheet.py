import os

import pytest

from gable import datasheet, runs
from gable.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
RUN = os.path.join(CASES, "datasheet_run")
CONFIG = "tests/cases/datasheet_config.toml"


def test_electrical_table_known_answer(monkeypatch):
    monkeypatch.chdir(ROOT)
    rows = runs.summarize(runs.spec_table(RUN), runs.spec_values(RUN), runs.config_rows(CONFIG))
    text = datasheet.electrical_table(RUN, rows)
    f0 = text.split("   * - f0 after trim\n")[1].split("   * - ")[0].split("\n")
    assert [line.strip() for line in f0[:7]] == [
        "- 1.580", "- 1.600", "- 1.620", "- MHz", "- at least 1.536, at most 1.664", "- met",
        "- extracted cells"]
    assert "- missed (stretch goal)" in text
    assert "- not yet measured\n     - model against the transistors" in text


def test_numbers_keep_four_digits():
    assert datasheet.number(1.59961) == "1.600"
    assert datasheet.number(0.0224617) == "0.02246"
    assert datasheet.number(761.472) == "761.5"
    assert datasheet.number(0.0) == "0"
    assert datasheet.number(None) == ""


def test_thd_plot_is_small(tmp_path):
    curve = runs.read_thd_table(os.path.join(CASES, "thd_model.txt"))
    points = {"amplitude_mv": [50.0, 100.0], "thd_bp_pct": [0.1, 0.3], "thd_lp_pct": [0.2, 0.5]}
    for name, shown in (("thd.png", points), ("model_only.png", None)):
        path = tmp_path / name
        datasheet.plot_thd(curve, shown, str(path), "test model run", "Real-number model")
        assert 0 < path.stat().st_size < 100_000


def test_thd_only_needs_its_table(tmp_path, capsys):
    with pytest.raises(SystemExit):
        datasheet.main([RUN, "--name", "test run", "--thd-only", "--out", str(tmp_path)])
    code = datasheet.main([RUN, "--name", "test run", "--thd", str(tmp_path / "none.txt"),
                           "--thd-name", "no run", "--thd-only", "--out", str(tmp_path)])
    assert code == 1
    assert "missing" in capsys.readouterr().err


def test_missing_run_folder_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    code = datasheet.main([str(tmp_path / "none"), "--name", "no run", "--out", str(tmp_path)])
    assert code == 1
    assert "missing" in capsys.readouterr().err


def test_incomplete_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    code = datasheet.main([RUN, "--name", "test run", "--config", CONFIG, "--out", str(tmp_path)])
    assert code == 1
    assert "no such run folder" in capsys.readouterr().err


def test_trim_steps_known_answer():
    steps = datasheet.trim_steps(os.path.join(CASES, "model_params_tt.txt"))
    assert steps["r1_kohm"] == pytest.approx(6.48)
    assert steps["r1_step_kohm"] == pytest.approx(0.579)
    assert steps["tail_step_ua"] > 0
    text = datasheet.steps_text(os.path.join(CASES, "model_params_tt.txt"))
    assert "6.48 + 0.579 x r1_code kOhm" in text


def test_trim_steps_need_every_code(tmp_path):
    with open(os.path.join(CASES, "model_params_tt.txt")) as handle:
        text = handle.read()
    path = tmp_path / "params.txt"
    path.write_text(text.replace("r1_ohm[15] 15165\n", ""))
    with pytest.raises(runs.RunError):
        datasheet.trim_steps(str(path))
    path.write_text(text.replace("r1_ohm[15] 15165", "r1_ohm[15] 15k"))
    with pytest.raises(MeasureError):
        datasheet.trim_steps(str(path))


def test_electrical_table_names_the_extracted_macro(tmp_path, monkeypatch):
    import shutil
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    for cells in run.glob("spec/*/*/cells.spice"):
        cells.write_text(cells.read_text() + "* gable_biquad, extracted by Magic\n.subckt gable_biquad a b\n.ends\n")
    monkeypatch.chdir(ROOT)
    rows = runs.summarize(runs.spec_table(str(run)), runs.spec_values(str(run)), runs.config_rows(CONFIG))
    text = datasheet.electrical_table(str(run), rows)
    assert "- extracted macro" in text and "- extracted cells" not in text
