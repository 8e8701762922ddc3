* Standard-cell loads for a sampled word: one sg13g2_inv_1 input on each bit
.subckt word_load b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19
+ b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34 b35 b36 b37 b38 b39 vdd vss
xload0 out0 b0 vdd vss sg13g2_inv_1
xload1 out1 b1 vdd vss sg13g2_inv_1
xload2 out2 b2 vdd vss sg13g2_inv_1
xload3 out3 b3 vdd vss sg13g2_inv_1
xload4 out4 b4 vdd vss sg13g2_inv_1
xload5 out5 b5 vdd vss sg13g2_inv_1
xload6 out6 b6 vdd vss sg13g2_inv_1
xload7 out7 b7 vdd vss sg13g2_inv_1
xload8 out8 b8 vdd vss sg13g2_inv_1
xload9 out9 b9 vdd vss sg13g2_inv_1
xload10 out10 b10 vdd vss sg13g2_inv_1
xload11 out11 b11 vdd vss sg13g2_inv_1
xload12 out12 b12 vdd vss sg13g2_inv_1
xload13 out13 b13 vdd vss sg13g2_inv_1
xload14 out14 b14 vdd vss sg13g2_inv_1
xload15 out15 b15 vdd vss sg13g2_inv_1
xload16 out16 b16 vdd vss sg13g2_inv_1
xload17 out17 b17 vdd vss sg13g2_inv_1
xload18 out18 b18 vdd vss sg13g2_inv_1
xload19 out19 b19 vdd vss sg13g2_inv_1
xload20 out20 b20 vdd vss sg13g2_inv_1
xload21 out21 b21 vdd vss sg13g2_inv_1
xload22 out22 b22 vdd vss sg13g2_inv_1
xload23 out23 b23 vdd vss sg13g2_inv_1
xload24 out24 b24 vdd vss sg13g2_inv_1
xload25 out25 b25 vdd vss sg13g2_inv_1
xload26 out26 b26 vdd vss sg13g2_inv_1
xload27 out27 b27 vdd vss sg13g2_inv_1
xload28 out28 b28 vdd vss sg13g2_inv_1
xload29 out29 b29 vdd vss sg13g2_inv_1
xload30 out30 b30 vdd vss sg13g2_inv_1
xload31 out31 b31 vdd vss sg13g2_inv_1
xload32 out32 b32 vdd vss sg13g2_inv_1
xload33 out33 b33 vdd vss sg13g2_inv_1
xload34 out34 b34 vdd vss sg13g2_inv_1
xload35 out35 b35 vdd vss sg13g2_inv_1
xload36 out36 b36 vdd vss sg13g2_inv_1
xload37 out37 b37 vdd vss sg13g2_inv_1
xload38 out38 b38 vdd vss sg13g2_inv_1
xload39 out39 b39 vdd vss sg13g2_inv_1
.ends word_load
