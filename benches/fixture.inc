* pins of gable_biquad with their bench source impedances and loads
.include spice/gable_biquad.spice

Vvcm vcm_src 0 {vcm}
Rvcm vcm_src vcm 50
.include benches/reference.inc
Rin in_src in 1k
Rpd pd_src pd 1k

* trim codes
Vr1_0 r1_src0 0 {vdd*r1b0}
Vr1_1 r1_src1 0 {vdd*r1b1}
Vr1_2 r1_src2 0 {vdd*r1b2}
Vr1_3 r1_src3 0 {vdd*r1b3}
Rr1_0 r1_src0 r1_code0 1k
Rr1_1 r1_src1 r1_code1 1k
Rr1_2 r1_src2 r1_code2 1k
Rr1_3 r1_src3 r1_code3 1k
Vgm_0 gm_src0 0 {vdd*gmb0}
Vgm_1 gm_src1 0 {vdd*gmb1}
Vgm_2 gm_src2 0 {vdd*gmb2}
Vgm_3 gm_src3 0 {vdd*gmb3}
Vgm_4 gm_src4 0 {vdd*gmb4}
Rgm_0 gm_src0 gm1_code0 1k
Rgm_1 gm_src1 gm1_code1 1k
Rgm_2 gm_src2 gm1_code2 1k
Rgm_3 gm_src3 gm1_code3 1k
Rgm_4 gm_src4 gm1_code4 1k

* pin loads
Cbp bp 0 2p
Clp lp 0 2p

Xdut vdd 0 in vcm iref pd r1_code0 r1_code1 r1_code2 r1_code3
+ gm1_code0 gm1_code1 gm1_code2 gm1_code3 gm1_code4 bp lp gable_biquad
