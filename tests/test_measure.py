import cmath
import math
import os
import shutil

import pytest

from gable import measure
from gable.spice import complex_column, read_table, run

CASES = os.path.join(os.path.dirname(__file__), "cases")


def simulate(tmp_path, case, edit=None):
    with open(os.path.join(CASES, case)) as handle:
        deck = handle.read()
    if edit:
        deck = deck.replace(*edit)
    log = run(deck, str(tmp_path), case.replace(".sp", ""))
    return log


def bandpass(f, f0, q):
    u = f / f0
    return 1 / complex(1, q * (u - 1 / u))


def sweep(start, stop, per_decade=100):
    n = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (k / per_decade) for k in range(n + 1)]


# bandpass centre and bandwidth

def test_biquad_centre_and_q(tmp_path):
    simulate(tmp_path, "biquad.sp")
    table = read_table(str(tmp_path / "ac.txt"))
    freq, h = table["frequency"], complex_column(table, "h")
    f0 = measure.phase_zero(freq, h)
    low, high = measure.bandwidth_3db(freq, h)
    assert f0 == pytest.approx(1.6e6, rel=0.005)
    assert f0 / (high - low) == pytest.approx(1.0, rel=0.005)
    assert measure.selectivity_db(freq, h, f0) == pytest.approx(-20 * math.log10(1 / math.hypot(1, 9.9)), rel=0.005)


def test_biquad_doubled_centre_reads_double(tmp_path):
    simulate(tmp_path, "biquad.sp", ("lval=989.4722u", "lval=247.36805u"))
    table = read_table(str(tmp_path / "ac.txt"))
    freq, h = table["frequency"], complex_column(table, "h")
    assert measure.phase_zero(freq, h) == pytest.approx(3.2e6, rel=0.005)
    # a quarter of L also quarters sqrt(L/C)/R, so Q falls to 0.5
    low, high = measure.bandwidth_3db(freq, h)
    assert (high - low) == pytest.approx(6.4e6, rel=0.005)


def test_phase_zero_takes_crossing_nearest_peak_in_either_order():
    freq = sweep(1e4, 1e8)
    main = [bandpass(f, 1.6e6, 1) for f in freq]
    small = [0.05 * bandpass(f, 2e7, 5) for f in freq]
    # a weak second resonance above and below the main one
    upper = [a + b for a, b in zip(main, small)]
    lower = [a + 0.05 * bandpass(f, 1e5, 5) for a, f in zip(main, freq)]
    assert measure.phase_zero(freq, upper) == pytest.approx(1.6e6, rel=0.01)
    assert measure.phase_zero(freq, lower) == pytest.approx(1.6e6, rel=0.01)


def test_selectivity_takes_larger_skirt_in_either_order():
    freq = sweep(1e4, 1e9)
    f0 = 1.6e6
    # a zero lifts the upper skirt in one case and the lower skirt in the other
    high_skirt = [bandpass(f, f0, 1) * (1 + 1j * f / (2 * f0)) for f in freq]
    low_skirt = [bandpass(f, f0, 1) * (1 + 1j * (f0 / 2) / f) for f in freq]
    for response in (high_skirt, low_skirt):
        centre = abs(response[min(range(len(freq)), key=lambda i: abs(freq[i] - f0))])
        skirts = [abs(bandpass(f0 / 10, f0, 1) * (1 + 1j * 0.05)), abs(bandpass(f0 * 10, f0, 1) * (1 + 5j))]
        expected = 20 * math.log10(centre / max(skirts))
        assert measure.selectivity_db(freq, response, f0) == pytest.approx(expected, abs=0.05)


def test_phase_zero_fails_without_crossing():
    freq = sweep(1e4, 1e8)
    lowpass = [1 / complex(1, f / 1e6) for f in freq]
    with pytest.raises(measure.MeasureError):
        measure.phase_zero(freq, lowpass)


def test_bandwidth_fails_when_edge_is_outside_sweep():
    freq = sweep(1e6, 2e6)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_3db(freq, [bandpass(f, 1.6e6, 1) for f in freq])


# phase margin

