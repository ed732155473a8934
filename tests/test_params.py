import cmath
import math
import os
import re

import pytest

from gable import params
from gable.measure import MeasureError

TOP = """* top
.subckt gable_biquad vdd vss in vcm bp lp
XC1_00 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC1_01 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC2_00 lpi vss sky130_fd_pr__cap_mim_m3_1 w=10 l=12
Cw_bpi bpi vss 60f
Cw_lpi lpi vss 0.05p
Cw_hp hp vss 40f
.ends gable_biquad
"""


def test_values_with_suffixes():
    assert params.parse_value("60f") == pytest.approx(60e-15)
    assert params.parse_value("0.05p") == pytest.approx(50e-15)
    assert params.parse_value("2.4e-12") == pytest.approx(2.4e-12)
    with pytest.raises(MeasureError):
        params.parse_value("60fF")


def test_integrator_loads_by_node():
    loads = params.integrator_loads(TOP)
    assert loads["bpi"]["units"] == [(17.25, 17.25), (17.25, 17.25)]
    assert loads["lpi"]["units"] == [(10.0, 12.0)]
    assert loads["bpi"]["wire"] == pytest.approx(60e-15)
    assert loads["lpi"]["wire"] == pytest.approx(50e-15)


def test_integrator_loads_fail_without_capacitors():
    with pytest.raises(MeasureError):
        params.integrator_loads("* nothing here\n")
    with pytest.raises(MeasureError):
        params.integrator_loads(TOP.replace("XC2_00 lpi", "XC2_00 hp"))
    with pytest.raises(MeasureError):
        params.integrator_loads(TOP.replace("w=10 l=12", "w=10"))


def test_capacitors_behind_a_series_resistor_count_for_their_node():
    top = TOP.replace("XC2_00 lpi", "XRz lpi lpc vss sky130_fd_pr__res_high_po_1p41 l=3\nXC2_00 lpc")
    loads = params.integrator_loads(top)
    assert loads["lpi"]["units"] == [(10.0, 12.0)]
    assert loads["lpi"]["series"] == ("sky130_fd_pr__res_high_po_1p41", 3.0)
    assert loads["bpi"]["series"] is None
    # the resistor written either way round, or as a plain value
    loads = params.integrator_loads(TOP.replace("XC2_00 lpi", "Rz lpc lpi 0.9k\nXC2_00 lpc"))
    assert loads["lpi"]["series"] == pytest.approx(900.0)
    assert loads["lpi"]["units"] == [(10.0, 12.0)]


ARRAY_TOP = """.subckt gable_biquad vdd vss in vcm bp lp
XRz lpi lpc vss sky130_fd_pr__res_high_po_1p41 l=3
XC bpi lpc vss cap_array
Cw_bpi bpi vss 60f
.ends gable_biquad
"""


def test_a_drawn_array_counts_for_each_integrating_node():
    loads = params.integrator_loads(ARRAY_TOP)
    assert loads["bpi"]["arrays"] == [("cap_array", ("bpi", "lpc", "vss"), 0)]
    assert loads["lpi"]["arrays"] == [("cap_array", ("bpi", "lpc", "vss"), 1)]
    assert loads["bpi"]["units"] == [] and loads["lpi"]["units"] == []
    assert loads["lpi"]["series"] == ("sky130_fd_pr__res_high_po_1p41", 3.0)
    assert loads["bpi"]["wire"] == pytest.approx(60e-15)
    # an array on bpi alone leaves lpi without capacitance
    with pytest.raises(MeasureError):
        params.integrator_loads(ARRAY_TOP.replace("XC bpi lpc vss", "XC bpi hp vss"))


class Corner:
    header = "header.lib"
    netlist = "cells.spice"
    vcm = 1.0


def test_array_deck_drives_one_port_per_copy():
    loads = params.integrator_loads(ARRAY_TOP)
    arrays = loads["bpi"]["arrays"] + loads["lpi"]["arrays"]
    deck = params.array_deck(Corner, 27, arrays)
    assert "Xa0 a0_0 a0_1 0 cap_array" in deck
    assert "Xa1 a1_0 a1_1 0 cap_array" in deck
    assert "Va0_0 a0_0 0 dc 1.0 ac 1" in deck and "Va0_1 a0_1 0 dc 1.0 ac 0" in deck
    assert "Va1_0 a1_0 0 dc 1.0 ac 0" in deck and "Va1_1 a1_1 0 dc 1.0 ac 1" in deck
    assert "imag(-i(va0_0))" in deck and "imag(-i(va1_1))" in deck


