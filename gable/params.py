"""Parameters of the real-number model, from block decks at the bench's corner.

Every figure comes from the cells that signoff hands the bench, so on a drawn
cell it is the extracted netlist's. A parameter set is kept as text, one
`name value` or `name[index] value` per line, and handed to the model as a
SystemVerilog include that each compile of the model reads.
"""
import math
import os
import re

from .bench import TARGET_HZ
from .measure import MeasureError
from .spice import read_table, run

TA_SWEEP_V = 0.3
TA_POINTS = 25
CURVE_CODE = 16
PIN_LOAD = 2.05e-12

# U1's TA input hangs on bp beside the pin load, so the follower decks carry
# it too, as a DDCCTA whose tin is the follower's output.
TA_INPUT_LOAD = """Xta_in vdd 0 pdb vcm vcm vcm xq xq zq bpf oq vcm tail1 nbias ddccta
Vzq zq vcm 0
Voq oq vcm 0
"""


def header(corner, title, temp):
    return f"{title}\n.include {corner.header}\n.temp {temp}\n.include {corner.netlist}\n"


def code_sources(prefix, node, bits, code):
    lines = []
    for bit in range(bits):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"V{prefix}{bit} {node}{bit} 0 {level}")
    return "\n".join(lines) + "\n"


def ladder_deck(corner, temp):
    deck = header(corner, "gable-biquad model: R1 at every code", temp)
    deck += "Vvdd vdd 0 {vdd}\nVb b 0 {vcm}\n"
    for code in range(16):
        gates = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(4))
        deck += f"Va{code} a{code} b 0.01\nXl{code} vdd 0 a{code} b {gates} r1_ladder\n"
    deck += ".control\nop\n"
    for code in range(16):
        deck += f"let r{code} = 0.01 / (-i(va{code}))\necho \"r1_ohm[{code}] = $&r{code}\"\n"
    return deck + ".endc\n.end\n"


def ta_deck(corner, temp):
    """Bias and a TA cell on tail1, as in U1, at every gm1 code."""
    deck = header(corner, "gable-biquad model: TA at every code", temp)
    deck += bias_lines(corner) + f"""
* TA: z driven, o held at vcm, tail current through a probe
Vz z 0 dc {{vcm}} ac 0
Vtail tail1 tail_ta 0
Xta vdd 0 pdb vcm vcm vcm xt xt z z o vcm tail_ta nbias ddccta
Rxt xt vcm 10k
Vo o vcm dc 0 ac 0

"""
    f = TARGET_HZ
    w = 2 * math.pi * f
    control = "op\n"
    for code in range(32):
        for bit in range(5):
            control += f"alter vg{bit} dc = {corner.vdd if (code >> bit) & 1 else 0}\n"
        control += (f"op\nlet tail = abs(i(vtail))\necho \"tail_a[{code}] = $&tail\"\n"
                    f"alter @vz[acmag] = 1\nac lin 1 {f} {f}\n"
                    f"let g = mag(i(vo))\necho \"gm1_s[{code}] = $&g\"\n"
                    f"alter @vz[acmag] = 0\n")
    for bit in range(5):
        control += f"alter vg{bit} dc = {corner.vdd if (CURVE_CODE >> bit) & 1 else 0}\n"
    control += f"""op
let tail = abs(i(vtail))
set curve_tail = $&tail
dc vz {corner.vcm - TA_SWEEP_V:.4f} {corner.vcm + TA_SWEEP_V:.4f} {2 * TA_SWEEP_V / (TA_POINTS - 1):.4f}
set wr_singlescale
set wr_vecnames
let dv = v(z) - v(vcm)
let io = i(vo) / $curve_tail
wrdata ta_curve.txt dv io
alter @vo[acmag] = 1
ac lin 1 {f} {f}
let go = real(-i(vo))
let co = imag(-i(vo)) / {w}
echo "go_s = $&go"
echo "co_f = $&co"
alter @vo[acmag] = 0
"""
    return deck + ".control\n" + control + ".endc\n.end\n"


def conveyor_deck(corner, temp):
    """Bias, a conveyor cell as in U1 and a follower cell into the pin load."""
    deck = header(corner, "gable-biquad model: conveyor and follower", temp)
    deck += bias_lines(corner) + f"""
* conveyor: y1 driven, X into the R1 ladder, Z held at vcm
Vy y1 0 dc {{vcm}} ac 0
Xcv vdd 0 pdb y1 vcm vcm xc xc zc zc oc vcm tail2 nbias ddccta
Xr1 vdd 0 xc xl r0 r1 r2 r3 r1_ladder
Vxl xl vcm 0
{code_sources("r", "r", 4, 0)}
Vzc zc vcm dc 0 ac 0
Voc oc vcm 0

* follower into the pin load
Vf yf 0 dc {{vcm}} ac 0
Xfo vdd 0 pdb yf bpf bpf bpf bpf zf zf zf vcm tail3 nbias ddccta
Cf bpf 0 {PIN_LOAD}
{TA_INPUT_LOAD}"""
    f = TARGET_HZ
    w = 2 * math.pi * f
    # X and Z at every R1 code, each R1 loading X as it does in U1
    control = "op\nalter @vy[acmag] = 1\n"
    for code in range(16):
        for bit in range(4):
            control += f"alter vr{bit} dc = {corner.vdd if (code >> bit) & 1 else 0}\n"
        control += f"""ac lin 1 {f} {f}
let alpha = mag(i(vzc) / i(vxl))
let zphase = cph(i(vzc) / i(vxl))
let xgain = mag(v(xc) / v(y1))
let xphase = cph(v(xc) / v(y1))
echo "z_alpha[{code}] = $&alpha"
echo "z_phase_rad[{code}] = $&zphase"
echo "x_gain[{code}] = $&xgain"
echo "x_phase_rad[{code}] = $&xphase"
"""
    control += f"""alter @vy[acmag] = 0
alter @vzc[acmag] = 1
ac lin 1 {f} {f}
let gz = real(-i(vzc))
let cz = imag(-i(vzc)) / {w}
echo "gz_s = $&gz"
echo "cz_f = $&cz"
alter @vzc[acmag] = 0
alter @vf[acmag] = 1
ac lin 1 {f} {f}
let lag = -cph(v(bpf) / v(yf))
echo "out_lag_rad = $&lag"
alter @vf[acmag] = 0
"""
    return deck + ".control\n" + control + ".endc\n.end\n"


# Distortion fits

# The fit decks drive each block at 1.6 MHz with the swings of a 100 mV input
# tone at f0, over two periods of which the last is analysed.
FIT_PEAK = 0.1
FIT_STEPS = 200
FIT_PERIODS = 2


