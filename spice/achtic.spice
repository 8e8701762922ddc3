* Achtic TDC macro: line, bias DAC, start and stop paths
.subckt achtic clk_ref start stop iref code0 code1 code2 code3 code4 busy launch witness
+ ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15 ts16 ts17 ts18 ts19
+ ts20 ts21 ts22 ts23 ts24 ts25 ts26 ts27 ts28 ts29 ts30 ts31 ts32 ts33 ts34 ts35 ts36 ts37 ts38 ts39
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19
+ tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36 tp37 tp38 tp39
+ tw clk_count ev_start ev_stop vdd vss

* logic inputs
xbusy busy busy_in vdd vss in_buf
xlaunch launch launch_in vdd vss in_buf
xwitness witness witness_in vdd vss in_buf

* bias
xdac iref code0 code1 code2 code3 code4 vbp vbn vdd vss bias_dac

* clock into the line, and the counter's copy of stage 0's input
xclock clk_ref line_in vdd vss clk_in
xline line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 stage0_in vbp vbn vdd vss delay_line
xcount stage0_in clk_count vdd vss in_buf

* start path
xlaunch_start start clk_ref launch_in busy_in vbp vbn start_root vdd vss launch
xtree_start start_root sck0 sck1 sck2 sck3 sck4 sck5 sck6 sck7
+ sckb0 sckb1 sckb2 sckb3 sckb4 sckb5 sckb6 sckb7
+ sckd0 sckd1 sckd2 sckd3 sckd4 sckd5 sckd6 sckd7 ev_start vdd vss tree
xbank_start vdd vss sck0 sck1 sck2 sck3 sck4 sck5 sck6 sck7
+ sckb0 sckb1 sckb2 sckb3 sckb4 sckb5 sckb6 sckb7
+ sckd0 sckd1 sckd2 sckd3 sckd4 sckd5 sckd6 sckd7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39
+ ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15 ts16 ts17 ts18 ts19
+ ts20 ts21 ts22 ts23 ts24 ts25 ts26 ts27 ts28 ts29 ts30 ts31 ts32 ts33 ts34 ts35 ts36 ts37 ts38 ts39
+ witness_in tw bank

* stop path, the mirror image with its launch held off
xlaunch_stop stop clk_ref vss vss vbp vbn stop_root vdd vss launch
xtree_stop stop_root pck0 pck1 pck2 pck3 pck4 pck5 pck6 pck7
+ pckb0 pckb1 pckb2 pckb3 pckb4 pckb5 pckb6 pckb7
+ pckd0 pckd1 pckd2 pckd3 pckd4 pckd5 pckd6 pckd7 ev_stop vdd vss tree
xbank_stop vdd vss pck0 pck1 pck2 pck3 pck4 pck5 pck6 pck7
+ pckb0 pckb1 pckb2 pckb3 pckb4 pckb5 pckb6 pckb7
+ pckd0 pckd1 pckd2 pckd3 pckd4 pckd5 pckd6 pckd7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19
+ tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36 tp37 tp38 tp39
+ vss tw_dummy bank
.ends achtic