def two_pole_margin(a0, p1, p2):
    low, high = p1, 1e12
    for _ in range(200):
        mid = math.sqrt(low * high)
        gain = a0 / abs(complex(1, mid / p1) * complex(1, mid / p2))
        low, high = (mid, high) if gain > 1 else (low, mid)
    return 180 - math.degrees(math.atan(low / p1) + math.atan(low / p2))


def test_phase_margin_of_two_pole_loop(tmp_path):
    simulate(tmp_path, "loop.sp")
    table = read_table(str(tmp_path / "loop.txt"))
    expected = two_pole_margin(1000, 1e4, 1e7)
    assert measure.phase_margin(table["frequency"], complex_column(table, "t")) == pytest.approx(expected, abs=0.3)


def test_phase_margin_moves_with_second_pole(tmp_path):
    simulate(tmp_path, "loop.sp", ("C2 n2 0 15.9155p", "C2 n2 0 7.95775p"))
    table = read_table(str(tmp_path / "loop.txt"))
    expected = two_pole_margin(1000, 1e4, 2e7)
    assert measure.phase_margin(table["frequency"], complex_column(table, "t")) == pytest.approx(expected, abs=0.3)


def test_phase_margin_rejects_inverted_loop():
    freq = sweep(1e2, 1e10)
    loop = [-1000 / (complex(1, f / 1e4) * complex(1, f / 1e7)) for f in freq]
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, loop)


def test_phase_margin_fails_without_unity_crossing():
    freq = sweep(1e2, 1e5)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, [1000 / complex(1, f / 1e4) for f in freq])


def three_pole(f, gain, poles, zero=None):
    h = gain
    for p in poles:
        h /= complex(1, f / p)
    if zero:
        h *= complex(1, f / zero)
    return h


def test_gain_margin_of_three_equal_poles():
    # 180 degrees at sqrt(3) times the pole, where the gain has fallen by 8
    freq = sweep(1e2, 1e10)
    loop = [three_pole(f, 4.0, [1e6, 1e6, 1e6]) for f in freq]
    assert measure.gain_margin_db(freq, loop) == pytest.approx(20 * math.log10(2), abs=0.05)
    loop = [three_pole(f, 2.0, [1e6, 1e6, 1e6]) for f in freq]
    assert measure.gain_margin_db(freq, loop) == pytest.approx(20 * math.log10(4), abs=0.05)


def test_gain_margin_takes_the_peak_past_crossover():
    # a resonance at 10 MHz lifts the gain again after the phase has passed -180
    freq = sweep(1e2, 1e10)
    plain = [three_pole(f, 4.0, [1e6, 1e6, 1e6]) for f in freq]
    peaked = [h / complex(1 - (f / 1e7) ** 2, f / 1e7 / 200) for h, f in zip(plain, freq)]
    phase = measure.unwrapped_phase_deg(peaked)
    expected = -max(d for d, p in zip(measure.magnitude_db(peaked), phase) if p <= -180)
    assert expected < 4
    assert measure.gain_margin_db(freq, peaked) == pytest.approx(expected, abs=0.01)
    assert measure.gain_margin_db(freq, plain) == pytest.approx(20 * math.log10(2), abs=0.05)


def test_gain_margin_is_negative_for_an_unstable_loop():
    freq = sweep(1e2, 1e10)
    loop = [three_pole(f, 20.0, [1e6, 1e6, 1e6]) for f in freq]
    assert measure.gain_margin_db(freq, loop) == pytest.approx(-20 * math.log10(20 / 8), abs=0.05)


def test_gain_margin_fails_without_180_degrees():
    freq = sweep(1e2, 1e10)
    with pytest.raises(measure.MeasureError):
        measure.gain_margin_db(freq, [1000 / complex(1, f / 1e4) for f in freq])
    with pytest.raises(measure.MeasureError):
        measure.gain_margin_db(freq, [-h for h in (three_pole(f, 4.0, [1e6] * 3) for f in freq)])
    with pytest.raises(measure.MeasureError):
        measure.gain_margin_db(freq[:1], [4.0])


# drift