def test_series_resistors_that_cannot_be_read_are_refused():
    with pytest.raises(MeasureError):
        params.integrator_loads(TOP.replace("XC2_00 lpi", "XRz lpi lpc vss sky130_fd_pr__res_high_po_1p41\nXC2_00 lpc"))
    with pytest.raises(MeasureError):
        params.integrator_loads(TOP.replace("XC2_00 lpi", "Rz lpi lpc\nXC2_00 lpc"))
    with pytest.raises(MeasureError):
        params.integrator_loads(TOP.replace("XC2_00 lpi", "Ra lpi lpc 1k\nRb lpi lpd 1k\nXC2_00 lpc"))


# distortion fits

F = params.TARGET_HZ
W = 2 * math.pi * F


def record(functions, periods=2, steps=200):
    """Columns sampled uniformly over whole periods of the fit tone, with time."""
    count = periods * steps + 1
    time = [k / (F * steps) for k in range(count)]
    table = {"time": time}
    for name, function in functions.items():
        table[name] = [function(2 * math.pi * F * t) for t in time]
    return table


def test_harmonic_known_answer():
    table = record({"v": lambda th: 0.3 + 0.1 * math.cos(th - 0.5) + 0.002 * math.cos(2 * th + 1.0)})
    first = params.harmonic(table["time"], table["v"], F, 1)
    second = params.harmonic(table["time"], table["v"], F, 2)
    assert abs(first) == pytest.approx(0.1, rel=1e-9)
    assert cmath.phase(first) == pytest.approx(-0.5, abs=1e-9)
    assert abs(second) == pytest.approx(0.002, rel=1e-9)
    assert cmath.phase(second) == pytest.approx(1.0, abs=1e-9)


def test_harmonic_refuses_bad_records():
    table = record({"v": math.sin})
    time, values = table["time"], table["v"]
    with pytest.raises(MeasureError):
        params.harmonic(time[:150], values[:150], F, 2)
    with pytest.raises(MeasureError):
        params.harmonic(time, values[:-1], F, 2)
    bent = time[:300] + [t + 1e-10 for t in time[300:]]
    with pytest.raises(MeasureError):
        params.harmonic(bent, values, F, 2)
    with pytest.raises(MeasureError):
        params.harmonic(time, values[:-1] + [math.nan], F, 2)
    with pytest.raises(MeasureError):
        params.harmonic([t * 1.37 for t in time], values, F, 2)


def conveyor_record(x_k2, x_d2, z_k1, z_k2, f_core=1e18, peak=0.1, copy=complex(1.02, 0.08)):
    """A conveyor tone whose X and Z follow the model's second-order terms exactly."""
    r1 = 1e4
    offset = -0.008

    def lpi(th):
        return 1.0 + offset + peak * math.cos(th)

    def bpi(th):
        return 1.0 + offset + peak * math.sin(th)

    def x_error(th):
        # u = peak cos: u^2 has a second harmonic of peak^2 / 2 at zero phase
        phasor = (x_k2 + 2j * W * x_d2) * peak ** 2 / 2 / complex(1, 2 * F / f_core)
        return (phasor * cmath.exp(2j * th)).real

    def x(th):
        return 1.0 + peak * math.cos(th) + x_error(th)

    def ix(th):
        return peak * math.cos(th) / r1

    def iz(th):
        across = bpi(th) - x(th)
        linear = (copy * peak / r1 * cmath.exp(1j * th)).real
        return linear + z_k1 * copy.real * ix(th) * across + z_k2 * across ** 2

    return record({"v(int)": lambda th: 1.0 + peak * math.sin(th), "v(bpt)": bpi, "v(lpt)": lpi,
                   "v(xc)": x, "i(vxl)": ix, "i(vzc)": iz})


def test_conveyor_terms_known_answer():
    terms = params.conveyor_terms(conveyor_record(0.012, 1.1e-9, -0.04, 4e-7), 1e18)
    assert terms["x_k2_per_v"] == pytest.approx(0.012, rel=0.01)
    assert terms["x_d2_s_per_v"] == pytest.approx(1.1e-9, rel=0.01)
    assert terms["z_k1_per_v"] == pytest.approx(-0.04, rel=0.03)
    assert terms["z_k2_a_per_v2"] == pytest.approx(4e-7, rel=0.03)