def fit_tran():
    period = 1 / TARGET_HZ
    return f"tran {period / FIT_STEPS} {FIT_PERIODS * period} 0 {period / FIT_STEPS}"


def bias_lines(corner):
    """Supplies and the bias awake at the curve's code, for the awake block decks."""
    return "\nVvdd vdd 0 {vdd}\nVvcm vcm 0 {vcm}\nVpd pd 0 0\n" + bias_line("pd") + "Cnbias nbias 0 150f\n"


def conveyor_tone_deck(corner, temp, offset):
    """U1 with its filter swings at f0, X into the R1 ladder at each code in turn.

    In the filter bpi and lpi settle at the TA's input offset from vcm, where
    its current is zero, while in stays at vcm. The DC step across pair A
    changes the X error, so the deck holds them there too.
    """
    deck = header(corner, "gable-biquad model: conveyor tone at every R1 code", temp)
    deck += bias_lines(corner)
    deck += f"""
* At f0, in and bpi are in phase, so pair A and Z carry one tone, and lpi on
* y3 and the TA output leads it by a quarter period.
Vin int 0 sin({corner.vcm} {FIT_PEAK} {TARGET_HZ})
Vbp bpt 0 sin({corner.vcm + offset:.6f} {FIT_PEAK} {TARGET_HZ})
Vlp lpt 0 sin({corner.vcm + offset:.6f} {FIT_PEAK} {TARGET_HZ} 0 0 90)
Xcv vdd 0 pdb int bpt lpt xc xc zc zc oc vcm tail1 nbias ddccta
Vxl xc xl 0
Xr1 vdd 0 xl vcm r0 r1 r2 r3 r1_ladder
{code_sources("r", "r", 4, 0)}
Vzc zc bpt 0
Voc oc lpt 0
"""
    control = "set wr_singlescale\nset wr_vecnames\n"
    vectors = "v(int) v(bpt) v(lpt) v(xc) i(vxl) i(vzc)"
    for code in range(16):
        for bit in range(4):
            control += f"alter vr{bit} dc = {corner.vdd if (code >> bit) & 1 else 0}\n"
        control += (f"{fit_tran()}\nlinearize {vectors}\n"
                    f"wrdata conveyor_tone{code:02d}.txt {vectors}\ndestroy all\n")
    return deck + ".control\n" + control + ".endc\n.end\n"


def follower_tone_deck(corner, temp, offset):
    """An output follower at f0 into the pin load, from bpi's level."""
    deck = header(corner, "gable-biquad model: follower tone", temp)
    deck += bias_lines(corner)
    deck += f"""
Vf yf 0 sin({corner.vcm + offset:.6f} {FIT_PEAK} {TARGET_HZ})
Xfo vdd 0 pdb yf bpf bpf bpf bpf zf zf zf vcm tail3 nbias ddccta
Cf bpf 0 {PIN_LOAD}
{TA_INPUT_LOAD}"""
    control = (f"set wr_singlescale\nset wr_vecnames\n{fit_tran()}\n"
               "linearize v(yf) v(bpf)\nwrdata follower_tone.txt v(yf) v(bpf)\n")
    return deck + ".control\n" + control + ".endc\n.end\n"


def ta_tone_deck(corner, temp, offset):
    """U1's TA at f0 with bpi on z, o first held, then swinging a quarter period ahead as lpi does."""
    level = corner.vcm + offset
    deck = header(corner, "gable-biquad model: TA tone", temp)
    deck += bias_lines(corner)
    deck += f"""
Vz z 0 sin({level:.6f} {FIT_PEAK} {TARGET_HZ})
Xta vdd 0 pdb vcm vcm vcm xt xt z z o vcm tail1 nbias ddccta
Rxt xt vcm 10k
Vo o lpt 0
Vlp lpt 0 sin({level:.6f} 0 {TARGET_HZ} 0 0 90)
"""
    vectors = "v(lpt) i(vo)"
    control = "set wr_singlescale\nset wr_vecnames\n"
    control += f"{fit_tran()}\nlinearize {vectors}\nwrdata ta_quiet.txt {vectors}\ndestroy all\n"
    control += f"alter @vlp[sin] = [ {level:.6f} {FIT_PEAK} {TARGET_HZ} 0 0 90 ]\n"
    control += f"{fit_tran()}\nlinearize {vectors}\nwrdata ta_swing.txt {vectors}\n"
    return deck + ".control\n" + control + ".endc\n.end\n"


def ladder_swing_deck(corner, temp):
    """R1 at every code with the tone's peak across it, both ways."""
    deck = header(corner, "gable-biquad model: R1 at the tone's peak", temp)
    deck += "Vvdd vdd 0 {vdd}\nVb b 0 {vcm}\n"
    for code in range(16):
        gates = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(4))
        deck += f"Va{code} a{code} b {FIT_PEAK}\nXl{code} vdd 0 a{code} b {gates} r1_ladder\n"
    control = ""
    for sign, name in ((1, "plus"), (-1, "minus")):
        for code in range(16):
            control += f"alter va{code} dc = {sign * FIT_PEAK}\n"
        control += "op\n"
        for code in range(16):
            control += f"let i{code} = -i(va{code})\necho \"{name}[{code}] = $&i{code}\"\n"
    return deck + ".control\n" + control + ".endc\n.end\n"


def harmonic(time, values, frequency, order):
    """Complex amplitude of one harmonic over the last whole period of a uniform record."""
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("harmonic: time and values differ in length or are too short")
    step = time[1] - time[0]
    if not step > 0:
        raise MeasureError("harmonic: time does not rise")
    count = round(1 / (frequency * step))
    if count < 32 or abs(count * step * frequency - 1) > 1e-6:
        raise MeasureError(f"harmonic: a step of {step:.4g} s holds no whole period of {frequency:.4g} Hz")
    if len(time) < count + 1:
        raise MeasureError("harmonic: the record is shorter than one period")
    window = range(len(time) - count, len(time))
    total = 0j
    for index in window:
        if abs(time[index] - time[index - 1] - step) > 1e-3 * step:
            raise MeasureError("harmonic: the record is not uniform")
        if not math.isfinite(values[index]):
            raise MeasureError("harmonic: non-finite value")
        total += values[index] * complex(math.cos(order * 2 * math.pi * frequency * time[index]),
                                         -math.sin(order * 2 * math.pi * frequency * time[index]))
    return 2 * total / count


def columns(table, names, path):
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return [table[name] for name in names]


def swing_of(values):
    """A tone about its own mean."""
    mean = sum(values) / len(values)
    return [v - mean for v in values]