def test_drift_takes_largest_change_in_either_order():
    assert measure.drift_pct(1.6, [1.5, 1.84]) == pytest.approx(15.0)
    assert measure.drift_pct(1.6, [1.84, 1.5]) == pytest.approx(15.0)
    assert measure.drift_pct(1.6, [1.2, 1.7]) == pytest.approx(25.0)
    assert measure.drift_pct(1.6, [1.7, 1.2]) == pytest.approx(25.0)


def test_drift_fails_on_missing_or_bad_values():
    with pytest.raises(measure.MeasureError):
        measure.drift_pct(1.6, [])
    with pytest.raises(measure.MeasureError):
        measure.drift_pct(1.6, [float("nan")])
    with pytest.raises(measure.MeasureError):
        measure.drift_pct(0.0, [1.6])


# settling

def test_settle_time_of_rc_step(tmp_path):
    simulate(tmp_path, "rc_step.sp")
    table = read_table(str(tmp_path / "step.txt"))
    settle = measure.settle_time(table["time"], table["v(out)"], 1e-6, 2e-3)
    assert settle == pytest.approx(1e-6 * math.log(1 / 2e-3), rel=0.01)


def test_settle_time_doubles_with_tau(tmp_path):
    simulate(tmp_path, "rc_step.sp", ("C1 out 0 1n", "C1 out 0 2n"))
    table = read_table(str(tmp_path / "step.txt"))
    settle = measure.settle_time(table["time"], table["v(out)"], 1e-6, 2e-3)
    assert settle == pytest.approx(2e-6 * math.log(1 / 2e-3), rel=0.01)


def test_settle_time_fails_when_record_is_too_short(tmp_path):
    simulate(tmp_path, "rc_step.sp", ("C1 out 0 1n", "C1 out 0 4n"))
    table = read_table(str(tmp_path / "step.txt"))
    with pytest.raises(measure.MeasureError):
        measure.settle_time(table["time"], table["v(out)"], 1e-6, 2e-3)


