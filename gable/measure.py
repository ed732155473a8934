"""Figures taken from simulated responses.

Every function raises MeasureError rather than return a guess: a missing
crossing, a short record or a garbled table must never read as a figure.
"""
import math
import re


class MeasureError(ValueError):
    pass


def _check_axis(x, name):
    if len(x) < 2:
        raise MeasureError(f"{name}: fewer than two points")
    for value in x:
        if not math.isfinite(value):
            raise MeasureError(f"{name}: non-finite value")
    for a, b in zip(x, x[1:]):
        if not b > a:
            raise MeasureError(f"{name}: not strictly increasing")


def _check_pair(x, y, name):
    if len(x) != len(y):
        raise MeasureError(f"{name}: {len(x)} points against {len(y)} values")
    _check_axis(x, name)
    for value in y:
        if isinstance(value, complex):
            ok = math.isfinite(value.real) and math.isfinite(value.imag)
        else:
            ok = math.isfinite(value)
        if not ok:
            raise MeasureError(f"{name}: non-finite value")


def _log_interp(f1, f2, y1, y2, y):
    """Frequency where a quantity linear in log f passes y between two points."""
    share = (y - y1) / (y2 - y1)
    return math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))


def _value_at(freq, values, f):
    """Value interpolated linearly in log f."""
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{f:.4g} Hz lies outside the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    for i in range(len(freq) - 1):
        if freq[i] <= f <= freq[i + 1]:
            share = (math.log(f) - math.log(freq[i])) / (math.log(freq[i + 1]) - math.log(freq[i]))
            return values[i] + share * (values[i + 1] - values[i])
    raise MeasureError("interpolation failed")


def magnitude_db(response):
    return [20 * math.log10(abs(h)) if abs(h) > 0 else -400.0 for h in response]


def unwrapped_phase_deg(response):
    """Phase in degrees, unwrapped from the first point."""
    out = []
    for h in response:
        p = math.degrees(math.atan2(h.imag, h.real))
        if out:
            while p - out[-1] > 180:
                p -= 360
            while p - out[-1] < -180:
                p += 360
        out.append(p)
    return out


def phase_zero(freq, response):
    """Bandpass centre: where the phase of the response falls through zero.

    Where the sweep holds more than one falling crossing, the one nearest
    the magnitude peak is taken.
    """
    _check_pair(freq, response, "phase_zero")
    phase = unwrapped_phase_deg(response)
    mag = [abs(h) for h in response]
    peak = max(range(len(mag)), key=lambda i: mag[i])
    crossings = []
    for i in range(len(freq) - 1):
        if phase[i] > 0 >= phase[i + 1]:
            crossings.append((i, _log_interp(freq[i], freq[i + 1], phase[i], phase[i + 1], 0.0)))
    if not crossings:
        raise MeasureError("phase_zero: the phase never falls through zero")
    return min(crossings, key=lambda c: abs(c[0] - peak))[1]


def bandwidth_3db(freq, response):
    """-3 dB bandwidth around the magnitude peak, as (f_low, f_high)."""
    _check_pair(freq, response, "bandwidth_3db")
    db = magnitude_db(response)
    peak = max(range(len(db)), key=lambda i: db[i])
    level = db[peak] - 10 * math.log10(2)
    low = None
    for i in range(peak, 0, -1):
        if db[i - 1] < level <= db[i]:
            low = _log_interp(freq[i - 1], freq[i], db[i - 1], db[i], level)
            break
    high = None
    for i in range(peak, len(db) - 1):
        if db[i + 1] < level <= db[i]:
            high = _log_interp(freq[i], freq[i + 1], db[i], db[i + 1], level)
            break
    if low is None or high is None:
        raise MeasureError("bandwidth_3db: a -3 dB edge lies outside the sweep")
    return low, high


