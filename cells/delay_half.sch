v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p_in lab=in}
C {opin.sym} -300 -180 0 0 {name=p_out lab=out}
C {ipin.sym} -300 -160 0 0 {name=p_vbp lab=vbp}
C {ipin.sym} -300 -140 0 0 {name=p_vbn lab=vbn}
C {iopin.sym} -300 -120 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 -100 0 0 {name=p_vss lab=vss}
T {One inverter of delay_cell with doubled starve devices, the fractional stage of the launch path.} -300 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPS l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 0 {name=l_MPS_d lab=vp}
C {lab_pin.sym} -20 -150 0 0 {name=l_MPS_g lab=vbp}
C {lab_pin.sym} 20 -180 0 0 {name=l_MPS_s lab=vdd}
C {lab_pin.sym} 20 -150 0 0 {name=l_MPS_b lab=vdd}
T {starve, twice the delay_cell's} 60 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=MPI l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -20 0 0 {name=l_MPI_d lab=out}
C {lab_pin.sym} -20 -50 0 0 {name=l_MPI_g lab=in}
C {lab_pin.sym} 20 -80 0 0 {name=l_MPI_s lab=vp}
C {lab_pin.sym} 20 -50 0 0 {name=l_MPI_b lab=vdd}
T {switch as in delay_cell} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNI l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l_MNI_s lab=vn}
C {lab_pin.sym} -20 80 0 0 {name=l_MNI_g lab=in}
C {lab_pin.sym} 20 50 0 0 {name=l_MNI_d lab=out}
C {lab_pin.sym} 20 80 0 0 {name=l_MNI_b lab=vss}
T {switch as in delay_cell} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MNS l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l_MNS_s lab=vss}
C {lab_pin.sym} -20 180 0 0 {name=l_MNS_g lab=vbn}
C {lab_pin.sym} 20 150 0 0 {name=l_MNS_d lab=vn}
C {lab_pin.sym} 20 180 0 0 {name=l_MNS_b lab=vss}
T {starve, twice the delay_cell's} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 50 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 20 0 0 {name=l_CW1_a lab=out}
C {lab_pin.sym} 300 80 0 0 {name=l_CW1_b lab=vss}
T {wire estimate, as a tap} 320 50 0 0 0.2 0.2 {}
