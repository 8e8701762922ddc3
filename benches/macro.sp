* macro: trim search through d_cosim, then conversions of 1.3 ns across the clock period
.include spice/tree.spice
.include spice/bank.spice
.include spice/achtic.spice
.include benches/word_load.spice

* A 1 ohm source resistance: with an ideal supply the transient can stop on 'timestep too small'.
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 1

* clocks through 50 ohm; clk_search rises on falling edges of clk_ref
vclk_ref clk_ref_source 0 pulse(0 {vdd} 0 50p 50p 0.95n 2n)
rclk_ref clk_ref_source clk_ref 50
vclk_search clk_search_source 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)
rclk_search clk_search_source clk_search 50

* reset, trim request, fuses at 00000
vreset reset_source 0 pwl(0 0 1.5n 0 1.55n {vdd})
rreset reset_source rst_n 50
vtrim trim_source 0 pwl(0 0 2n 0 2.05n {vdd} 50n {vdd} 50.05n 0)
rtrim trim_source start_trim 50

* reference current into the pin
iref vdd iref 20u

* Sixteen conversions of 1.3 ns in 3 ns slots from t0. Slot k starts at t0 + 3 ns k + o_k, so its phase to the
* 2 ns clock is place p (0 to 7) times 250 ps, and slots k and k + 2 of a pair differ by half a nominal LSB, so
* each pair spans one LSB. The offsets never fall from one slot to the next, so each pin stays low at least
* 1.75 ns and every word is read before its bank's next event.
.param t0=196n
.param o0=0p o1=0p o2=31.25p o3=31.25p o4=250p o5=250p o6=281.25p o7=281.25p
.param o8=500p o9=500p o10=531.25p o11=531.25p o12=750p o13=750p o14=781.25p o15=781.25p
.func st(k, o) {t0 + k*3n + o}
vstart start_source 0 pwl(0 0
+ {st(0,o0)} 0 {st(0,o0)+50p} {vdd} {st(0,o0)+1.2n} {vdd} {st(0,o0)+1.25n} 0
+ {st(1,o1)} 0 {st(1,o1)+50p} {vdd} {st(1,o1)+1.2n} {vdd} {st(1,o1)+1.25n} 0
+ {st(2,o2)} 0 {st(2,o2)+50p} {vdd} {st(2,o2)+1.2n} {vdd} {st(2,o2)+1.25n} 0
+ {st(3,o3)} 0 {st(3,o3)+50p} {vdd} {st(3,o3)+1.2n} {vdd} {st(3,o3)+1.25n} 0
+ {st(4,o4)} 0 {st(4,o4)+50p} {vdd} {st(4,o4)+1.2n} {vdd} {st(4,o4)+1.25n} 0
+ {st(5,o5)} 0 {st(5,o5)+50p} {vdd} {st(5,o5)+1.2n} {vdd} {st(5,o5)+1.25n} 0
+ {st(6,o6)} 0 {st(6,o6)+50p} {vdd} {st(6,o6)+1.2n} {vdd} {st(6,o6)+1.25n} 0
+ {st(7,o7)} 0 {st(7,o7)+50p} {vdd} {st(7,o7)+1.2n} {vdd} {st(7,o7)+1.25n} 0
+ {st(8,o8)} 0 {st(8,o8)+50p} {vdd} {st(8,o8)+1.2n} {vdd} {st(8,o8)+1.25n} 0
+ {st(9,o9)} 0 {st(9,o9)+50p} {vdd} {st(9,o9)+1.2n} {vdd} {st(9,o9)+1.25n} 0
+ {st(10,o10)} 0 {st(10,o10)+50p} {vdd} {st(10,o10)+1.2n} {vdd} {st(10,o10)+1.25n} 0
+ {st(11,o11)} 0 {st(11,o11)+50p} {vdd} {st(11,o11)+1.2n} {vdd} {st(11,o11)+1.25n} 0
+ {st(12,o12)} 0 {st(12,o12)+50p} {vdd} {st(12,o12)+1.2n} {vdd} {st(12,o12)+1.25n} 0
+ {st(13,o13)} 0 {st(13,o13)+50p} {vdd} {st(13,o13)+1.2n} {vdd} {st(13,o13)+1.25n} 0
+ {st(14,o14)} 0 {st(14,o14)+50p} {vdd} {st(14,o14)+1.2n} {vdd} {st(14,o14)+1.25n} 0
+ {st(15,o15)} 0 {st(15,o15)+50p} {vdd} {st(15,o15)+1.2n} {vdd} {st(15,o15)+1.25n} 0)
rstart start_source start 50
vstop stop_source 0 pwl(0 0
+ {st(0,o0)+1.3n} 0 {st(0,o0)+1.35n} {vdd} {st(0,o0)+2.5n} {vdd} {st(0,o0)+2.55n} 0
+ {st(1,o1)+1.3n} 0 {st(1,o1)+1.35n} {vdd} {st(1,o1)+2.5n} {vdd} {st(1,o1)+2.55n} 0
+ {st(2,o2)+1.3n} 0 {st(2,o2)+1.35n} {vdd} {st(2,o2)+2.5n} {vdd} {st(2,o2)+2.55n} 0
+ {st(3,o3)+1.3n} 0 {st(3,o3)+1.35n} {vdd} {st(3,o3)+2.5n} {vdd} {st(3,o3)+2.55n} 0
+ {st(4,o4)+1.3n} 0 {st(4,o4)+1.35n} {vdd} {st(4,o4)+2.5n} {vdd} {st(4,o4)+2.55n} 0
+ {st(5,o5)+1.3n} 0 {st(5,o5)+1.35n} {vdd} {st(5,o5)+2.5n} {vdd} {st(5,o5)+2.55n} 0
+ {st(6,o6)+1.3n} 0 {st(6,o6)+1.35n} {vdd} {st(6,o6)+2.5n} {vdd} {st(6,o6)+2.55n} 0
+ {st(7,o7)+1.3n} 0 {st(7,o7)+1.35n} {vdd} {st(7,o7)+2.5n} {vdd} {st(7,o7)+2.55n} 0
+ {st(8,o8)+1.3n} 0 {st(8,o8)+1.35n} {vdd} {st(8,o8)+2.5n} {vdd} {st(8,o8)+2.55n} 0
+ {st(9,o9)+1.3n} 0 {st(9,o9)+1.35n} {vdd} {st(9,o9)+2.5n} {vdd} {st(9,o9)+2.55n} 0
+ {st(10,o10)+1.3n} 0 {st(10,o10)+1.35n} {vdd} {st(10,o10)+2.5n} {vdd} {st(10,o10)+2.55n} 0
+ {st(11,o11)+1.3n} 0 {st(11,o11)+1.35n} {vdd} {st(11,o11)+2.5n} {vdd} {st(11,o11)+2.55n} 0
+ {st(12,o12)+1.3n} 0 {st(12,o12)+1.35n} {vdd} {st(12,o12)+2.5n} {vdd} {st(12,o12)+2.55n} 0
+ {st(13,o13)+1.3n} 0 {st(13,o13)+1.35n} {vdd} {st(13,o13)+2.5n} {vdd} {st(13,o13)+2.55n} 0
+ {st(14,o14)+1.3n} 0 {st(14,o14)+1.35n} {vdd} {st(14,o14)+2.5n} {vdd} {st(14,o14)+2.55n} 0
+ {st(15,o15)+1.3n} 0 {st(15,o15)+1.35n} {vdd} {st(15,o15)+2.5n} {vdd} {st(15,o15)+2.55n} 0)
rstop stop_source stop 50

