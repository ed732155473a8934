import os
import shutil

import pytest

from gable.crossings import Case, judge, sample_log

CASES = os.path.join(os.path.dirname(__file__), "cases")
TRIM = Case("trim", "ss_hot_rc_high")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def place_samples(folder, case, count):
    for number in range(1, count + 1):
        path = sample_log(case, folder, number)
        os.makedirs(os.path.dirname(path))
        shutil.copy(os.path.join(CASES, "crossings_trim_run.log"), path)


# figures of a finished run

def test_trim_output_known_answer(tmp_path):
    outcome = judge(TRIM, 1, read("crossings_trim.txt"), str(tmp_path))
    assert outcome.failures == []
    assert [where for where, _ in outcome.runs] == [
        "ss_hot_rc_high temp=27 vdd=1.62", "ss_hot_rc_high temp=27 vdd=1.98",
        "ss_hot_rc_high", "ss_hot_rc_high temp=27"]
    figures = outcome.runs[1][1]
    assert figures["gm1_code"] == "15"
    assert figures["f0_mhz"] == "1.5952"
    assert figures["tone_shift_pct"] == "-1.873"
    assert outcome.missed == ["f0_drift_stretch"]


def test_samples_come_from_their_logs(tmp_path):
    case = Case("trim", "ss_hot_rc_high", 2)
    place_samples(str(tmp_path), case, 2)
    spread = "trim ss_hot_rc_high mismatch: q=0.9746..0.9901(sigma 0.0078), thd_pct=0.2632\n"
    outcome = judge(case, 1, spread + read("crossings_trim.txt"), str(tmp_path))
    assert outcome.failures == []
    assert outcome.runs[-1] == ("sample 2", {
        "r1_code": "2", "gm1_code": "17", "f0_mhz": "1.59700", "q": "0.9746",
        "f0_cold_mhz": "1.77110", "f0_hot_mhz": "1.41368", "drift_pct": "11.479",
        "thd_pct": "0.2632", "tone_shift_pct": "-1.169"})


# runs that must fail

def test_stability_without_gain_margins_fails(tmp_path):
    outcome = judge(Case("stability", "ss_cold_rc_low"), 1, read("crossings_stability.txt"), str(tmp_path))
    assert outcome.failures == ["ss_cold_rc_low: no gm_core_db, gm_out_db"]


@pytest.mark.parametrize("old, new, says", [
    ("q=0.9901", "q=none", "q=none"),
    ("drift_pct=11.271, thd_pct=0.2584", "thd_pct=0.2584", "no drift_pct"),
    ("trim ss_hot_rc_high temp=27:", "trim ss_cold_rc_low temp=27:", "unparsed line"),
    ("Not a sign-off.", "Not a sign", "before its footer"),
    ("trim ss_hot_rc_high: r1_code=2,",
     "trim ss_hot_rc_high: the command of bench trim exited with 1; r1_code=2,", "exited with 1"),
])
def test_garbled_output_fails(tmp_path, old, new, says):
    text = read("crossings_trim.txt")
    assert old in text
    outcome = judge(TRIM, 1, text.replace(old, new, 1), str(tmp_path))
    assert any(says in failure for failure in outcome.failures)


def test_empty_or_refused_run_fails(tmp_path):
    assert judge(TRIM, 1, "", str(tmp_path)).failures == [
        "signoff stopped before its footer", "no run printed figures"]
    refused = judge(TRIM, 2, "SIGNOFF ERROR: no such bench\n", str(tmp_path))
    assert refused.failures == ["signoff sim did not run (SIGNOFF ERROR: no such bench)"]


def test_missing_or_garbled_sample_fails(tmp_path):
    case = Case("trim", "ss_hot_rc_high", 3)
    place_samples(str(tmp_path), case, 2)
    with open(sample_log(case, str(tmp_path), 2), "a") as handle:
        handle.write("trim failed: no crossing\n")
    outcome = judge(case, 1, read("crossings_trim.txt"), str(tmp_path))
    assert [failure.split(":")[0] for failure in outcome.failures] == ["sample 2", "sample 3"]
