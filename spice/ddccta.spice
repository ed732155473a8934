* DDCCTA cell: X = y1 - y2 + y3, Iz = Ix, TA from ref and tin into o
.subckt ddccta vdd vss pdb y1 y2 y3 x xs z tin o ref tail nbias

* sleep line and supply header
* The lvt PMOS below leak about 40 nA/um at ff and 125 C, so every one of them
* sits behind this regular-Vt header, which is off whenever pdb is low.
XMsleep_p sleep pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsleep_n sleep pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhead vddi sleep vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=163.48 ps=183.86 $ about 20 mV at the 270 uA of the cell

* output gate pull-up asleep
* Tied to vddi, not vdd: from vdd it back-fed vddi through the mirror PMOS and
* leaked 0.4 uA a cell at ff and 125 C.
XMna_off na pdb vddi vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair A: y1 to na, y2 to the mirror diode
* Each pair device is two halves, so that the layout can place both pairs in
* one common-centroid array. At f0 in and bpi move together, so the pairs'
* common mode swings with the tone; at w=1 their 0.2 V overdrive left the tail
* sinks 50 mV short of saturation at 200 mV peak at fs_hot_low. At w=4 the
* overdrive is near 0.1 V and every device of U1 stays saturated there.
XMa1a na y1 sa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa1b na y1 sa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa2a d y2 sa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa2b d y2 sa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMta sa nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ three bias units, 30 uA

* input pair B: y3 to na, fed-back X to the diode
XMb1a na y3 sb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb1b na y3 sb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb2a d xs sb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb2b d xs sb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtb sb nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* shared mirror load
* At l=0.75 the lvt PMOS keeps a Vth near 0.17 V at ff and 125 C, so Mpn sees
* the Vsg of Mpx with 0.11 to 0.17 V above its Vdsat at 1.62 V and 125 C. At
* l=0.35 the Vth fell to 0.04 V and Mpn went into triode.
XMpd d d vddi vdd sky130_fd_pr__pfet_01v8_lvt w=88 l=0.75 nf=2 ad=12.76 as=25.52 pd=88.58 ps=177.16 $ 50 uA at the current density of Mpx, so d sits at na
XMpn na d vddi vdd sky130_fd_pr__pfet_01v8_lvt w=88 l=0.75 nf=2 ad=12.76 as=25.52 pd=88.58 ps=177.16

* current buffer for the X loop
* Cc returns the X current into na through a common-gate device, so the pair
* current has no path forward through Cc into R1. The twin on d keeps the
* mirror balanced. The buffer's gm must stay well above the pairs' gm, since
* above the Cc pole the follower's loop gain levels out at their ratio: at
* 20 uA the gain margin of the output follower fell to 10.5 dB with the wider
* pairs, at 30 uA it is 12.6 dB.
XMcb_a na ref cb_a vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMcb_as cb_a nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ three bias units, 30 uA
XMcb_d d ref cb_d vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMcb_ds cb_d nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCc cb_a x sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ about 1.0 pF: the wider pairs have more gm, and 0.7 pF left the output follower 57 degrees

* PMOS cascode bias
* Mr1 copies Mpx in triode under the cascode gate and Mr2 copies the cascode
* at its current density, so Mpx keeps its Vdsat plus 40 to 90 mV with x at
* 1.1 V at every corner, and the cascode keeps 80 mV or more.
XMr1 r pcas vddi vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.75 ad=0.203 as=0.203 pd=2.18 ps=2.18
XMr2 pcas pcas r vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=0.75 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMr_sink pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter unit, 2.5 uA

* X output, class A
XMpx xc na vddi vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=0.75 nf=8 ad=20.3 as=25.375 pd=144.64 ps=180.8 $ 80 uA, wide for a low Vdsat at 1.62 V
XMpx_cas x pcas xc vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.75 nf=16 ad=58 as=65.25 pd=407.25 ps=458.13
XMnx_cas x ref xs_n vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XMnx xs_n nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ eight bias units of 4/1, 80 uA

* Z output, a copy of the X branch
XMpz zc na vddi vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=0.75 nf=8 ad=20.3 as=25.375 pd=144.64 ps=180.8
XMpz_cas z pcas zc vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.75 nf=16 ad=58 as=65.25 pd=407.25 ps=458.13
XMnz_cas z ref zs_n vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XMnz zs_n nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* TA: ref non-inverting, tin inverting, output on the tin side
* Its inverting input is a pin of its own, so that U1's TA can sense bp after
* the U2 follower and hold bp at vcm within its own offset. Its DC gain sets
* the bandpass floor below f0/10 (1/A): long pairs and a cascoded load give
* about 120 at fs_hot_low, where l=1 devices gave 45. At w=12 l=8 it reached
* 170, but the model's f0 then left the transistors' by 2.2 to 2.9%, over its
* 2% row, for a cause not yet found (Design failures, Review repairs).
XMt1a td ref tail vss sky130_fd_pr__nfet_01v8_lvt w=9 l=6 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ W/L 1.5 as before, so gm1 and its trim codes stay put
XMt1b td ref tail vss sky130_fd_pr__nfet_01v8_lvt w=9 l=6 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMt2a o tin tail vss sky130_fd_pr__nfet_01v8_lvt w=9 l=6 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMt2b o tin tail vss sky130_fd_pr__nfet_01v8_lvt w=9 l=6 ad=2.61 as=2.61 pd=18.58 ps=18.58
* The load has the W/L of Mpx's density at l=1.5, for a 1.5 mV Vth sigma;
* the cascodes on pcas are wide, so the load keeps its Vdsat at 200 mV peak.
XMtpd tdm td vddi vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1.5 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XMtpo tom td vddi vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1.5 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XMtpd_cas td pcas tdm vdd sky130_fd_pr__pfet_01v8_lvt w=92 l=0.75 nf=4 ad=13.34 as=20.01 pd=94.9 ps=142.35
XMtpo_cas o pcas tom vdd sky130_fd_pr__pfet_01v8_lvt w=92 l=0.75 nf=4 ad=13.34 as=20.01 pd=94.9 ps=142.35
.ends ddccta
