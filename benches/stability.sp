gable-biquad X-loop stability of the gm1 core at r1 codes 8, 0 and 15 and of an output follower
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

* the same core loop at both ends of the ladder, where the trim can land
* Each copy has a vcm source of its own, because through a shared 50 Ohm the
* three X loops feed each other. An ideal sink stands in for the TA tail,
* which only loads z.
Vvcm_lo vcm_lo_src 0 {vcm}
Rvcm_lo vcm_lo_src vcm_lo 50
Rin_lo vcm_lo in_lo 1k
XU1lo vdd 0 pdb in_lo vcm_lo vcm_lo hp_lo hp_lo_fb z1lo z1lo z1lo vcm_lo tail_lo nbias ddccta
XR1lo vdd 0 hp_lo vcm_lo 0 0 0 0 r1_ladder
Itail_lo tail_lo 0 9u
Cw_hp_lo hp_lo 0 40f
C1lo z1lo 0 10p
Lbreak_lo hp_lo hp_lo_fb 1g
Cinj_lo hp_lo_fb inj_lo 1
Vinj_lo inj_lo 0 dc 0 ac 0

Vvcm_hi vcm_hi_src 0 {vcm}
Rvcm_hi vcm_hi_src vcm_hi 50
Rin_hi vcm_hi in_hi 1k
XU1hi vdd 0 pdb in_hi vcm_hi vcm_hi hp_hi hp_hi_fb z1hi z1hi z1hi vcm_hi tail_hi nbias ddccta
XR1hi vdd 0 hp_hi vcm_hi vdd vdd vdd vdd r1_ladder
Itail_hi tail_hi 0 9u
Cw_hp_hi hp_hi 0 40f
C1hi z1hi 0 10p
Lbreak_hi hp_hi hp_hi_fb 1g
Cinj_hi hp_hi_fb inj_hi 1
Vinj_hi inj_hi 0 dc 0 ac 0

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
alter @vfol[acmag]=0
alter @vinj_lo[acmag]=1
ac dec 40 10 1g
let tcore_r0 = -v(hp_lo)/v(hp_lo_fb)
alter @vinj_lo[acmag]=0
alter @vinj_hi[acmag]=1
ac dec 40 10 1g
let tcore_r15 = -v(hp_hi)/v(hp_hi_fb)
let tcore = ac1.tcore
let tout = ac2.tout
let follow = ac3.follow
let tcore_r0 = ac4.tcore_r0
set wr_singlescale
set wr_vecnames
wrdata stability.txt real(tcore) imag(tcore) real(tout) imag(tout) real(follow) imag(follow) real(tcore_r0) imag(tcore_r0) real(tcore_r15) imag(tcore_r15)
.endc
.end
