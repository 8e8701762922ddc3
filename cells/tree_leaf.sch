v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p_in lab=in}
C {opin.sym} -300 -180 0 0 {name=p_clk lab=clk}
C {opin.sym} -300 -160 0 0 {name=p_ckb lab=ckb}
C {opin.sym} -300 -140 0 0 {name=p_ckd lab=ckd}
C {iopin.sym} -300 -120 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 -100 0 0 {name=p_vss lab=vss}
T {last tree buffer and the clock phases of its five sampling flip-flops and their dummy or witness} -300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l_MP1_t lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=l_MP1_g lab=in}
C {lab_pin.sym} 20 -120 0 0 {name=l_MP1_u lab=mid}
C {lab_pin.sym} 20 -150 0 0 {name=l_MP1_b lab=vdd}
T {input as a tree_buf output stage can drive it in about 40 ps} 40 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 0 {name=l_MN1_t lab=mid}
C {lab_pin.sym} -20 -20 0 0 {name=l_MN1_g lab=in}
C {lab_pin.sym} 20 10 0 0 {name=l_MN1_u lab=vss}
C {lab_pin.sym} 20 -20 0 0 {name=l_MN1_b lab=vss}
T {half the PMOS for equal edges} 40 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 110 0 0 {name=MP2 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 80 0 0 {name=l_MP2_t lab=vdd}
C {lab_pin.sym} -20 110 0 0 {name=l_MP2_g lab=mid}
C {lab_pin.sym} 20 140 0 0 {name=l_MP2_u lab=clk}
C {lab_pin.sym} 20 110 0 0 {name=l_MP2_b lab=vdd}
T {six flip-flop clocks, the ckb inverter and the event buffer, about 13 um} 40 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l_MN2_t lab=clk}
C {lab_pin.sym} -20 240 0 0 {name=l_MN2_g lab=mid}
C {lab_pin.sym} 20 270 0 0 {name=l_MN2_u lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l_MN2_b lab=vss}
T {half the PMOS for equal edges} 40 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 370 0 0 {name=MP3 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 340 0 0 {name=l_MP3_t lab=vdd}
C {lab_pin.sym} -20 370 0 0 {name=l_MP3_g lab=clk}
C {lab_pin.sym} 20 400 0 0 {name=l_MP3_u lab=ckb}
C {lab_pin.sym} 20 370 0 0 {name=l_MP3_b lab=vdd}
T {ckb: 9 um of switch gates on six flip-flops, and the ckd inverter} 40 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -150 0 0 {name=MN3 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -180 0 0 {name=l_MN3_t lab=ckb}
C {lab_pin.sym} 240 -150 0 0 {name=l_MN3_g lab=clk}
C {lab_pin.sym} 280 -120 0 0 {name=l_MN3_u lab=vss}
C {lab_pin.sym} 280 -150 0 0 {name=l_MN3_b lab=vss}
T {half the PMOS for equal edges} 300 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -20 0 0 {name=MP4 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -50 0 0 {name=l_MP4_t lab=vdd}
C {lab_pin.sym} 240 -20 0 0 {name=l_MP4_g lab=ckb}
C {lab_pin.sym} 280 10 0 0 {name=l_MP4_u lab=ckd}
C {lab_pin.sym} 280 -20 0 0 {name=l_MP4_b lab=vdd}
T {ckd: six master P halves and feedback devices, 3.3 um} 300 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 110 0 0 {name=MN4 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 80 0 0 {name=l_MN4_t lab=ckd}
C {lab_pin.sym} 240 110 0 0 {name=l_MN4_g lab=ckb}
C {lab_pin.sym} 280 140 0 0 {name=l_MN4_u lab=vss}
C {lab_pin.sym} 280 110 0 0 {name=l_MN4_b lab=vss}
T {half the PMOS for equal edges} 300 60 0 0 0.15 0.15 {}
