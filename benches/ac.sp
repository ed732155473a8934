gable-biquad bandpass response at mid trim codes
.param r1b0=0 r1b1=0 r1b2=0 r1b3=1
.param gmb0=0 gmb1=0 gmb2=0 gmb3=0 gmb4=1
.include benches/fixture.inc
Vvdd vdd 0 {vdd}
Vin in_src 0 dc {vcm} ac 1
Vpd pd_src 0 0

.control
* output offsets at the operating point, input at vcm
op
let bp_off = 1000*(v(bp)-v(vcm))
let lp_off = 1000*(v(lp)-v(vcm))
echo "bp_offset_mv = $&bp_off"
echo "lp_offset_mv = $&lp_off"
ac dec 50 100 100meg
let h = v(bp)/v(in)
set wr_singlescale
set wr_vecnames
wrdata ac.txt real(h) imag(h)
.endc
.end
