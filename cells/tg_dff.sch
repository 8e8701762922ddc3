v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p_d lab=d}
C {ipin.sym} -300 -180 0 0 {name=p_clk lab=clk}
C {ipin.sym} -300 -160 0 0 {name=p_ckb lab=ckb}
C {ipin.sym} -300 -140 0 0 {name=p_ckd lab=ckd}
C {opin.sym} -300 -120 0 0 {name=p_q lab=q}
C {iopin.sym} -300 -100 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p_vss lab=vss}
T {transmission-gate master-slave flip-flop for sampling one tap, q inverted} -300 -360 0 0 0.2 0.2 {}
T {The clock phases come from the leaf: clk, ckb one gate later and ckd two gates later.} -300 -340 0 0 0.2 0.2 {}
T {The master switch's N half takes ckb and its P half ckd. The master feedback takes the same} -300 -320 0 0 0.2 0.2 {}
T {two phases, so it turns on only as the switch turns off, and rising and falling taps are} -300 -300 0 0 0.2 0.2 {}
T {decided alike. The tap drives only the gates of MI1 and MI2, so its load does not depend} -300 -280 0 0 0.2 0.2 {}
T {on the clock phase.} -300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MI1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l_MI1_t lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=l_MI1_g lab=d}
C {lab_pin.sym} 20 -120 0 0 {name=l_MI1_u lab=dn}
C {lab_pin.sym} 20 -150 0 0 {name=l_MI1_b lab=vdd}
T {tap inverter, minimum N: the tap sees two small gates in either clock phase; the master toggles with the tap while idle, so it is small for power} 40 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=MI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 0 {name=l_MI2_t lab=dn}
C {lab_pin.sym} -20 -20 0 0 {name=l_MI2_g lab=d}
C {lab_pin.sym} 20 10 0 0 {name=l_MI2_u lab=vss}
C {lab_pin.sym} 20 -20 0 0 {name=l_MI2_b lab=vss}
T {PMOS 2.7 times N: dn rises through the master switch more slowly than it falls, and 0.4 um decides rising and falling taps within 1.6 ps (tt), 0.9 ps (ss) and 6 ps (ff) when driven through 1 kohm with 80 ps edges, not the line's own taps; 0.35 um and 0.45 um split them by 14 and 10 ps on ss} 40 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=MS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 80 0 0 {name=l_MS1_t lab=dn}
C {lab_pin.sym} -20 110 0 0 {name=l_MS1_g lab=ckb}
C {lab_pin.sym} 20 140 0 0 {name=l_MS1_u lab=m}
C {lab_pin.sym} 20 110 0 0 {name=l_MS1_b lab=vss}
T {master switch N half, cut by ckb falling; 0.6 um so m follows the tap inverter} 40 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MS2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l_MS2_t lab=dn}
C {lab_pin.sym} -20 240 0 0 {name=l_MS2_g lab=ckd}
C {lab_pin.sym} 20 270 0 0 {name=l_MS2_u lab=m}
C {lab_pin.sym} 20 240 0 0 {name=l_MS2_b lab=vdd}
T {P half on ckd, one gate later, narrower so both halves cut alike} 40 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 370 0 0 {name=MA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 340 0 0 {name=l_MA1_t lab=vdd}
C {lab_pin.sym} -20 370 0 0 {name=l_MA1_g lab=m}
C {lab_pin.sym} 20 400 0 0 {name=l_MA1_u lab=mb}
C {lab_pin.sym} 20 370 0 0 {name=l_MA1_b lab=vdd}
T {decision inverter, trip point near vdd/2, minimum N: it toggles at 500 MHz while the master is open} 40 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -150 0 0 {name=MA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -180 0 0 {name=l_MA2_t lab=mb}
C {lab_pin.sym} 240 -150 0 0 {name=l_MA2_g lab=m}
C {lab_pin.sym} 280 -120 0 0 {name=l_MA2_u lab=vss}
C {lab_pin.sym} 280 -150 0 0 {name=l_MA2_b lab=vss}
T {half the PMOS for the same trip point} 300 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -20 0 0 {name=MF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -50 0 0 {name=l_MF1_t lab=vdd}
C {lab_pin.sym} 240 -20 0 0 {name=l_MF1_g lab=mb}
C {lab_pin.sym} 280 10 0 0 {name=l_MF1_u lab=f1}
C {lab_pin.sym} 280 -20 0 0 {name=l_MF1_b lab=vdd}
T {master feedback, minimum: it only holds m} 300 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 110 0 0 {name=MF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 80 0 0 {name=l_MF2_t lab=f1}
C {lab_pin.sym} 240 110 0 0 {name=l_MF2_g lab=ckb}
C {lab_pin.sym} 280 140 0 0 {name=l_MF2_u lab=m}
C {lab_pin.sym} 280 110 0 0 {name=l_MF2_b lab=vdd}
T {minimum, on ckb: it turns on as the N half turns off} 300 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 240 0 0 {name=MF3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 0 {name=l_MF3_t lab=m}
C {lab_pin.sym} 240 240 0 0 {name=l_MF3_g lab=ckd}
C {lab_pin.sym} 280 270 0 0 {name=l_MF3_u lab=f2}
C {lab_pin.sym} 280 240 0 0 {name=l_MF3_b lab=vss}
T {minimum, on ckd: it turns on as the P half turns off} 300 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 370 0 0 {name=MF4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 340 0 0 {name=l_MF4_t lab=f2}
C {lab_pin.sym} 240 370 0 0 {name=l_MF4_g lab=mb}
C {lab_pin.sym} 280 400 0 0 {name=l_MF4_u lab=vss}
C {lab_pin.sym} 280 370 0 0 {name=l_MF4_b lab=vss}
T {minimum, holds m low} 300 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -150 0 0 {name=MT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -180 0 0 {name=l_MT1_t lab=mb}
C {lab_pin.sym} 500 -150 0 0 {name=l_MT1_g lab=clk}
C {lab_pin.sym} 540 -120 0 0 {name=l_MT1_u lab=s}
C {lab_pin.sym} 540 -150 0 0 {name=l_MT1_b lab=vss}
T {slave switch N half, on while clk is high} 560 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -20 0 0 {name=MT2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -50 0 0 {name=l_MT2_t lab=mb}
C {lab_pin.sym} 500 -20 0 0 {name=l_MT2_g lab=ckb}
C {lab_pin.sym} 540 10 0 0 {name=l_MT2_u lab=s}
C {lab_pin.sym} 540 -20 0 0 {name=l_MT2_b lab=vdd}
T {slave switch P half, twice N for a full level} 560 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 110 0 0 {name=MB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 80 0 0 {name=l_MB1_t lab=vdd}
C {lab_pin.sym} 500 110 0 0 {name=l_MB1_g lab=s}
C {lab_pin.sym} 540 140 0 0 {name=l_MB1_u lab=q}
C {lab_pin.sym} 540 110 0 0 {name=l_MB1_b lab=vdd}
T {output inverter, drives one kit gate and the restore} 560 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=MB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 0 {name=l_MB2_t lab=q}
C {lab_pin.sym} 500 240 0 0 {name=l_MB2_g lab=s}
C {lab_pin.sym} 540 270 0 0 {name=l_MB2_u lab=vss}
C {lab_pin.sym} 540 240 0 0 {name=l_MB2_b lab=vss}
T {half the PMOS for equal edges} 560 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 370 0 0 {name=MG1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 340 0 0 {name=l_MG1_t lab=vdd}
C {lab_pin.sym} 500 370 0 0 {name=l_MG1_g lab=q}
C {lab_pin.sym} 540 400 0 0 {name=l_MG1_u lab=g1}
C {lab_pin.sym} 540 370 0 0 {name=l_MG1_b lab=vdd}
T {slave feedback, minimum: it only holds s} 560 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -150 0 0 {name=MG2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -180 0 0 {name=l_MG2_t lab=g1}
C {lab_pin.sym} 760 -150 0 0 {name=l_MG2_g lab=clk}
C {lab_pin.sym} 800 -120 0 0 {name=l_MG2_u lab=s}
C {lab_pin.sym} 800 -150 0 0 {name=l_MG2_b lab=vdd}
T {minimum, on while clk is low} 820 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -20 0 0 {name=MG3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -50 0 0 {name=l_MG3_t lab=s}
C {lab_pin.sym} 760 -20 0 0 {name=l_MG3_g lab=ckb}
C {lab_pin.sym} 800 10 0 0 {name=l_MG3_u lab=g2}
C {lab_pin.sym} 800 -20 0 0 {name=l_MG3_b lab=vss}
T {minimum, on while clk is low} 820 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 110 0 0 {name=MG4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 80 0 0 {name=l_MG4_t lab=g2}
C {lab_pin.sym} 760 110 0 0 {name=l_MG4_g lab=q}
C {lab_pin.sym} 800 140 0 0 {name=l_MG4_u lab=vss}
C {lab_pin.sym} 800 110 0 0 {name=l_MG4_b lab=vss}
T {minimum, holds s low} 820 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 240 0 0 {name=CW1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 780 210 0 0 {name=l_CW1_a lab=q}
C {lab_pin.sym} 780 270 0 0 {name=l_CW1_b lab=vss}
T {wire estimate, output to the cell edge} 820 190 0 0 0.15 0.15 {}
