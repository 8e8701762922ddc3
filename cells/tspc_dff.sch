v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p_d lab=d}
C {ipin.sym} -300 -180 0 0 {name=p_clk lab=clk}
C {opin.sym} -300 -160 0 0 {name=p_q lab=q}
C {iopin.sym} -300 -140 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 -120 0 0 {name=p_vss lab=vss}
T {positive-edge true single-phase clock flip-flop with a static output stage} -300 -280 0 0 0.2 0.2 {}
T {Y and Qb carry clocked keepers, so a sampled word holds while the taps run on and no current flows at rest.} -300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 0 {name=l_MP1_d lab=p1}
C {lab_pin.sym} -20 -150 0 0 {name=l_MP1_g lab=d}
C {lab_pin.sym} 20 -180 0 0 {name=l_MP1_s lab=vdd}
C {lab_pin.sym} 20 -150 0 0 {name=l_MP1_b lab=vdd}
T {input stage, small for a tap load under 2 fF} 60 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -20 0 0 {name=MP2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l_MP2_d lab=x}
C {lab_pin.sym} -20 -20 0 0 {name=l_MP2_g lab=clk}
C {lab_pin.sym} 20 -50 0 0 {name=l_MP2_s lab=p1}
C {lab_pin.sym} 20 -20 0 0 {name=l_MP2_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 0 {name=l_MN1_d lab=x}
C {lab_pin.sym} -20 110 0 0 {name=l_MN1_g lab=d}
C {lab_pin.sym} 20 80 0 0 {name=l_MN1_s lab=vss}
C {lab_pin.sym} 20 110 0 0 {name=l_MN1_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l_MP3_d lab=y}
C {lab_pin.sym} -20 240 0 0 {name=l_MP3_g lab=clk}
C {lab_pin.sym} 20 210 0 0 {name=l_MP3_s lab=vdd}
C {lab_pin.sym} 20 240 0 0 {name=l_MP3_b lab=vdd}
T {precharge of Y while clk is low} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 370 0 0 {name=MN3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 400 0 0 {name=l_MN3_d lab=y}
C {lab_pin.sym} -20 370 0 0 {name=l_MN3_g lab=x}
C {lab_pin.sym} 20 340 0 0 {name=l_MN3_s lab=n3}
C {lab_pin.sym} 20 370 0 0 {name=l_MN3_b lab=vss}
T {evaluate: fast fall of Y sets the aperture} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MN4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l_MN4_d lab=n3}
C {lab_pin.sym} -20 500 0 0 {name=l_MN4_g lab=clk}
C {lab_pin.sym} 20 470 0 0 {name=l_MN4_s lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l_MN4_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -150 0 0 {name=MP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -120 0 0 {name=l_MP5_d lab=qb}
C {lab_pin.sym} 230 -150 0 0 {name=l_MP5_g lab=y}
C {lab_pin.sym} 270 -180 0 0 {name=l_MP5_s lab=vdd}
C {lab_pin.sym} 270 -150 0 0 {name=l_MP5_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -20 0 0 {name=MN5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 10 0 0 {name=l_MN5_d lab=qb}
C {lab_pin.sym} 230 -20 0 0 {name=l_MN5_g lab=clk}
C {lab_pin.sym} 270 -50 0 0 {name=l_MN5_s lab=n5}
C {lab_pin.sym} 270 -20 0 0 {name=l_MN5_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 110 0 0 {name=MN6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 140 0 0 {name=l_MN6_d lab=n5}
C {lab_pin.sym} 230 110 0 0 {name=l_MN6_g lab=y}
C {lab_pin.sym} 270 80 0 0 {name=l_MN6_s lab=vss}
C {lab_pin.sym} 270 110 0 0 {name=l_MN6_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 240 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 270 0 0 {name=l_MP7_d lab=q}
C {lab_pin.sym} 230 240 0 0 {name=l_MP7_g lab=qb}
C {lab_pin.sym} 270 210 0 0 {name=l_MP7_s lab=vdd}
C {lab_pin.sym} 270 240 0 0 {name=l_MP7_b lab=vdd}
T {output inverter, drives one inverter and the word wire} 310 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 370 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 400 0 0 {name=l_MN7_d lab=q}
C {lab_pin.sym} 230 370 0 0 {name=l_MN7_g lab=qb}
C {lab_pin.sym} 270 340 0 0 {name=l_MN7_s lab=vss}
C {lab_pin.sym} 270 370 0 0 {name=l_MN7_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 500 0 0 {name=MPK1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 530 0 0 {name=l_MPK1_d lab=y}
C {lab_pin.sym} 230 500 0 0 {name=l_MPK1_g lab=qb}
C {lab_pin.sym} 270 470 0 0 {name=l_MPK1_s lab=vdd}
C {lab_pin.sym} 270 500 0 0 {name=l_MPK1_b lab=vdd}
T {keeper of Y, long so that evaluation wins easily} 310 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=MNK1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -120 0 0 {name=l_MNK1_d lab=y}
C {lab_pin.sym} 480 -150 0 0 {name=l_MNK1_g lab=qb}
C {lab_pin.sym} 520 -180 0 0 {name=l_MNK1_s lab=k1}
C {lab_pin.sym} 520 -150 0 0 {name=l_MNK1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -20 0 0 {name=MNK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 10 0 0 {name=l_MNK2_d lab=k1}
C {lab_pin.sym} 480 -20 0 0 {name=l_MNK2_g lab=clk}
C {lab_pin.sym} 520 -50 0 0 {name=l_MNK2_s lab=vss}
C {lab_pin.sym} 520 -20 0 0 {name=l_MNK2_b lab=vss}
T {clocked foot, so the keeper never fights the precharge} 560 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 110 0 0 {name=MPK2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 140 0 0 {name=l_MPK2_d lab=qb}
C {lab_pin.sym} 480 110 0 0 {name=l_MPK2_g lab=q}
C {lab_pin.sym} 520 80 0 0 {name=l_MPK2_s lab=vdd}
C {lab_pin.sym} 520 110 0 0 {name=l_MPK2_b lab=vdd}
T {keeper of Qb while clk is low and Qb floats} 560 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 240 0 0 {name=MNK3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l_MNK3_d lab=qb}
C {lab_pin.sym} 480 240 0 0 {name=l_MNK3_g lab=q}
C {lab_pin.sym} 520 210 0 0 {name=l_MNK3_s lab=vss}
C {lab_pin.sym} 520 240 0 0 {name=l_MNK3_b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 370 0 0 {name=CW1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 500 340 0 0 {name=l_CW1_a lab=q}
C {lab_pin.sym} 500 400 0 0 {name=l_CW1_b lab=vss}
T {wire estimate, output to the cell edge} 560 340 0 0 0.2 0.2 {}
