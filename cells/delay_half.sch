v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in sim_pinnumber=1}
C {opin.sym} -400 -160 0 0 {name=p2 lab=out sim_pinnumber=2}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=vbp sim_pinnumber=3}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=vbn sim_pinnumber=4}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vdd sim_pinnumber=5}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vss sim_pinnumber=6}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPS1 l=0.15u w=10.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -90 0 0 {name=l2 sig_type=std_logic lab=vp1}
C {lab_pin.sym} -20 -120 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -120 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {starve, two fingers of the line's device, half the delay} 140 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MPI1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l5 sig_type=std_logic lab=vp1}
C {lab_pin.sym} 20 -10 0 0 {name=l6 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 -40 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -40 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {inverter, drives one gate pair} 140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 90 0 0 {name=l10 sig_type=std_logic lab=vn1}
C {lab_pin.sym} -20 60 0 0 {name=l11 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 60 0 0 {name=l12 sig_type=std_logic lab=vss}
T {inverter, drives one gate pair} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MNS1 l=0.15u w=10.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l13 sig_type=std_logic lab=vn1}
C {lab_pin.sym} 20 170 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 140 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 140 0 0 {name=l16 sig_type=std_logic lab=vss}
T {starve, two fingers of the line's device, half the delay} 140 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -120 0 0 {name=MPS2 l=0.15u w=10.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -150 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -90 0 0 {name=l18 sig_type=std_logic lab=vp2}
C {lab_pin.sym} 880 -120 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 -120 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {starve, two fingers of the line's device, half the delay} 1040 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -40 0 0 {name=MPI2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 0 {name=l21 sig_type=std_logic lab=vp2}
C {lab_pin.sym} 920 -10 0 0 {name=l22 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 -40 0 0 {name=l23 sig_type=std_logic lab=mid}
C {lab_pin.sym} 920 -40 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {inverter, drives the tap: next stage, two flip-flops, wire} 1040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=MNI2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 90 0 0 {name=l26 sig_type=std_logic lab=vn2}
C {lab_pin.sym} 880 60 0 0 {name=l27 sig_type=std_logic lab=mid}
C {lab_pin.sym} 920 60 0 0 {name=l28 sig_type=std_logic lab=vss}
T {inverter, drives the tap: next stage, two flip-flops, wire} 1040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 140 0 0 {name=MNS2 l=0.15u w=10.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 110 0 0 {name=l29 sig_type=std_logic lab=vn2}
C {lab_pin.sym} 920 170 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 140 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 140 0 0 {name=l32 sig_type=std_logic lab=vss}
T {starve, two fingers of the line's device, half the delay} 1040 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 300 0 0 {name=CW1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l33 sig_type=std_logic lab=mid}
C {lab_pin.sym} 300 330 0 0 {name=l34 sig_type=std_logic lab=vss}
T {wire estimate, mid node} 320 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l35 sig_type=std_logic lab=out}
C {lab_pin.sym} 1200 330 0 0 {name=l36 sig_type=std_logic lab=vss}
T {wire estimate, tap to both banks} 1220 290 0 0 0.2 0.2 {}
