v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 140 {}
B 5 -82.5 17.5 -77.5 22.5 {name=in dir=in}
L 4 -80 20 -60 20 {}
T {in} -55 14 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=mid dir=out}
L 4 80 20 60 20 {}
T {mid} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=out dir=out}
L 4 80 40 60 40 {}
T {out} 55 34 0 1 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vbp dir=in}
L 4 -80 60 -60 60 {}
T {vbp} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vbn dir=in}
L 4 -80 80 -60 80 {}
T {vbn} -55 74 0 0 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=vdd dir=inout}
L 4 80 100 60 100 {}
T {vdd} 55 94 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=vss dir=inout}
L 4 80 120 60 120 {}
T {vss} 55 114 0 1 0.15 0.15 {}
T {@symname} -50 -30 0 0 0.2 0.2 {}
T {@name} -50 -50 0 0 0.2 0.2 {}
