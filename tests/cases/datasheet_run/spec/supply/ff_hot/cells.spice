* The cells of bench supply
* ddccta, extracted by Magic
.subckt ddccta a b
.ends
* r1_ladder, extracted by Magic
.subckt r1_ladder a b
.ends
* bias, extracted by Magic
.subckt bias a b
.ends
* cap_array, extracted by Magic
.subckt cap_array a b
.ends