def test_conveyor_terms_keep_signs_and_undo_the_pole():
    terms = params.conveyor_terms(conveyor_record(-0.02, -0.5e-9, 0.03, -6e-7, f_core=12e6), 12e6)
    assert terms["x_k2_per_v"] == pytest.approx(-0.02, rel=0.01)
    assert terms["x_d2_s_per_v"] == pytest.approx(-0.5e-9, rel=0.01)
    assert terms["z_k1_per_v"] == pytest.approx(0.03, rel=0.03)
    assert terms["z_k2_a_per_v2"] == pytest.approx(-6e-7, rel=0.03)
    ignored = params.conveyor_terms(conveyor_record(-0.02, -0.5e-9, 0.03, -6e-7, f_core=12e6), 1e18)
    assert ignored["x_d2_s_per_v"] != pytest.approx(-0.5e-9, rel=0.1)


def test_conveyor_terms_refuse_garbled_records():
    table = conveyor_record(0.01, 1e-9, -0.04, 4e-7)
    del table["i(vzc)"]
    with pytest.raises(MeasureError):
        params.conveyor_terms(table, 1e18)
    table = conveyor_record(0.01, 1e-9, -0.04, 4e-7)
    table["i(vzc)"] = [-i for i in table["i(vzc)"]]
    with pytest.raises(MeasureError):
        params.conveyor_terms(table, 1e18)


def test_follower_terms_known_answer_and_sign():
    def table(k2, d2, f_out):
        phasor = (k2 + 2j * W * d2) * 0.01 / 2 / complex(1, 2 * F / f_out)
        return record({"v(yf)": lambda th: 1.0 + 0.1 * math.cos(th),
                       "v(bpf)": lambda th: 1.0 + 0.1 * math.cos(th) + (phasor * cmath.exp(2j * th)).real})
    terms = params.follower_terms(table(-0.006, 5e-10, 18e6), 18e6)
    assert terms["k2_per_v"] == pytest.approx(-0.006, rel=0.01)
    assert terms["d2_s_per_v"] == pytest.approx(5e-10, rel=0.01)
    terms = params.follower_terms(table(0.006, -5e-10, 18e6), 18e6)
    assert terms["k2_per_v"] == pytest.approx(0.006, rel=0.01)
    assert terms["d2_s_per_v"] == pytest.approx(-5e-10, rel=0.01)
    with pytest.raises(MeasureError):
        params.follower_terms({"time": [0.0, 1.0], "v(yf)": [1.0, 1.0]}, 18e6)


def test_zero_crossing_of_the_ta_curve():
    volts = [-0.2, -0.1, 0.0, 0.1, 0.2]
    assert params.zero_crossing(volts, [1.0, 0.5, 0.1, -0.3, -1.0]) == pytest.approx(0.025)
    assert params.zero_crossing(volts, [1.0, 0.6, 0.2, -0.2, -1.0]) == pytest.approx(0.05)
    assert params.zero_crossing(volts, [1.0, 0.5, -0.1, -0.3, -1.0]) == pytest.approx(-0.1 + 0.1 * 0.5 / 0.6)
    with pytest.raises(MeasureError):
        params.zero_crossing(volts, [-1.0, -0.5, 0.1, 0.3, 1.0])
    with pytest.raises(MeasureError):
        params.zero_crossing(volts, [1.0, 0.5])


def test_ladder_terms_known_answer_and_sign():
    figures = {}
    for code in range(16):
        k = 0.001 * code - 0.005
        figures[f"plus[{code}]"] = 0.1 / 1e4 * (1 + k * 0.1)
        figures[f"minus[{code}]"] = -0.1 / 1e4 * (1 - k * 0.1)
    terms = params.ladder_terms(figures, 0.1)
    assert terms["r1_k2_per_v[0]"] == pytest.approx(-0.005)
    assert terms["r1_k2_per_v[15]"] == pytest.approx(0.010)
    del figures["minus[7]"]
    with pytest.raises(MeasureError):
        params.ladder_terms(figures, 0.1)
    figures["minus[7]"] = 1e-5
    with pytest.raises(MeasureError):
        params.ladder_terms(figures, 0.1)


