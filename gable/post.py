"""Figures of the plain-deck benches, from the tables the decks wrote in $SIGNOFF_DIR.

Usage: python3 -m gable.post ac|stability|startup
"""
import os
import sys

from . import measure
from .spice import complex_column, read_table

TARGET_HZ = 1.6e6
# The stopband floor is read a decade below f0/10, where an ideal Q of 1 gives -40 dB.
FLOOR_HZ = 16e3
SETTLE_BAND = 2e-3


def table(folder, name):
    return read_table(os.path.join(folder, name))


def ac(folder):
    data = table(folder, "ac.txt")
    freq, h = data["frequency"], complex_column(data, "h")
    f0 = measure.phase_zero(freq, h)
    print(f"f0_mhz = {f0 / 1e6:.5f}")
    print(f"selectivity_db = {measure.selectivity_db(freq, h, f0):.3f}")
    low, high = measure.bandwidth_3db(freq, h)
    print(f"q = {f0 / (high - low):.4f}")
    print(f"floor_db = {measure.floor_db(freq, h, FLOOR_HZ):.3f}")


# the core loop at mid codes and at both ends of the ladder
CORE_LOOPS = {"tcore": 8, "tcore_r0": 0, "tcore_r15": 15}


def stability(folder):
    data = table(folder, "stability.txt")
    freq = data["frequency"]
    phase, gain = {}, {}
    for name, code in CORE_LOOPS.items():
        loop = complex_column(data, name)
        phase[code] = measure.phase_margin(freq, loop)
        gain[code] = measure.gain_margin_db(freq, loop)
        print(f"pm_core_r{code}_deg = {phase[code]:.2f}")
        print(f"gm_core_r{code}_db = {gain[code]:.2f}")
    print(f"pm_core_deg = {min(phase.values()):.2f}")
    print(f"pm_out_deg = {measure.phase_margin(freq, complex_column(data, 'tout')):.2f}")
    print(f"gm_core_db = {min(gain.values()):.2f}")
    print(f"gm_out_db = {measure.gain_margin_db(freq, complex_column(data, 'tout')):.2f}")
    lag = -measure.phase_at_deg(freq, complex_column(data, "follow"), TARGET_HZ)
    print(f"out_lag_deg = {lag:.3f}")


def startup(folder):
    data = table(folder, "startup.txt")
    time, supply = data["time"], data["v(vdd)"]
    ramp_end = measure.ramp_end(time, supply)
    settle = measure.settle_time(time, data["v(lp)"], ramp_end, SETTLE_BAND)
    print(f"settle_us = {settle * 1e6:.4f}")


def main(argv):
    benches = {"ac": ac, "stability": stability, "startup": startup}
    if len(argv) != 2 or argv[1] not in benches:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        benches[argv[1]](folder)
    except (measure.MeasureError, OSError, KeyError, ValueError, IndexError) as failure:
        print(f"{argv[1]}: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
