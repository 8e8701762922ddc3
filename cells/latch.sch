v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p_d lab=d}
C {ipin.sym} -300 -180 0 0 {name=p_ck lab=ck}
C {ipin.sym} -300 -160 0 0 {name=p_ckb lab=ckb}
C {opin.sym} -300 -140 0 0 {name=p_q lab=q}
C {iopin.sym} -300 -120 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 -100 0 0 {name=p_vss lab=vss}
T {clocked-CMOS latch, transparent while ck is high; the feedback inverter is clocked, so nothing fights the input} -300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 0 {name=l_MP1_d lab=p1}
C {lab_pin.sym} -20 -150 0 0 {name=l_MP1_g lab=d}
C {lab_pin.sym} 20 -180 0 0 {name=l_MP1_s lab=vdd}
C {lab_pin.sym} 20 -150 0 0 {name=l_MP1_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -20 0 0 {name=l_MP2_d lab=x}
C {lab_pin.sym} -20 -50 0 0 {name=l_MP2_g lab=ckb}
C {lab_pin.sym} 20 -80 0 0 {name=l_MP2_s lab=p1}
C {lab_pin.sym} 20 -50 0 0 {name=l_MP2_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l_MN2_d lab=x}
C {lab_pin.sym} -20 80 0 0 {name=l_MN2_g lab=ck}
C {lab_pin.sym} 20 110 0 0 {name=l_MN2_s lab=n1}
C {lab_pin.sym} 20 80 0 0 {name=l_MN2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l_MN1_d lab=n1}
C {lab_pin.sym} -20 180 0 0 {name=l_MN1_g lab=d}
C {lab_pin.sym} 20 210 0 0 {name=l_MN1_s lab=vss}
C {lab_pin.sym} 20 180 0 0 {name=l_MN1_b lab=vss}
T {input stack, minimum length; only the enable timing matters} 60 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -100 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -70 0 0 {name=l_MP3_d lab=q}
C {lab_pin.sym} 230 -100 0 0 {name=l_MP3_g lab=x}
C {lab_pin.sym} 270 -130 0 0 {name=l_MP3_s lab=vdd}
C {lab_pin.sym} 270 -100 0 0 {name=l_MP3_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 80 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 50 0 0 {name=l_MN3_d lab=q}
C {lab_pin.sym} 230 80 0 0 {name=l_MN3_g lab=x}
C {lab_pin.sym} 270 110 0 0 {name=l_MN3_s lab=vss}
C {lab_pin.sym} 270 80 0 0 {name=l_MN3_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -150 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -120 0 0 {name=l_MP4_d lab=p2}
C {lab_pin.sym} 430 -150 0 0 {name=l_MP4_g lab=q}
C {lab_pin.sym} 470 -180 0 0 {name=l_MP4_s lab=vdd}
C {lab_pin.sym} 470 -150 0 0 {name=l_MP4_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -50 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -20 0 0 {name=l_MP5_d lab=x}
C {lab_pin.sym} 430 -50 0 0 {name=l_MP5_g lab=ck}
C {lab_pin.sym} 470 -80 0 0 {name=l_MP5_s lab=p2}
C {lab_pin.sym} 470 -50 0 0 {name=l_MP5_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 80 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 50 0 0 {name=l_MN5_d lab=x}
C {lab_pin.sym} 430 80 0 0 {name=l_MN5_g lab=ckb}
C {lab_pin.sym} 470 110 0 0 {name=l_MN5_s lab=n2}
C {lab_pin.sym} 470 80 0 0 {name=l_MN5_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 180 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 150 0 0 {name=l_MN4_d lab=n2}
C {lab_pin.sym} 430 180 0 0 {name=l_MN4_g lab=q}
C {lab_pin.sym} 470 210 0 0 {name=l_MN4_s lab=vss}
C {lab_pin.sym} 470 180 0 0 {name=l_MN4_b lab=vss}
T {keeper, on only while the latch is closed} 510 -100 0 0 0.2 0.2 {}