def square_term(time, error, swing, frequency, pole_hz):
    """Static and derivative coefficients of error = k u^2 + d (u^2)' behind a first-order pole.

    error and swing are records of one tone. The error's second harmonic,
    taken back through the pole, is split into the part in phase with u^2
    and the part in phase with its derivative.
    """
    basis = harmonic(time, [u * u for u in swing], frequency, 2)
    if abs(basis) == 0:
        raise MeasureError("square_term: the swing has no second harmonic")
    ratio = harmonic(time, error, frequency, 2) * complex(1, 2 * frequency / pole_hz) / basis
    return ratio.real, ratio.imag / (4 * math.pi * frequency)


def conveyor_terms(table, f_core_hz, path="conveyor tone"):
    """X and Z second-order terms from one conveyor tone record.

    The X error is v(x) - (v(y1) - v(y2) + v(y3)), with its swing taken on y3
    (lpi). The Z copy
    error is what remains of the Z current after the linear copy of the X
    current, with its phase advance doubled at the second harmonic, and is split
    between a copy gain that moves with v(z) - v(x) and a current in
    (v(z) - v(x))^2.
    """
    names = ["time", "v(int)", "v(bpt)", "v(lpt)", "v(xc)", "i(vxl)", "i(vzc)"]
    time, vin, bpi, lpi, x, ix, iz = columns(table, names, path)
    f = TARGET_HZ
    error = [v - (a - b + c) for v, a, b, c in zip(x, vin, bpi, lpi)]
    x_k2, x_d2 = square_term(time, error, swing_of(lpi), f, f_core_hz)

    copy = harmonic(time, iz, f, 1) / harmonic(time, ix, f, 1)
    if not 0.5 < copy.real < 2:
        raise MeasureError(f"{path}: Z copies {copy.real:.3f} of the X current")
    across = [z - v for z, v in zip(bpi, x)]
    residue = harmonic(time, iz, f, 2) - complex(copy.real, 2 * copy.imag) * harmonic(time, ix, f, 2)
    gain_basis = harmonic(time, [copy.real * i * a for i, a in zip(ix, across)], f, 2)
    square_basis = harmonic(time, [a * a for a in across], f, 2)
    z_k1, z_k2 = split(residue, gain_basis, square_basis, path)
    return {"x_k2_per_v": x_k2, "x_d2_s_per_v": x_d2, "z_k1_per_v": z_k1, "z_k2_a_per_v2": z_k2}


def follower_terms(table, f_out_hz, path="follower tone"):
    time, y, out = columns(table, ["time", "v(yf)", "v(bpf)"], path)
    error = [b - a for a, b in zip(y, out)]
    k2, d2 = square_term(time, error, swing_of(y), TARGET_HZ, f_out_hz)
    return {"k2_per_v": k2, "d2_s_per_v": d2}


def ta_terms(quiet, swinging, tail_a, path="TA tone"):
    """What the swing of the TA's output adds to its second harmonic.

    It is split between a gain that moves with v(o) and a current in v(o)^2,
    the latter over the tail current, as the TA curve is.
    """
    time, held, current = columns(quiet, ["time", "v(lpt)", "i(vo)"], path)
    swing_time, swing, moved = columns(swinging, ["time", "v(lpt)", "i(vo)"], path)
    if len(time) != len(swing_time) or any(abs(a - b) > 1e-15 for a, b in zip(time, swing_time)):
        raise MeasureError(f"{path}: the two records are not on one time axis")
    if max(held) - min(held) > 1e-6 or max(swing) - min(swing) < FIT_PEAK:
        raise MeasureError(f"{path}: the output was not held in one record and swung in the other")
    f = TARGET_HZ
    residue = harmonic(time, moved, f, 2) - harmonic(time, current, f, 2)
    output = swing_of(swing)
    gain_basis = harmonic(time, [i * v for i, v in zip(current, output)], f, 2)
    square_basis = harmonic(time, [tail_a * v * v for v in output], f, 2)
    return dict(zip(("ta_k1_per_v", "ta_k2_per_v2"), split(residue, gain_basis, square_basis, path)))


def zero_crossing(volts, currents):
    """Input at which a falling TA curve crosses zero, by linear interpolation."""
    if len(volts) != len(currents) or len(volts) < 2:
        raise MeasureError("zero_crossing: the curve is too short")
    for v0, v1, i0, i1 in zip(volts, volts[1:], currents, currents[1:]):
        if i0 > 0 >= i1:
            return v0 + (v1 - v0) * i0 / (i0 - i1)
    raise MeasureError("zero_crossing: the TA curve does not fall through zero")


def split(target, first, second, path):
    """Real a and b with target = a first + b second, for complex harmonics."""
    det = first.real * second.imag - first.imag * second.real
    if abs(det) < 1e-6 * abs(first) * abs(second):
        raise MeasureError(f"{path}: the two terms cannot be told apart")
    return ((target.real * second.imag - target.imag * second.real) / det,
            (first.real * target.imag - first.imag * target.real) / det)


def ladder_terms(figures, volts=FIT_PEAK):
    """Quadratic term of R1 at each code, i = (v / R1) (1 + k v), from the currents at +v and -v."""
    terms = {}
    for code in range(16):
        try:
            plus, minus = figures[f"plus[{code}]"], figures[f"minus[{code}]"]
        except KeyError:
            raise MeasureError(f"no R1 current at code {code}") from None
        if not (plus > 0 > minus):
            raise MeasureError(f"R1 currents at code {code} have the wrong sign: {plus}, {minus}")
        terms[f"r1_k2_per_v[{code}]"] = (plus + minus) / (plus - minus) / volts
    return terms


def distortion(corner, temp, folder, linear):
    """Second-order terms of R1, U1's X, Z and TA and the output followers.

    linear holds what the fits need from the other decks: the X loop and
    follower poles, the TA tail at the curve's code and the TA curve itself.
    """
    values = ladder_terms(echoed(run(ladder_swing_deck(corner, temp), os.path.join(folder, "swing"), "swing")))
    volts = [linear[f"ta_curve_v[{index}]"] for index in range(TA_POINTS)]
    currents = [linear[f"ta_curve_i[{index}]"] for index in range(TA_POINTS)]
    offset = zero_crossing(volts, currents)
    tones = os.path.join(folder, "tones")
    run(conveyor_tone_deck(corner, temp, offset), tones, "conveyor_tone")
    for code in range(16):
        path = os.path.join(tones, f"conveyor_tone{code:02d}.txt")
        for name, value in conveyor_terms(read_table(path), linear[f"f_core_hz[{code}]"], path).items():
            values[f"{name}[{code}]"] = value
    run(follower_tone_deck(corner, temp, offset), tones, "follower_tone")
    path = os.path.join(tones, "follower_tone.txt")
    values.update(follower_terms(read_table(path), linear["f_out_hz"], path))
    run(ta_tone_deck(corner, temp, offset), tones, "ta_tone")
    quiet, swinging = (read_table(os.path.join(tones, name)) for name in ("ta_quiet.txt", "ta_swing.txt"))
    values.update(ta_terms(quiet, swinging, linear[f"tail_a[{CURVE_CODE}]"], tones))
    return values


