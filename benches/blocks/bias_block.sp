bias block bench

* supply, flat until the start-up run swaps in a ramp
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

* reference current
.include benches/reference.inc

* pd and code drivers
vpd pd_drive 0 dc 0 pwl(0 {vdd} 200n {vdd} 201n 0)
rpd pd_drive pd 1k
vc0 code0_drive 0 dc 0
vc1 code1_drive 0 dc 0
vc2 code2_drive 0 dc 0
vc3 code3_drive 0 dc 0
vc4 code4_drive 0 dc 0
rc0 code0_drive code0 1k
rc1 code1_drive code1 1k
rc2 code2_drive code2 1k
rc3 code3_drive code3 1k
rc4 code4_drive code4 1k

xbias vdd 0 iref pd code0 code1 code2 code3 code4 pdb nbias ncas tail1 tail2 tail3 bias

* gm1 TA tail, follower tails
vtail1 tail1 0 dc 0.45
vtail2 tail2 0 dc 0.45
vtail3 tail3 0 dc 0.45

* one measured unit plus 41 unit gates spread over the DDCCTA drain range
vunit unit 0 dc 0.45
xmunit unit nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vload1 load1 0 dc 0.45
vload2 load2 0 dc 0.7
vload3 load3 0 dc 1.0
xmload1 load1 nbias 0 0 sky130_fd_pr__nfet_01v8 w=56 l=1 ad=16.24 as=16.24 pd=112.6 ps=112.6
xmload2 load2 nbias 0 0 sky130_fd_pr__nfet_01v8 w=56 l=1 ad=16.24 as=16.24 pd=112.6 ps=112.6
xmload3 load3 nbias 0 0 sky130_fd_pr__nfet_01v8 w=52 l=1 ad=15.08 as=15.08 pd=104.6 ps=104.6

* wiring estimates
cnbias nbias 0 0.4p
cpdb pdb 0 0.15p

.control
op
let vsup = v(vdd)
echo "nbias_v = $&v(nbias)"
echo "iref_v = $&v(iref)"
echo "ref_vds = $&v(xbias.ref_mid)"
echo "dac_gate_v = $&v(xbias.dac_gate)"
let unit_ua = -1e6*i(vunit)
echo "nbias_ua = $&unit_ua"
let t2 = -1e6*i(vtail2)
let t3 = -1e6*i(vtail3)
echo "tail2_ua = $&t2"
echo "tail3_ua = $&t3"
let sup = -1e6*i(vdd)
echo "bias_ua = $&sup"

* tail1 DAC, every code at three tail1 voltages
set vsup = "$&v(vdd)"
set failures = 0
foreach millivolts 450 300 600
  let volts = $millivolts/1000
  alter vtail1 dc = $&volts
  set code = 0
  repeat 32
    set rest = $code
    foreach bit 0 1 2 3 4
      let level = $vsup*($rest - 2*floor($rest/2))
      alter vc$bit dc = $&level
      let half = floor($rest/2)
      set rest = "$&half"
    end
    op
    let current = -1e6*i(vtail1)
    set current_$code = "$&current"
    if $code > 0
      let step = current - $previous
      if step <= 0
        let count = $failures + 1
        set failures = "$&count"
      end
    end
    set previous = "$&current"
    let next = $code + 1
    set code = "$&next"
  end
  if $millivolts = 450
    set suffix = ""
  else
    set suffix = "_{$millivolts}mv"
  end
  let lsb = ($current_31 - $current_0)/31
  let dnl = ($current_16 - $current_15)/lsb - 1
  echo "tail1_c0_ua$suffix = $current_0"
  echo "tail1_c1_ua$suffix = $current_1"
  echo "tail1_c15_ua$suffix = $current_15"
  echo "tail1_c16_ua$suffix = $current_16"
  echo "tail1_c31_ua$suffix = $current_31"
  echo "dnl_15_16_lsb$suffix = $&dnl"
end
echo "tail1_nonmonotonic = $failures"
alter vtail1 dc = 0.45

* sleep
alter vpd dc = $vsup
op
let sup = -1e6*i(vdd)
echo "sleep_ua = $&sup"
echo "sleep_nbias_v = $&v(nbias)"
echo "sleep_iref_v = $&v(iref)"
alter vpd dc = 0

* wake from power-down at mid code, pd falls at 200 ns
alter vc4 dc = $vsup
foreach bit 0 1 2 3
  alter vc$bit dc = 0
end
tran 1n 2.2u
let last = length(time) - 1
foreach line nbias xbias.dac_gate
  let final = v($line)[last]
  let error = abs(v($line) - final) - 0.01*final
  let settle_us = (vecmax(time*(error gt 0)) - 200.5n)*1e6
  set settle_$line = "$&settle_us"
end
echo "charge_us = $settle_nbias"
echo "dac_charge_us = $settle_xbias.dac_gate"

* start-up from a 1 us supply ramp with pd low
alter @vdd[pwl] = [ 0 0 1u $vsup ]
alter @vpd[pwl] = [ 0 0 1 0 ]
tran 1n 4u
let last = length(time) - 1
foreach line nbias xbias.dac_gate
  let final = v($line)[last]
  let error = abs(v($line) - final) - 0.01*final
  let settle_us = (vecmax(time*(error gt 0)) - 1u)*1e6
  set settle_$line = "$&settle_us"
end
echo "startup_nbias_us = $settle_nbias"
echo "startup_dac_us = $settle_xbias.dac_gate"
let nbias_end = v(nbias)[last]
echo "startup_nbias_v = $&nbias_end"
.endc
.end
