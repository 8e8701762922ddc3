v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 200 {}
T {launch} -50 -30 0 0 0.25 0.25 {}
B 5 -82.5 7.5 -77.5 12.5 {name=pin dir=in}
L 4 -80 10 -60 10 {}
T {pin} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=clk_ref dir=in}
L 4 -80 30 -60 30 {}
T {clk_ref} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=launch dir=in}
L 4 -80 50 -60 50 {}
T {launch} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=sel dir=in}
L 4 -80 70 -60 70 {}
T {sel} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=vbp dir=in}
L 4 -80 90 -60 90 {}
T {vbp} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=vbn dir=in}
L 4 -80 110 -60 110 {}
T {vbn} -55 104 0 0 0.2 0.2 {}
B 5 77.5 127.5 82.5 132.5 {name=out dir=out}
L 4 60 130 80 130 {}
T {out} 55 124 0 1 0.2 0.2 {}
B 5 -82.5 147.5 -77.5 152.5 {name=vdd dir=inout}
L 4 -80 150 -60 150 {}
T {vdd} -55 144 0 0 0.2 0.2 {}
B 5 -82.5 167.5 -77.5 172.5 {name=vss dir=inout}
L 4 -80 170 -60 170 {}
T {vss} -55 164 0 0 0.2 0.2 {}