def test_ramp_end_of_supply():
    time = [k * 1e-7 for k in range(301)]
    supply = [min(1.8, 1.8 * t / 10e-6) for t in time]
    assert measure.ramp_end(time, supply) == pytest.approx(10e-6 * 0.999, rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.ramp_end(time, [1.8 - v for v in supply])


# tone figures

def test_fourier_reads_known_distortion(tmp_path):
    log = simulate(tmp_path, "distortion.sp")
    spectra = measure.parse_fourier(log)
    assert spectra["v(a)"]["thd"] == pytest.approx(1.0, rel=0.02)
    assert spectra["v(a)"]["harmonics"][1][2] == pytest.approx(1.0, rel=0.01)


def test_fourier_fails_on_cut_or_missing_output():
    with open(os.path.join(CASES, "fourier_cut.log")) as handle:
        with pytest.raises(measure.MeasureError):
            measure.parse_fourier(handle.read())
    with pytest.raises(measure.MeasureError):
        measure.parse_fourier("No. of Data Rows : 12\n")


def test_centre_shift_has_size_and_sign():
    for shift in (0.05, -0.08):
        u = 1 / (1 + shift)
        phase = -math.degrees(math.atan(1.0 * (u - 1 / u)))
        assert measure.centre_shift_pct(phase, 1.0) == pytest.approx(shift * 100, rel=1e-6)
    assert measure.centre_shift_pct(5.0, 1.0) > 0
    with pytest.raises(measure.MeasureError):
        measure.centre_shift_pct(120.0, 1.0)


# tables

def test_garbled_table_fails():
    with pytest.raises(measure.MeasureError):
        read_table(os.path.join(CASES, "garbled_ac.txt"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        read_table(str(tmp_path / "absent.txt"))


def test_unordered_sweep_fails():
    freq = [1e6, 2e6, 1.5e6]
    with pytest.raises(measure.MeasureError):
        measure.phase_zero(freq, [bandpass(f, 1.6e6, 1) for f in freq])


# stopband floor

def test_floor_of_ideal_bandpass_is_minus_40_db_a_decade_below_f0_over_10():
    freq = sweep(100, 1e8)
    h = [2 * bandpass(f, 1.6e6, 1) for f in freq]
    # |H(16 kHz)| = 1/sqrt(1 + (0.01 - 100)^2) of the peak
    assert measure.floor_db(freq, h, 16e3) == pytest.approx(-39.999, abs=0.01)


def test_floor_reads_a_flat_leak_and_doubles_with_it():
    freq = sweep(100, 1e8)
    one = [bandpass(f, 1.6e6, 1) + 0.02 for f in freq]
    two = [bandpass(f, 1.6e6, 1) + 0.04 for f in freq]
    a, b = measure.floor_db(freq, one, 16e3), measure.floor_db(freq, two, 16e3)
    assert a < 0 and b < 0
    assert a == pytest.approx(20 * math.log10(abs(bandpass(16e3, 1.6e6, 1) + 0.02) / 1.02), abs=0.05)
    # twice the leak lifts the floor by nearly 6 dB
    assert b - a == pytest.approx(5.5, abs=0.6)


def test_floor_takes_the_peak_wherever_it_lies():
    freq = sweep(100, 1e8)
    centred = [bandpass(f, 1.6e6, 1) for f in freq]
    early = [bandpass(f, 1e3, 1) for f in freq]
    # the peak at 1.6 MHz in one, at 1 kHz in the other: the floor is always below it
    assert measure.floor_db(freq, centred, 16e3) == pytest.approx(-40.0, abs=0.01)
    assert measure.floor_db(freq, early, 16e3) == pytest.approx(-20 * math.log10(math.hypot(1, 16 - 1 / 16)), abs=0.01)


def test_floor_fails_outside_the_sweep_or_on_garbled_values():
    freq = sweep(1e5, 1e8)
    h = [bandpass(f, 1.6e6, 1) for f in freq]
    with pytest.raises(measure.MeasureError):
        measure.floor_db(freq, h, 16e3)
    freq = sweep(100, 1e8)
    h = [bandpass(f, 1.6e6, 1) for f in freq]
    h[10] = complex(float("nan"), 0)
    with pytest.raises(measure.MeasureError):
        measure.floor_db(freq, h, 16e3)
    with pytest.raises(measure.MeasureError):
        measure.floor_db(freq, h[:-1], 16e3)


# excursion after release

def test_peak_excursion_known_answer_and_sign():
    time = [k * 1e-8 for k in range(101)]
    # from 0 V at a release at 0.2 us, a jump to 1.93 V 20 ns later, settling at 1.0 V
    up = [0.0 if t < 0.205e-6 else (1.93 if abs(t - 0.22e-6) < 1e-9 else 1.0) for t in time]
    assert measure.peak_excursion(time, up, 0.2e-6) == pytest.approx(0.93)
    # from 1.8 V, a dip to 0.5 V, settling at 1.0 V
    down = [1.8 if t < 0.205e-6 else (0.5 if abs(t - 0.22e-6) < 1e-9 else 1.0) for t in time]
    assert measure.peak_excursion(time, down, 0.2e-6) == pytest.approx(-0.5)
    # a plain approach from below has no overshoot
    ramp = [min(1.0, 0.05 * k) for k in range(101)]
    assert measure.peak_excursion(time, ramp, 0.0) == 0.0


def test_peak_excursion_takes_the_larger_side_in_either_order():
    time = [k * 1e-8 for k in range(101)]
    first = [0.0] * 10 + [1.0 + (0.3 if k == 30 else 0) - (0.1 if k == 60 else 0) for k in range(10, 101)]
    second = [0.0] * 10 + [1.0 - (0.1 if k == 30 else 0) + (0.3 if k == 60 else 0) for k in range(10, 101)]
    assert measure.peak_excursion(time, first, 0.0) == pytest.approx(0.3)
    assert measure.peak_excursion(time, second, 0.0) == pytest.approx(0.3)
    # what happened before the start does not count
    assert measure.peak_excursion(time, first, 0.4e-6) == 0.0


def test_peak_excursion_fails_on_garbled_records():
    time = [k * 1e-8 for k in range(101)]
    values = [1.0] * 101
    with pytest.raises(measure.MeasureError):
        measure.peak_excursion(time, values, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.peak_excursion(time, values[:-1], 0.0)
    values[5] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.peak_excursion(time, values, 0.0)
