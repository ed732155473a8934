* C1 and C2 of the gable-biquad filter as one MIM array
.subckt cap_array bpi lpc vss

* C1, 16 x 0.60 pF, top plate on bpi
* The unit is 17.13 um rather than 17.25 um, because the drawn array adds about
* 140 fF of wiring to each capacitor, so the extracted C1 and C2 come to 9.69 pF.
* C2 takes the same unit, so the ratio rests on the count alone
XC1_00 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC1_01 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC1_02 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC1_03 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC1_04 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC1_05 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC1_06 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC1_07 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC1_08 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC1_09 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC1_10 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC1_11 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC1_12 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC1_13 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC1_14 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC1_15 bpi vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13

* C2, 16 x 0.60 pF, top plate on lpc (Rz stays in the top level)
XC2_00 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC2_01 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC2_02 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC2_03 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC2_04 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC2_05 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC2_06 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC2_07 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC2_08 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC2_09 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC2_10 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC2_11 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC2_12 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC2_13 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC2_14 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13
XC2_15 lpc vss sky130_fd_pr__cap_mim_m3_1 w=17.13 l=17.13

* The 28 dummies of the drawn array have both plates on vss, and LVS drops them.
.ends cap_array
