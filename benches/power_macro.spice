* Macro on one supply a group (line, banks, clock path, bias) for the power bench, with the word loads.
* The blocks and their connections follow spice/achtic.spice.

* group supplies
vline vdd_line 0 {vdd}
vbanks vdd_banks 0 {vdd}
vclock vdd_clock 0 {vdd}
vbias vdd_bias 0 {vdd}

* clock path: logic input buffers, clk_in, launch cells, trees
xbusy 0 busy_in vdd_clock 0 in_buf
xlaunch 0 launch_in vdd_clock 0 in_buf
xwitness 0 witness_in vdd_clock 0 in_buf
xclock clk_ref line_in vdd_clock 0 clk_in
xcount stage0_in clk_count vdd_clock 0 in_buf
xlaunch_start start clk_ref launch_in busy_in vbp vbn start_root vdd_clock 0 launch
xtree_start start_root sck0 sck1 sck2 sck3 sck4 sck5 sck6 sck7 ev_start vdd_clock 0 tree
xlaunch_stop stop clk_ref 0 0 vbp vbn stop_root vdd_clock 0 launch
xtree_stop stop_root pck0 pck1 pck2 pck3 pck4 pck5 pck6 pck7 ev_stop vdd_clock 0 tree

* bias
xdac iref code0 code1 code2 code3 code4 vbp vbn vdd_bias 0 bias_dac

* line
xline line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 stage0_in vbp vbn vdd_line 0 delay_line

* banks
xbank_start sck0 sck1 sck2 sck3 sck4 sck5 sck6 sck7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39
+ ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15 ts16 ts17 ts18 ts19
+ ts20 ts21 ts22 ts23 ts24 ts25 ts26 ts27 ts28 ts29 ts30 ts31 ts32 ts33 ts34 ts35 ts36 ts37 ts38 ts39
+ witness_in tw vdd_banks 0 bank
xbank_stop pck0 pck1 pck2 pck3 pck4 pck5 pck6 pck7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19
+ tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36 tp37 tp38 tp39
+ 0 tw_dummy vdd_banks 0 bank

* loads outside the macro, on the bench's own supply
vloads vdd_loads 0 {vdd}
xload_ts ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15 ts16 ts17 ts18 ts19
+ ts20 ts21 ts22 ts23 ts24 ts25 ts26 ts27 ts28 ts29 ts30 ts31 ts32 ts33 ts34 ts35 ts36 ts37 ts38 ts39 vdd_loads 0 word_load
xload_tp tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19
+ tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36 tp37 tp38 tp39 vdd_loads 0 word_load
xload_tw tw_load tw vdd_loads 0 sg13g2_inv_1
xload_count count_load clk_count vdd_loads 0 sg13g2_inv_1
xload_ev_start ev_start_load ev_start vdd_loads 0 sg13g2_inv_1
xload_ev_stop ev_stop_load ev_stop vdd_loads 0 sg13g2_inv_1

