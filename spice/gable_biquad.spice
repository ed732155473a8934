* gable-biquad filter core
.subckt gable_biquad vdd vss in vcm iref pd r1_code0 r1_code1 r1_code2 r1_code3
+ gm1_code0 gm1_code1 gm1_code2 gm1_code3 gm1_code4 bp lp

* gm1 core: X = in - bpi + lpi, Z integrates on C1, TA integrates bp on C2
* Its TA senses bp after the U2 follower, so that the integrator holds bp at
* vcm and U2's own offset leaves the output. U2's lag at f0 then sits in the
* loop and lifts Q about 15%; Rz in series with C2 gives the phase advance that cancels it.
XU1 vdd vss pdb in bpi lpi hp hp bpi bp lpi vcm tail1 nbias ddccta

* output followers, Z and O tied as a 1/gm load at vcm
* y2 and y3 sit on the output, so pair A carries only the tracking error and
* pair B idles. With both at vcm each pair carried the whole 100 mV, and its
* second harmonic cancelled only as far as the pairs matched.
XU2 vdd vss pdb bpi bp bp bp bp z2 z2 z2 vcm tail2 nbias ddccta
XU3 vdd vss pdb lpi lp lp lp lp z3 z3 z3 vcm tail3 nbias ddccta

XR1 vdd vss hp vcm r1_code0 r1_code1 r1_code2 r1_code3 r1_ladder

XBIAS vdd vss iref pd gm1_code0 gm1_code1 gm1_code2 gm1_code3 gm1_code4
+ pdb nbias ncas tail1 tail2 tail3 bias

XRz lpi lpc vss sky130_fd_pr__res_high_po_1p41 l=3 $ about 0.9 kOhm, 5 degrees of phase advance at f0

* C1 on bpi and C2 behind Rz, 16 MIM units each in one common-centroid array
XC bpi lpc vss cap_array

.ends gable_biquad