def selectivity_db(freq, response, f0):
    """Gain at f0 over the larger of the gains at f0/10 and 10 f0, in dB."""
    _check_pair(freq, response, "selectivity_db")
    db = magnitude_db(response)
    centre = _value_at(freq, db, f0)
    skirt = max(_value_at(freq, db, f0 / 10), _value_at(freq, db, f0 * 10))
    return centre - skirt


def floor_db(freq, response, f):
    """Gain at f over the peak gain of the sweep, in dB (negative below the peak)."""
    _check_pair(freq, response, "floor_db")
    db = magnitude_db(response)
    return _value_at(freq, db, f) - max(db)


def phase_at_deg(freq, response, f):
    _check_pair(freq, response, "phase_at")
    return _value_at(freq, unwrapped_phase_deg(response), f)


def phase_margin(freq, loop_gain):
    """180 degrees plus the loop-gain phase where its magnitude falls through 1.

    The loop gain is the return ratio with positive DC gain, as a bench
    breaking a negative-feedback loop defines it.
    """
    _check_pair(freq, loop_gain, "phase_margin")
    db = magnitude_db(loop_gain)
    if db[0] <= 0:
        raise MeasureError("phase_margin: the loop gain is below 1 at the lowest frequency")
    phase = unwrapped_phase_deg(loop_gain)
    if abs(phase[0]) > 45:
        raise MeasureError(f"phase_margin: loop gain phase {phase[0]:.1f} deg at the lowest frequency, not a positive return ratio")
    for i in range(len(db) - 1):
        if db[i] > 0 >= db[i + 1]:
            share = db[i] / (db[i] - db[i + 1])
            return 180 + phase[i] + share * (phase[i + 1] - phase[i])
    raise MeasureError("phase_margin: the loop gain never falls through 1")


def gain_margin_db(freq, loop_gain):
    """How far the loop gain stays below 0 dB wherever its phase lag is 180 degrees or more.

    A loop whose gain rises again past the phase crossover (a feed-forward
    path, say) is judged by that peak, not by the gain at the first crossing.
    """
    _check_pair(freq, loop_gain, "gain_margin_db")
    db = magnitude_db(loop_gain)
    if db[0] <= 0:
        raise MeasureError("gain_margin_db: the loop gain is below 1 at the lowest frequency")
    phase = unwrapped_phase_deg(loop_gain)
    if abs(phase[0]) > 45:
        raise MeasureError(f"gain_margin_db: loop gain phase {phase[0]:.1f} deg at the lowest frequency, not a positive return ratio")
    peaks = [db[i] for i in range(len(db)) if phase[i] <= -180]
    for i in range(len(db) - 1):
        if phase[i] > -180 >= phase[i + 1]:
            share = (phase[i] + 180) / (phase[i] - phase[i + 1])
            peaks.append(db[i] + share * (db[i + 1] - db[i]))
    if not peaks:
        raise MeasureError("gain_margin_db: the phase lag never reaches 180 degrees within the sweep")
    return -max(peaks)


def drift_pct(reference, others):
    """Largest change of a figure against its reference, in percent."""
    values = list(others)
    if not values:
        raise MeasureError("drift_pct: nothing to compare")
    for v in [reference] + values:
        if not math.isfinite(v) or v <= 0:
            raise MeasureError(f"drift_pct: bad value {v}")
    return max(abs(v / reference - 1) * 100 for v in values)


def settle_time(time, values, start, tolerance, hold=None):
    """Time from start until the signal stays within tolerance of its final value.

    The final value is the last sample. The record must go on for at least
    hold (default: a tenth of the time after start) beyond the settling
    point, else the signal is taken as not settled.
    """
    _check_pair(time, values, "settle_time")
    if not time[0] <= start < time[-1]:
        raise MeasureError("settle_time: start lies outside the record")
    final = values[-1]
    if hold is None:
        hold = (time[-1] - start) / 10
    settled = start
    for i in range(len(time) - 1, -1, -1):
        if time[i] < start:
            break
        if abs(values[i] - final) > tolerance:
            t1, t2 = time[i], time[i + 1]
            e1, e2 = abs(values[i] - final), abs(values[i + 1] - final)
            settled = t1 + (e1 - tolerance) / (e1 - e2) * (t2 - t1) if e1 != e2 else t2
            break
    if time[-1] - settled < hold:
        raise MeasureError("settle_time: the signal had not settled before the record ended")
    return settled - start