def capacitor_deck(corner, temp, units):
    """One deck per MIM unit size found on bpi and lpi."""
    deck = header(corner, "gable-biquad model: MIM unit", temp)
    deck += "Va a 0 dc 0 ac 1\n"
    for number, (w, l) in enumerate(units):
        deck += f"Vp{number} a p{number} 0\nXc{number} p{number} 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}\n"
    deck += f".control\nac lin 1 {TARGET_HZ} {TARGET_HZ}\n"
    for number in range(len(units)):
        deck += (f"let c{number} = imag(i(vp{number})) / {2 * math.pi * TARGET_HZ}\n"
                 f"echo \"unit_f[{number}] = $&c{number}\"\n")
    return deck + ".endc\n.end\n"


def array_deck(corner, temp, arrays):
    """One copy of each drawn array per measured port, that port driven and the others held."""
    deck = header(corner, "gable-biquad model: capacitor arrays", temp)
    for number, (cell, nodes, port) in enumerate(arrays):
        pins = []
        for index, name in enumerate(nodes):
            if name in GROUNDS:
                pins.append("0")
                continue
            pin = f"a{number}_{index}"
            level = "ac 1" if index == port else "ac 0"
            deck += f"Va{number}_{index} {pin} 0 dc {corner.vcm} {level}\n"
            pins.append(pin)
        deck += f"Xa{number} {' '.join(pins)} {cell}\n"
    deck += f".control\nac lin 1 {TARGET_HZ} {TARGET_HZ}\n"
    for number, (cell, nodes, port) in enumerate(arrays):
        deck += (f"let c{number} = imag(-i(va{number}_{port})) / {2 * math.pi * TARGET_HZ}\n"
                 f"echo \"array_f[{number}] = $&c{number}\"\n")
    return deck + ".endc\n.end\n"


GROUNDS = ("vss", "0")


# sleep and wake

NODE_POINTS = 17
LOAD_CODE = 8
TA_STEER_V = 0.3
X_STEER_V = 0.6
RELEASE_AT = 0.5e-6

# times after the release of pd at which the limits are sampled
WAKE_TIMES = tuple([5e-9 * k for k in range(21)]
                   + [100e-9 + 20e-9 * k for k in range(1, 21)]
                   + [500e-9 + 100e-9 * k for k in range(1, 26)])


def node_grid(vdd):
    return [vdd * k / (NODE_POINTS - 1) for k in range(NODE_POINTS)]


def node_sweep(source, corner):
    return f"{source} 0 {corner.vdd:.6g} {corner.vdd / (NODE_POINTS - 1):.6g}"


def bias_line(pd_node, gm1_code=CURVE_CODE):
    return (f".include benches/reference.inc\n{code_sources('g', 'gm', 5, gm1_code)}"
            f"Xbias vdd 0 iref {pd_node} gm0 gm1 gm2 gm3 gm4 pdb nbias ncas tail1 tail2 tail3 bias\n")


def sleep_deck(corner, temp, r1_code=LOAD_CODE):
    """Bias asleep with U1 and R1 as in the filter, bpi and lpi swept over a grid.

    U2 and U3 are left out, because their floating inner nodes made the sweep
    several times slower. Their inputs' currents come from the follower deck.
    """
    deck = header(corner, "gable-biquad model: bpi and lpi asleep", temp)
    deck += f"""
Vvdd vdd 0 {{vdd}}
Vvcm vcm 0 {{vcm}}
Vpd pd 0 {{vdd}}
{bias_line("pd")}
XU1 vdd 0 pdb vcm bpi lpi hp hp bpi bpi lpi vcm tail1 nbias ddccta
{code_sources("r", "rb", 4, r1_code)}XR1 vdd 0 hp vcm rb0 rb1 rb2 rb3 r1_ladder
Vbpi bpi 0 {{vcm}}
Vlpi lpi 0 {{vcm}}
.control
op
let hp = v(hp) - v(vcm)
echo "sleep_hp_v = $&hp"
dc {node_sweep("vbpi", corner)} {node_sweep("vlpi", corner)}
set wr_singlescale
set wr_vecnames
wrdata sleep_cells.txt i(vbpi) i(vlpi) v(xu1.pcas)
.endc
.end
"""
    return deck


def follower_sleep_deck(corner, temp):
    """Bias asleep and a follower cell as U2: its output and input currents against voltage."""
    deck = header(corner, "gable-biquad model: follower asleep", temp)
    deck += f"""
Vvdd vdd 0 {{vdd}}
Vvcm vcm 0 {{vcm}}
Vpd pd 0 {{vdd}}
{bias_line("pd")}
XU2 vdd 0 pdb fin fout fout fout fout fz fz fz vcm tail2 nbias ddccta
Vfin fin 0 {{vcm}}
Vfout fout 0 dc {{vcm}} ac 0
.control
op
alter @vfout[acmag] = 1
ac lin 1 {TARGET_HZ} {TARGET_HZ}
let cout = imag(-i(vfout)) / {2 * math.pi * TARGET_HZ}
echo "sleep_cout_f = $&cout"
set wr_singlescale
set wr_vecnames
dc {node_sweep("vfout", corner)}
wrdata sleep_out.txt i(vfout)
dc {node_sweep("vfin", corner)}
wrdata sleep_in.txt i(vfin)
.endc
.end
"""
    return deck


def u1_driven(tail, r1_code):
    """U1 with X into R1 at r1_code, y2 and y3 driven, z and o held by probes."""
    return (f"XU1 vdd 0 pdb vcm y2 y3 xr xr z z o vcm {tail} nbias ddccta\n"
            f"{code_sources('r', 'rb', 4, r1_code)}XR1 vdd 0 xr vcm rb0 rb1 rb2 rb3 r1_ladder\n"
            "Vy2 y2 0 {vcm}\nVy3 y3 0 {vcm}\nVz z 0 {vcm}\nVo o 0 {vcm}\n")


def overdrive(corner, sign):
    """y2 and y3 at opposite rails, as bpi and lpi can be after a sleep: X is driven past a rail."""
    high, low = (0, corner.vdd) if sign > 0 else (corner.vdd, 0)
    return f"alter vy2 dc = {high}\nalter vy3 dc = {low}\n"


