"""The bias cell alone at tt, through tests/bias_check.py."""
from bias_check import check


def test_bias_unit_and_sleep():
    unit, asleep = check()
    assert 9.0 <= unit <= 11.0
    assert abs(asleep) < 0.02
