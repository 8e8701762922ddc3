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
T {transmission-gate master-slave flip-flop for sampling one tap} -300 -280 0 0 0.2 0.2 {}
T {The tap reaches the master node through a full switch, and the switch's NMOS and PMOS halves open together,} -300 -260 0 0 0.2 0.2 {}
T {so a rising and a falling tap are decided at the same instant. Both latches are static: the word holds.} -300 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MC1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l_MC1_t lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=l_MC1_g lab=clk}
C {lab_pin.sym} 20 -120 0 0 {name=l_MC1_u lab=ckb}
C {lab_pin.sym} 20 -150 0 0 {name=l_MC1_b lab=vdd}
T {local clock inverter: ckb for the master switch's NMOS, one gate after clk} 60 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=MC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 0 {name=l_MC2_t lab=ckb}
C {lab_pin.sym} -20 -20 0 0 {name=l_MC2_g lab=clk}
C {lab_pin.sym} 20 10 0 0 {name=l_MC2_u lab=vss}
C {lab_pin.sym} 20 -20 0 0 {name=l_MC2_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 110 0 0 {name=MC3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 80 0 0 {name=l_MC3_t lab=vdd}
C {lab_pin.sym} -20 110 0 0 {name=l_MC3_g lab=ckb}
C {lab_pin.sym} 20 140 0 0 {name=l_MC3_u lab=ckd}
C {lab_pin.sym} 20 110 0 0 {name=l_MC3_b lab=vdd}
T {second inverter: ckd for the switch's PMOS, so its half opens with the NMOS half} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MC4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l_MC4_t lab=ckd}
C {lab_pin.sym} -20 240 0 0 {name=l_MC4_g lab=ckb}
C {lab_pin.sym} 20 270 0 0 {name=l_MC4_u lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l_MC4_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 370 0 0 {name=MS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 340 0 0 {name=l_MS1_t lab=d}
C {lab_pin.sym} -20 370 0 0 {name=l_MS1_g lab=ckb}
C {lab_pin.sym} 20 400 0 0 {name=l_MS1_u lab=m}
C {lab_pin.sym} 20 370 0 0 {name=l_MS1_b lab=vss}
T {master switch: NMOS and PMOS halves stop at about the same clock level, so both tap polarities are cut alike} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MS2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l_MS2_t lab=m}
C {lab_pin.sym} -20 500 0 0 {name=l_MS2_g lab=ckd}
C {lab_pin.sym} 20 530 0 0 {name=l_MS2_u lab=d}
C {lab_pin.sym} 20 500 0 0 {name=l_MS2_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -150 0 0 {name=MA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -180 0 0 {name=l_MA1_t lab=vdd}
C {lab_pin.sym} 240 -150 0 0 {name=l_MA1_g lab=m}
C {lab_pin.sym} 280 -120 0 0 {name=l_MA1_u lab=mb}
C {lab_pin.sym} 280 -150 0 0 {name=l_MA1_b lab=vdd}
T {decision inverter, trip point near vdd/2 (PMOS twice the NMOS)} 320 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -20 0 0 {name=MA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -50 0 0 {name=l_MA2_t lab=mb}
C {lab_pin.sym} 240 -20 0 0 {name=l_MA2_g lab=m}
C {lab_pin.sym} 280 10 0 0 {name=l_MA2_u lab=vss}
C {lab_pin.sym} 280 -20 0 0 {name=l_MA2_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 110 0 0 {name=MF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 80 0 0 {name=l_MF1_t lab=vdd}
C {lab_pin.sym} 240 110 0 0 {name=l_MF1_g lab=mb}
C {lab_pin.sym} 280 140 0 0 {name=l_MF1_u lab=f1}
C {lab_pin.sym} 280 110 0 0 {name=l_MF1_b lab=vdd}
T {master feedback, on while clk is high; small so the tap sees little of it} 320 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 240 0 0 {name=MF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 0 {name=l_MF2_t lab=f1}
C {lab_pin.sym} 240 240 0 0 {name=l_MF2_g lab=ckb}
C {lab_pin.sym} 280 270 0 0 {name=l_MF2_u lab=m}
C {lab_pin.sym} 280 240 0 0 {name=l_MF2_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 370 0 0 {name=MF3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 340 0 0 {name=l_MF3_t lab=m}
C {lab_pin.sym} 240 370 0 0 {name=l_MF3_g lab=clk}
C {lab_pin.sym} 280 400 0 0 {name=l_MF3_u lab=f2}
C {lab_pin.sym} 280 370 0 0 {name=l_MF3_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 500 0 0 {name=MF4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 470 0 0 {name=l_MF4_t lab=f2}
C {lab_pin.sym} 240 500 0 0 {name=l_MF4_g lab=mb}
C {lab_pin.sym} 280 530 0 0 {name=l_MF4_u lab=vss}
C {lab_pin.sym} 280 500 0 0 {name=l_MF4_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -150 0 0 {name=MT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -180 0 0 {name=l_MT1_t lab=mb}
C {lab_pin.sym} 500 -150 0 0 {name=l_MT1_g lab=clk}
C {lab_pin.sym} 540 -120 0 0 {name=l_MT1_u lab=s}
C {lab_pin.sym} 540 -150 0 0 {name=l_MT1_b lab=vss}
T {slave switch, on while clk is high} 580 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -20 0 0 {name=MT2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -50 0 0 {name=l_MT2_t lab=s}
C {lab_pin.sym} 500 -20 0 0 {name=l_MT2_g lab=ckb}
C {lab_pin.sym} 540 10 0 0 {name=l_MT2_u lab=mb}
C {lab_pin.sym} 540 -20 0 0 {name=l_MT2_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 110 0 0 {name=MB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 80 0 0 {name=l_MB1_t lab=vdd}
C {lab_pin.sym} 500 110 0 0 {name=l_MB1_g lab=s}
C {lab_pin.sym} 540 140 0 0 {name=l_MB1_u lab=q}
C {lab_pin.sym} 540 110 0 0 {name=l_MB1_b lab=vdd}
T {output inverter: q equals d at the last rising edge} 580 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=MB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 0 {name=l_MB2_t lab=q}
C {lab_pin.sym} 500 240 0 0 {name=l_MB2_g lab=s}
C {lab_pin.sym} 540 270 0 0 {name=l_MB2_u lab=vss}
C {lab_pin.sym} 540 240 0 0 {name=l_MB2_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 370 0 0 {name=MG1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 340 0 0 {name=l_MG1_t lab=vdd}
C {lab_pin.sym} 500 370 0 0 {name=l_MG1_g lab=q}
C {lab_pin.sym} 540 400 0 0 {name=l_MG1_u lab=g1}
C {lab_pin.sym} 540 370 0 0 {name=l_MG1_b lab=vdd}
T {slave feedback, on while clk is low: the word is static} 580 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 500 0 0 {name=MG2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 470 0 0 {name=l_MG2_t lab=g1}
C {lab_pin.sym} 500 500 0 0 {name=l_MG2_g lab=clk}
C {lab_pin.sym} 540 530 0 0 {name=l_MG2_u lab=s}
C {lab_pin.sym} 540 500 0 0 {name=l_MG2_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -150 0 0 {name=MG3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -180 0 0 {name=l_MG3_t lab=s}
C {lab_pin.sym} 760 -150 0 0 {name=l_MG3_g lab=ckb}
C {lab_pin.sym} 800 -120 0 0 {name=l_MG3_u lab=g2}
C {lab_pin.sym} 800 -150 0 0 {name=l_MG3_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -20 0 0 {name=MG4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -50 0 0 {name=l_MG4_t lab=g2}
C {lab_pin.sym} 760 -20 0 0 {name=l_MG4_g lab=q}
C {lab_pin.sym} 800 10 0 0 {name=l_MG4_u lab=vss}
C {lab_pin.sym} 800 -20 0 0 {name=l_MG4_b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 110 0 0 {name=CW1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 780 80 0 0 {name=l_CW1_a lab=q}
C {lab_pin.sym} 780 140 0 0 {name=l_CW1_b lab=vss}
T {wire estimate, output to the cell edge} 840 80 0 0 0.2 0.2 {}
