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
T {last tree buffer, drives five sampling flip-flops and their dummy or witness} -300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l_MP1_d lab=mid}
C {lab_pin.sym} -20 -100 0 0 {name=l_MP1_g lab=in}
C {lab_pin.sym} 20 -130 0 0 {name=l_MP1_s lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l_MP1_b lab=vdd}
T {input as a tree_buf output stage can drive it in about 40 ps} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l_MN1_d lab=mid}
C {lab_pin.sym} -20 50 0 0 {name=l_MN1_g lab=in}
C {lab_pin.sym} 20 80 0 0 {name=l_MN1_s lab=vss}
C {lab_pin.sym} 20 50 0 0 {name=l_MN1_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP2 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=l_MP2_d lab=out}
C {lab_pin.sym} 180 -100 0 0 {name=l_MP2_g lab=mid}
C {lab_pin.sym} 220 -130 0 0 {name=l_MP2_s lab=vdd}
C {lab_pin.sym} 220 -100 0 0 {name=l_MP2_b lab=vdd}
T {six flip-flop clocks, one buffer input and wire; fast edges keep the aperture small} 260 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 50 0 0 {name=MN2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 20 0 0 {name=l_MN2_d lab=out}
C {lab_pin.sym} 180 50 0 0 {name=l_MN2_g lab=mid}
C {lab_pin.sym} 220 80 0 0 {name=l_MN2_s lab=vss}
C {lab_pin.sym} 220 50 0 0 {name=l_MN2_b lab=vss}
