* a test netlist in Magic's form, written for the finger-merging tests
.subckt pair in out vbp vdd vss
X0 vp vbp vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 vdd vbp vp vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 vp vbp vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.3p ps=2.2u w=2u l=0.13u pre_layout=0
X3 out in vp vdd sg13_lv_pmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X4 out in vss vss sg13_lv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=0.13u pre_layout=0
X5 out in vss vss sg13_lv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=1.5u l=0.13u pre_layout=0
X6 vss vss vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.5u l=0.13u pre_layout=0
C0 out vss 1.25f
C1 vp vdd 0.5f
.ends
