* R1 trim ladder for gable-biquad

.subckt r1_ladder vdd vss a b r1_code0 r1_code1 r1_code2 r1_code3

* Fixed segment, 5 units
* Every resistor is the same 2.85 x 9.4 um unit (about 1.16 kOhm at tt) so the
* string can be drawn as one matched array. The ladder spans 6.48 to 15.17 kOhm
* at tt, a ratio of 2.34. R1 times C1 alone moves from 0.76 to 1.27 of its
* typical value over the R and C corners, and the conveyors' own errors at the
* corners add the rest, with two codes left at either end.
xrf1  a   f1  vss sky130_fd_pr__res_high_po_2p85 l=9.4
xrf2  f1  f2  vss sky130_fd_pr__res_high_po_2p85 l=9.4
xrf3  f2  f3  vss sky130_fd_pr__res_high_po_2p85 l=9.4
xrf4  f3  f4  vss sky130_fd_pr__res_high_po_2p85 l=9.4
xrf5  f4  t3  vss sky130_fd_pr__res_high_po_2p85 l=9.4

* Bit 3, four units in series
xr3a t3  m3a vss sky130_fd_pr__res_high_po_2p85 l=9.4
xr3b m3a m3b vss sky130_fd_pr__res_high_po_2p85 l=9.4
xr3c m3b m3c vss sky130_fd_pr__res_high_po_2p85 l=9.4
xr3d m3c t2  vss sky130_fd_pr__res_high_po_2p85 l=9.4

* Bit 2, two units in series
xr2a t2  m2a vss sky130_fd_pr__res_high_po_2p85 l=9.4
xr2b m2a t1  vss sky130_fd_pr__res_high_po_2p85 l=9.4

* Bit 1, one unit
xr1a t1  t0  vss sky130_fd_pr__res_high_po_2p85 l=9.4

* Bit 0, two units in parallel
xr0a t0  b   vss sky130_fd_pr__res_high_po_2p85 l=9.4
xr0b t0  b   vss sky130_fd_pr__res_high_po_2p85 l=9.4

* Bypass switches
* The switched segments sit at the b end, where every node stays within about
* 35 mV of vcm, so an lvt PMOS with its gate at 0 V is well on at every corner.
* Each switch is 8, 4, 2 or 1 copies of one device, which gives every bit the
* same Ron to segment ratio (about 0.05) and keeps the code linear.
* The n-well is tied to b to avoid body effect and any vdd junction leakage
* into the signal nodes.
xm3a  t3 r1_code3 t2 b sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; 8 LSB, Ron about 230 ohm
xm2a  t2 r1_code2 t1 b sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; 4 LSB, two copies
xm2b  t2 r1_code2 t1 b sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm1a  t1 r1_code1 t0 b sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; 2 LSB, four copies
xm1b  t1 r1_code1 t0 b sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm1c  t1 r1_code1 t0 b sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm1d  t1 r1_code1 t0 b sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm0a  t0 r1_code0 b  b sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; 1 LSB, eight copies
xm0b  t0 r1_code0 b  b sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm0c  t0 r1_code0 b  b sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm0d  t0 r1_code0 b  b sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm0e  t0 r1_code0 b  b sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm0f  t0 r1_code0 b  b sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm0g  t0 r1_code0 b  b sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm0h  t0 r1_code0 b  b sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

.ends r1_ladder
