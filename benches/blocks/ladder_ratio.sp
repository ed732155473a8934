r1_ladder span bench

* Supplies and pins
vdd vdd 0 {vdd}
vb  b   0 {vcm}

* Code drivers
vhi hi_src 0 {vdd}
rhi hi_src hi 1k
vlo lo_src 0 0
rlo lo_src lo 1k

* Codes 0 and 15, a held 10 mV above b
va0  a0  b 0.01
va15 a15 b 0.01
xl0  vdd 0 a0  b lo lo lo lo r1_ladder
xl15 vdd 0 a15 b hi hi hi hi r1_ladder

.control
op
let r_c0_kohm = 0.01 / (-i(va0)) / 1e3
let r_c15_kohm = 0.01 / (-i(va15)) / 1e3
let span_ratio = r_c15_kohm / r_c0_kohm
print r_c0_kohm r_c15_kohm span_ratio
.endc

.end