def test_echoed_figures():
    log = "Note: something\nr1_ohm[3]   =  8.2e+03\nalpha = 1.02\nt_gate_s            =  5.3e-07\n"
    figures = params.echoed(log)
    assert figures == {"r1_ohm[3]": 8.2e3, "alpha": 1.02, "t_gate_s": 5.3e-7}
    with pytest.raises(MeasureError):
        params.echoed("alpha = 1.0x2\n")


# parameter sets and the model's include

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
TYPICAL = os.path.join(CASES, "model_params_tt.txt")


def test_include_of_the_typical_set(tmp_path):
    params.write_include(TYPICAL, str(tmp_path))
    text = (tmp_path / params.INCLUDE).read_text()
    assert "localparam real c1_f = " in text
    assert "localparam int curve_points = 25;" in text
    r1 = re.search(r"real r1_ohm \[0:15\] = '\{([^}]*)\};", text).group(1).split(", ")
    assert float(r1[0]) == pytest.approx(6480) and float(r1[15]) == pytest.approx(15165)


@pytest.mark.parametrize("old, new", [
    ("alpha[3] 1.02\n", ""),
    ("alpha[3] 1.02\n", "alpha[3] 1.02x\n"),
    ("alpha[3] 1.02\n", "alpha[3] -1.02\n"),
    ("alpha[3] 1.02\n", "alpha[3] 1.02 3\n"),
    ("alpha[3] 1.02\n", "alpha[3] nan\n"),
    ("alpha[3] 1.02\n", "alpha[3] 1.02\nalpha[3] 1.02\n"),
    ("alpha[3] 1.02\n", "alpah[3] 1.02\n"),
    ("r1_ohm[7] ", "r1_ohm[17] "),
    ("r1_ohm[7] ", "r1_ohm[x] "),
    ("ta_curve_i[5] ", "ta_curve_q[5] "),
])
def test_bad_sets_are_refused(tmp_path, old, new):
    with open(TYPICAL) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / "params.txt"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MeasureError):
        params.write_include(str(path), str(tmp_path))


def test_curve_must_fall_through_zero(tmp_path):
    values = params.read(TYPICAL)
    first, last = values["ta_curve_i[0]"], values["ta_curve_i[24]"]
    values["ta_curve_i[0]"], values["ta_curve_i[24]"] = last, first
    with pytest.raises(MeasureError):
        params.include_text(values, "swapped")


# sleep and wake tables

def test_resample_known_answer_and_bounds():
    time = [0.0, 1e-9, 3e-9]
    values = [0.0, 2.0, 6.0]
    assert params.resample(time, values, [0.5e-9, 2e-9, 3e-9]) == pytest.approx([1.0, 4.0, 6.0])
    with pytest.raises(MeasureError):
        params.resample(time, values, [4e-9])
    with pytest.raises(MeasureError):
        params.resample([0.0, 2e-9, 1e-9], values, [0.5e-9])
    with pytest.raises(MeasureError):
        params.resample(time, values[:2], [0.5e-9])


def ramp(release, rise, final, early=0.0):
    """A current that reads early until release, then rises linearly to final over rise seconds."""
    time = [k * 1e-9 for k in range(int((release + 4e-6) / 1e-9))]
    values = [early if t <= release else final * min(1.0, (t - release) / rise) for t in time]
    return time, values


def test_wake_shares_of_a_ramp():
    release = params.RELEASE_AT
    time, values = ramp(release, 200e-9, -2e-5, early=3e-6)
    shares = dict(zip(params.WAKE_TIMES, params.wake_shares(time, values, release)))
    assert shares[0.0] == 0
    assert shares[100e-9] == pytest.approx(0.5, abs=0.01)
    assert shares[400e-9] == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        params.wake_shares(time, [0.0] * len(time), release)


def test_z_shares_split_the_branch():
    release = params.RELEASE_AT
    time, pull_down = ramp(release, 50e-9, 8e-5)
    _, pull_up = ramp(release, 400e-9, 4.8e-4)
    source = (time, [up - down for up, down in zip(pull_up, pull_down)])
    sink = (time, [-down for down in pull_down])
    pmos, nmos = params.z_shares(source, sink, release)
    shares = dict(zip(params.WAKE_TIMES, zip(pmos, nmos)))
    assert shares[25e-9][1] == pytest.approx(0.5, abs=0.02)
    assert shares[200e-9][0] == pytest.approx(0.5, abs=0.01)
    assert shares[200e-9][1] == pytest.approx(1.0)
    assert min(pmos) >= 0 and min(nmos) >= 0
    with pytest.raises(MeasureError):
        params.z_shares(sink, source, release)


