import os

import pytest

from gable import logic, measure, params, wake
from gable.spice import read_table

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_slowest_in_both_orders():
    assert wake.slowest([1.2e-6, 1.7e-6]) == 1.7e-6
    assert wake.slowest([1.7e-6, 1.2e-6]) == 1.7e-6
    with pytest.raises(measure.MeasureError):
        wake.slowest([])


def test_error_sign_and_size():
    assert wake.error_pct(1.8e-6, 1.5e-6) == pytest.approx(20.0)
    assert wake.error_pct(1.2e-6, 1.5e-6) == pytest.approx(-20.0)
    with pytest.raises(measure.MeasureError):
        wake.error_pct(1.2e-6, 0.0)


def model_args(table, **changes):
    args = {"bpi": 0.0, "lpi": 1.8, "vcm": 1.0, "r1_code": 6, "gm1_code": 17,
            "release_ns": 2000, "stop_ns": 6000, "table": table}
    args.update(changes)
    return [f"+{name}={value}" for name, value in args.items() if value is not None]


def test_model_wakes_from_a_rail(tmp_path):
    image = str(tmp_path / "wake_tb.vvp")
    logic.build("wake_tb", list(wake.MODEL_BENCH), image, os.path.join(CASES, "model_params_tt.txt"))
    table = str(tmp_path / "lp.txt")
    logic.simulate(image, model_args(table), str(tmp_path / "wake.log"))
    data = read_table(table)
    asleep = [v for t, v in zip(data["time"], data["lp"]) if t < 2e-6]
    assert asleep[0] == pytest.approx(asleep[-1], abs=0.05)
    assert data["lp"][-1] == pytest.approx(1.0, abs=0.02)
    settle = measure.settle_time(data["time"], data["lp"], 2e-6, 2e-3)
    assert 0.2e-6 < settle < 3e-6

    with pytest.raises(logic.LogicError):
        logic.simulate(image, model_args(table, lpi=None), str(tmp_path / "missing.log"))
    with pytest.raises(logic.LogicError):
        logic.simulate(image, model_args(table, gm1_code=40), str(tmp_path / "range.log"))


# The code search's set has no sleep and wake figures, so its model must stop
# rather than sleep on placeholders.
def test_awake_only_set_cannot_sleep(tmp_path):
    values = params.read(os.path.join(CASES, "model_params_tt.txt"))
    awake = {name: value for name, value in values.items()
             if params.NAME.fullmatch(name).group(1) not in params.SLEEP_NAMES}
    path = tmp_path / "awake.txt"
    params.write(awake, str(path))
    image = str(tmp_path / "wake_tb.vvp")
    logic.build("wake_tb", list(wake.MODEL_BENCH), image, str(path))
    assert "localparam bit can_sleep = 0;" in (tmp_path / params.INCLUDE).read_text()
    with pytest.raises(logic.LogicError):
        logic.simulate(image, model_args(str(tmp_path / "lp.txt")), str(tmp_path / "wake.log"))
    assert "no sleep and wake figures" in (tmp_path / "wake.log").read_text()


def test_set_with_some_sleep_figures_is_refused():
    values = params.read(os.path.join(CASES, "model_params_tt.txt"))
    assert params.can_sleep(values)
    partial = {name: value for name, value in values.items() if not name.startswith("wake_t[")}
    with pytest.raises(measure.MeasureError):
        params.can_sleep(partial)
    with pytest.raises(measure.MeasureError):
        params.include_text(partial, "partial")
