"""Bandpass THD at f0 on the transistors and on the model, at the codes of the 27 C trim."""
import math
import os
import sys

from . import logic, measure, params
from .bench import AC_SOURCES, TARGET_HZ, Corner, ac_control, filter_deck
from .spice import complex_column, read_table, run
from .trim import TRIM_TEMP, model_codes

TONE_PEAK_MV = 100
# headroom of U1's pair tails and output stacks, judged by its own row
HEADROOM_PEAK_MV = 200
SWEEP = "dec 100 500k 5meg"
TONE_BENCH = "tb/tone_tb.sv"
TESTER = "tb/gable_tester.sv"
MODEL = "model/gable_biquad_model.sv"
MAX_PEAKS = 12
CURVE_PEAKS_MV = [5, 10, 20, 50, 100, 150, 200, 300, 400]

# The filter settles within a period (Q of 1), and the fourier analysis takes
# the last period only. Four periods read THD within 0.3% of 24 at tt and
# fs_hot_low.
CYCLES = 4
STEPS = 400


def centre(corner, r1_code, gm1_code, temp):
    """The transistors' bp phase zero and Q at one temperature."""
    folder = os.path.join(corner.folder, "ac")
    deck = filter_deck(corner, f"gable-biquad ac r1 {r1_code} gm1 {gm1_code} at {temp} C",
                       temp, r1_code, gm1_code, AC_SOURCES, ac_control(SWEEP))
    run(deck, folder, "ac")
    table = read_table(os.path.join(folder, "ac.txt"))
    freq, h = table["frequency"], complex_column(table, "h")
    f0 = measure.phase_zero(freq, h)
    low, high = measure.bandwidth_3db(freq, h)
    return f0, f0 / (high - low)


def tone_deck(corner, r1_code, gm1_code, temp, frequency, peak):
    period = 1 / frequency
    sources = f"Vvdd vdd 0 {{vdd}}\nVin in_src 0 sin({{vcm}} {peak} {frequency})\nVpd pd_src 0 0\n"
    control = f"""
tran {period / STEPS} {CYCLES * period} 0 {period / STEPS}
fourier {frequency} v(in) v(bp) v(lp)
"""
    return filter_deck(corner, f"gable-biquad tone {peak} V at {frequency} Hz",
                       temp, r1_code, gm1_code, sources, control)


def transistor_tone(corner, r1_code, gm1_code, temp, frequency, peak_mv):
    """THD of bp and lp and the phase of bp against in, from ngspice's fourier."""
    name = f"tone{peak_mv}mv"
    log = run(tone_deck(corner, r1_code, gm1_code, temp, frequency, peak_mv * 1e-3),
              os.path.join(corner.folder, name), name)
    return tone_figures(log, name)


def tone_figures(log, name="tone"):
    spectra = measure.parse_fourier(log)
    try:
        pin, bp, lp = spectra["v(in)"], spectra["v(bp)"], spectra["v(lp)"]
    except KeyError as missing:
        raise measure.MeasureError(f"{name}: no fourier analysis of {missing}") from None
    lead = bp["harmonics"][1][3] - pin["harmonics"][1][3]
    return {"bp": bp["thd"], "lp": lp["thd"], "lead_deg": lead}


def peaks_from(text):
    """Tone amplitudes in mV from a list such as '50,100,200'."""
    try:
        peaks = [int(word) for word in text.split(",")]
    except ValueError:
        raise measure.MeasureError(f"tone amplitudes {text!r} are not whole millivolts") from None
    if not peaks or any(peak <= 0 for peak in peaks) or len(set(peaks)) != len(peaks):
        raise measure.MeasureError(f"tone amplitudes {text!r} must be distinct and positive")
    if len(peaks) > MAX_PEAKS:
        raise measure.MeasureError(f"at most {MAX_PEAKS} tone amplitudes")
    return peaks


def model_tones(parameters, folder, r1_code, gm1_code, peaks_mv):
    """The model's f0 and its bp and lp THD at each amplitude, at fixed codes."""
    image = os.path.join(folder, "tone_tb.vvp")
    logic.build("tone_tb", [TONE_BENCH, TESTER, MODEL], image, parameters)
    args = [f"+r1_code={r1_code}", f"+gm1_code={gm1_code}", f"+peaks={len(peaks_mv)}"]
    args += [f"+peak{k}_mv={peak}" for k, peak in enumerate(peaks_mv, start=1)]
    text = logic.simulate(image, args, os.path.join(folder, "tone_tb.log"))
    return read_model_tones(text, peaks_mv)


