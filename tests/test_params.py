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


def test_quadratic_fit_known_answer_and_sign():
    x = [-0.1 + 0.01 * k for k in range(21)]
    assert params.fit_quadratic(x, [0.002 + 0.01 * v - 0.5 * v * v for v in x]) == pytest.approx(-0.5)
    assert params.fit_quadratic(x, [0.3 * v * v for v in x]) == pytest.approx(0.3)
    with pytest.raises(MeasureError):
        params.fit_quadratic([0.0, 0.1], [0.0, 0.1])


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
    ("alpha 1.02\n", ""),
    ("alpha 1.02\n", "alpha 1.02x\n"),
    ("alpha 1.02\n", "alpha -1.02\n"),
    ("alpha 1.02\n", "alpha 1.02 3\n"),
    ("alpha 1.02\n", "alpha nan\n"),
    ("alpha 1.02\n", "alpha 1.02\nalpha 1.02\n"),
    ("alpha 1.02\n", "alpah 1.02\n"),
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
