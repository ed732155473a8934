"""Wake-up from power-down at the codes that the controller finds on the model.

The filter sleeps with bpi and lpi at a rail (all four combinations, as a
long sleep at 125 C can leave them), pd is released with a 1 ns edge, and
the slowest time until lp stays within 2 mV of its final value is printed,
for the transistors and for the model from the same four states. bp's
settling and its largest overshoot after the release are printed beside it.
"""
import itertools
import os
import sys

from . import logic, measure, params
from .bench import Corner, filter_deck
from .spice import read_table, run
from .trim import TRIM_TEMP, model_codes

RELEASE = 2e-6
RECORD = 16e-6
BAND = 2e-3
MODEL_BENCH = ("tb/wake_tb.sv", "model/gable_biquad_model.sv")


def wake_deck(corner, r1_code, gm1_code, bpi, lpi):
    sources = (f"Vvdd vdd 0 {{vdd}}\nVin in_src 0 dc {{vcm}}\n"
               f"Vpd pd_src 0 pwl(0 {{vdd}} {RELEASE} {{vdd}} {RELEASE + 1e-9} 0)\n"
               f".ic v(xdut.bpi)={bpi} v(xdut.lpi)={lpi}\n")
    control = f"""
tran 5n {RELEASE + RECORD} 0 20n
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(lp) v(bp) v(xdut.bpi) v(xdut.lpi)
"""
    return filter_deck(corner, f"gable-biquad wake from bpi {bpi} V, lpi {lpi} V",
                       corner.temp, r1_code, gm1_code, sources, control)


def slowest(settles):
    """The longest of the settling times."""
    times = list(settles)
    if not times:
        raise measure.MeasureError("slowest: no settling times")
    return max(times)


def error_pct(model, transistors):
    """Model against transistors, in percent of the transistors' figure."""
    if not transistors > 0 or not model > 0:
        raise measure.MeasureError(f"error_pct: bad wake times {model} and {transistors}")
    return 100 * (model - transistors) / transistors


def model_parameters(corner, folder, codes):
    """The model's parameters at the corner's temperature, with its sleep and wake at the part's codes."""
    trimmed = os.path.join(corner.folder, "model", "model_params.txt")
    path = os.path.join(folder, "model_params.txt")
    if corner.temp == TRIM_TEMP and os.path.exists(trimmed):
        values = params.read(trimmed)
        values.update(params.wake_parameters(corner, corner.temp, folder, codes))
    else:
        values = params.extract(corner, corner.temp, folder, codes)
    params.write(values, path)
    return path


def model_wake(corner, r1_code, gm1_code, starts):
    """Settling time of the model's lp from each (name, bpi, lpi) start."""
    folder = os.path.abspath(os.path.join(corner.folder, "model_wake"))
    image = os.path.join(folder, "wake_tb.vvp")
    logic.build("wake_tb", list(MODEL_BENCH), image, model_parameters(corner, folder, (r1_code, gm1_code)))
    settles = {}
    for name, bpi, lpi in starts:
        table = os.path.join(folder, f"{name}.txt")
        if os.path.exists(table):
            os.remove(table)
        logic.simulate(image, [f"+bpi={bpi}", f"+lpi={lpi}", f"+vcm={corner.vcm}",
                               f"+r1_code={r1_code}", f"+gm1_code={gm1_code}",
                               f"+release_ns={RELEASE * 1e9}", f"+stop_ns={(RELEASE + RECORD) * 1e9}",
                               f"+table={table}"], os.path.join(folder, f"{name}.log"))
        data = read_table(table)
        if "time" not in data or "lp" not in data:
            raise measure.MeasureError(f"{table}: no time or lp column")
        settles[name] = measure.settle_time(data["time"], data["lp"], RELEASE, BAND)
    return settles


def main():
    corner = Corner()
    found = model_codes(corner)
    r1_code, gm1_code = found["r1_code"], found["gm1_code"]
    print(f"r1_code = {r1_code}")
    print(f"gm1_code = {gm1_code}")
    rails = {0.0: "low", corner.vdd: "high"}
    starts = []
    settles = []
    bp_settles = []
    bp_peaks = []
    for number, (bpi, lpi) in enumerate(itertools.product(rails, repeat=2)):
        name = f"wake{number}"
        folder = os.path.join(corner.folder, name)
        run(wake_deck(corner, r1_code, gm1_code, bpi, lpi), folder, name)
        data = read_table(os.path.join(folder, "wake.txt"))
        start = f"{rails[bpi]}_{rails[lpi]}"
        settle = measure.settle_time(data["time"], data["v(lp)"], RELEASE, BAND)
        bp_settle = measure.settle_time(data["time"], data["v(bp)"], RELEASE, BAND)
        bp_peak = measure.peak_excursion(data["time"], data["v(bp)"], RELEASE)
        print(f"wake_{start}_us = {settle * 1e6:.4f}")
        print(f"wake_bp_{start}_us = {bp_settle * 1e6:.4f}")
        print(f"bp_peak_{start}_mv = {bp_peak * 1e3:.2f}")
        settles.append(settle)
        bp_settles.append(bp_settle)
        bp_peaks.append(bp_peak)
        starts.append((start, bpi, lpi))
    worst = slowest(settles)
    print(f"wake_us = {worst * 1e6:.4f}")
    print(f"wake_bp_us = {slowest(bp_settles) * 1e6:.4f}")
    print(f"bp_peak_mv = {max(bp_peaks, key=abs) * 1e3:.2f}")

    model = model_wake(corner, r1_code, gm1_code, starts)
    for name, settle in model.items():
        print(f"model_wake_{name}_us = {settle * 1e6:.4f}")
    model_worst = slowest(model.values())
    print(f"model_wake_us = {model_worst * 1e6:.4f}")
    print(f"model_wake_error_pct = {error_pct(model_worst, worst):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, RuntimeError, KeyError, OSError) as failure:
        print(f"wake failed: {failure}", file=sys.stderr)
        sys.exit(1)
