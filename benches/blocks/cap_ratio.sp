cap_array ratio bench

* Each copy has one plate net driven and the other held at ac ground, both at
* the 1.0 V common mode. The held source of the first copy carries only the
* current through the bpi to lpc coupling.
vb1 b1 0 dc {vcm} ac 1
vl1 l1 0 dc {vcm} ac 0
xc1 b1 l1 0 cap_array

vb2 b2 0 dc {vcm} ac 0
vl2 l2 0 dc {vcm} ac 1
xc2 b2 l2 0 cap_array

.control
set num_threads=1
ac lin 1 1.6meg 1.6meg
let omega = 2*pi*1.6e6
let c1 = imag(-i(vb1))/omega
let c2 = imag(-i(vl2))/omega
let c1_pf = 1e12*c1
let c2_pf = 1e12*c2
let ratio = c1/c2
let coupling = 1e15*mag(i(vl1))/omega
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "c1_over_c2 = $&ratio"
echo "coupling_ff = $&coupling"
.endc
.end
