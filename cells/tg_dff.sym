v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 150 {}
T {tg_dff} -50 -30 0 0 0.25 0.25 {}
B 5 -82.5 7.5 -77.5 12.5 {name=d dir=in}
L 4 -80 10 -60 10 {}
T {d} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=clk dir=in}
L 4 -80 30 -60 30 {}
T {clk} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=ckb dir=in}
L 4 -80 50 -60 50 {}
T {ckb} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=ckd dir=in}
L 4 -80 70 -60 70 {}
T {ckd} -55 64 0 0 0.2 0.2 {}
B 5 77.5 87.5 82.5 92.5 {name=q dir=out}
L 4 60 90 80 90 {}
T {q} 55 84 0 1 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=vdd dir=inout}
L 4 -80 110 -60 110 {}
T {vdd} -55 104 0 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=vss dir=inout}
L 4 -80 130 -60 130 {}
T {vss} -55 124 0 0 0.2 0.2 {}
