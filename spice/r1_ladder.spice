* R1 trim ladder for gable-biquad

.subckt r1_ladder vdd vss a b r1_code0 r1_code1 r1_code2 r1_code3

* Fixed segment, 13 units
* Every resistor is the same 2.85 x 4.09 um unit (about 609 ohm at tt) so the
* string can be drawn as one matched array. The fixed part is 13 units rather
* than 15 because each closed switch still leaves about 9% of its segment in
* the string, which raises the code 0 value and shrinks the step to 0.456 unit.
xrf1  a   f1  vss sky130_fd_pr__res_high_po_2p85 l=4.09
xrf2  f1  f2  vss sky130_fd_pr__res_high_po_2p85 l=4.09
xrf3  f2  f3  vss sky130_fd_pr__res_high_po_2p85 l=4.09
xrf4  f3  f4  vss sky130_fd_pr__res_high_po_2p85 l=4.09
xrf5  f4  f5  vss sky130_fd_pr__res_high_po_2p85 l=4.09
xrf6  f5  f6  vss sky130_fd_pr__res_high_po_2p85 l=4.09
xrf7  f6  f7  vss sky130_fd_pr__res_high_po_2p85 l=4.09
xrf8  f7  f8  vss sky130_fd_pr__res_high_po_2p85 l=4.09
xrf9  f8  f9  vss sky130_fd_pr__res_high_po_2p85 l=4.09
xrf10 f9  f10 vss sky130_fd_pr__res_high_po_2p85 l=4.09
xrf11 f10 f11 vss sky130_fd_pr__res_high_po_2p85 l=4.09
xrf12 f11 f12 vss sky130_fd_pr__res_high_po_2p85 l=4.09
xrf13 f12 t3  vss sky130_fd_pr__res_high_po_2p85 l=4.09

* Bit 3, four units in series
xr3a t3  m3a vss sky130_fd_pr__res_high_po_2p85 l=4.09
xr3b m3a m3b vss sky130_fd_pr__res_high_po_2p85 l=4.09
xr3c m3b m3c vss sky130_fd_pr__res_high_po_2p85 l=4.09
xr3d m3c t2  vss sky130_fd_pr__res_high_po_2p85 l=4.09

* Bit 2, two units in series
xr2a t2  m2a vss sky130_fd_pr__res_high_po_2p85 l=4.09
xr2b m2a t1  vss sky130_fd_pr__res_high_po_2p85 l=4.09

* Bit 1, one unit
xr1a t1  t0  vss sky130_fd_pr__res_high_po_2p85 l=4.09

* Bit 0, two units in parallel
xr0a t0  b   vss sky130_fd_pr__res_high_po_2p85 l=4.09
xr0b t0  b   vss sky130_fd_pr__res_high_po_2p85 l=4.09

* Bypass switches
* The switched segments sit at the b end, where every node stays within about
* 35 mV of vcm, so an lvt PMOS with its gate at 0 V is well on at every corner.
* Each switch is 8, 4, 2 or 1 copies of one device, which gives every bit the
* same Ron to segment ratio (about 0.1) and keeps the code linear.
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
