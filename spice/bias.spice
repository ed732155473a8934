* placeholder
.subckt bias vdd vss iref pd gm1_code0 gm1_code1 gm1_code2 gm1_code3 gm1_code4 pdb nbias ncas tail1 tail2 tail3
.ends
