ideal series RLC bandpass, f0 = 1.6 MHz and Q = 1 at the default values
.param lval=989.4722u cval=10p rval=9947.2
Vin in 0 dc 0 ac 1
L1 in a {lval}
C1 a out {cval}
R1 out 0 {rval}
.control
ac dec 100 10k 100meg
let h = v(out)/v(in)
set wr_singlescale
set wr_vecnames
wrdata ac.txt real(h) imag(h)
.endc
.end
