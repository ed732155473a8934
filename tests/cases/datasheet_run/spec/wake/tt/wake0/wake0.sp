gable-biquad wake from bpi 0.0 V, lpi 1.8 V
Vpd pd_src 0 pwl(0 {vdd} 2e-06 {vdd} 2.001e-06 0)
.ic v(xdut.bpi)=0.0 v(xdut.lpi)=1.8
.end