def limit_deck(corner, temp, r1_code=LOAD_CODE, gm1_code=CURVE_CODE):
    """U1 awake: X with pair A fully steered; Z overdriven each way, its current against v(z);
    TA fully steered each way, its current against v(o)."""
    deck = header(corner, "gable-biquad model: Z and TA limits", temp)
    deck += f"""
Vvdd vdd 0 {{vdd}}
Vvcm vcm 0 {{vcm}}
Vpd pd 0 0
{bias_line("pd", gm1_code)}
Vtail tail1 tail_u1 0
{u1_driven("tail_u1", r1_code)}
.control
op
let tail = abs(i(vtail))
echo "limit_tail_a = $&tail"
alter vy2 dc = {corner.vcm - X_STEER_V:.4f}
op
let span = v(xr) - v(vcm)
echo "x_span_v = $&span"
alter vy2 dc = {corner.vcm:.4f}
set wr_singlescale
set wr_vecnames
{overdrive(corner, 1)}dc {node_sweep("vz", corner)}
wrdata z_source.txt i(vz)
{overdrive(corner, -1)}dc {node_sweep("vz", corner)}
wrdata z_sink.txt i(vz)
alter vy2 dc = {corner.vcm}
alter vy3 dc = {corner.vcm}
alter vz dc = {corner.vcm - TA_STEER_V:.4f}
dc {node_sweep("vo", corner)}
wrdata ta_source.txt i(vo)
alter vz dc = {corner.vcm + TA_STEER_V:.4f}
dc {node_sweep("vo", corner)}
wrdata ta_sink.txt i(vo)
.endc
.end
"""
    return deck


def release_deck(corner, temp, r1_code=LOAD_CODE, gm1_code=CURVE_CODE):
    """Bias and the three DDCCTA cells on nbias released from power-down, U1 overdriven each way."""
    deck = header(corner, "gable-biquad model: limits on release", temp)
    stop = RELEASE_AT + WAKE_TIMES[-1]
    deck += f"""
Vvdd vdd 0 {{vdd}}
Vvcm vcm 0 {{vcm}}
Vpd pd 0 pwl(0 {{vdd}} {RELEASE_AT} {{vdd}} {RELEASE_AT + 1e-9} 0)
{bias_line("pd", gm1_code)}
Vtail tail1 tail_u1 0
{u1_driven("tail_u1", r1_code)}
XU2 vdd 0 pdb vcm bp bp bp bp z2 z2 z2 vcm tail2 nbias ddccta
XU3 vdd 0 pdb vcm lp lp lp lp z3 z3 z3 vcm tail3 nbias ddccta
Cbp bp 0 {PIN_LOAD}
Clp lp 0 {PIN_LOAD}
* The probe currents ring from step to step under trapezoidal integration.
.option method=gear
* U1's PMOS cascode gate starts at the top of its range, so that the run
* passes every level that a sleep can leave it at.
.ic v(xu1.pcas)={{vdd}}
.control
set wr_singlescale
set wr_vecnames
{overdrive(corner, 1)}tran 1n {stop:.4g} 0 5n
wrdata release_source.txt i(vz) i(vtail) v(xu1.pcas)
{overdrive(corner, -1)}tran 1n {stop:.4g} 0 5n
wrdata release_sink.txt i(vz) i(vtail)
.endc
.end
"""
    return deck


def grid_column(table, name, count, path):
    """One column of a DC sweep over the node grid, checked for its length."""
    if name not in table:
        raise MeasureError(f"{path}: no column {name}")
    values = table[name]
    if len(values) != count:
        raise MeasureError(f"{path}: {name} has {len(values)} points, not {count}")
    return values


def resample(time, values, points):
    """values at each of points, linear between samples; every point must lie inside the record."""
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("resample: time and values differ in length or have fewer than two points")
    if any(b < a for a, b in zip(time, time[1:])):
        raise MeasureError("resample: time runs backwards")
    out = []
    index = 0
    for point in points:
        if not time[0] <= point <= time[-1]:
            raise MeasureError(f"resample: {point:.4g} s lies outside the record")
        while time[index + 1] < point:
            index += 1
        t1, t2 = time[index], time[index + 1]
        share = (point - t1) / (t2 - t1) if t2 > t1 else 1.0
        out.append(values[index] + share * (values[index + 1] - values[index]))
    return out


def wake_shares(time, values, release):
    """Share of the final value at each of WAKE_TIMES after release, not below zero."""
    final = values[-1]
    if not math.isfinite(final) or abs(final) < 1e-9:
        raise MeasureError(f"wake_shares: final value {final} is not a current")
    sampled = resample(time, values, [release + t for t in WAKE_TIMES])
    return [max(0.0, v / final) for v in sampled]


def z_shares(source, sink, release):
    """Shares of the Z branch's PMOS and NMOS currents after release.

    source and sink are (time, current into z) with X driven up and down.
    The NMOS sink is class A, so driven down the branch carries it alone,
    and driven up the PMOS carries that plus the output. Early on the PMOS
    can come up first and the sink run reads a source for a while, which
    counts as no NMOS current.
    """
    up = resample(*source, [release + t for t in WAKE_TIMES])
    down = resample(*sink, [release + t for t in WAKE_TIMES])
    pmos_final = source[1][-1] - sink[1][-1]
    if not sink[1][-1] < -1e-9 or not pmos_final > 1e-9:
        raise MeasureError(f"z_shares: final currents {source[1][-1]} and {sink[1][-1]} are not a source and a sink")
    pmos = [max(0.0, (u - d) / pmos_final) for u, d in zip(up, down)]
    nmos = [max(0.0, d / sink[1][-1]) for d in down]
    return pmos, nmos


