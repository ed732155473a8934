# LEF abstract of the macro: its labelled pins with their direction and use, everything else under obstructions
gds read $env(LEF_GDS)
load $env(LEF_CELL)
select top cell
box 0 0 1 1

set pins {
    vdd inout power  vss inout ground
    in input analog  vcm input analog  iref input analog  bp output analog  lp output analog
    pd input signal
    r1_code0 input signal  r1_code1 input signal  r1_code2 input signal  r1_code3 input signal
    gm1_code0 input signal  gm1_code1 input signal  gm1_code2 input signal  gm1_code3 input signal
    gm1_code4 input signal
}
foreach {name class use} $pins {
    select clear
    findlabel $name
    select area label
    port class $class
    port use $use
}

lef write $env(LEF_OUT) -hide
quit -noprompt
