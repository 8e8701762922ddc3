v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=iref sim_pinnumber=1}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=code0 sim_pinnumber=2}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=code1 sim_pinnumber=3}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=code2 sim_pinnumber=4}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=code3 sim_pinnumber=5}
C {ipin.sym} -600 -100 0 0 {name=p6 lab=code4 sim_pinnumber=6}
C {opin.sym} -600 -60 0 0 {name=p7 lab=vbp sim_pinnumber=7}
C {opin.sym} -600 -20 0 0 {name=p8 lab=vbn sim_pinnumber=8}
C {iopin.sym} -600 20 0 0 {name=p9 lab=vdd sim_pinnumber=9}
C {iopin.sym} -600 60 0 0 {name=p10 lab=vss sim_pinnumber=10}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MCI l=0.3u w=6.353u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -70 0 0 {name=l2 sig_type=std_logic lab=nin}
C {lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=vss}
T {cascode, same width, short L} 140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNI l=2.0u w=6.353u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=nin}
C {lab_pin.sym} 20 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {6.35 units (six fingers of 1.06 um) carry what the two-diode supply term leaves of iref, about 11.3 uA at 1.2 V, so the 36-unit base puts code 0 on ff at 27 C, 1.2 V near 67 ps (reach_fast_end); the wider fingers scale every branch alike} 140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MNQ l=2.0u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 330 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 300 0 0 {name=l11 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1020 300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {cascode bias copy} 1140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=MPQ1 l=1.0u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -470 0 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 980 -500 0 0 {name=l15 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 -500 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {turnaround diode} 1140 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MPQ2 l=1.0u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -470 0 0 {name=l18 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -20 -500 0 0 {name=l19 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 -500 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {turnaround copy} 140 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNV l=4.0u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 330 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l23 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {weak diode sets vcas one overdrive above the unit Vgs} 140 290 0 0 0.2 0.2 {}
T {Each bit steers its current to vbp or to vdd, and no branch ever stops. Where vbp sits near 0.35 V (ss, 125 C, 1.08 V) a bit steered to vbp takes its cascode out of saturation and kicks vcas through it, which sets the cascode and mirror widths.} 2000 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=MSB l=0.13u w=18u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 -170 0 0 {name=l26 sig_type=std_logic lab=sB}
C {lab_pin.sym} 1980 -200 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {switch, always on, matches the bits} 2140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MCB l=0.3u w=36u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l29 sig_type=std_logic lab=sB}
C {lab_pin.sym} 2020 -70 0 0 {name=l30 sig_type=std_logic lab=nB}
C {lab_pin.sym} 1980 -100 0 0 {name=l31 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2020 -100 0 0 {name=l32 sig_type=std_logic lab=vss}
T {cascode, same width, short L} 2140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNB l=2.0u w=36u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l33 sig_type=std_logic lab=nB}
C {lab_pin.sym} 2020 30 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l35 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2020 0 0 0 {name=l36 sig_type=std_logic lab=vss}
T {base branch, 36 units: one code moves the current by at most 1/36, so the step holds dac_step with the line running at ff, 125 C, 1.32 V} 2140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -200 0 0 {name=MS0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 0 {name=l37 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3020 -170 0 0 {name=l38 sig_type=std_logic lab=s0}
C {lab_pin.sym} 2980 -200 0 0 {name=l39 sig_type=std_logic lab=en0}
C {lab_pin.sym} 3020 -200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {to vbp, 1 finger} 3140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -200 0 0 {name=MD0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -230 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 -170 0 0 {name=l42 sig_type=std_logic lab=s0}
C {lab_pin.sym} 3480 -200 0 0 {name=l43 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 3520 -200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {to vdd, 1 finger} 3640 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -100 0 0 {name=MC0 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 0 {name=l45 sig_type=std_logic lab=s0}
C {lab_pin.sym} 3020 -70 0 0 {name=l46 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2980 -100 0 0 {name=l47 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3020 -100 0 0 {name=l48 sig_type=std_logic lab=vss}
T {cascode, same width, short L} 3140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MN0 l=2.0u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l49 sig_type=std_logic lab=n0}
C {lab_pin.sym} 3020 30 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 0 0 0 {name=l51 sig_type=std_logic lab=iref}
C {lab_pin.sym} 3020 0 0 0 {name=l52 sig_type=std_logic lab=vss}
T {bit 0, 1 unit; every mirror unit is 1.0/2.0 um: twice the area of 0.7/1.4 for the bit weights, and its cascode narrow enough that vcas recovers from a 16-code step within 17 ns at ss, 125 C, 1.08 V} 3140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -200 0 0 {name=MS1 l=0.13u w=1.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -230 0 0 {name=l53 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4020 -170 0 0 {name=l54 sig_type=std_logic lab=s1}
C {lab_pin.sym} 3980 -200 0 0 {name=l55 sig_type=std_logic lab=en1}
C {lab_pin.sym} 4020 -200 0 0 {name=l56 sig_type=std_logic lab=vss}
T {to vbp, 2 fingers} 4140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -200 0 0 {name=MD1 l=0.13u w=1.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -230 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 -170 0 0 {name=l58 sig_type=std_logic lab=s1}
C {lab_pin.sym} 4480 -200 0 0 {name=l59 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 4520 -200 0 0 {name=l60 sig_type=std_logic lab=vss}
T {to vdd, 2 fingers} 4640 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -100 0 0 {name=MC1 l=0.3u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -130 0 0 {name=l61 sig_type=std_logic lab=s1}
C {lab_pin.sym} 4020 -70 0 0 {name=l62 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3980 -100 0 0 {name=l63 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 4020 -100 0 0 {name=l64 sig_type=std_logic lab=vss}
T {cascode, same width, short L} 4140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=MN1 l=2.0u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=l65 sig_type=std_logic lab=n1}
C {lab_pin.sym} 4020 30 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 0 0 0 {name=l67 sig_type=std_logic lab=iref}
C {lab_pin.sym} 4020 0 0 0 {name=l68 sig_type=std_logic lab=vss}
T {bit 1, 2 units} 4140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -200 0 0 {name=MS2 l=0.13u w=2.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -230 0 0 {name=l69 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 5020 -170 0 0 {name=l70 sig_type=std_logic lab=s2}
C {lab_pin.sym} 4980 -200 0 0 {name=l71 sig_type=std_logic lab=en2}
C {lab_pin.sym} 5020 -200 0 0 {name=l72 sig_type=std_logic lab=vss}
T {to vbp, 4 fingers} 5140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 -200 0 0 {name=MD2 l=0.13u w=2.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 -230 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5520 -170 0 0 {name=l74 sig_type=std_logic lab=s2}
C {lab_pin.sym} 5480 -200 0 0 {name=l75 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 5520 -200 0 0 {name=l76 sig_type=std_logic lab=vss}
T {to vdd, 4 fingers} 5640 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -100 0 0 {name=MC2 l=0.3u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -130 0 0 {name=l77 sig_type=std_logic lab=s2}
C {lab_pin.sym} 5020 -70 0 0 {name=l78 sig_type=std_logic lab=n2}
C {lab_pin.sym} 4980 -100 0 0 {name=l79 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 5020 -100 0 0 {name=l80 sig_type=std_logic lab=vss}
T {cascode, same width, short L} 5140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 0 0 0 {name=MN2 l=2.0u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -30 0 0 {name=l81 sig_type=std_logic lab=n2}
C {lab_pin.sym} 5020 30 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4980 0 0 0 {name=l83 sig_type=std_logic lab=iref}
C {lab_pin.sym} 5020 0 0 0 {name=l84 sig_type=std_logic lab=vss}
T {bit 2, 4 units} 5140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -200 0 0 {name=MS3 l=0.13u w=4.0u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -230 0 0 {name=l85 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 6020 -170 0 0 {name=l86 sig_type=std_logic lab=s3}
C {lab_pin.sym} 5980 -200 0 0 {name=l87 sig_type=std_logic lab=en3}
C {lab_pin.sym} 6020 -200 0 0 {name=l88 sig_type=std_logic lab=vss}
T {to vbp, 8 fingers} 6140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 -200 0 0 {name=MD3 l=0.13u w=4.0u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6520 -230 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6520 -170 0 0 {name=l90 sig_type=std_logic lab=s3}
C {lab_pin.sym} 6480 -200 0 0 {name=l91 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 6520 -200 0 0 {name=l92 sig_type=std_logic lab=vss}
T {to vdd, 8 fingers} 6640 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -100 0 0 {name=MC3 l=0.3u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -130 0 0 {name=l93 sig_type=std_logic lab=s3}
C {lab_pin.sym} 6020 -70 0 0 {name=l94 sig_type=std_logic lab=n3}
C {lab_pin.sym} 5980 -100 0 0 {name=l95 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 6020 -100 0 0 {name=l96 sig_type=std_logic lab=vss}
T {cascode, same width, short L} 6140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 0 0 0 {name=MN3 l=2.0u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -30 0 0 {name=l97 sig_type=std_logic lab=n3}
C {lab_pin.sym} 6020 30 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5980 0 0 0 {name=l99 sig_type=std_logic lab=iref}
C {lab_pin.sym} 6020 0 0 0 {name=l100 sig_type=std_logic lab=vss}
T {bit 3, 8 units} 6140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 -200 0 0 {name=MS4 l=0.13u w=8.0u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 -230 0 0 {name=l101 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 7020 -170 0 0 {name=l102 sig_type=std_logic lab=s4}
C {lab_pin.sym} 6980 -200 0 0 {name=l103 sig_type=std_logic lab=en4}
C {lab_pin.sym} 7020 -200 0 0 {name=l104 sig_type=std_logic lab=vss}
T {to vbp, 16 fingers} 7140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7500 -200 0 0 {name=MD4 l=0.13u w=8.0u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7520 -230 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7520 -170 0 0 {name=l106 sig_type=std_logic lab=s4}
C {lab_pin.sym} 7480 -200 0 0 {name=l107 sig_type=std_logic lab=cb4}
C {lab_pin.sym} 7520 -200 0 0 {name=l108 sig_type=std_logic lab=vss}
T {to vdd, 16 fingers} 7640 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 -100 0 0 {name=MC4 l=0.3u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 -130 0 0 {name=l109 sig_type=std_logic lab=s4}
C {lab_pin.sym} 7020 -70 0 0 {name=l110 sig_type=std_logic lab=n4}
C {lab_pin.sym} 6980 -100 0 0 {name=l111 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 7020 -100 0 0 {name=l112 sig_type=std_logic lab=vss}
T {cascode, same width, short L} 7140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 0 0 0 {name=MN4 l=2.0u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 -30 0 0 {name=l113 sig_type=std_logic lab=n4}
C {lab_pin.sym} 7020 30 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6980 0 0 0 {name=l115 sig_type=std_logic lab=iref}
C {lab_pin.sym} 7020 0 0 0 {name=l116 sig_type=std_logic lab=vss}
T {bit 4, 16 units} 7140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MPA0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 330 0 0 {name=l118 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 1980 300 0 0 {name=l119 sig_type=std_logic lab=code0}
C {lab_pin.sym} 2020 300 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {code buffer} 2140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MNA0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l121 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 2020 430 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 400 0 0 {name=l123 sig_type=std_logic lab=code0}
C {lab_pin.sym} 2020 400 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 300 0 0 {name=MPE0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 330 0 0 {name=l126 sig_type=std_logic lab=en0}
C {lab_pin.sym} 2480 300 0 0 {name=l127 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 2520 300 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=MNE0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 370 0 0 {name=l129 sig_type=std_logic lab=en0}
C {lab_pin.sym} 2520 430 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 400 0 0 {name=l131 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 2520 400 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 300 0 0 {name=MPA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 330 0 0 {name=l134 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 2980 300 0 0 {name=l135 sig_type=std_logic lab=code1}
C {lab_pin.sym} 3020 300 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {code buffer} 3140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l137 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 3020 430 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 400 0 0 {name=l139 sig_type=std_logic lab=code1}
C {lab_pin.sym} 3020 400 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 300 0 0 {name=MPE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 270 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 330 0 0 {name=l142 sig_type=std_logic lab=en1}
C {lab_pin.sym} 3480 300 0 0 {name=l143 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 3520 300 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 400 0 0 {name=MNE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 370 0 0 {name=l145 sig_type=std_logic lab=en1}
C {lab_pin.sym} 3520 430 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3480 400 0 0 {name=l147 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 3520 400 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 300 0 0 {name=MPA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 270 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 330 0 0 {name=l150 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 3980 300 0 0 {name=l151 sig_type=std_logic lab=code2}
C {lab_pin.sym} 4020 300 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {code buffer} 4140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 400 0 0 {name=MNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 370 0 0 {name=l153 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 4020 430 0 0 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 400 0 0 {name=l155 sig_type=std_logic lab=code2}
C {lab_pin.sym} 4020 400 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 300 0 0 {name=MPE2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 270 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 330 0 0 {name=l158 sig_type=std_logic lab=en2}
C {lab_pin.sym} 4480 300 0 0 {name=l159 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 4520 300 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 400 0 0 {name=MNE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 370 0 0 {name=l161 sig_type=std_logic lab=en2}
C {lab_pin.sym} 4520 430 0 0 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4480 400 0 0 {name=l163 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 4520 400 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 300 0 0 {name=MPA3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 270 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5020 330 0 0 {name=l166 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 4980 300 0 0 {name=l167 sig_type=std_logic lab=code3}
C {lab_pin.sym} 5020 300 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {code buffer} 5140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 400 0 0 {name=MNA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 370 0 0 {name=l169 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 5020 430 0 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4980 400 0 0 {name=l171 sig_type=std_logic lab=code3}
C {lab_pin.sym} 5020 400 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 300 0 0 {name=MPE3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 270 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5520 330 0 0 {name=l174 sig_type=std_logic lab=en3}
C {lab_pin.sym} 5480 300 0 0 {name=l175 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 5520 300 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 400 0 0 {name=MNE3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 370 0 0 {name=l177 sig_type=std_logic lab=en3}
C {lab_pin.sym} 5520 430 0 0 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5480 400 0 0 {name=l179 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 5520 400 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 300 0 0 {name=MPA4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 270 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6020 330 0 0 {name=l182 sig_type=std_logic lab=cb4}
C {lab_pin.sym} 5980 300 0 0 {name=l183 sig_type=std_logic lab=code4}
C {lab_pin.sym} 6020 300 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {code buffer} 6140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 400 0 0 {name=MNA4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 370 0 0 {name=l185 sig_type=std_logic lab=cb4}
C {lab_pin.sym} 6020 430 0 0 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5980 400 0 0 {name=l187 sig_type=std_logic lab=code4}
C {lab_pin.sym} 6020 400 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6500 300 0 0 {name=MPE4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6520 270 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6520 330 0 0 {name=l190 sig_type=std_logic lab=en4}
C {lab_pin.sym} 6480 300 0 0 {name=l191 sig_type=std_logic lab=cb4}
C {lab_pin.sym} 6520 300 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 400 0 0 {name=MNE4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6520 370 0 0 {name=l193 sig_type=std_logic lab=en4}
C {lab_pin.sym} 6520 430 0 0 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6480 400 0 0 {name=l195 sig_type=std_logic lab=cb4}
C {lab_pin.sym} 6520 400 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 8500 -200 0 0 {name=MPD l=0.13u w=3.875u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 -230 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8520 -170 0 0 {name=l198 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 8480 -200 0 0 {name=l199 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 8520 -200 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {vbp diode: its gm settles the starve gates within 20 ns; 1.25 times the width once set for a 5-unit mirror input} 8640 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8500 -500 0 0 {name=MPC l=0.13u w=3.875u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 -530 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8520 -470 0 0 {name=l202 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 8480 -500 0 0 {name=l203 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 8520 -500 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {copy into the vbn diode, the whole vbp current: vbn settles last without it} 8640 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8500 100 0 0 {name=MND l=0.13u w=1.94u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8520 70 0 0 {name=l205 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 8520 130 0 0 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8480 100 0 0 {name=l207 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 8520 100 0 0 {name=l208 sig_type=std_logic lab=vss}
T {vbn diode, 1.25 times the 5-unit width as the vbp diode} 8640 90 0 0 0.2 0.2 {}
T {Supply term: a current that grows with vdd is taken from the mirror input, so the starving current falls as vdd rises} 0 700 0 0 0.2 0.2 {}
T {and rises as vdd falls, against the floor's own supply slope. The mirror input keeps about 11.3 uA of iref at 1.2 V.} 0 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 850 0 0 {name=RS w=0.5e-6 l=26e-6 model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 0 820 0 0 {name=l_RS_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 880 0 0 {name=l_RS_m sig_type=std_logic lab=vsup}
T {rppd, flat over temperature: sets most of the supply-term slope, with the two diodes' own 1/gm} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MRT l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l_MRT_d sig_type=std_logic lab=vsup}
C {lab_pin.sym} -20 1000 0 0 {name=l_MRT_g sig_type=std_logic lab=vsup}
C {lab_pin.sym} 20 1030 0 0 {name=l_MRT_s sig_type=std_logic lab=vmid}
C {lab_pin.sym} 20 1000 0 0 {name=l_MRT_b sig_type=std_logic lab=vss}
T {upper diode: the term sees vdd less two Vgs, so it takes less of iref for the same slope and depends less on the rppd sheet resistance} 60 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1150 0 0 {name=MRD l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1120 0 0 {name=l_MRD_d sig_type=std_logic lab=vmid}
C {lab_pin.sym} -20 1150 0 0 {name=l_MRD_g sig_type=std_logic lab=vmid}
C {lab_pin.sym} 20 1180 0 0 {name=l_MRD_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1150 0 0 {name=l_MRD_b sig_type=std_logic lab=vss}
T {diodes wide so that their Vgs falls with temperature: the starving current rises when cold; on ff their lower Vgs takes more of iref, against the line's own speed} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MRS l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l_MRS_d sig_type=std_logic lab=iref}
C {lab_pin.sym} 480 1000 0 0 {name=l_MRS_g sig_type=std_logic lab=vmid}
C {lab_pin.sym} 520 1030 0 0 {name=l_MRS_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1000 0 0 {name=l_MRS_b sig_type=std_logic lab=vss}
T {takes the supply term from the iref node, so every branch scales alike} 560 990 0 0 0.2 0.2 {}
