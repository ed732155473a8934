* reference current as the chip delivers it: a kit PMOS mirror on its own
* supply at vdd, its diode fed apart, so iref sees a real compliance
Vref_supply ref_supply 0 {vdd}
Iref_feed ref_gate 0 10u
XMref_diode ref_gate ref_gate ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref_out ref_out ref_gate ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vref_sense ref_out iref 0
