gable-biquad supply current awake, then asleep
.param r1b0=0 r1b1=0 r1b2=0 r1b3=1
.param gmb0=0 gmb1=0 gmb2=0 gmb3=0 gmb4=1
.include benches/fixture.inc
Vvdd vdd 0 {vdd}
Vin in_src 0 dc {vcm}
Vpd pd_src 0 pwl(0 0 20u 0 20.001u {vdd})

.control
tran 20n 60u 0 100n
meas tran idd_on avg i(vvdd) from=10u to=20u
meas tran idd_off avg i(vvdd) from=50u to=60u
meas tran ivcm_off avg i(vvcm) from=50u to=60u
meas tran iref_off avg i(vref_sense) from=50u to=60u
meas tran bp_off find v(bp) at=60u
meas tran lp_off find v(lp) at=60u
let awake = -idd_on*1e6
let sleep = -idd_off*1e6
let sleep_vcm = -ivcm_off*1e6
let sleep_iref = iref_off*1e6
echo "awake_ua = $&awake"
echo "sleep_ua = $&sleep"
echo "sleep_vcm_ua = $&sleep_vcm"
echo "sleep_iref_ua = $&sleep_iref"
echo "sleep_bp_v = $&bp_off"
echo "sleep_lp_v = $&lp_off"
.endc
.end
