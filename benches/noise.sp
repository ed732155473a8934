gable-biquad output noise at bp, mid trim codes
.param r1b0=0 r1b1=0 r1b2=0 r1b3=1
.param gmb0=0 gmb1=0 gmb2=0 gmb3=0 gmb4=1
.include benches/fixture.inc
Vvdd vdd 0 {vdd}
Vin in_src 0 dc {vcm} ac 1
Vpd pd_src 0 0

* ngspice refuses .noise under KLU, its default solver, so the deck asks for SPARSE
.options sparse

.control
* spectrum for the datasheet plot
noise v(bp) vin dec 20 100k 30meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum

* band figures: 10 kHz steps put 1.6 MHz at index 80
noise v(bp) vin lin 241 800k 3.2meg
setplot noise3
let spot = onoise_spectrum[80] * 1e9
setplot noise4
let band = onoise_total * 1e6
echo "noise_spot_nv = $&noise3.spot"
echo "noise_band_uv = $&band"
.endc
.end
