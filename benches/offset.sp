* offset: start and stop together at eight phases over one LSB, the macro at a fixed code with no logic
.include spice/delay_line.spice
.include spice/tree.spice
.include spice/bank.spice
.include spice/achtic.spice
.include benches/word_load.spice

* Near the typical trimmed code of the schematic (the line runs 62.9 ps a stage at code 10). The offset hardly
* moves with code and is read in this run's own LSB.
.param code=10

vsupply vdd 0 {vdd}
vclk_ref clk_ref_source 0 pulse(0 {vdd} 0 50p 50p 0.95n 2n)
rclk_ref clk_ref_source clk_ref 50
iref vdd iref 20u
vcode0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*floor(code/16)}

* Event k at 5 ns + 2.5 ns k + k LSB / 8, each pin high 1.2 ns and low 1.3 ns; each pin has its own 50 ohm source
* with the same waveform.
.func ev(k) {5n + k*2.5n + k*7.8125p}
vstart start_source 0 pwl(0 0
+ {ev(0)} 0 {ev(0)+50p} {vdd} {ev(0)+1.2n} {vdd} {ev(0)+1.25n} 0
+ {ev(1)} 0 {ev(1)+50p} {vdd} {ev(1)+1.2n} {vdd} {ev(1)+1.25n} 0
+ {ev(2)} 0 {ev(2)+50p} {vdd} {ev(2)+1.2n} {vdd} {ev(2)+1.25n} 0
+ {ev(3)} 0 {ev(3)+50p} {vdd} {ev(3)+1.2n} {vdd} {ev(3)+1.25n} 0
+ {ev(4)} 0 {ev(4)+50p} {vdd} {ev(4)+1.2n} {vdd} {ev(4)+1.25n} 0
+ {ev(5)} 0 {ev(5)+50p} {vdd} {ev(5)+1.2n} {vdd} {ev(5)+1.25n} 0
+ {ev(6)} 0 {ev(6)+50p} {vdd} {ev(6)+1.2n} {vdd} {ev(6)+1.25n} 0
+ {ev(7)} 0 {ev(7)+50p} {vdd} {ev(7)+1.2n} {vdd} {ev(7)+1.25n} 0)
rstart start_source start 50
vstop stop_source 0 pwl(0 0
+ {ev(0)} 0 {ev(0)+50p} {vdd} {ev(0)+1.2n} {vdd} {ev(0)+1.25n} 0
+ {ev(1)} 0 {ev(1)+50p} {vdd} {ev(1)+1.2n} {vdd} {ev(1)+1.25n} 0
+ {ev(2)} 0 {ev(2)+50p} {vdd} {ev(2)+1.2n} {vdd} {ev(2)+1.25n} 0
+ {ev(3)} 0 {ev(3)+50p} {vdd} {ev(3)+1.2n} {vdd} {ev(3)+1.25n} 0
+ {ev(4)} 0 {ev(4)+50p} {vdd} {ev(4)+1.2n} {vdd} {ev(4)+1.25n} 0
+ {ev(5)} 0 {ev(5)+50p} {vdd} {ev(5)+1.2n} {vdd} {ev(5)+1.25n} 0
+ {ev(6)} 0 {ev(6)+50p} {vdd} {ev(6)+1.2n} {vdd} {ev(6)+1.25n} 0
+ {ev(7)} 0 {ev(7)+50p} {vdd} {ev(7)+1.2n} {vdd} {ev(7)+1.25n} 0)
rstop stop_source stop 50

xdut clk_ref start stop iref code0 code1 code2 code3 code4 0 0 0
+ ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15 ts16 ts17 ts18 ts19
+ ts20 ts21 ts22 ts23 ts24 ts25 ts26 ts27 ts28 ts29 ts30 ts31 ts32 ts33 ts34 ts35 ts36 ts37 ts38 ts39
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19
+ tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36 tp37 tp38 tp39
+ tw clk_count ev_start ev_stop vdd 0 achtic
xload_ts ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15 ts16 ts17 ts18 ts19
+ ts20 ts21 ts22 ts23 ts24 ts25 ts26 ts27 ts28 ts29 ts30 ts31 ts32 ts33 ts34 ts35 ts36 ts37 ts38 ts39 vdd 0 word_load
xload_tp tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19
+ tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36 tp37 tp38 tp39 vdd 0 word_load
xload_tw tw_load tw vdd 0 sg13g2_inv_1
xload_count count_load clk_count vdd 0 sg13g2_inv_1
xload_ev_start ev_start_load ev_start vdd 0 sg13g2_inv_1
xload_ev_stop ev_stop_load ev_stop vdd 0 sg13g2_inv_1

.control
set num_threads=1
save start ev_start ev_stop xdut.tap1 xdut.tap39
+ ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15 ts16 ts17 ts18 ts19
+ ts20 ts21 ts22 ts23 ts24 ts25 ts26 ts27 ts28 ts29 ts30 ts31 ts32 ts33 ts34 ts35 ts36 ts37 ts38 ts39
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19
+ tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36 tp37 tp38 tp39
tran 0.1n 25n 0 5p
wrdata offset_edges.txt start ev_start ev_stop xdut.tap1 xdut.tap39
linearize
wrdata offset_words.txt
+ ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15 ts16 ts17 ts18 ts19
+ ts20 ts21 ts22 ts23 ts24 ts25 ts26 ts27 ts28 ts29 ts30 ts31 ts32 ts33 ts34 ts35 ts36 ts37 ts38 ts39
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19
+ tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36 tp37 tp38 tp39
.endc
.end
