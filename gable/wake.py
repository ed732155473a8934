"""Wake-up from power-down at the codes that the controller finds on the model.

The filter sleeps with bpi and lpi at a rail (all four combinations, as a
long sleep at 125 C can leave them), pd is released with a 1 ns edge, and
the slowest time until lp stays within 2 mV of its final value is printed.
"""
import itertools
import os
import sys

from . import measure
from .bench import Corner, filter_deck
from .spice import read_table, run
from .trim import model_codes

RELEASE = 2e-6
RECORD = 16e-6
BAND = 2e-3


def wake_deck(corner, r1_code, gm1_code, bpi, lpi):
    sources = (f"Vvdd vdd 0 {{vdd}}\nVin in_src 0 dc {{vcm}}\n"
               f"Vpd pd_src 0 pwl(0 {{vdd}} {RELEASE} {{vdd}} {RELEASE + 1e-9} 0)\n"
               f".ic v(xdut.bpi)={bpi} v(xdut.lpi)={lpi}\n")
    control = f"""
tran 5n {RELEASE + RECORD} 0 20n
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(lp)
"""
    return filter_deck(corner, f"gable-biquad wake from bpi {bpi} V, lpi {lpi} V",
                       corner.temp, r1_code, gm1_code, sources, control)


def main():
    corner = Corner()
    found = model_codes(corner)
    r1_code, gm1_code = found["r1_code"], found["gm1_code"]
    print(f"r1_code = {r1_code}")
    print(f"gm1_code = {gm1_code}")
    worst = None
    rails = {0.0: "low", corner.vdd: "high"}
    for number, (bpi, lpi) in enumerate(itertools.product(rails, repeat=2)):
        name = f"wake{number}"
        folder = os.path.join(corner.folder, name)
        run(wake_deck(corner, r1_code, gm1_code, bpi, lpi), folder, name)
        data = read_table(os.path.join(folder, "wake.txt"))
        settle = measure.settle_time(data["time"], data["v(lp)"], RELEASE, BAND)
        print(f"wake_{rails[bpi]}_{rails[lpi]}_us = {settle * 1e6:.4f}")
        worst = settle if worst is None else max(worst, settle)
    print(f"wake_us = {worst * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, RuntimeError, KeyError, OSError) as failure:
        print(f"wake failed: {failure}", file=sys.stderr)
        sys.exit(1)
