gable-biquad start-up from a supply ramp with pd low
.param r1b0=0 r1b1=0 r1b2=0 r1b3=1
.param gmb0=0 gmb1=0 gmb2=0 gmb3=0 gmb4=1
.include benches/fixture.inc
Vvdd vdd 0 pwl(0 0 1u {vdd})
Vin in_src 0 dc {vcm}
Vpd pd_src 0 0

.control
tran 5n 30u 0 20n
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) v(lp)
.endc
.end