* macro
xdut clk_ref start stop iref code0 code1 code2 code3 code4 busy launch witness
+ ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15 ts16 ts17 ts18 ts19
+ ts20 ts21 ts22 ts23 ts24 ts25 ts26 ts27 ts28 ts29 ts30 ts31 ts32 ts33 ts34 ts35 ts36 ts37 ts38 ts39
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19
+ tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36 tp37 tp38 tp39
+ tw clk_count ev_start ev_stop vdd 0 achtic

* word, witness and counter loads
xload_ts ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15 ts16 ts17 ts18 ts19
+ ts20 ts21 ts22 ts23 ts24 ts25 ts26 ts27 ts28 ts29 ts30 ts31 ts32 ts33 ts34 ts35 ts36 ts37 ts38 ts39 vdd 0 word_load
xload_tp tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19
+ tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36 tp37 tp38 tp39 vdd 0 word_load
xload_tw tw_load tw vdd 0 sg13g2_inv_1
xload_count count_load clk_count vdd 0 sg13g2_inv_1
xload_ev_start ev_start_load ev_start vdd 0 sg13g2_inv_1
xload_ev_stop ev_stop_load ev_stop vdd 0 sg13g2_inv_1

* trim logic
abridge_in [clk_search rst_n start_trim 0 0 0 0 0
+ ts39 ts38 ts37 ts36 ts35 ts34 ts33 ts32
+ ts31 ts30 ts29 ts28 ts27 ts26 ts25 ts24 ts23 ts22 ts21 ts20 ts19 ts18 ts17 ts16
+ ts15 ts14 ts13 ts12 ts11 ts10 ts9 ts8 ts7 ts6 ts5 ts4 ts3 ts2 ts1 ts0 tw]
+ [d_clk d_rst d_start d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0
+ d_ts39 d_ts38 d_ts37 d_ts36 d_ts35 d_ts34 d_ts33 d_ts32
+ d_ts31 d_ts30 d_ts29 d_ts28 d_ts27 d_ts26 d_ts25 d_ts24 d_ts23 d_ts22 d_ts21 d_ts20 d_ts19 d_ts18 d_ts17 d_ts16
+ d_ts15 d_ts14 d_ts13 d_ts12 d_ts11 d_ts10 d_ts9 d_ts8 d_ts7 d_ts6 d_ts5 d_ts4 d_ts3 d_ts2 d_ts1 d_ts0 d_tw] logic_in
alogic [d_clk d_rst d_start d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0
+ d_ts39 d_ts38 d_ts37 d_ts36 d_ts35 d_ts34 d_ts33 d_ts32
+ d_ts31 d_ts30 d_ts29 d_ts28 d_ts27 d_ts26 d_ts25 d_ts24 d_ts23 d_ts22 d_ts21 d_ts20 d_ts19 d_ts18 d_ts17 d_ts16
+ d_ts15 d_ts14 d_ts13 d_ts12 d_ts11 d_ts10 d_ts9 d_ts8 d_ts7 d_ts6 d_ts5 d_ts4 d_ts3 d_ts2 d_ts1 d_ts0 d_tw]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_busy d_launch d_witness d_done d_error d_saturated
+ d_events9 d_events8 d_events7 d_events6 d_events5 d_events4 d_events3 d_events2 d_events1 d_events0] trim_logic
abridge_out [d_code4 d_code3 d_code2 d_code1 d_code0 d_busy d_launch d_witness d_done d_error d_saturated]
+ [code4 code3 code2 code1 code0 busy launch witness done error saturated] logic_out

