ddccta bench, the cell alone

* supplies and pins
vdd vdd 0 {vdd}
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 50
vpdb pdb 0 {vdd}

* bias: 10 uA into one unit diode, as in the bias cell, and an ideal TA tail
inb vdd nbias 10u
xmref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cnbias nbias 0 150f
itail tail 0 14u

* conveyor: y1 driven, X loaded by 10 kOhm to vcm, Z held at vcm
vy1 y1_src 0 dc {vcm} ac 1
ry1 y1_src y1 1k
xconv vdd 0 pdb y1 vcm vcm xa xa za za oa vcm tail nbias ddccta
rxa xa xl 10k
vxl xl vcm 0
vza za vcm 0
voa oa vcm 0

.control
set num_threads=1
op
let xoff = 1e3*(v(xa) - v(vcm))
echo "x_offset_mv = $&xoff"

* X tracking and Z copy at 1.6 MHz
ac lin 1 1.6meg 1.6meg
let xgain = mag(v(xa)/v(y1))
let zratio = mag(i(vza)/i(vxl))
echo "x_gain = $&xgain"
echo "iz_over_ix = $&zratio"
.endc
.end
