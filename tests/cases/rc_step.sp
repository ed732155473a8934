ideal RC step, 1 V at 1 us into tau = 1 us
Vin in 0 pwl(0 0 1u 0 1.000001u 1)
R1 in out 1k
C1 out 0 1n
.control
tran 5n 20u 0 5n
set wr_singlescale
set wr_vecnames
wrdata step.txt v(in) v(out)
.endc
.end
