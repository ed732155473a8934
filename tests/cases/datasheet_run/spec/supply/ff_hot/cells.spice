* The cells of bench supply
* ddccta, extracted by Magic
.subckt ddccta a b
.ends
* r1_ladder, extracted by Magic
.subckt r1_ladder a b
.ends
* bias
.subckt bias a b
.ends