* count of clk_search changes that the logic saw, a harness probe read at its bridge
abridge_probe [d_events9 d_events8 d_events7 d_events6 d_events5 d_events4 d_events3 d_events2 d_events1 d_events0]
+ [events9 events8 events7 events6 events5 events4 events3 events2 events1 events0] logic_out

* One threshold at mid-supply keeps every bridged input out of the unknown band, so a clock edge is one event.
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim_search_cosim.vvp"] delay=100p queue_size=256
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p

.control
set num_threads=1
save events9 events8 events7 events6 events5 events4 events3 events2 events1 events0
+ clk_ref clk_search start_trim start stop clk_count ev_start ev_stop code4 code3 code2 code1 code0 busy launch
+ witness done error saturated tw xdut.tap0 xdut.tap1 xdut.tap2 xdut.tap3 xdut.tap4 xdut.tap5 xdut.tap6
+ xdut.tap7 xdut.tap8 xdut.tap39 xdut.sck0 xdut.xlaunch_start.gated
+ ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15 ts16 ts17 ts18 ts19
+ ts20 ts21 ts22 ts23 ts24 ts25 ts26 ts27 ts28 ts29 ts30 ts31 ts32 ts33 ts34 ts35 ts36 ts37 ts38 ts39
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19
+ tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36 tp37 tp38 tp39
* 7 ps cap at reltol 1e-3: differences of crossings within 0.2 ps of a 1 ps run (make steps), for four fifths
* of the CPU of a 5 ps cap
option reltol=1e-3
tran 0.1n 246n 0 7p
rusage time

* edges at full resolution, words on a 100 ps grid for the post script
wrdata macro_edges.txt clk_ref clk_search start_trim start stop clk_count ev_start ev_stop busy launch witness
+ done error saturated tw xdut.tap0 xdut.tap1 xdut.tap2 xdut.tap3 xdut.tap4 xdut.tap5 xdut.tap6 xdut.tap7 xdut.tap8
+ xdut.tap39 xdut.sck0 xdut.xlaunch_start.gated
linearize
wrdata macro_words.txt code4 code3 code2 code1 code0
+ events9 events8 events7 events6 events5 events4 events3 events2 events1 events0
+ ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15 ts16 ts17 ts18 ts19
+ ts20 ts21 ts22 ts23 ts24 ts25 ts26 ts27 ts28 ts29 ts30 ts31 ts32 ts33 ts34 ts35 ts36 ts37 ts38 ts39
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19
+ tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36 tp37 tp38 tp39
.endc
.end