def test_grid_column_is_checked():
    table = {"v-sweep": [0.0, 0.9, 1.8], "i(vz)": [1e-4, 5e-5, -1e-4]}
    assert params.grid_column(table, "i(vz)", 3, "z.txt") == [1e-4, 5e-5, -1e-4]
    with pytest.raises(MeasureError):
        params.grid_column(table, "i(vo)", 3, "z.txt")
    with pytest.raises(MeasureError):
        params.grid_column(table, "i(vz)", 4, "z.txt")


@pytest.mark.parametrize("name, value", [
    ("node_v[3]", 0.7),
    ("wake_t[2]", 4e-8),
    ("wake_source[3]", -0.1),
    ("c_out_f", 0.0),
    ("x_span_v", -0.3),
])
def test_bad_sleep_and_wake_tables_are_refused(name, value):
    values = params.read(TYPICAL)
    assert name in values
    values[name] = value
    with pytest.raises(MeasureError):
        params.include_text(values, "edited")


def test_sleep_tables_must_cover_the_grid():
    values = params.read(TYPICAL)
    del values["sleep_bpi_a[80]"]
    with pytest.raises(MeasureError):
        params.include_text(values, "short")
    values = params.read(TYPICAL)
    del values["ta_sink_share[8]"]
    with pytest.raises(MeasureError):
        params.include_text(values, "short")


def ta_records(k1, k2, tail=20e-6):
    def current(th):
        return 10e-6 * math.sin(th) + 50e-9 * math.cos(2 * th)

    def output(th):
        return 0.1 * math.cos(th)

    quiet = record({"v(lpt)": lambda th: 1.0, "i(vo)": current})
    swinging = record({"v(lpt)": lambda th: 1.0 + output(th),
                       "i(vo)": lambda th: current(th) * (1 + k1 * output(th)) + k2 * tail * output(th) ** 2
                       - 3e-6 * output(th)})
    return quiet, swinging


def test_ta_terms_known_answer_and_sign():
    terms = params.ta_terms(*ta_records(-0.12, -0.19), 20e-6)
    assert terms["ta_k1_per_v"] == pytest.approx(-0.12, rel=1e-3)
    assert terms["ta_k2_per_v2"] == pytest.approx(-0.19, rel=1e-3)
    terms = params.ta_terms(*ta_records(0.05, 0.3), 20e-6)
    assert terms["ta_k1_per_v"] == pytest.approx(0.05, rel=1e-3)
    assert terms["ta_k2_per_v2"] == pytest.approx(0.3, rel=1e-3)


def test_ta_terms_refuse_swapped_or_garbled_records():
    quiet, swinging = ta_records(-0.12, -0.19)
    with pytest.raises(MeasureError):
        params.ta_terms(swinging, quiet, 20e-6)
    shifted = dict(swinging, time=[t + 1e-9 for t in swinging["time"]])
    with pytest.raises(MeasureError):
        params.ta_terms(quiet, shifted, 20e-6)
    del quiet["i(vo)"]
    with pytest.raises(MeasureError):
        params.ta_terms(quiet, swinging, 20e-6)


def test_loop_fit_known_answer_and_sign():
    figures = {"x_gain[4]": 0.7, "x_phase_rad[4]": -math.pi / 4, "z_alpha[4]": 1.1, "z_phase_rad[4]": math.pi / 6}
    fit = params.loop_fit(figures, 4)
    assert fit["x_gain_dc[4]"] == pytest.approx(0.7 * math.sqrt(2))
    assert fit["f_core_hz[4]"] == pytest.approx(1.6e6)
    assert fit["alpha[4]"] == pytest.approx(1.1 * math.sqrt(3) / 2)
    assert fit["f_zlead_hz[4]"] == pytest.approx(1.6e6 * math.sqrt(3))
    with pytest.raises(MeasureError):
        params.loop_fit(dict(figures, **{"x_phase_rad[4]": math.pi / 4}), 4)
    with pytest.raises(MeasureError):
        params.loop_fit(dict(figures, **{"z_phase_rad[4]": -math.pi / 6}), 4)
    with pytest.raises(MeasureError):
        params.loop_fit(figures, 5)
