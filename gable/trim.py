"""The trimmed filter: codes from the controller on the model, figures from the transistors.

Run by signoff as a command bench. The block decks give the model its
parameters at the bench's corner and sample, the trim controller searches the
codes against the model in Icarus, and the whole transistor filter is then
simulated at those codes through $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
With TRIM_SEARCH=transistors in the environment (make trim_transistors) the
search runs on the transistors instead, the way the first cut did, for
comparison.
"""
import math
import os
import sys

from . import logic, measure, params
from .bench import AC_SOURCES, TARGET_HZ, Corner, ac_control, filter_deck
from .spice import complex_column, read_table, run

TRIM_TEMP = 27
WIDE_SWEEP = "dec 40 100k 30meg"


class Filter:
    def __init__(self, corner):
        self.corner = corner
        self.count = 0

    def response(self, r1_code, gm1_code, temp, sweep):
        self.count += 1
        name = f"ac{self.count:02d}"
        folder = os.path.join(self.corner.folder, name)
        deck = filter_deck(self.corner, f"gable-biquad ac r1 {r1_code} gm1 {gm1_code} at {temp} C",
                           temp, r1_code, gm1_code, AC_SOURCES, ac_control(sweep))
        run(deck, folder, name)
        table = read_table(os.path.join(folder, "ac.txt"))
        return table["frequency"], complex_column(table, "h")

    def bandwidth(self, r1_code, gm1_code, temp=TRIM_TEMP):
        freq, h = self.response(r1_code, gm1_code, temp, WIDE_SWEEP)
        low, high = measure.bandwidth_3db(freq, h)
        return high - low

    def leads(self, r1_code, gm1_code, temp=TRIM_TEMP):
        freq, h = self.response(r1_code, gm1_code, temp, "lin 3 1.5meg 1.7meg")
        return measure.phase_at_deg(freq, h, TARGET_HZ) > 0

    def centre(self, r1_code, gm1_code, temp):
        freq, h = self.response(r1_code, gm1_code, temp, WIDE_SWEEP)
        f0 = measure.phase_zero(freq, h)
        low, high = measure.bandwidth_3db(freq, h)
        return f0, f0 / (high - low)


def search(filt):
    """Successive approximation at 27 C: r1_code on bandwidth, then gm1_code on phase."""
    r1_code = 0
    for bit in range(3, -1, -1):
        trial = r1_code | (1 << bit)
        if filt.bandwidth(trial, 16) > TARGET_HZ:
            r1_code = trial
    gm1_code = 0
    for bit in range(4, -1, -1):
        trial = gm1_code | (1 << bit)
        if not filt.leads(r1_code, trial):
            gm1_code = trial
    return r1_code, gm1_code


def model_codes(corner):
    """Codes that the controller finds on the model, and the model's own figures."""
    folder = os.path.join(corner.folder, "model")
    values = params.extract(corner, TRIM_TEMP, folder, sleep=False)
    path = os.path.join(folder, "model_params.txt")
    params.write(values, path)
    for code in (15, 16, 31):
        print(f"model_gm1_c{code}_uav = {values[f'gm1_s[{code}]'] * 1e6:.4f}")
    found = logic.trim_run(path, os.path.join(folder, "trim_run"))
    return found


def main(argv):
    corner = Corner()
    filt = Filter(corner)
    mode = os.environ.get("TRIM_SEARCH", "model")
    if len(argv) != 1 or mode not in ("model", "transistors"):
        print("usage: [TRIM_SEARCH=model|transistors] python3 -m gable.trim", file=sys.stderr)
        return 2
    if mode == "transistors":
        r1_code, gm1_code = search(filt)
        model = None
    else:
        model = model_codes(corner)
        r1_code, gm1_code = model["r1_code"], model["gm1_code"]
    print(f"r1_code = {r1_code}")
    print(f"gm1_code = {gm1_code}")

    f0, q = filt.centre(r1_code, gm1_code, TRIM_TEMP)
    f0_cold, _ = filt.centre(r1_code, gm1_code, -40)
    f0_hot, _ = filt.centre(r1_code, gm1_code, 125)
    print(f"f0_mhz = {f0 / 1e6:.5f}")
    print(f"q = {q:.4f}")
    print(f"f0_cold_mhz = {f0_cold / 1e6:.5f}")
    print(f"f0_hot_mhz = {f0_hot / 1e6:.5f}")
    print(f"drift_pct = {measure.drift_pct(f0, [f0_cold, f0_hot]):.3f}")

    if model is not None:
        print(f"model_f0_mhz = {model['model_f0_hz'] / 1e6:.5f}")
        print(f"model_error_pct = {abs(model['model_f0_hz'] / f0 - 1) * 100:.3f}")
        print(f"model_q = {model['model_q']:.4f}")
        print(f"model_q_error_pct = {(model['model_q'] / q - 1) * 100:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (measure.MeasureError, RuntimeError, KeyError, OSError) as failure:
        print(f"trim failed: {failure}", file=sys.stderr)
        sys.exit(1)