def wake_parameters(corner, temp, folder, codes=None, sleep=True):
    """Sleep currents, both limits of the Z branch and of the TA, and their rise after release.

    With the codes of a trimmed part the decks load X with R1 at its code and
    run the DAC at its code, otherwise at mid scale. Without sleep only the
    limits are taken, for a model that never sleeps.
    """
    r1_code, gm1_code = codes if codes is not None else (LOAD_CODE, CURVE_CODE)
    count = NODE_POINTS
    values = {}
    for index, v in enumerate(node_grid(corner.vdd)):
        values[f"node_v[{index}]"] = v

    where = os.path.join(folder, "limits")
    log = run(limit_deck(corner, temp, r1_code, gm1_code), where, "limits")
    figures = echoed(log)
    tail = figures["limit_tail_a"]
    if not tail > 0:
        raise MeasureError(f"TA tail of {tail} A in the limit deck")
    values["x_span_v"] = figures["x_span_v"]
    tables = {}
    for name in ("z_source", "z_sink", "ta_source", "ta_sink"):
        path = os.path.join(where, f"{name}.txt")
        column = "i(vz)" if name.startswith("z") else "i(vo)"
        tables[name] = grid_column(read_table(path), column, count, path)
    for index in range(count):
        values[f"iz_source_a[{index}]"] = tables["z_source"][index]
        values[f"iz_sink_a[{index}]"] = -tables["z_sink"][index]
        values[f"ta_source_share[{index}]"] = tables["ta_source"][index] / tail
        values[f"ta_sink_share[{index}]"] = -tables["ta_sink"][index] / tail

    if not sleep:
        return values

    where = os.path.join(folder, "sleep")
    log = run(sleep_deck(corner, temp, r1_code), where, "sleep")
    values["sleep_hp_v"] = echoed(log)["sleep_hp_v"]
    path = os.path.join(where, "sleep_cells.txt")
    cells = read_table(path)
    into_bpi = grid_column(cells, "i(vbpi)", count * count, path)
    into_lpi = grid_column(cells, "i(vlpi)", count * count, path)
    for k, v in enumerate(grid_column(cells, "v(xu1.pcas)", count * count, path)):
        values[f"sleep_pcas_v[{k}]"] = v

    where = os.path.join(folder, "follower")
    log = run(follower_sleep_deck(corner, temp), where, "follower")
    values["c_out_f"] = PIN_LOAD + echoed(log)["sleep_cout_f"]
    path = os.path.join(where, "sleep_out.txt")
    out = grid_column(read_table(path), "i(vfout)", count, path)
    path = os.path.join(where, "sleep_in.txt")
    gate = grid_column(read_table(path), "i(vfin)", count, path)

    # U2 and U3 hang their inputs on bpi and lpi; the sweep runs bpi fastest
    for row in range(count):
        for column in range(count):
            k = row * count + column
            values[f"sleep_bpi_a[{k}]"] = into_bpi[k] + gate[column]
            values[f"sleep_lpi_a[{k}]"] = into_lpi[k] + gate[row]
    for index, current in enumerate(out):
        values[f"sleep_out_a[{index}]"] = current

    where = os.path.join(folder, "release")
    run(release_deck(corner, temp, r1_code, gm1_code), where, "release")
    source = read_table(os.path.join(where, "release_source.txt"))
    sink = read_table(os.path.join(where, "release_sink.txt"))
    if not {"time", "i(vz)", "i(vtail)", "v(xu1.pcas)"} <= set(source) or not {"time", "i(vz)"} <= set(sink):
        raise MeasureError(f"{where}: release table without time, i(vz), i(vtail) or v(xu1.pcas)")
    pcas = resample(source["time"], source["v(xu1.pcas)"], [RELEASE_AT + t for t in WAKE_TIMES])
    pmos, nmos = z_shares((source["time"], source["i(vz)"]), (sink["time"], sink["i(vz)"]), RELEASE_AT)
    shares = {"wake_tail": wake_shares(source["time"], source["i(vtail)"], RELEASE_AT),
              "wake_source": pmos, "wake_sink": nmos}
    for index, t in enumerate(WAKE_TIMES):
        values[f"wake_t[{index}]"] = t
        values[f"wake_pcas_v[{index}]"] = pcas[index]
        for name, series in shares.items():
            values[f"{name}[{index}]"] = series[index]
    return values


# drawn capacitor arrays, measured whole from their own netlist
ARRAY_CELLS = ("cap_array",)


