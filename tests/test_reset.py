import os

import pytest

from gable import reset

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# the figure line

def test_count_from_log():
    assert reset.unknown_outputs(case("reset_three_unknown.log")) == 3


@pytest.mark.parametrize("name", ["reset_no_figure.log", "reset_garbled.log"])
def test_log_without_count_fails(name):
    with pytest.raises(reset.ResetTestError):
        reset.unknown_outputs(case(name))


def test_two_counts_fail():
    with pytest.raises(reset.ResetTestError):
        reset.unknown_outputs("unknown_outputs = 0\nunknown_outputs = 0\n")


# Icarus on the controller, clean and with two registers left out of reset

def test_controller_resets_every_output(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert reset.run(str(tmp_path)) == 0


def test_unreset_registers_are_counted(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with open(os.path.join(ROOT, "rtl", "trim_ctrl.sv")) as handle:
        source = handle.read()
    # busy is one output bit and r1_code four
    for line in ("            busy          <= 1'b0;\n", "            r1_code       <= R1_START;\n"):
        assert source.count(line) == 1
        source = source.replace(line, "")
    broken = tmp_path / "trim_ctrl.sv"
    broken.write_text(source)
    assert reset.run(str(tmp_path), (reset.SOURCES[0], str(broken))) == 5


# a test that cannot run fails and prints no figure

def test_missing_simulator_prints_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert reset.main() != 0
    assert capsys.readouterr().out == ""