def read_model_tones(text, peaks_mv):
    counts = [f"peak_mv_{k}" for k in range(1, len(peaks_mv) + 1)]
    values = ["model_f0_hz"]
    for k in range(1, len(peaks_mv) + 1):
        values += [f"thd_bp_pct_{k}", f"thd_lp_pct_{k}"]
    found = logic.figures(text, counts=counts, values=values)
    tones = {}
    for k, peak in enumerate(peaks_mv, start=1):
        if found[f"peak_mv_{k}"] != peak:
            raise logic.LogicError(f"tone {k} ran at {found[f'peak_mv_{k}']} mV, not {peak} mV")
        tones[peak] = {"bp": found[f"thd_bp_pct_{k}"], "lp": found[f"thd_lp_pct_{k}"]}
    return found["model_f0_hz"], tones


def write_model_curve(parameters, folder, r1_code, gm1_code, path):
    """The model's bp and lp THD over amplitude at fixed codes, as a table for the datasheet."""
    _, tones = model_tones(parameters, folder, r1_code, gm1_code, CURVE_PEAKS_MV)
    with open(path, "w") as handle:
        handle.write("amplitude_mv thd_bp_pct thd_lp_pct\n")
        for peak in CURVE_PEAKS_MV:
            handle.write(f"{peak} {tones[peak]['bp']:.6f} {tones[peak]['lp']:.6f}\n")


def error_pct(model, transistors):
    if not (math.isfinite(model) and math.isfinite(transistors)) or transistors <= 0 or model < 0:
        raise measure.MeasureError(f"cannot compare THD {model} with {transistors}")
    return 100 * (model - transistors) / transistors


def model_parameters(corner, codes_folder):
    """Parameters at the corner's temperature; at 27 C those of the code search serve."""
    if corner.temp == TRIM_TEMP:
        return os.path.join(codes_folder, "model_params.txt")
    folder = os.path.join(corner.folder, "model_hot" if corner.temp > TRIM_TEMP else "model_cold")
    values = params.extract(corner, corner.temp, folder, sleep=False)
    path = os.path.join(folder, "model_params.txt")
    params.write(values, path)
    return path


def main(environ=os.environ):
    corner = Corner()
    # make linearity asks for several amplitudes, e.g. TONE_PEAKS_MV=50,100,200,400
    peaks = peaks_from(environ.get("TONE_PEAKS_MV", str(TONE_PEAK_MV)))

    found = model_codes(corner)
    r1_code, gm1_code = found["r1_code"], found["gm1_code"]
    print(f"r1_code = {r1_code}")
    print(f"gm1_code = {gm1_code}")

    f0, q = centre(corner, r1_code, gm1_code, corner.temp)
    print(f"f0_mhz = {f0 / 1e6:.5f}")
    transistors = {peak: transistor_tone(corner, r1_code, gm1_code, corner.temp, f0, peak)
                   for peak in sorted(set(peaks) | {HEADROOM_PEAK_MV})}

    parameters = model_parameters(corner, os.path.join(corner.folder, "model"))
    model_f0, model = model_tones(parameters, os.path.join(corner.folder, "model_tone"), r1_code, gm1_code, peaks)
    print(f"model_f0_mhz = {model_f0 / 1e6:.5f}")

    for peak in peaks:
        if peak == TONE_PEAK_MV:
            tone = transistors[peak]
            print(f"thd_pct = {tone['bp']:.4f}")
            print(f"lp_thd_pct = {tone['lp']:.4f}")
            print(f"tone_shift_pct = {measure.centre_shift_pct(tone['lead_deg'], q):.3f}")
            print(f"model_thd_pct = {model[peak]['bp']:.4f}")
            print(f"model_thd_error_pct = {error_pct(model[peak]['bp'], tone['bp']):.2f}")
        if len(peaks) > 1:
            for output in ("bp", "lp"):
                print(f"thd_{output}_{peak}mv_pct = {transistors[peak][output]:.4f}")
                print(f"model_thd_{output}_{peak}mv_pct = {model[peak][output]:.4f}")
    headroom = transistors[HEADROOM_PEAK_MV]
    print(f"thd_200_pct = {headroom['bp']:.4f}")
    print(f"lp_thd_200_pct = {headroom['lp']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, RuntimeError, KeyError, OSError) as failure:
        print(f"tone failed: {failure}", file=sys.stderr)
        sys.exit(1)
