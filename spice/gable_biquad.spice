* gable-biquad filter core
.subckt gable_biquad vdd vss in vcm iref pd r1_code0 r1_code1 r1_code2 r1_code3
+ gm1_code0 gm1_code1 gm1_code2 gm1_code3 gm1_code4 bp lp

* gm1 core: X = in - bpi + lpi, Z integrates on C1, TA integrates bp on C2
* Its TA senses bp after the U2 follower, so that the integrator holds bp at
* vcm and U2's own offset leaves the output. U2's lag at f0 then sits in the
* loop and lifts Q about 15%; Rz in series with C2 gives the lead that cancels it.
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

* C1, 16 x 0.61 pF, top plate on bpi
XC1_00 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC1_01 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC1_02 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC1_03 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC1_04 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC1_05 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC1_06 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC1_07 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC1_08 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC1_09 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC1_10 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC1_11 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC1_12 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC1_13 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC1_14 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC1_15 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25

XRz lpi lpc vss sky130_fd_pr__res_high_po_1p41 l=3 $ about 0.9 kOhm, 5 degrees of lead at f0

* C2, 16 x 0.61 pF, top plate on lpc behind Rz
XC2_00 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC2_01 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC2_02 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC2_03 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC2_04 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC2_05 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC2_06 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC2_07 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC2_08 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC2_09 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC2_10 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC2_11 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC2_12 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC2_13 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC2_14 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XC2_15 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25

* estimated wire loads
Cw_hp hp vss 40f
Cw_bpi bpi vss 60f
Cw_lpi lpi vss 60f
Cw_bp bp vss 50f
Cw_lp lp vss 50f
Cw_in in vss 30f
Cw_vcm vcm vss 150f
Cw_nbias nbias vss 150f
Cw_pdb pdb vss 60f
Cw_tail1 tail1 vss 20f
.ends gable_biquad
