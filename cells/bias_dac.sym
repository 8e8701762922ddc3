v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 220 {}
B 5 -82.5 17.5 -77.5 22.5 {name=iref dir=in}
L 4 -80 20 -60 20 {}
T {iref} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=code0 dir=in}
L 4 -80 40 -60 40 {}
T {code0} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=code1 dir=in}
L 4 -80 60 -60 60 {}
T {code1} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=code2 dir=in}
L 4 -80 80 -60 80 {}
T {code2} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=code3 dir=in}
L 4 -80 100 -60 100 {}
T {code3} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=code4 dir=in}
L 4 -80 120 -60 120 {}
T {code4} -55 114 0 0 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=vbp dir=out}
L 4 80 140 60 140 {}
T {vbp} 55 134 0 1 0.15 0.15 {}
B 5 77.5 157.5 82.5 162.5 {name=vbn dir=out}
L 4 80 160 60 160 {}
T {vbn} 55 154 0 1 0.15 0.15 {}
B 5 77.5 177.5 82.5 182.5 {name=vdd dir=inout}
L 4 80 180 60 180 {}
T {vdd} 55 174 0 1 0.15 0.15 {}
B 5 77.5 197.5 82.5 202.5 {name=vss dir=inout}
L 4 80 200 60 200 {}
T {vss} 55 194 0 1 0.15 0.15 {}
T {@symname} -50 -30 0 0 0.2 0.2 {}
T {@name} -50 -50 0 0 0.2 0.2 {}
