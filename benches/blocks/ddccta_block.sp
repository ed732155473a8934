ddccta block bench

* supplies and pins
vdd vdd 0 {vdd}
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 50
.include benches/reference.inc
vpd pd_src 0 0
rpd pd_src pd 1k

* bias at gm1 code 16
vhi hi_src 0 {vdd}
rhi hi_src c4 1k
rlo0 c0 0 1k
rlo1 c1 0 1k
rlo2 c2 0 1k
rlo3 c3 0 1k
xbias vdd 0 iref pd c0 c1 c2 c3 c4 pdb nbias ncas tail1 tail2 tail3 bias
cnbias nbias 0 150f

* conveyor: y1 driven, X loaded by 10 kOhm to vcm, Z held at vcm
vy1 y1_src 0 dc {vcm} ac 1
ry1 y1_src y1 1k
xconv vdd 0 pdb y1 vcm vcm xa xa za za oa vcm tail2 nbias ddccta
rxa xa xl 10k
vxl xl vcm 0
vza za vcm 0
voa oa vcm 0

* TA: z driven, o held at vcm
vz zb_src 0 dc {vcm} ac 1
xta vdd 0 pdb vcm vcm vcm xb xb zb zb ob vcm tail1 nbias ddccta
rxb xb vcm 10k
vzb zb_src zb 0
vob ob vcm_ta 0
vta vcm_ta vcm 0

.control
set num_threads=1
op
let sup_ua = -1e6*i(vdd)
echo "supply_ua = $&sup_ua"
let xoff = 1e3*(v(xa) - v(vcm))
echo "x_offset_mv = $&xoff"
set vsup = "$&v(vdd)"

* X tracking and Z copy at 1.6 MHz
ac lin 1 1.6meg 1.6meg
let xgain = mag(v(xa)/v(y1))
let xphase = 180/pi*cph(v(xa)/v(y1))
let zratio = mag(i(vza)/i(vxl))
let zphase = 180/pi*cph(i(vza)/i(vxl))
let gm_ta = 1e6*mag(i(vob)/v(zb))
echo "x_gain = $&xgain"
echo "x_phase_deg = $&xphase"
echo "iz_over_ix = $&zratio"
echo "iz_phase_deg = $&zphase"
echo "ta_gm_uav = $&gm_ta"

* Z and TA output resistance from a 100 mV step
alter vza dc = -0.05
alter vob dc = -0.05
op
set iz_low = "$&i(vza)"
set io_low = "$&i(vob)"
alter vza dc = 0.05
alter vob dc = 0.05
op
let rz = 0.1/abs(i(vza) - $iz_low)/1e3
let ro = 0.1/abs(i(vob) - $io_low)/1e3
echo "rz_kohm = $&rz"
echo "ta_ro_kohm = $&ro"

* Z resistance at the top of the swing, z from 1.05 to 1.15 V
alter vza dc = 0.05
op
set iz_top_low = "$&i(vza)"
alter vza dc = 0.15
op
let rz_top = 0.1/abs(i(vza) - $iz_top_low)/1e3
echo "rz_top_kohm = $&rz_top"
alter vza dc = 0
alter vob dc = 0

* asleep
alter vpd dc = $vsup
op
let sleep_na = -1e9*i(vdd)
echo "sleep_na = $&sleep_na"
.endc
.end
