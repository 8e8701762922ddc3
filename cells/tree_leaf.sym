v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 130 {}
T {tree_leaf} -50 -30 0 0 0.25 0.25 {}
B 5 -82.5 7.5 -77.5 12.5 {name=in dir=in}
L 4 -80 10 -60 10 {}
T {in} -55 4 0 0 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=clk dir=out}
L 4 60 30 80 30 {}
T {clk} 55 24 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=ckb dir=out}
L 4 60 50 80 50 {}
T {ckb} 55 44 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=ckd dir=out}
L 4 60 70 80 70 {}
T {ckd} 55 64 0 1 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=vdd dir=inout}
L 4 -80 90 -60 90 {}
T {vdd} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=vss dir=inout}
L 4 -80 110 -60 110 {}
T {vss} -55 104 0 0 0.2 0.2 {}
