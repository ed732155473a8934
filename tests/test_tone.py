import os

import pytest

from gable import logic, measure, tone

MODEL_OUTPUT = """model_f0_hz = 1.386335e+06
peak_mv_1 = 50
thd_bp_pct_1 = 0.342334
thd_lp_pct_1 = 0.089714
peak_mv_2 = 100
thd_bp_pct_2 = 0.678930
thd_lp_pct_2 = 0.307441
tb/tone_tb.sv:181: $finish called at 41250000 (1ps)
"""


def test_model_tones_known_answer():
    f0, tones = tone.read_model_tones(MODEL_OUTPUT, [50, 100])
    assert f0 == pytest.approx(1.386335e6)
    assert tones[50] == {"bp": 0.342334, "lp": 0.089714}
    assert tones[100] == {"bp": 0.678930, "lp": 0.307441}


@pytest.mark.parametrize("old, new", [
    ("thd_lp_pct_2 = 0.307441\n", ""),
    ("thd_bp_pct_1 = 0.342334", "thd_bp_pct_1 = x"),
    ("model_f0_hz = 1.386335e+06\n", ""),
    ("peak_mv_2 = 100", "peak_mv_2 = 200"),
    ("peak_mv_1 = 50\n", "peak_mv_1 = 50\npeak_mv_1 = 50\n"),
])
def test_model_tones_missing_or_garbled(old, new):
    with pytest.raises(logic.LogicError):
        tone.read_model_tones(MODEL_OUTPUT.replace(old, new), [50, 100])


def test_peaks_from_text():
    assert tone.peaks_from("100") == [100]
    assert tone.peaks_from("50,100,200,400") == [50, 100, 200, 400]
    for text in ("", "50,,100", "50,x", "0", "-50", "50,50", ",".join(str(k) for k in range(1, 14)), "50.5"):
        with pytest.raises(measure.MeasureError):
            tone.peaks_from(text)


def test_error_in_both_directions():
    assert tone.error_pct(0.36, 0.28) == pytest.approx(28.571, rel=1e-4)
    assert tone.error_pct(0.28, 0.36) == pytest.approx(-22.222, rel=1e-4)
    for model, transistors in ((0.3, 0.0), (-0.1, 0.3), (float("nan"), 0.3), (0.3, float("inf"))):
        with pytest.raises(measure.MeasureError):
            tone.error_pct(model, transistors)


FOURIER = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "tone_fourier.log")


def test_transistor_tone_figures():
    with open(FOURIER) as handle:
        log = handle.read()
    figures = tone.tone_figures(log)
    assert figures["bp"] == pytest.approx(0.281906)
    assert figures["lp"] == pytest.approx(0.541189)
    assert figures["lead_deg"] == pytest.approx(-2.50, abs=0.01)
    without_lp = log[:log.index("Fourier analysis for v(lp)")]
    with pytest.raises(measure.MeasureError):
        tone.tone_figures(without_lp)
    with pytest.raises(measure.MeasureError):
        tone.tone_figures(log.replace("THD: 0.281906", "THD: x"))
