v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p_clk lab=clk}
C {ipin.sym} -300 -180 0 0 {name=p_en1 lab=en1}
C {ipin.sym} -300 -160 0 0 {name=p_en2 lab=en2}
C {opin.sym} -300 -140 0 0 {name=p_out lab=out}
C {iopin.sym} -300 -120 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 -100 0 0 {name=p_vss lab=vss}
T {NAND3 and inverter; clk sits on the top NMOS, next to the output} -300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l_MP1_d lab=nx}
C {lab_pin.sym} -20 -100 0 0 {name=l_MP1_g lab=clk}
C {lab_pin.sym} 20 -130 0 0 {name=l_MP1_s lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l_MP1_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -100 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -70 0 0 {name=l_MP2_d lab=nx}
C {lab_pin.sym} 130 -100 0 0 {name=l_MP2_g lab=en1}
C {lab_pin.sym} 170 -130 0 0 {name=l_MP2_s lab=vdd}
C {lab_pin.sym} 170 -100 0 0 {name=l_MP2_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -70 0 0 {name=l_MP3_d lab=nx}
C {lab_pin.sym} 280 -100 0 0 {name=l_MP3_g lab=en2}
C {lab_pin.sym} 320 -130 0 0 {name=l_MP3_s lab=vdd}
C {lab_pin.sym} 320 -100 0 0 {name=l_MP3_b lab=vdd}
T {PMOS 0.6u: three in parallel, rise is not the critical edge} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MN1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l_MN1_d lab=nx}
C {lab_pin.sym} -20 50 0 0 {name=l_MN1_g lab=clk}
C {lab_pin.sym} 20 80 0 0 {name=l_MN1_s lab=n1}
C {lab_pin.sym} 20 50 0 0 {name=l_MN1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l_MN2_d lab=n1}
C {lab_pin.sym} -20 150 0 0 {name=l_MN2_g lab=en1}
C {lab_pin.sym} 20 180 0 0 {name=l_MN2_s lab=n2}
C {lab_pin.sym} 20 150 0 0 {name=l_MN2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MN3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l_MN3_d lab=n2}
C {lab_pin.sym} -20 250 0 0 {name=l_MN3_g lab=en2}
C {lab_pin.sym} 20 280 0 0 {name=l_MN3_s lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l_MN3_b lab=vss}
T {stack of three at 1.2u, so the falling nx edge matches a 0.4u single device} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MP4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -70 0 0 {name=l_MP4_d lab=out}
C {lab_pin.sym} 480 -100 0 0 {name=l_MP4_g lab=nx}
C {lab_pin.sym} 520 -130 0 0 {name=l_MP4_s lab=vdd}
C {lab_pin.sym} 520 -100 0 0 {name=l_MP4_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 50 0 0 {name=MN4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 20 0 0 {name=l_MN4_d lab=out}
C {lab_pin.sym} 480 50 0 0 {name=l_MN4_g lab=nx}
C {lab_pin.sym} 520 80 0 0 {name=l_MN4_s lab=vss}
C {lab_pin.sym} 520 50 0 0 {name=l_MN4_b lab=vss}
T {drives the starved launch stages or the mux copy} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l_CW1_a lab=out}
C {lab_pin.sym} 700 30 0 0 {name=l_CW1_b lab=vss}
T {wire estimate} 720 0 0 0 0.2 0.2 {}
