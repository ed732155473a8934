import os

import pytest

from gable import logic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

BENCH_OUTPUT = """FAIL at 2780.220 us: trial 6 codes r1 15 gm1 8, expected r1 0 gm1 24
FAIL at 3277.200 us: ended at r1 15 gm1 0, the model needs r1 6 gm1 17
trimmed to r1_code 15 gm1_code 0 in 3.277 ms, 103 tones
failures = 2
tb/trim_tb.sv:355: $finish called at 3277200000 (1ps)
"""

RUN_OUTPUT = """r1_code = 6
gm1_code = 17
model_f0_hz = 1.593359e+06
model_q = 0.981200
tb/trim_run_tb.sv:74: $finish called at 3302755000 (1ps)
"""

RUN_FIGURES = dict(counts=["r1_code", "gm1_code"], values=["model_f0_hz", "model_q"])


# figure lines

def test_bench_count():
    assert logic.figures(BENCH_OUTPUT, counts=["failures"]) == {"failures": 2}
    assert logic.failed_checks(BENCH_OUTPUT, "tt") == 2


@pytest.mark.parametrize("old, new", [
    ("failures = 2", "failures = 3"),
    ("failures = 2", "failures = 0"),
    ("FAIL at 2780.220 us", "fail at 2780.220 us"),
])
def test_count_that_disagrees_with_its_fail_lines(old, new):
    with pytest.raises(logic.LogicError):
        logic.failed_checks(BENCH_OUTPUT.replace(old, new), "tt")


def test_trim_run_figures():
    found = logic.figures(RUN_OUTPUT, **RUN_FIGURES)
    assert found == {"r1_code": 6, "gm1_code": 17, "model_f0_hz": 1.593359e6, "model_q": 0.9812}
    assert isinstance(found["r1_code"], int)


@pytest.mark.parametrize("text", [
    "",
    "trimmed to r1_code 6 gm1_code 17\n",
    "failures = 0\nfailures = 0\n",
    "failures = \n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 1.0\n",
    "failures = 3 checks\n",
    "  failures = 0\n",
])
def test_bench_count_missing_or_garbled(text):
    with pytest.raises(logic.LogicError):
        logic.figures(text, counts=["failures"])


@pytest.mark.parametrize("old, new", [
    ("r1_code = 6\n", ""),
    ("model_q = 0.981200\n", ""),
    ("gm1_code = 17", "gm1_code = 17.5"),
    ("model_f0_hz = 1.593359e+06", "model_f0_hz = nan"),
    ("model_f0_hz = 1.593359e+06", "model_f0_hz = inf"),
    ("model_f0_hz = 1.593359e+06", "model_f0_hz = 1.593359e+06 Hz"),
    ("model_q = 0.981200", "model_q = 0.981200\nmodel_q = 0.9"),
])
def test_trim_run_missing_or_garbled(old, new):
    assert old in RUN_OUTPUT
    with pytest.raises(logic.LogicError):
        logic.figures(RUN_OUTPUT.replace(old, new), **RUN_FIGURES)


# tools and sources

def test_missing_tool_gives_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() != 0
    assert capsys.readouterr().out == ""


def test_compile_error(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module trim_tb; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(logic.LogicError):
        logic.build("trim_tb", [str(broken)], str(tmp_path / "broken.vvp"))


# The directed bench must see a controller that opens the next trial after
# two low samples of flag_valid, so that a short low pulse decides a bit.
def test_directed_bench_catches_a_short_low_time(tmp_path):
    with open(os.path.join(ROOT, "rtl", "trim_ctrl.sv")) as handle:
        source = handle.read()
    rule = "localparam int LOW_CLOCKS = 16;"
    assert source.count(rule) == 1
    broken = tmp_path / "trim_ctrl.sv"
    broken.write_text(source.replace(rule, "localparam int LOW_CLOCKS = 2;"))
    image = str(tmp_path / "directed.vvp")
    logic.build("trim_ctrl_directed_tb", [logic.DIRECTED[0], str(broken)], image)
    assert logic.directed_case(image, str(tmp_path), 1) > 0


# the model's parameter file

def test_missing_parameter_file_stops_the_run(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.trim_run(str(tmp_path / "absent.txt"), str(tmp_path))


@pytest.mark.parametrize("old, new", [
    ("alpha[3] 1.02\n", ""),
    ("alpha[3] 1.02\n", "alpha[3] 1.02x\n"),
    ("alpha[3] 1.02\n", "alpha[3]\n"),
    ("alpha[3] 1.02\n", "alpah[3] 1.02\n"),
    ("ta_curve_i[5] ", "ta_curve_q[5] "),
])
def test_bad_parameter_file_stops_the_run(tmp_path, old, new):
    with open(os.path.join(CASES, "model_params_tt.txt")) as handle:
        text = handle.read()
    assert old in text
    params = tmp_path / "params.txt"
    params.write_text(text.replace(old, new, 1))
    with pytest.raises(logic.LogicError):
        logic.trim_run(str(params), str(tmp_path))


# The one run of the controller on the model, about 11 s in Icarus. The
# transfer function of the typical set, with the TA sensing bp after the
# follower and Rz before C2, puts f0 at 1.59120 MHz at these codes, and its
# -3 dB edges at 1.0833 and 2.7391 MHz, so Q is 0.9610.
def test_trim_run_on_the_typical_part(tmp_path):
    found = logic.trim_run(os.path.join(CASES, "model_params_tt.txt"), str(tmp_path))
    assert (found["r1_code"], found["gm1_code"]) == (6, 17)
    assert found["model_f0_hz"] == pytest.approx(1.59120e6, rel=1e-4)
    assert found["model_q"] == pytest.approx(0.9610, rel=2e-3)
