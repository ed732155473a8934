import os

import pytest

from gable import reset

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# the figure line

# Three output bits left out of reset, each wrong at the three checks
def test_counts_from_log():
    text = case("reset_three_unknown.log")
    assert reset.unknown_outputs(text) == 3
    assert reset.failed_checks(text) == 3


@pytest.mark.parametrize("name", ["reset_no_figure.log", "reset_garbled.log"])
def test_log_without_count_fails(name):
    with pytest.raises(reset.ResetTestError):
        reset.unknown_outputs(case(name))


@pytest.mark.parametrize("text", [
    "",
    "unknown_outputs = 0\n",
    "failures = 0\nfailures = 0\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures = \n",
    "failures = 3 checks\n",
])
def test_missing_or_garbled_failures_fail(text):
    with pytest.raises(reset.ResetTestError):
        reset.failed_checks(text)


def test_two_counts_fail():
    with pytest.raises(reset.ResetTestError):
        reset.unknown_outputs("unknown_outputs = 0\nunknown_outputs = 0\n")


# Icarus on the controller, clean and with two registers left out of reset

def test_controller_resets_every_output(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = reset.simulate(str(tmp_path))
    assert reset.unknown_outputs(text) == 0
    assert reset.failed_checks(text) == 0


def test_unreset_registers_are_counted(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with open(os.path.join(ROOT, "rtl", "trim_ctrl.sv")) as handle:
        source = handle.read()
    # The reset branch of the search comes before the time-out, which sets
    # the same lines. busy is one output bit and r1_code four.
    timeout = "        end else if (timed_out) begin\n"
    assert source.count(timeout) == 1
    branch, rest = source.split(timeout)
    for line in ("            busy          <= 1'b0;\n", "            r1_code       <= R1_START;\n"):
        assert branch.count(line) == 1
        branch = branch.replace(line, "")
    broken = tmp_path / "trim_ctrl.sv"
    broken.write_text(branch + timeout + rest)
    text = reset.simulate(str(tmp_path), (reset.SOURCES[0], str(broken)))
    assert reset.unknown_outputs(text) == 5
    assert reset.failed_checks(text) == 3


# a test that cannot run fails and prints no figure

def test_missing_simulator_prints_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert reset.main() != 0
    assert capsys.readouterr().out == ""