def integrator_loads(netlist_text):
    """MIM units, drawn arrays and wire loads on bpi and lpi in the gable_biquad subcircuit."""
    body = re.search(r"^\.subckt gable_biquad\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise MeasureError("no gable_biquad subcircuit in the netlist")
    loads = {node: {"units": [], "arrays": [], "wire": 0.0, "series": None} for node in ("bpi", "lpi")}
    lines = [line.split() for line in body.group(0).splitlines()]
    lines = [words for words in lines if len(words) >= 3 and not words[0].startswith("*")]

    # a resistor from an integrating node puts the capacitors of its far end behind it
    behind = {}
    for words in lines:
        if not words[0].upper().startswith(("R", "XR")):
            continue
        ends = [words[1].lower(), words[2].lower()]
        for node in loads:
            if node in ends:
                far = ends[1 - ends.index(node)]
                if loads[node]["series"] is not None:
                    raise MeasureError(f"two resistors on {node}")
                loads[node]["series"] = series_resistor(words)
                behind[far] = node

    for words in lines:
        if words[0].upper().startswith("X") and words[-1].lower() in ARRAY_CELLS:
            nodes = tuple(word.lower() for word in words[1:-1])
            for port, name in enumerate(nodes):
                if behind.get(name, name) in loads:
                    loads[behind.get(name, name)]["arrays"].append((words[-1].lower(), nodes, port))
            continue
        line = " ".join(words)
        node = words[1].lower()
        node = behind.get(node, node)
        if node not in loads:
            continue
        if words[0].upper().startswith("X") and "cap_mim_m3_1" in line:
            w = re.search(r"\bw=([\d.]+)", line)
            l = re.search(r"\bl=([\d.]+)", line)
            if not (w and l):
                raise MeasureError(f"MIM line without w and l: {line.strip()}")
            loads[node]["units"].append((float(w.group(1)), float(l.group(1))))
        elif words[0].upper().startswith("C") and words[2] in ("vss", "0"):
            loads[node]["wire"] += parse_value(words[3])
    for node, load in loads.items():
        if not (load["units"] or load["arrays"]):
            raise MeasureError(f"no MIM units found on {node}")
    return loads


def series_resistor(words):
    """A kit poly resistor as (model, length), or a plain resistor as its value in ohm."""
    if words[0].upper().startswith("XR"):
        model = next((word for word in words if "__res_" in word), None)
        length = next((word for word in words if word.lower().startswith("l=")), None)
        if not (model and length):
            raise MeasureError(f"resistor line without a kit model and l: {' '.join(words)}")
        return (model, float(length[2:]))
    if len(words) < 4:
        raise MeasureError(f"resistor line without a value: {' '.join(words)}")
    return parse_value(words[3])


def resistor_deck(corner, temp, model, length):
    deck = header(corner, "gable-biquad model: C2 series resistor", temp)
    deck += f"Vr a 0 1\nXr a 0 0 {model} l={length}\n.control\nop\nlet r = -1 / i(vr)\necho \"rz_ohm = $&r\"\n.endc\n.end\n"
    return deck


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def parse_value(text):
    match = re.fullmatch(r"([\d.]+(?:e-?\d+)?)([fpnumk]?)", text.lower())
    if not match:
        raise MeasureError(f"unreadable value {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


ECHO = re.compile(r"^(\w+(?:\[\d+\])?)\s+=\s+(\S+)$")


def echoed(log):
    values = {}
    for line in log.splitlines():
        match = ECHO.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"unreadable figure: {line.strip()}") from None
    return values


def loop_fit(figures, code):
    """U1's X loop and Z copy at one R1 code, from their gain and phase at 1.6 MHz."""
    try:
        gain, phase = figures[f"x_gain[{code}]"], -figures[f"x_phase_rad[{code}]"]
        alpha, lead = figures[f"z_alpha[{code}]"], figures[f"z_phase_rad[{code}]"]
    except KeyError as missing:
        raise MeasureError(f"no {missing} from the conveyor deck") from None
    for name, angle in (("X loop phase", phase), ("Z phase advance", lead)):
        if not 0 < angle < math.pi / 2:
            raise MeasureError(f"{name} of {angle} rad at R1 code {code} is out of range")
    return {f"x_gain_dc[{code}]": gain / math.cos(phase), f"f_core_hz[{code}]": TARGET_HZ / math.tan(phase),
            f"alpha[{code}]": alpha * math.cos(lead), f"f_zlead_hz[{code}]": TARGET_HZ / math.tan(lead)}


def extract(corner, temp, folder, codes=None, sleep=True):
    """Runs the block decks and returns the model's parameters as a dict."""
    params = {"vcm_v": corner.vcm}

    log = run(ladder_deck(corner, temp), os.path.join(folder, "ladder"), "ladder")
    params.update(echoed(log))

    cells = os.path.join(folder, "cells")
    figures = echoed(run(ta_deck(corner, temp), cells, "ta"))
    figures.update(echoed(run(conveyor_deck(corner, temp), cells, "conveyor")))
    params.update({k: v for k, v in figures.items() if k.startswith(("tail_a[", "gm1_s["))})
    for name in ("go_s", "gz_s"):
        params[name] = figures[name]

    # X loop as a DC gain and one pole, Z copy as a gain and one phase advance, both
    # fitted to their magnitude and phase at 1.6 MHz, at every R1 code
    for code in range(16):
        params.update(loop_fit(figures, code))
    lag = figures["out_lag_rad"]
    if not 0 < lag < math.pi / 2:
        raise MeasureError(f"follower lag of {lag} rad is out of range")
    params["f_out_hz"] = TARGET_HZ / math.tan(lag)

    curve = read_table(os.path.join(cells, "ta_curve.txt"))
    volts, currents = curve["dv"], curve["io"]
    if len(volts) != TA_POINTS:
        raise MeasureError(f"TA curve has {len(volts)} points, not {TA_POINTS}")
    for index, (v, i) in enumerate(zip(volts, currents)):
        params[f"ta_curve_v[{index}]"] = v
        params[f"ta_curve_i[{index}]"] = i

    params.update(distortion(corner, temp, os.path.join(folder, "distortion"), params))

    # C1, C2 and Rz are read from the top-level schematic even where the bench has the
    # drawn macro, whose flat netlist no longer names them. The wiring between the cells
    # is then left out of the model (about 0.2% of f0 at tt).
    top = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "spice", "gable_biquad.spice")
    with open(top) as handle:
        loads = integrator_loads(handle.read())
    value = {}
    units = sorted({u for load in loads.values() for u in load["units"]})
    if units:
        unit_f = echoed(run(capacitor_deck(corner, temp, units), os.path.join(folder, "mim"), "mim"))
        value.update({u: unit_f[f"unit_f[{n}]"] for n, u in enumerate(units)})
    arrays = sorted({a for load in loads.values() for a in load["arrays"]})
    if arrays:
        array_f = echoed(run(array_deck(corner, temp, arrays), os.path.join(folder, "arrays"), "arrays"))
        missing = [n for n in range(len(arrays)) if f"array_f[{n}]" not in array_f]
        if missing:
            raise MeasureError(f"the capacitor array deck printed no value for copies {missing}")
        value.update({a: array_f[f"array_f[{n}]"] for n, a in enumerate(arrays)})
    for name, node, cell in (("c1_f", "bpi", "cz_f"), ("c2_f", "lpi", "co_f")):
        load = loads[node]
        params[name] = sum(value[u] for u in load["units"] + load["arrays"]) + load["wire"] + figures[cell]
    if loads["bpi"]["series"] is not None:
        raise MeasureError("the model has no resistor in series with C1")
    series = loads["lpi"]["series"]
    if isinstance(series, tuple):
        log = run(resistor_deck(corner, temp, *series), os.path.join(folder, "rz"), "rz")
        params["rz_ohm"] = echoed(log)["rz_ohm"]
    else:
        params["rz_ohm"] = series or 0.0

    params.update(wake_parameters(corner, temp, folder, codes, sleep))
    return params


def write(params, path):
    with open(path, "w") as handle:
        handle.write("# model parameters, written by gable.params from block decks\n")
        for name, value in params.items():
            handle.write(f"{name} {value:.6e}\n")


NAME = re.compile(r"([a-z][a-z0-9_]*)(?:\[(\d+)\])?")


