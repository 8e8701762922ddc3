* trim: the logic's trim search through d_cosim on the whole macro, stopped once done rises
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

* reset and trim request, fuses at 00000
vreset reset_source 0 pwl(0 0 1.5n 0 1.55n {vdd})
rreset reset_source rst_n 50
vtrim trim_source 0 pwl(0 0 2n 0 2.05n {vdd})
rtrim trim_source start_trim 50

* reference current into the pin
iref vdd iref 20u

* start and stop held low
vstart start_source 0 0
rstart start_source start 50
vstop stop_source 0 0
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
save clk_search start_trim code4 code3 code2 code1 code0 busy launch done error saturated
+ ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15 ts16 ts17 ts18 ts19
+ ts20 ts21 ts22 ts23 ts24 ts25 ts26 ts27 ts28 ts29 ts30 ts31 ts32 ts33 ts34 ts35 ts36 ts37 ts38 ts39
* The search always takes 25 cycles from its first edge at 9 ns, so done rises near 193 ns and the run stops
* there. The 0.8 V threshold lies above the bridge's unknown level (vdd/2) and below vdd across the supply range.
stop when v(done) > 0.8
* 7 ps cap at reltol 1e-3, as the macro deck (make steps)
option reltol=1e-3
tran 0.1n 216n 0 7p
rusage > trim_rusage.txt

* edges at full resolution, words on a 100 ps grid for the post script
wrdata trim_edges.txt clk_search start_trim busy launch done error saturated
linearize
wrdata trim_words.txt code4 code3 code2 code1 code0
+ ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15 ts16 ts17 ts18 ts19
+ ts20 ts21 ts22 ts23 ts24 ts25 ts26 ts27 ts28 ts29 ts30 ts31 ts32 ts33 ts34 ts35 ts36 ts37 ts38 ts39
.endc
.end
