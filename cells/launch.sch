v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p_pin lab=pin}
C {ipin.sym} -600 -280 0 0 {name=p_clk_ref lab=clk_ref}
C {ipin.sym} -600 -260 0 0 {name=p_launch lab=launch}
C {ipin.sym} -600 -240 0 0 {name=p_sel lab=sel}
C {ipin.sym} -600 -220 0 0 {name=p_vbp lab=vbp}
C {ipin.sym} -600 -200 0 0 {name=p_vbn lab=vbn}
C {opin.sym} -600 -180 0 0 {name=p_out lab=out}
C {iopin.sym} -600 -160 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -140 0 0 {name=p_vss lab=vss}
T {In trim mode (sel high) one clk_ref pulse per launch runs through five starved stages and the fractional stage,} -600 -400 0 0 0.2 0.2 {}
T {six inversions, so the start bank samples the line with the edge about half a tap past tap 3.} -600 -380 0 0 0.2 0.2 {}
T {In normal mode the pin edge goes through the buffer and the mux alone.} -600 -360 0 0 0.2 0.2 {}
C {in_buf.sym} -300 0 0 0 {name=XPIN}
C {lab_pin.sym} -380 10 0 0 {name=l_XPIN_1 lab=pin}
C {lab_pin.sym} -220 30 0 0 {name=l_XPIN_2 lab=pin_buffered}
C {lab_pin.sym} -380 50 0 0 {name=l_XPIN_3 lab=vdd}
C {lab_pin.sym} -380 70 0 0 {name=l_XPIN_4 lab=vss}
T {pin buffer} -300 -40 0 0 0.2 0.2 {}
C {oneshot.sym} -300 200 0 0 {name=XONE}
C {lab_pin.sym} -380 210 0 0 {name=l_XONE_1 lab=clk_ref}
C {lab_pin.sym} -380 230 0 0 {name=l_XONE_2 lab=launch}
C {lab_pin.sym} -220 250 0 0 {name=l_XONE_3 lab=arm}
C {lab_pin.sym} -220 270 0 0 {name=l_XONE_4 lab=fresh}
C {lab_pin.sym} -380 290 0 0 {name=l_XONE_5 lab=vdd}
C {lab_pin.sym} -380 310 0 0 {name=l_XONE_6 lab=vss}
C {gate_and.sym} 0 200 0 0 {name=XGATE}
C {lab_pin.sym} -80 210 0 0 {name=l_XGATE_1 lab=clk_ref}
C {lab_pin.sym} -80 230 0 0 {name=l_XGATE_2 lab=arm}
C {lab_pin.sym} -80 250 0 0 {name=l_XGATE_3 lab=fresh}
C {lab_pin.sym} 80 270 0 0 {name=l_XGATE_4 lab=gated}
C {lab_pin.sym} -80 290 0 0 {name=l_XGATE_5 lab=vdd}
C {lab_pin.sym} -80 310 0 0 {name=l_XGATE_6 lab=vss}
T {same gate as the copy in clk_in} 0 160 0 0 0.2 0.2 {}
C {delay_cell.sym} 250 200 0 0 {name=XS1}
C {lab_pin.sym} 170 220 0 0 {name=l_XS1_1 lab=gated}
C {lab_pin.sym} 330 220 0 0 {name=l_XS1_2 lab=s1}
C {lab_pin.sym} 330 240 0 0 {name=l_XS1_3 lab=s2}
C {lab_pin.sym} 170 260 0 0 {name=l_XS1_4 lab=vbp}
C {lab_pin.sym} 170 280 0 0 {name=l_XS1_5 lab=vbn}
C {lab_pin.sym} 330 300 0 0 {name=l_XS1_6 lab=vdd}
C {lab_pin.sym} 330 320 0 0 {name=l_XS1_7 lab=vss}
C {delay_cell.sym} 450 200 0 0 {name=XS2}
C {lab_pin.sym} 370 220 0 0 {name=l_XS2_1 lab=s2}
C {lab_pin.sym} 530 220 0 0 {name=l_XS2_2 lab=s3}
C {lab_pin.sym} 530 240 0 0 {name=l_XS2_3 lab=s4}
C {lab_pin.sym} 370 260 0 0 {name=l_XS2_4 lab=vbp}
C {lab_pin.sym} 370 280 0 0 {name=l_XS2_5 lab=vbn}
C {lab_pin.sym} 530 300 0 0 {name=l_XS2_6 lab=vdd}
C {lab_pin.sym} 530 320 0 0 {name=l_XS2_7 lab=vss}
C {delay_half.sym} 650 200 0 0 {name=XHALF}
C {lab_pin.sym} 570 220 0 0 {name=l_XHALF_1 lab=s4}
C {lab_pin.sym} 730 240 0 0 {name=l_XHALF_2 lab=s5}
C {lab_pin.sym} 570 260 0 0 {name=l_XHALF_3 lab=vbp}
C {lab_pin.sym} 570 280 0 0 {name=l_XHALF_4 lab=vbn}
C {lab_pin.sym} 730 300 0 0 {name=l_XHALF_5 lab=vdd}
C {lab_pin.sym} 730 320 0 0 {name=l_XHALF_6 lab=vss}
T {fractional stage, sized from the trim-mode word's first transition} 650 160 0 0 0.2 0.2 {}
C {delay_cell.sym} 850 200 0 0 {name=XS3}
C {lab_pin.sym} 770 220 0 0 {name=l_XS3_1 lab=s5}
C {lab_pin.sym} 930 220 0 0 {name=l_XS3_2 lab=s6}
C {lab_pin.sym} 930 240 0 0 {name=l_XS3_3 lab=s7}
C {lab_pin.sym} 770 260 0 0 {name=l_XS3_4 lab=vbp}
C {lab_pin.sym} 770 280 0 0 {name=l_XS3_5 lab=vbn}
C {lab_pin.sym} 930 300 0 0 {name=l_XS3_6 lab=vdd}
C {lab_pin.sym} 930 320 0 0 {name=l_XS3_7 lab=vss}
T {fifth stage: the mid tap, so the second inverter loads it as in the line; s7 is left open} 850 160 0 0 0.2 0.2 {}
C {mux2.sym} 1900 100 0 0 {name=XMUX}
C {lab_pin.sym} 1820 110 0 0 {name=l_XMUX_1 lab=s6}
C {lab_pin.sym} 1820 130 0 0 {name=l_XMUX_2 lab=pin_buffered}
C {lab_pin.sym} 1820 150 0 0 {name=l_XMUX_3 lab=sel}
C {lab_pin.sym} 1980 170 0 0 {name=l_XMUX_4 lab=out}
C {lab_pin.sym} 1820 190 0 0 {name=l_XMUX_5 lab=vdd}
C {lab_pin.sym} 1820 210 0 0 {name=l_XMUX_6 lab=vss}
T {dummy flip-flop inputs: each starved stage sees about the load of a line tap} 250 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 500 0 0 {name=MPL1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 530 0 0 {name=l_MPL1_d lab=nc1}
C {lab_pin.sym} 230 500 0 0 {name=l_MPL1_g lab=s1}
C {lab_pin.sym} 270 470 0 0 {name=l_MPL1_s lab=vdd}
C {lab_pin.sym} 270 500 0 0 {name=l_MPL1_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 600 0 0 {name=MNL1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 570 0 0 {name=l_MNL1_d lab=nc1}
C {lab_pin.sym} 230 600 0 0 {name=l_MNL1_g lab=s1}
C {lab_pin.sym} 270 630 0 0 {name=l_MNL1_s lab=vss}
C {lab_pin.sym} 270 600 0 0 {name=l_MNL1_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 500 0 0 {name=MPL2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 530 0 0 {name=l_MPL2_d lab=nc2}
C {lab_pin.sym} 430 500 0 0 {name=l_MPL2_g lab=s2}
C {lab_pin.sym} 470 470 0 0 {name=l_MPL2_s lab=vdd}
C {lab_pin.sym} 470 500 0 0 {name=l_MPL2_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 600 0 0 {name=MNL2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 570 0 0 {name=l_MNL2_d lab=nc2}
C {lab_pin.sym} 430 600 0 0 {name=l_MNL2_g lab=s2}
C {lab_pin.sym} 470 630 0 0 {name=l_MNL2_s lab=vss}
C {lab_pin.sym} 470 600 0 0 {name=l_MNL2_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 500 0 0 {name=MPL3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 530 0 0 {name=l_MPL3_d lab=nc3}
C {lab_pin.sym} 630 500 0 0 {name=l_MPL3_g lab=s3}
C {lab_pin.sym} 670 470 0 0 {name=l_MPL3_s lab=vdd}
C {lab_pin.sym} 670 500 0 0 {name=l_MPL3_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 600 0 0 {name=MNL3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 570 0 0 {name=l_MNL3_d lab=nc3}
C {lab_pin.sym} 630 600 0 0 {name=l_MNL3_g lab=s3}
C {lab_pin.sym} 670 630 0 0 {name=l_MNL3_s lab=vss}
C {lab_pin.sym} 670 600 0 0 {name=l_MNL3_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 500 0 0 {name=MPL4 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 530 0 0 {name=l_MPL4_d lab=nc4}
C {lab_pin.sym} 830 500 0 0 {name=l_MPL4_g lab=s4}
C {lab_pin.sym} 870 470 0 0 {name=l_MPL4_s lab=vdd}
C {lab_pin.sym} 870 500 0 0 {name=l_MPL4_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 600 0 0 {name=MNL4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 570 0 0 {name=l_MNL4_d lab=nc4}
C {lab_pin.sym} 830 600 0 0 {name=l_MNL4_g lab=s4}
C {lab_pin.sym} 870 630 0 0 {name=l_MNL4_s lab=vss}
C {lab_pin.sym} 870 600 0 0 {name=l_MNL4_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 500 0 0 {name=MPL5 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 530 0 0 {name=l_MPL5_d lab=nc5}
C {lab_pin.sym} 1030 500 0 0 {name=l_MPL5_g lab=s5}
C {lab_pin.sym} 1070 470 0 0 {name=l_MPL5_s lab=vdd}
C {lab_pin.sym} 1070 500 0 0 {name=l_MPL5_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 600 0 0 {name=MNL5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 570 0 0 {name=l_MNL5_d lab=nc5}
C {lab_pin.sym} 1030 600 0 0 {name=l_MNL5_g lab=s5}
C {lab_pin.sym} 1070 630 0 0 {name=l_MNL5_s lab=vss}
C {lab_pin.sym} 1070 600 0 0 {name=l_MNL5_b lab=vss}
