gable-biquad macro alone: bandpass centre at mid trim codes

* supplies, reference and input as the chip drives them
Vvdd vdd 0 {vdd}
Vvcm vcm_src 0 {vcm}
Rvcm vcm_src vcm 50
.include benches/reference.inc
Vin in_src 0 dc {vcm} ac 1
Rin in_src in 1k
Vpd pd 0 0

* r1 code 8 and gm1 code 16
Vhi hi 0 {vdd}
Vlo lo 0 0

Cbp bp 0 2p
Clp lp 0 2p

Xdut vdd 0 in vcm iref pd lo lo lo hi lo lo lo lo hi bp lp gable_biquad

.control
set num_threads=1
ac dec 100 100k 10meg
let phase_deg = 180/pi*cph(v(bp)/v(in))
meas ac f0_hz when phase_deg=0 fall=1
let f0_mhz = f0_hz/1e6
echo "f0_mhz = $&f0_mhz"
.endc
.end
