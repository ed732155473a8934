import pytest

from gable import linearity, runs

FIGURES = {"r1_code": 6, "gm1_code": 14, "f0_mhz": 1.596, "model_f0_mhz": 1.6}
for number, peak in enumerate(linearity.PEAKS_MV, start=1):
    FIGURES[f"thd_bp_{peak}mv_pct"] = 0.1 * number
    FIGURES[f"model_thd_bp_{peak}mv_pct"] = 0.09 * number
    FIGURES[f"thd_lp_{peak}mv_pct"] = 0.2 * number
    FIGURES[f"model_thd_lp_{peak}mv_pct"] = 0.19 * number

CELLS = ("* The cells of bench tone\n* ddccta, extracted by Magic\n* r1_ladder, extracted by Magic\n"
         "* bias, extracted by Magic\n* cap_array, extracted by Magic\n")


def place(run, corner, figures, cells=CELLS):
    folder = run / "spec" / "tone" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    (folder / "cells.spice").write_text(cells)


def test_corner_figures_known_answer(tmp_path):
    place(tmp_path, "tt", FIGURES)
    values = linearity.corner_figures(str(tmp_path), "tt")
    assert values["r1_code"] == 6 and isinstance(values["r1_code"], int)
    assert values["thd_lp_400mv_pct"] == pytest.approx(0.8)
    assert values["model_thd_bp_50mv_pct"] == pytest.approx(0.09)
    assert values["cells"] == runs.DRAWN_CELLS


@pytest.mark.parametrize("change", [
    lambda figures: figures.pop("model_thd_lp_200mv_pct"),
    lambda figures: figures.update(gm1_code=14.5),
])
def test_corner_figures_missing_or_garbled(tmp_path, change):
    figures = dict(FIGURES)
    change(figures)
    place(tmp_path, "tt", figures)
    with pytest.raises(runs.RunError):
        linearity.corner_figures(str(tmp_path), "tt")


def test_corner_figures_unparsed_line_or_no_folder(tmp_path):
    place(tmp_path, "tt", FIGURES)
    log = tmp_path / "spec" / "tone" / "tt" / "command.log"
    log.write_text(log.read_text() + "tone failed: ngspice exited 1\n")
    with pytest.raises(runs.RunError):
        linearity.corner_figures(str(tmp_path), "tt")
    with pytest.raises(runs.RunError):
        linearity.corner_figures(str(tmp_path), "fs_hot_low")


def test_data_file_reads_back(tmp_path):
    place(tmp_path, "tt", FIGURES)
    place(tmp_path, "fs_hot_low", {**FIGURES, "thd_bp_400mv_pct": 6.1})
    results = {corner: linearity.corner_figures(str(tmp_path), corner) for corner in ("tt", "fs_hot_low")}
    path = tmp_path / "linearity.txt"
    path.write_text(linearity.data_text(results))
    hot = runs.read_linearity(str(path), "fs_hot_low")
    assert hot["amplitude_mv"] == [50.0, 100.0, 200.0, 400.0]
    assert hot["thd_bp_pct"] == [0.1, 0.2, 0.3, 6.1]
    assert hot["model_thd_lp_pct"] == [0.19, 0.38, 0.57, 0.76]


def test_record_refuses_mixed_netlists(tmp_path):
    place(tmp_path, "tt", FIGURES)
    place(tmp_path, "fs_hot_low", FIGURES, cells="* The cells of bench tone\n")
    results = {corner: linearity.corner_figures(str(tmp_path), corner) for corner in ("tt", "fs_hot_low")}
    with pytest.raises(runs.RunError):
        linearity.record_text(results, "signoff sim", "abc1234", "2026-01-01 00:00 UTC")
