v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p_in lab=in}
C {opin.sym} -300 -180 0 0 {name=p_out lab=out}
C {iopin.sym} -300 -160 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 -140 0 0 {name=p_vss lab=vss}
T {buffer of the upper tree levels, fan-out two} -300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l_MP1_d lab=mid}
C {lab_pin.sym} -20 -100 0 0 {name=l_MP1_g lab=in}
C {lab_pin.sym} 20 -130 0 0 {name=l_MP1_s lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l_MP1_b lab=vdd}
T {input sized for the fan-out of two at the level above, P twice N for equal edges} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l_MN1_d lab=mid}
C {lab_pin.sym} -20 50 0 0 {name=l_MN1_g lab=in}
C {lab_pin.sym} 20 80 0 0 {name=l_MN1_s lab=vss}
C {lab_pin.sym} 20 50 0 0 {name=l_MN1_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=l_MP2_d lab=out}
C {lab_pin.sym} 180 -100 0 0 {name=l_MP2_g lab=mid}
C {lab_pin.sym} 220 -130 0 0 {name=l_MP2_s lab=vdd}
C {lab_pin.sym} 220 -100 0 0 {name=l_MP2_b lab=vdd}
T {drives two buffer inputs and up to 14 fF of branch wire with about 50 ps edges} 260 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 50 0 0 {name=MN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 20 0 0 {name=l_MN2_d lab=out}
C {lab_pin.sym} 180 50 0 0 {name=l_MN2_g lab=mid}
C {lab_pin.sym} 220 80 0 0 {name=l_MN2_s lab=vss}
C {lab_pin.sym} 220 50 0 0 {name=l_MN2_b lab=vss}
