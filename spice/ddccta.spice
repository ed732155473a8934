* placeholder
.subckt ddccta vdd vss pdb y1 y2 y3 x xs z o ref tail nbias
.ends
