gable-biquad X-loop stability of the gm1 core and of an output follower
Vvdd vdd 0 {vdd}
Vvcm vcm_src 0 {vcm}
Rvcm vcm_src vcm 50
.include benches/reference.inc
Vpd pd_src 0 0
Rpd pd_src pd 1k

* mid codes: r1 8, gm1 16
Vhigh high_src 0 {vdd}
Rr1_3 high_src r1_code3 1k
Rgm_4 high_src gm1_code4 1k
Rr1_0 r1_code0 0 1k
Rr1_1 r1_code1 0 1k
Rr1_2 r1_code2 0 1k
Rgm_0 gm1_code0 0 1k
Rgm_1 gm1_code1 0 1k
Rgm_2 gm1_code2 0 1k
Rgm_3 gm1_code3 0 1k

Xbias vdd 0 iref pd gm1_code0 gm1_code1 gm1_code2 gm1_code3 gm1_code4
+ pdb nbias ncas tail1 tail2 tail3 bias
Cw_nbias nbias 0 150f

* gm1 core: X loads are R1 and the hp node, Z sits on C1 held by its own TA
Rin vcm in 1k
XU1 vdd 0 pdb in vcm vcm hp hp_fb z1 z1 z1 vcm tail1 nbias ddccta
XR1 vdd 0 hp vcm r1_code0 r1_code1 r1_code2 r1_code3 r1_ladder
Cw_hp hp 0 40f
C1 z1 0 10p
Lbreak1 hp hp_fb 1g
Cinj1 hp_fb inj1 1
Vinj1 inj1 0 dc 0 ac 1

* output follower, loop broken
Rbp vcm ybp 1k
XU2 vdd 0 pdb ybp bp_fb bp_fb bp bp_fb z2 z2 z2 vcm tail2 nbias ddccta
Cbp bp 0 2p
Cw_bp bp 0 50f
Lbreak2 bp bp_fb 1g
Cinj2 bp_fb inj2 1
Vinj2 inj2 0 dc 0 ac 0

* output follower, loop closed, for its lag at f0
Vfol fol_src 0 dc {vcm} ac 0
Rfol fol_src ylp 1k
XU3 vdd 0 pdb ylp lp lp lp lp z3 z3 z3 vcm tail3 nbias ddccta
Clp lp 0 2p
Cw_lp lp 0 50f

.control
ac dec 40 10 1g
let tcore = -v(hp)/v(hp_fb)
alter @vinj1[acmag]=0
alter @vinj2[acmag]=1
ac dec 40 10 1g
let tout = -v(bp)/v(bp_fb)
alter @vinj2[acmag]=0
alter @vfol[acmag]=1
ac dec 40 10 1g
let follow = v(lp)/v(ylp)
let tcore = ac1.tcore
let tout = ac2.tout
set wr_singlescale
set wr_vecnames
wrdata stability.txt real(tcore) imag(tcore) real(tout) imag(tout) real(follow) imag(follow)
.endc
.end
