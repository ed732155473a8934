ideal two-pole loop gain, DC gain 1000, poles at 10 kHz and 10 MHz
Vin in 0 dc 0 ac 1
E1 s1 0 in 0 1000
R1 s1 n1 1k
C1 n1 0 15.9155n
E2 s2 0 n1 0 1
R2 s2 n2 1k
C2 n2 0 15.9155p
.control
ac dec 100 100 10g
let t = v(n2)/v(in)
set wr_singlescale
set wr_vecnames
wrdata loop.txt real(t) imag(t)
.endc
.end
