v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p_a lab=a}
C {ipin.sym} -300 -180 0 0 {name=p_b lab=b}
C {ipin.sym} -300 -160 0 0 {name=p_sel lab=sel}
C {opin.sym} -300 -140 0 0 {name=p_out lab=out}
C {iopin.sym} -300 -120 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 -100 0 0 {name=p_vss lab=vss}
T {out = sel ? a : b, NAND-NAND so both data paths see two static gates} -300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 0 {name=l_MP1_d lab=selb}
C {lab_pin.sym} -20 -150 0 0 {name=l_MP1_g lab=sel}
C {lab_pin.sym} 20 -180 0 0 {name=l_MP1_s lab=vdd}
C {lab_pin.sym} 20 -150 0 0 {name=l_MP1_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MN1_d lab=selb}
C {lab_pin.sym} -20 0 0 0 {name=l_MN1_g lab=sel}
C {lab_pin.sym} 20 30 0 0 {name=l_MN1_s lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_MN1_b lab=vss}
T {select changes only between measurements} -60 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=MP2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -120 0 0 {name=l_MP2_d lab=na}
C {lab_pin.sym} 180 -150 0 0 {name=l_MP2_g lab=a}
C {lab_pin.sym} 220 -180 0 0 {name=l_MP2_s lab=vdd}
C {lab_pin.sym} 220 -150 0 0 {name=l_MP2_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -150 0 0 {name=MP3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -120 0 0 {name=l_MP3_d lab=na}
C {lab_pin.sym} 330 -150 0 0 {name=l_MP3_g lab=sel}
C {lab_pin.sym} 370 -180 0 0 {name=l_MP3_s lab=vdd}
C {lab_pin.sym} 370 -150 0 0 {name=l_MP3_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_MN2_d lab=na}
C {lab_pin.sym} 180 0 0 0 {name=l_MN2_g lab=a}
C {lab_pin.sym} 220 30 0 0 {name=l_MN2_s lab=n1}
C {lab_pin.sym} 220 0 0 0 {name=l_MN2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l_MN3_d lab=n1}
C {lab_pin.sym} 180 100 0 0 {name=l_MN3_g lab=sel}
C {lab_pin.sym} 220 130 0 0 {name=l_MN3_s lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l_MN3_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -150 0 0 {name=MP4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -120 0 0 {name=l_MP4_d lab=nb}
C {lab_pin.sym} 530 -150 0 0 {name=l_MP4_g lab=b}
C {lab_pin.sym} 570 -180 0 0 {name=l_MP4_s lab=vdd}
C {lab_pin.sym} 570 -150 0 0 {name=l_MP4_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -150 0 0 {name=MP5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -120 0 0 {name=l_MP5_d lab=nb}
C {lab_pin.sym} 680 -150 0 0 {name=l_MP5_g lab=selb}
C {lab_pin.sym} 720 -180 0 0 {name=l_MP5_s lab=vdd}
C {lab_pin.sym} 720 -150 0 0 {name=l_MP5_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 0 0 0 {name=MN4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -30 0 0 {name=l_MN4_d lab=nb}
C {lab_pin.sym} 530 0 0 0 {name=l_MN4_g lab=b}
C {lab_pin.sym} 570 30 0 0 {name=l_MN4_s lab=n2}
C {lab_pin.sym} 570 0 0 0 {name=l_MN4_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 100 0 0 {name=MN5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 70 0 0 {name=l_MN5_d lab=n2}
C {lab_pin.sym} 530 100 0 0 {name=l_MN5_g lab=selb}
C {lab_pin.sym} 570 130 0 0 {name=l_MN5_s lab=vss}
C {lab_pin.sym} 570 100 0 0 {name=l_MN5_b lab=vss}
T {data on the top NMOS, next to the output; stacks at twice the single width} 200 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=MP6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -120 0 0 {name=l_MP6_d lab=out}
C {lab_pin.sym} 880 -150 0 0 {name=l_MP6_g lab=na}
C {lab_pin.sym} 920 -180 0 0 {name=l_MP6_s lab=vdd}
C {lab_pin.sym} 920 -150 0 0 {name=l_MP6_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -150 0 0 {name=MP7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -120 0 0 {name=l_MP7_d lab=out}
C {lab_pin.sym} 1030 -150 0 0 {name=l_MP7_g lab=nb}
C {lab_pin.sym} 1070 -180 0 0 {name=l_MP7_s lab=vdd}
C {lab_pin.sym} 1070 -150 0 0 {name=l_MP7_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l_MN6_d lab=out}
C {lab_pin.sym} 880 0 0 0 {name=l_MN6_g lab=na}
C {lab_pin.sym} 920 30 0 0 {name=l_MN6_s lab=n3}
C {lab_pin.sym} 920 0 0 0 {name=l_MN6_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MN7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l_MN7_d lab=n3}
C {lab_pin.sym} 880 100 0 0 {name=l_MN7_g lab=nb}
C {lab_pin.sym} 920 130 0 0 {name=l_MN7_s lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l_MN7_b lab=vss}
T {drives the tree root, sized up 1.5x} 900 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l_CW1_a lab=out}
C {lab_pin.sym} 1200 30 0 0 {name=l_CW1_b lab=vss}
T {wire estimate to the tree root} 1220 0 0 0 0.2 0.2 {}