def read(path):
    """A parameter set from its text file, in file order."""
    values = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    for number, line in enumerate(lines, start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        if len(words) != 2 or not NAME.fullmatch(words[0]):
            raise MeasureError(f"{where}: expected 'name value', read {line.strip()!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise MeasureError(f"{where}: {words[1]} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{where}: {words[1]} is not finite")
        if words[0] in values:
            raise MeasureError(f"{where}: {words[0]} given twice")
        values[words[0]] = value
    return values


# Every figure that the model reads, and the length of each table. A set that
# misses one, or carries one that the model does not know, is refused here,
# before it reaches a compile.
SCALARS = ("vcm_v", "c1_f", "c2_f", "rz_ohm", "gz_s", "go_s", "f_out_hz", "k2_per_v",
           "d2_s_per_v", "ta_k1_per_v", "ta_k2_per_v2",
           "sleep_hp_v", "c_out_f", "x_span_v")
TABLES = {"r1_ohm": 16, "gm1_s": 32, "tail_a": 32, "ta_curve_v": None, "ta_curve_i": None,
          "alpha": 16, "f_zlead_hz": 16, "x_gain_dc": 16, "f_core_hz": 16,
          "r1_k2_per_v": 16, "x_k2_per_v": 16, "x_d2_s_per_v": 16, "z_k1_per_v": 16, "z_k2_a_per_v2": 16,
          "node_v": None, "sleep_bpi_a": None, "sleep_lpi_a": None, "sleep_pcas_v": None, "sleep_out_a": None,
          "iz_source_a": None, "iz_sink_a": None, "ta_source_share": None, "ta_sink_share": None,
          "wake_t": None, "wake_tail": None, "wake_source": None, "wake_sink": None, "wake_pcas_v": None}
POSITIVE = ("c1_f", "c2_f", "alpha", "x_gain_dc", "f_core_hz", "f_zlead_hz", "f_out_hz",
            "r1_ohm", "gm1_s", "tail_a", "c_out_f", "x_span_v")
NOT_NEGATIVE = ("rz_ohm", "gz_s", "go_s", "wake_tail", "wake_source", "wake_sink")

# tables on the node grid, and on the wake times
ON_NODES = ("sleep_out_a", "iz_source_a", "iz_sink_a", "ta_source_share", "ta_sink_share")
ON_NODE_PAIRS = ("sleep_bpi_a", "sleep_lpi_a", "sleep_pcas_v")
ON_WAKE_TIMES = ("wake_tail", "wake_source", "wake_sink", "wake_pcas_v")


# Figures that only a model that sleeps reads. The code search never raises
# pd, so its set may leave all of them out, and its model then stops if pd
# rises. A set that has some of them and not the others is refused.
SLEEP_NAMES = ("sleep_hp_v", "c_out_f", "sleep_bpi_a", "sleep_lpi_a", "sleep_pcas_v", "sleep_out_a",
               "wake_t", "wake_tail", "wake_source", "wake_sink", "wake_pcas_v")


def can_sleep(values):
    """Whether a parameter set carries the sleep and wake figures: all of them, or none."""
    bases = {NAME.fullmatch(name).group(1) for name in values if NAME.fullmatch(name)}
    present = [name for name in SLEEP_NAMES if name in bases]
    if present and len(present) != len(SLEEP_NAMES):
        missing = [name for name in SLEEP_NAMES if name not in bases]
        raise MeasureError(f"the set has {', '.join(present)} but not {', '.join(missing)}")
    return bool(present)


def tables(values):
    """Scalars and tables of a parameter set, each table as a list in index order.

    A set without its sleep and wake figures gets none of them here.
    """
    asleep = can_sleep(values)
    scalars, found = {}, {}
    for name, value in values.items():
        match = NAME.fullmatch(name)
        if not match:
            raise MeasureError(f"bad parameter name {name}")
        base, index = match.group(1), match.group(2)
        if index is None:
            if base not in SCALARS:
                raise MeasureError(f"unknown parameter {name}")
            scalars[base] = value
        else:
            if base not in TABLES:
                raise MeasureError(f"unknown table {name}")
            found.setdefault(base, {})[int(index)] = value
    for name in SCALARS:
        if name not in scalars and (asleep or name not in SLEEP_NAMES):
            raise MeasureError(f"parameter {name} is missing")
    lists = {}
    for base, length in TABLES.items():
        if not asleep and base in SLEEP_NAMES:
            continue
        entries = found.get(base, {})
        size = length or len(entries)
        missing = [i for i in range(size) if i not in entries]
        if missing or len(entries) != size:
            raise MeasureError(f"table {base} needs indices 0 to {size - 1}, has {sorted(entries)}")
        lists[base] = [entries[i] for i in range(size)]
    return scalars, lists


def check(scalars, lists):
    asleep = "wake_t" in lists
    for name in POSITIVE:
        if not asleep and name in SLEEP_NAMES:
            continue
        for value in lists.get(name, [scalars.get(name)]):
            if not value > 0:
                raise MeasureError(f"{name} must be positive, is {value}")
    for name in NOT_NEGATIVE:
        if not asleep and name in SLEEP_NAMES:
            continue
        for value in lists.get(name, [scalars.get(name)]):
            if value < 0:
                raise MeasureError(f"{name} must not be negative, is {value}")
    check_grids(lists)
    volts, currents = lists["ta_curve_v"], lists["ta_curve_i"]
    if len(volts) < 4 or len(currents) != len(volts):
        raise MeasureError("the TA curve needs at least 4 points of voltage and current")
    if any(b <= a for a, b in zip(volts, volts[1:])):
        raise MeasureError("ta_curve_v must rise")
    if any(b > a + 1e-3 for a, b in zip(currents, currents[1:])):
        raise MeasureError("ta_curve_i must fall")
    if not volts[0] < 0 < volts[-1]:
        raise MeasureError("ta_curve_v must span zero")


def check_grids(lists):
    nodes = lists["node_v"]
    if len(nodes) < 2 or nodes[0] != 0:
        raise MeasureError("node_v needs at least 2 points from 0")
    step = nodes[1] - nodes[0]
    if step <= 0 or any(abs(b - a - step) > 1e-6 * step for a, b in zip(nodes, nodes[1:])):
        raise MeasureError("node_v must rise in equal steps")
    for name in ON_NODES:
        if name in lists and len(lists[name]) != len(nodes):
            raise MeasureError(f"{name} has {len(lists[name])} points, node_v {len(nodes)}")
    if "wake_t" not in lists:
        return
    for name in ON_NODE_PAIRS:
        if len(lists[name]) != len(nodes) ** 2:
            raise MeasureError(f"{name} has {len(lists[name])} points, not {len(nodes)} squared")
    times = lists["wake_t"]
    if len(times) < 2 or times[0] != 0 or any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("wake_t must rise from 0")
    for name in ON_WAKE_TIMES:
        if len(lists[name]) != len(times):
            raise MeasureError(f"{name} has {len(lists[name])} points, wake_t {len(times)}")


INCLUDE = "gable_biquad_params.svh"


def include_text(values, source):
    scalars, lists = tables(values)
    check(scalars, lists)
    asleep = "wake_t" in lists
    lines = [f"// Model parameters from {source}, written by gable.params; do not edit",
             f"localparam bit can_sleep = {int(asleep)};",
             f"localparam int curve_points = {len(lists['ta_curve_v'])};",
             f"localparam int node_points = {len(lists['node_v'])};",
             f"localparam int wake_points = {len(lists['wake_t']) if asleep else 1};"]
    if not asleep:
        lines.append("// no sleep or wake figures: each stands at 1 and the model stops if pd rises")
    for name in SCALARS:
        lines.append(f"localparam real {name} = {scalars.get(name, 1.0):.9e};")
    for base in TABLES:
        table = lists.get(base, [1.0])
        entries = ", ".join(f"{v:.9e}" for v in table)
        lines.append(f"real {base} [0:{len(table) - 1}] = '{{{entries}}};")
    return "\n".join(lines) + "\n"


def write_include(path, folder):
    """The include for the parameter file at path, in folder; returns the folder."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, INCLUDE), "w") as handle:
        handle.write(include_text(read(path), os.path.basename(path)))
    return folder
