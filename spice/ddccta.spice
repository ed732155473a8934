* DDCCTA cell: X = y1 - y2 + y3, Iz = Ix, TA from z and ref into o
.subckt ddccta vdd vss pdb y1 y2 y3 x xs z o ref tail nbias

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
* one common-centroid array.
XMa1a na y1 sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.2 V overdrive at 10 uA: away from f0 a pair of U1 sees the whole 100 mV
XMa1b na y1 sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa2a d y2 sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa2b d y2 sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMta sa nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two bias units, 20 uA

* input pair B: y3 to na, fed-back X to the diode
XMb1a na y3 sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1b na y3 sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2a d xs sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2b d xs sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtb sb nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* shared mirror load
* At l=0.75 the lvt PMOS keeps a Vth near 0.17 V at ff and 125 C, so Mpn sees
* the Vsg of Mpx with 0.11 to 0.17 V above its Vdsat at 1.62 V and 125 C. At
* l=0.35 the Vth fell to 0.04 V and Mpn went into triode.
XMpd d d vddi vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.75 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16 $ 40 uA at the current density of Mpx, so d sits at na
XMpn na d vddi vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.75 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16

* current buffer for the X loop
* Cc returns the X current into na through a common-gate device, so the pair
* current has no path forward through Cc into R1. The twin on d keeps the
* mirror balanced. The buffer needs its 20 uA: at 5 uA its 1/gm put a pole
* near the loop's crossover and the output follower kept 25 degrees.
XMcb_a na ref cb_a vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMcb_as cb_a nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two bias units, 20 uA
XMcb_d d ref cb_d vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMcb_ds cb_d nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCc cb_a x sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ about 0.7 pF, 66 degrees for the output follower at ff and 1.62 V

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

* TA: ref non-inverting, z inverting, output on the z side
XMt1a td ref tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ near 0.15 V overdrive at the 9 uA of a trimmed tail
XMt1b td ref tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMt2a o z tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMt2b o z tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtpd td td vddi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtpo o td vddi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ddccta
