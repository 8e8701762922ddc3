v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p_clk_ref lab=clk_ref}
C {opin.sym} -600 -280 0 0 {name=p_out lab=out}
C {iopin.sym} -600 -260 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -240 0 0 {name=p_vss lab=vss}
T {Copy of the launch path's static gates and of one tree branch, so that the edge reaching the line} -600 -400 0 0 0.2 0.2 {}
T {and the edge reaching the start flip-flops lose the same delay at every corner.} -600 -380 0 0 0.2 0.2 {}
C {gate_and.sym} 0 0 0 0 {name=XGATE}
C {lab_pin.sym} -80 10 0 0 {name=l_XGATE_1 lab=clk_ref}
C {lab_pin.sym} -80 30 0 0 {name=l_XGATE_2 lab=vdd}
C {lab_pin.sym} -80 50 0 0 {name=l_XGATE_3 lab=vdd}
C {lab_pin.sym} 80 70 0 0 {name=l_XGATE_4 lab=gated}
C {lab_pin.sym} -80 90 0 0 {name=l_XGATE_5 lab=vdd}
C {lab_pin.sym} -80 110 0 0 {name=l_XGATE_6 lab=vss}
T {same gate as the launch path's} 0 -40 0 0 0.2 0.2 {}
C {mux2.sym} 250 0 0 0 {name=XMUX}
C {lab_pin.sym} 170 10 0 0 {name=l_XMUX_1 lab=gated}
C {lab_pin.sym} 170 30 0 0 {name=l_XMUX_2 lab=vss}
C {lab_pin.sym} 170 50 0 0 {name=l_XMUX_3 lab=vdd}
C {lab_pin.sym} 330 70 0 0 {name=l_XMUX_4 lab=muxed}
C {lab_pin.sym} 170 90 0 0 {name=l_XMUX_5 lab=vdd}
C {lab_pin.sym} 170 110 0 0 {name=l_XMUX_6 lab=vss}
T {same mux, held on its trim input} 250 -40 0 0 0.2 0.2 {}
C {tree_buf.sym} 500 0 0 0 {name=XROOT}
C {lab_pin.sym} 420 10 0 0 {name=l_XROOT_1 lab=muxed}
C {lab_pin.sym} 580 30 0 0 {name=l_XROOT_2 lab=root}
C {lab_pin.sym} 420 50 0 0 {name=l_XROOT_3 lab=vdd}
C {lab_pin.sym} 420 70 0 0 {name=l_XROOT_4 lab=vss}
T {root, with a dummy second branch} 500 -40 0 0 0.2 0.2 {}
C {tree_buf.sym} 500 200 0 0 {name=XROOT_DUMMY}
C {lab_pin.sym} 420 210 0 0 {name=l_XROOT_DUMMY_1 lab=root}
C {lab_pin.sym} 580 230 0 0 {name=l_XROOT_DUMMY_2 lab=root_dummy}
C {lab_pin.sym} 420 250 0 0 {name=l_XROOT_DUMMY_3 lab=vdd}
C {lab_pin.sym} 420 270 0 0 {name=l_XROOT_DUMMY_4 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 400 0 0 {name=CWR model=cparasitic C=14f spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l_CWR_a lab=root}
C {lab_pin.sym} 500 430 0 0 {name=l_CWR_b lab=vss}
T {wire estimate} 500 360 0 0 0.2 0.2 {}
C {tree_buf.sym} 750 0 0 0 {name=XMID}
C {lab_pin.sym} 670 10 0 0 {name=l_XMID_1 lab=root}
C {lab_pin.sym} 830 30 0 0 {name=l_XMID_2 lab=mid}
C {lab_pin.sym} 670 50 0 0 {name=l_XMID_3 lab=vdd}
C {lab_pin.sym} 670 70 0 0 {name=l_XMID_4 lab=vss}
T {second level} 750 -40 0 0 0.2 0.2 {}
C {tree_buf.sym} 750 200 0 0 {name=XMID_DUMMY}
C {lab_pin.sym} 670 210 0 0 {name=l_XMID_DUMMY_1 lab=mid}
C {lab_pin.sym} 830 230 0 0 {name=l_XMID_DUMMY_2 lab=mid_dummy}
C {lab_pin.sym} 670 250 0 0 {name=l_XMID_DUMMY_3 lab=vdd}
C {lab_pin.sym} 670 270 0 0 {name=l_XMID_DUMMY_4 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 400 0 0 {name=CWM model=cparasitic C=7f spiceprefix=X}
C {lab_pin.sym} 750 370 0 0 {name=l_CWM_a lab=mid}
C {lab_pin.sym} 750 430 0 0 {name=l_CWM_b lab=vss}
T {wire estimate} 750 360 0 0 0.2 0.2 {}
C {tree_buf.sym} 1000 0 0 0 {name=XLOW}
C {lab_pin.sym} 920 10 0 0 {name=l_XLOW_1 lab=mid}
C {lab_pin.sym} 1080 30 0 0 {name=l_XLOW_2 lab=low}
C {lab_pin.sym} 920 50 0 0 {name=l_XLOW_3 lab=vdd}
C {lab_pin.sym} 920 70 0 0 {name=l_XLOW_4 lab=vss}
T {third level} 1000 -40 0 0 0.2 0.2 {}
C {tree_leaf.sym} 1000 200 0 0 {name=XLOW_DUMMY}
C {lab_pin.sym} 920 210 0 0 {name=l_XLOW_DUMMY_1 lab=low}
C {lab_pin.sym} 1080 230 0 0 {name=l_XLOW_DUMMY_2 lab=low_dummy}
C {lab_pin.sym} 1080 250 0 0 {name=l_XLOW_DUMMY_3 lab=low_dummy_b}
C {lab_pin.sym} 1080 270 0 0 {name=l_XLOW_DUMMY_4 lab=low_dummy_d}
C {lab_pin.sym} 920 290 0 0 {name=l_XLOW_DUMMY_5 lab=vdd}
C {lab_pin.sym} 920 310 0 0 {name=l_XLOW_DUMMY_6 lab=vss}
T {the other leaf of the pair} 1000 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 400 0 0 {name=CWL model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l_CWL_a lab=low}
C {lab_pin.sym} 1000 430 0 0 {name=l_CWL_b lab=vss}
T {wire estimate} 1000 360 0 0 0.2 0.2 {}
C {tree_leaf.sym} 1250 0 0 0 {name=XLEAF}
C {lab_pin.sym} 1170 10 0 0 {name=l_XLEAF_1 lab=low}
C {lab_pin.sym} 1330 30 0 0 {name=l_XLEAF_2 lab=out}
C {lab_pin.sym} 1330 50 0 0 {name=l_XLEAF_3 lab=leaf_ckb}
C {lab_pin.sym} 1330 70 0 0 {name=l_XLEAF_4 lab=leaf_ckd}
C {lab_pin.sym} 1170 90 0 0 {name=l_XLEAF_5 lab=vdd}
C {lab_pin.sym} 1170 110 0 0 {name=l_XLEAF_6 lab=vss}
T {leaf; the line input takes the place of its flip-flop clocks, 4 ps later than a bank leaf at tt} 1250 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 400 0 0 {name=CWO model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1250 370 0 0 {name=l_CWO_a lab=out}
C {lab_pin.sym} 1250 430 0 0 {name=l_CWO_b lab=vss}
T {wire estimate} 1250 360 0 0 0.2 0.2 {}
C {in_buf.sym} 1750 0 0 0 {name=XEV_DUMMY}
C {lab_pin.sym} 1670 10 0 0 {name=l_XEV_DUMMY_1 lab=out}
C {lab_pin.sym} 1830 30 0 0 {name=l_XEV_DUMMY_2 lab=ev_dummy}
C {lab_pin.sym} 1670 50 0 0 {name=l_XEV_DUMMY_3 lab=vdd}
C {lab_pin.sym} 1670 70 0 0 {name=l_XEV_DUMMY_4 lab=vss}
T {as the event buffer on a bank leaf} 1750 -40 0 0 0.2 0.2 {}