def peak_excursion(time, values, start):
    """Largest overshoot of the signal past its final value after start, signed.

    The final value is the last sample. The approach from where the signal
    stood at start does not count: only what comes after its first crossing
    of the final value. A signal that never crosses reads zero.
    """
    _check_pair(time, values, "peak_excursion")
    if not time[0] <= start < time[-1]:
        raise MeasureError("peak_excursion: start lies outside the record")
    final = values[-1]
    after = [v - final for t, v in zip(time, values) if t >= start]
    side = None
    for index, error in enumerate(after):
        if error == 0:
            continue
        if side is None:
            side = error > 0
        elif (error > 0) != side:
            return max(after[index:], key=abs)
    return 0.0


_FOURIER_HEAD = re.compile(r"^Fourier analysis for (\S+):", re.M)
_THD = re.compile(r"THD:\s*([-+0-9.eE]+)\s*%")
_ROW = re.compile(r"^\s*(\d+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$")


def parse_fourier(text):
    """Reads ngspice's fourier output: {vector: {"thd": %, "harmonics": [(n, f, mag, phase)]}}."""
    heads = list(_FOURIER_HEAD.finditer(text))
    if not heads:
        raise MeasureError("parse_fourier: no fourier analysis in the output")
    result = {}
    for k, head in enumerate(heads):
        end = heads[k + 1].start() if k + 1 < len(heads) else len(text)
        block = text[head.end():end]
        thd = _THD.search(block)
        if not thd:
            raise MeasureError(f"parse_fourier: no THD for {head.group(1)}")
        rows = []
        for line in block.splitlines():
            m = _ROW.match(line)
            if m:
                rows.append((int(m.group(1)), float(m.group(2)), float(m.group(3)), float(m.group(4))))
        if not rows or rows[0][0] != 0 or len(rows) < 4:
            raise MeasureError(f"parse_fourier: harmonic table of {head.group(1)} is missing or cut")
        for n, (index, *_rest) in enumerate(rows):
            if index != n:
                raise MeasureError(f"parse_fourier: harmonic table of {head.group(1)} is out of order")
        value = float(thd.group(1))
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"parse_fourier: bad THD for {head.group(1)}")
        result[head.group(1).lower()] = {"thd": value, "harmonics": rows}
    return result


def centre_shift_pct(phase_deg, q):
    """Shift of a bandpass centre that gives this phase at the old centre.

    For H = 1/(1 + jQ(f/f0 - f0/f)) driven at the old centre f, the phase is
    -atan(Q(u - 1/u)) with u = f/f0_new, so a lead means the centre moved up.
    """
    if not math.isfinite(phase_deg) or not math.isfinite(q) or q <= 0:
        raise MeasureError("centre_shift_pct: bad phase or Q")
    while phase_deg > 180:
        phase_deg -= 360
    while phase_deg <= -180:
        phase_deg += 360
    if abs(phase_deg) >= 90:
        raise MeasureError(f"centre_shift_pct: phase {phase_deg:.1f} deg is outside the bandpass range")
    t = math.tan(math.radians(phase_deg)) / q
    u = (-t + math.sqrt(t * t + 4)) / 2
    return (1 / u - 1) * 100


def ramp_end(time, values, share=0.999):
    """First time a rising supply reaches its final value (within 0.1%)."""
    _check_pair(time, values, "ramp_end")
    final = values[-1]
    if final <= values[0]:
        raise MeasureError("ramp_end: the signal does not rise")
    for t, v in zip(time, values):
        if v >= share * final:
            return t
    raise MeasureError("ramp_end: the final value is never reached")
