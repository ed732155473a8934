r1_ladder block bench

* Supplies and pins
vdd vdd 0 {vdd}
vb  b   0 {vcm}

* Code drivers
vhi hi_src 0 {vdd}
rhi hi_src hi 1k
vlo lo_src 0 0
rlo lo_src lo 1k

* One ladder per code, a held 10 mV above b
va0  a0  b 0.01
va1  a1  b 0.01
va2  a2  b 0.01
va3  a3  b 0.01
va4  a4  b 0.01
va5  a5  b 0.01
va6  a6  b 0.01
va7  a7  b 0.01
va8  a8  b 0.01 ac 1
va9  a9  b 0.01
va10 a10 b 0.01
va11 a11 b 0.01
va12 a12 b 0.01
va13 a13 b 0.01
va14 a14 b 0.01
va15 a15 b 0.01

xl0  vdd 0 a0  b lo lo lo lo r1_ladder
xl1  vdd 0 a1  b hi lo lo lo r1_ladder
xl2  vdd 0 a2  b lo hi lo lo r1_ladder
xl3  vdd 0 a3  b hi hi lo lo r1_ladder
xl4  vdd 0 a4  b lo lo hi lo r1_ladder
xl5  vdd 0 a5  b hi lo hi lo r1_ladder
xl6  vdd 0 a6  b lo hi hi lo r1_ladder
xl7  vdd 0 a7  b hi hi hi lo r1_ladder
xl8  vdd 0 a8  b lo lo lo hi r1_ladder
xl9  vdd 0 a9  b hi lo lo hi r1_ladder
xl10 vdd 0 a10 b lo hi lo hi r1_ladder
xl11 vdd 0 a11 b hi hi lo hi r1_ladder
xl12 vdd 0 a12 b lo lo hi hi r1_ladder
xl13 vdd 0 a13 b hi lo hi hi r1_ladder
xl14 vdd 0 a14 b lo hi hi hi r1_ladder
xl15 vdd 0 a15 b hi hi hi hi r1_ladder

* Noise copy at code 8, a left open
inoise b an dc 0 ac 1
xln vdd 0 an b lo lo lo hi r1_ladder

* Junction temperature for 4kTR
btemp tj 0 v=temper

.control
op

* Resistance and DNL over codes
let r = vector(16)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let r[$k] = (v(a$k) - v(b)) / (-i(va$k))
end
let code = vector(16)
* Error against the design values, meaningful at tt only
let ideal = 6.48e3 + 579.3 * code
let error_pct = 100 * (r / ideal - 1)
let lsb = (r[15] - r[0]) / 15
let steps = r[1,15] - r[0,14]
let dnl = steps / lsb - 1
let r_c0_kohm = r[0] / 1e3
let r_c1_kohm = r[1] / 1e3
let r_c7_kohm = r[7] / 1e3
let r_c8_kohm = r[8] / 1e3
let r_c14_kohm = r[14] / 1e3
let r_c15_kohm = r[15] / 1e3
let lsb_ohm = lsb
let max_dnl_lsb = vecmax(abs(dnl))
let min_step_ohm = vecmin(steps)
let max_error_pct = vecmax(abs(error_pct))
print r_c0_kohm r_c1_kohm r_c7_kohm r_c8_kohm r_c14_kohm r_c15_kohm
print lsb_ohm max_dnl_lsb min_step_ohm max_error_pct
let r8 = r[8]
let tj = v(tj)
set r8 = $&r8
set tj = $&tj

* Large signal at code 8
alter va8 dc = 0.1
op
let r_high = 0.1 / (-i(va8))
set r_high = $&r_high
alter va8 dc = -0.1
op
let r_low = -0.1 / (-i(va8))
let linearity_pct = 100 * ($r_high - r_low) / $r8
print linearity_pct
alter va8 dc = 0.01

* Capacitance at a, code 8
ac lin 1 1.6meg 1.6meg
let c_a_ff = 1e15 * imag(-i(va8)) / (2 * pi * 1.6e6)
print c_a_ff

* Thermal noise at code 8
noise v(an) inoise lin 1 1.6meg 1.6meg
let noise_nv = 1e9 * onoise_spectrum
let thermal_nv = 1e9 * sqrt(4 * 1.380649e-23 * ($tj + 273.15) * $r8)
print noise_nv thermal_nv

* Code 8 over temperature
set temp = -40
op
let r_cold = (v(a8) - v(b)) / (-i(va8))
set r_cold = $&r_cold
set temp = 125
op
let r_hot = (v(a8) - v(b)) / (-i(va8))
set r_hot = $&r_hot
set temp = 27
op
let r_c8_m40_kohm = $r_cold / 1e3
let r_c8_27_kohm = (v(a8) - v(b)) / (-i(va8)) / 1e3
let r_c8_125_kohm = $r_hot / 1e3
let drift_pct = 100 * (r_c8_125_kohm - r_c8_m40_kohm) / r_c8_27_kohm
print r_c8_m40_kohm r_c8_27_kohm r_c8_125_kohm drift_pct
.endc

.end
