* DDCCTA cell: X = y1 - y2 + y3, Iz = Ix, TA from z and ref into o
.subckt ddccta vdd vss pdb y1 y2 y3 x xs z o ref tail nbias

* sleep line and supply header
* The lvt PMOS below leak about 40 nA/um at ff and 125 C, so every one of them
* sits behind this regular-Vt header, which is off whenever pdb is low.
XMsleep_p sleep pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsleep_n sleep pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhead vddi sleep vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ under 20 mV at the 200 uA of the cell

* output gate pull-up asleep
* Tied to vddi, not vdd: from vdd it back-fed vddi through the mirror PMOS and
* leaked 0.4 uA a cell at ff and 125 C.
XMna_off na pdb vddi vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair A: y1 to na, y2 to the mirror diode
XMa1 na y1 sa vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 V overdrive at 10 uA: each pair sees the whole 100 mV signal in U2 and U3
XMa2 d y2 sa vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMta sa nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two bias units, 20 uA

* input pair B: y3 to na, fed-back X to the diode
XMb1 na y3 sb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2 d xs sb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtb sb nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* shared mirror load
XMpd d d vddi vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the current density of the outputs, so d sits at na
XMpn na d vddi vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS cascode bias
XMpcas pcas pcas vddi vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one Vsg plus a saturation voltage below vddi
XMpcas_sink pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* X output, class A
XMpx xc na vddi vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=4 ad=7.25 as=10.88 pd=51.16 ps=76.74 $ 80 uA at short L, so the 2.4 pF follower pole stays near 50 MHz
XMpx_cas x pcas xc vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
XMnx_cas x ref xs_n vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XMnx xs_n nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ eight bias units, 80 uA

* Z output, a copy of the X branch
* Both branches are cascoded, so Iz follows Ix at DC as well and Z stays above
* 500 kOhm. The NMOS cascode gates sit on ref, which is vcm and carries no current.
XMpz zc na vddi vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=4 ad=7.25 as=10.88 pd=51.16 ps=76.74
XMpz_cas z pcas zc vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
XMnz_cas z ref zs_n vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XMnz zs_n nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

* X loop compensation
* Rc sets a left-half-plane zero that the 2.4 pF followers need for their phase
* margin. In U1 the path through Cc feeds the pair current forward into R1, and
* a larger Rc raises that gain at high frequency, so Rc stays near 3 kOhm.
XCc na cc_mid sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF
XRc cc_mid x vss sky130_fd_pr__res_high_po_0p35 l=3 $ about 3.3 kOhm

* TA: ref non-inverting, z inverting, output on the z side
XMt1 td ref tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ near 0.15 V overdrive at the 9 uA of a trimmed tail
XMt2 o z tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMtpd td td vddi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtpo o td vddi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ddccta
