1 MHz sine with a 1 percent third harmonic
V1 a b sin(0 1 1meg)
V2 b 0 sin(0 0.01 3meg)
R1 a 0 1k
.control
tran 1n 5u 0 1n
fourier 1meg v(a)
.endc
.end
