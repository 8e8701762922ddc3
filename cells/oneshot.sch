v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p_clk lab=clk}
C {ipin.sym} -300 -180 0 0 {name=p_en lab=en}
C {opin.sym} -300 -160 0 0 {name=p_arm lab=arm}
C {opin.sym} -300 -140 0 0 {name=p_fresh lab=fresh}
C {iopin.sym} -300 -120 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 -100 0 0 {name=p_vss lab=vss}
T {Passes one clk_ref pulse per rising en. arm follows en while clk is low; fresh drops at the falling} -300 -280 0 0 0.2 0.2 {}
T {clk edge after the first pulse, while clk is low, so the gate never sees a short pulse.} -300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l_MP1_d lab=clkb}
C {lab_pin.sym} -20 -100 0 0 {name=l_MP1_g lab=clk}
C {lab_pin.sym} 20 -130 0 0 {name=l_MP1_s lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l_MP1_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l_MN1_d lab=clkb}
C {lab_pin.sym} -20 50 0 0 {name=l_MN1_g lab=clk}
C {lab_pin.sym} 20 80 0 0 {name=l_MN1_s lab=vss}
C {lab_pin.sym} 20 50 0 0 {name=l_MN1_b lab=vss}
C {latch.sym} 200 -100 0 0 {name=XL1}
C {lab_pin.sym} 120 -90 0 0 {name=l_XL1_1 lab=en}
C {lab_pin.sym} 120 -70 0 0 {name=l_XL1_2 lab=clkb}
C {lab_pin.sym} 120 -50 0 0 {name=l_XL1_3 lab=clk}
C {lab_pin.sym} 280 -30 0 0 {name=l_XL1_4 lab=arm}
C {lab_pin.sym} 120 -10 0 0 {name=l_XL1_5 lab=vdd}
C {lab_pin.sym} 120 10 0 0 {name=l_XL1_6 lab=vss}
C {latch.sym} 400 -100 0 0 {name=XL2}
C {lab_pin.sym} 320 -90 0 0 {name=l_XL2_1 lab=arm}
C {lab_pin.sym} 320 -70 0 0 {name=l_XL2_2 lab=clk}
C {lab_pin.sym} 320 -50 0 0 {name=l_XL2_3 lab=clkb}
C {lab_pin.sym} 480 -30 0 0 {name=l_XL2_4 lab=seen}
C {lab_pin.sym} 320 -10 0 0 {name=l_XL2_5 lab=vdd}
C {lab_pin.sym} 320 10 0 0 {name=l_XL2_6 lab=vss}
C {latch.sym} 600 -100 0 0 {name=XL3}
C {lab_pin.sym} 520 -90 0 0 {name=l_XL3_1 lab=seen}
C {lab_pin.sym} 520 -70 0 0 {name=l_XL3_2 lab=clkb}
C {lab_pin.sym} 520 -50 0 0 {name=l_XL3_3 lab=clk}
C {lab_pin.sym} 680 -30 0 0 {name=l_XL3_4 lab=used}
C {lab_pin.sym} 520 -10 0 0 {name=l_XL3_5 lab=vdd}
C {lab_pin.sym} 520 10 0 0 {name=l_XL3_6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 0 {name=l_MP2_d lab=fresh}
C {lab_pin.sym} 780 -100 0 0 {name=l_MP2_g lab=used}
C {lab_pin.sym} 820 -130 0 0 {name=l_MP2_s lab=vdd}
C {lab_pin.sym} 820 -100 0 0 {name=l_MP2_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 50 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 20 0 0 {name=l_MN2_d lab=fresh}
C {lab_pin.sym} 780 50 0 0 {name=l_MN2_g lab=used}
C {lab_pin.sym} 820 80 0 0 {name=l_MN2_s lab=vss}
C {lab_pin.sym} 820 50 0 0 {name=l_MN2_b lab=vss}
