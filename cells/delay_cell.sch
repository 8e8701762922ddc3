v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p_in lab=in}
C {opin.sym} -300 -180 0 0 {name=p_mid lab=mid}
C {opin.sym} -300 -160 0 0 {name=p_out lab=out}
C {ipin.sym} -300 -140 0 0 {name=p_vbp lab=vbp}
C {ipin.sym} -300 -120 0 0 {name=p_vbn lab=vbn}
C {iopin.sym} -300 -100 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p_vss lab=vss}
T {Two starved inverters with both outputs tapped, so a stage is one inverter. A pair of plain inverters alone} -300 -340 0 0 0.2 0.2 {}
T {takes 50 ps at tt and 62 ps at ss (27 C, 1.2 V), so one LSB a pair could never reach 62.5 ps on ss.} -300 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPS1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 0 {name=l_MPS1_d lab=vp1}
C {lab_pin.sym} -20 -150 0 0 {name=l_MPS1_g lab=vbp}
C {lab_pin.sym} 20 -180 0 0 {name=l_MPS1_s lab=vdd}
C {lab_pin.sym} 20 -150 0 0 {name=l_MPS1_b lab=vdd}
T {starve, 3.2 times the switch: ss floor, and code 0 on the extracted line at ff} 60 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=MPI1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -20 0 0 {name=l_MPI1_d lab=mid}
C {lab_pin.sym} -20 -50 0 0 {name=l_MPI1_g lab=in}
C {lab_pin.sym} 20 -80 0 0 {name=l_MPI1_s lab=vp1}
C {lab_pin.sym} 20 -50 0 0 {name=l_MPI1_b lab=vdd}
T {switch, twice the NMOS for equal edges} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNI1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l_MNI1_s lab=vn1}
C {lab_pin.sym} -20 80 0 0 {name=l_MNI1_g lab=in}
C {lab_pin.sym} 20 50 0 0 {name=l_MNI1_d lab=mid}
C {lab_pin.sym} 20 80 0 0 {name=l_MNI1_b lab=vss}
T {switch: the floor and line power trade} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MNS1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l_MNS1_s lab=vss}
C {lab_pin.sym} -20 180 0 0 {name=l_MNS1_g lab=vbn}
C {lab_pin.sym} 20 150 0 0 {name=l_MNS1_d lab=vn1}
C {lab_pin.sym} 20 180 0 0 {name=l_MNS1_b lab=vss}
T {starve, 3.2 times the switch: ss floor, and code 0 on the extracted line at ff} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MPS2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -120 0 0 {name=l_MPS2_d lab=vp2}
C {lab_pin.sym} 580 -150 0 0 {name=l_MPS2_g lab=vbp}
C {lab_pin.sym} 620 -180 0 0 {name=l_MPS2_s lab=vdd}
C {lab_pin.sym} 620 -150 0 0 {name=l_MPS2_b lab=vdd}
T {as the first inverter} 660 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -50 0 0 {name=MPI2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -20 0 0 {name=l_MPI2_d lab=out}
C {lab_pin.sym} 580 -50 0 0 {name=l_MPI2_g lab=mid}
C {lab_pin.sym} 620 -80 0 0 {name=l_MPI2_s lab=vp2}
C {lab_pin.sym} 620 -50 0 0 {name=l_MPI2_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 80 0 0 {name=MNI2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 110 0 0 {name=l_MNI2_s lab=vn2}
C {lab_pin.sym} 580 80 0 0 {name=l_MNI2_g lab=mid}
C {lab_pin.sym} 620 50 0 0 {name=l_MNI2_d lab=out}
C {lab_pin.sym} 620 80 0 0 {name=l_MNI2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 180 0 0 {name=MNS2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 210 0 0 {name=l_MNS2_s lab=vss}
C {lab_pin.sym} 580 180 0 0 {name=l_MNS2_g lab=vbn}
C {lab_pin.sym} 620 150 0 0 {name=l_MNS2_d lab=vn2}
C {lab_pin.sym} 620 180 0 0 {name=l_MNS2_b lab=vss}
T {as the first inverter} 660 150 0 0 0.2 0.2 {}
