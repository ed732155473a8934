v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -150 -150 150 -150 {}
L 4 150 -150 150 150 {}
L 4 150 150 -150 150 {}
L 4 -150 150 -150 -150 {}
L 4 0 -170 0 -150 {}
T {vdd} 5 -145 0 0 0.2 0.2 {}
L 4 0 170 0 150 {}
T {vss} 5 130 0 0 0.2 0.2 {}
L 4 -170 -120 -150 -120 {}
T {in} -145 -126 0 0 0.2 0.2 {}
L 4 -170 -100 -150 -100 {}
T {vcm} -145 -106 0 0 0.2 0.2 {}
L 4 -170 -80 -150 -80 {}
T {iref} -145 -86 0 0 0.2 0.2 {}
L 4 -170 -60 -150 -60 {}
T {pd} -145 -66 0 0 0.2 0.2 {}
L 4 -170 -40 -150 -40 {}
T {r1_code0} -145 -46 0 0 0.2 0.2 {}
L 4 -170 -20 -150 -20 {}
T {r1_code1} -145 -26 0 0 0.2 0.2 {}
L 4 -170 0 -150 0 {}
T {r1_code2} -145 -6 0 0 0.2 0.2 {}
L 4 -170 20 -150 20 {}
T {r1_code3} -145 14 0 0 0.2 0.2 {}
L 4 -170 40 -150 40 {}
T {gm1_code0} -145 34 0 0 0.2 0.2 {}
L 4 -170 60 -150 60 {}
T {gm1_code1} -145 54 0 0 0.2 0.2 {}
L 4 -170 80 -150 80 {}
T {gm1_code2} -145 74 0 0 0.2 0.2 {}
L 4 -170 100 -150 100 {}
T {gm1_code3} -145 94 0 0 0.2 0.2 {}
L 4 -170 120 -150 120 {}
T {gm1_code4} -145 114 0 0 0.2 0.2 {}
L 4 170 -20 150 -20 {}
T {bp} 145 -26 0 1 0.2 0.2 {}
L 4 170 20 150 20 {}
T {lp} 145 14 0 1 0.2 0.2 {}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -150 -172 0 0 0.2 0.2 {}
B 5 -2.5 -172.5 2.5 -167.5 {name=vdd dir=inout}
B 5 -2.5 167.5 2.5 172.5 {name=vss dir=inout}
B 5 -172.5 -122.5 -167.5 -117.5 {name=in dir=in}
B 5 -172.5 -102.5 -167.5 -97.5 {name=vcm dir=in}
B 5 -172.5 -82.5 -167.5 -77.5 {name=iref dir=in}
B 5 -172.5 -62.5 -167.5 -57.5 {name=pd dir=in}
B 5 -172.5 -42.5 -167.5 -37.5 {name=r1_code0 dir=in}
B 5 -172.5 -22.5 -167.5 -17.5 {name=r1_code1 dir=in}
B 5 -172.5 -2.5 -167.5 2.5 {name=r1_code2 dir=in}
B 5 -172.5 17.5 -167.5 22.5 {name=r1_code3 dir=in}
B 5 -172.5 37.5 -167.5 42.5 {name=gm1_code0 dir=in}
B 5 -172.5 57.5 -167.5 62.5 {name=gm1_code1 dir=in}
B 5 -172.5 77.5 -167.5 82.5 {name=gm1_code2 dir=in}
B 5 -172.5 97.5 -167.5 102.5 {name=gm1_code3 dir=in}
B 5 -172.5 117.5 -167.5 122.5 {name=gm1_code4 dir=in}
B 5 167.5 -22.5 172.5 -17.5 {name=bp dir=out}
B 5 167.5 17.5 172.5 22.5 {name=lp dir=out}
