cosim_check: trim_search in Icarus through d_cosim, outputs through sg13_lv inverter pairs

.option method=gear reltol=1e-4

* Output buffer and its load
* The first inverter is small to keep the bridge load low, the second drives the next stage with edges near 30 ps.
* PMOS are twice the NMOS width for balanced edges. input_load stands for the input of the block that takes the
* signal (DAC code buffer, launch gate, mux select).
.subckt logic_buffer in out vdd vss
XMN1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP1 mid in vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMN2 out mid vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMP2 out mid vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
.ends

.subckt input_load in vdd vss
XMN out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP out in vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends

* A 1 ohm supply source: with an ideal one the transient stopped on 'timestep too small' at a quiet clock
* breakpoint (trouble with the supply branch).
Vsupply supply_source 0 {vdd}
Rsupply supply_source vdd 1

* Sources
* Rising edges of clk_search at 4 ns + 8k ns. start_trim rises at 30 ns, so edge 0 of the search is at 36 ns.
Vclk clk_source 0 PULSE(0 {vdd} 4n 50p 50p 3.95n 8n)
Rclk clk_source clk_search 50
Vreset reset_source 0 PULSE(0 {vdd} 10n 50p 50p 1u 2u)
Rreset reset_source rst_n 50
Vstart start_source 0 PULSE(0 {vdd} 30n 50p 50p 1u 2u)
Rstart start_source start_trim 50

* Start word
* Taps 0 to 3 and 20 to 35 are high, so the rising transitions sit at taps 3 and 35 and one period spans 32 taps.
* Tap 36 follows code[3]: with code[3] high the second transition moves to tap 36 and the period spans 33 taps, so
* bit 3 is dropped and the search ends at code 10111. tw is the buffered witness. fuse is 10101.

Abridge_in [clk_search rst_n start_trim
+ vdd 0 vdd 0 vdd
+ 0 0 0 code_3 vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd
+ witness]
+ [d_clk d_rst d_start
+ d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0
+ d_ts39 d_ts38 d_ts37 d_ts36 d_ts35 d_ts34 d_ts33 d_ts32
+ d_ts31 d_ts30 d_ts29 d_ts28 d_ts27 d_ts26 d_ts25 d_ts24 d_ts23 d_ts22 d_ts21 d_ts20 d_ts19 d_ts18 d_ts17 d_ts16
+ d_ts15 d_ts14 d_ts13 d_ts12 d_ts11 d_ts10 d_ts9 d_ts8 d_ts7 d_ts6 d_ts5 d_ts4
+ d_ts3 d_ts2 d_ts1 d_ts0
+ d_tw] logic_in

* Logic
Alogic [d_clk d_rst d_start
+ d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0
+ d_ts39 d_ts38 d_ts37 d_ts36 d_ts35 d_ts34 d_ts33 d_ts32
+ d_ts31 d_ts30 d_ts29 d_ts28 d_ts27 d_ts26 d_ts25 d_ts24 d_ts23 d_ts22 d_ts21 d_ts20 d_ts19 d_ts18 d_ts17 d_ts16
+ d_ts15 d_ts14 d_ts13 d_ts12 d_ts11 d_ts10 d_ts9 d_ts8 d_ts7 d_ts6 d_ts5 d_ts4
+ d_ts3 d_ts2 d_ts1 d_ts0
+ d_tw]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_busy d_launch d_witness d_done d_error d_saturated
+ d_events9 d_events8 d_events7 d_events6 d_events5 d_events4 d_events3 d_events2 d_events1 d_events0]
+ trim_logic

Abridge_out [d_code4 d_code3 d_code2 d_code1 d_code0 d_busy d_launch d_witness d_done d_error d_saturated]
+ [code_4d code_3d code_2d code_1d code_0d busy_d launch_d witness_d done_d error_d saturated_d] logic_out

* Clock event count
* The count is a probe of the harness, not a logic output that the macro receives, so it is read at its bridge.
Abridge_probe [d_events9 d_events8 d_events7 d_events6 d_events5 d_events4 d_events3 d_events2 d_events1 d_events0]
+ [events_9 events_8 events_7 events_6 events_5 events_4 events_3 events_2 events_1 events_0] logic_out

* Threshold at mid-supply in both directions keeps every input out of the unknown state, which the Icarus shim
* would pass on as x and which a clock would count as an extra edge.
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim_search_cosim.vvp"] delay=100p
+ queue_size=256
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p

* Buffers and loads
Xbuffer_code4 code_4d code_4 vdd 0 logic_buffer
Xbuffer_code3 code_3d code_3 vdd 0 logic_buffer
Xbuffer_code2 code_2d code_2 vdd 0 logic_buffer
Xbuffer_code1 code_1d code_1 vdd 0 logic_buffer
Xbuffer_code0 code_0d code_0 vdd 0 logic_buffer
Xbuffer_busy busy_d busy vdd 0 logic_buffer
Xbuffer_launch launch_d launch vdd 0 logic_buffer
Xbuffer_witness witness_d witness vdd 0 logic_buffer
Xbuffer_done done_d done vdd 0 logic_buffer
Xbuffer_error error_d error vdd 0 logic_buffer
Xbuffer_saturated saturated_d saturated vdd 0 logic_buffer

Xload_code4 code_4 vdd 0 input_load
Xload_code3 code_3 vdd 0 input_load
Xload_code2 code_2 vdd 0 input_load
Xload_code1 code_1 vdd 0 input_load
Xload_code0 code_0 vdd 0 input_load
Xload_busy busy vdd 0 input_load
Xload_launch launch vdd 0 input_load
Xload_witness witness vdd 0 input_load
Xload_done done vdd 0 input_load
Xload_error error vdd 0 input_load
Xload_saturated saturated vdd 0 input_load

.control
set num_threads=1
save vdd clk_search start_trim code_4 code_3 code_2 code_1 code_0 busy launch done error saturated
+ events_9 events_8 events_7 events_6 events_5 events_4 events_3 events_2 events_1 events_0
tran 20p 334n

let half = v(vdd)[0] / 2
meas tran start_time when v(start_trim)=half rise=1
meas tran edge0_time when v(clk_search)=half rise=1 td=start_time
meas tran done_time when v(done)=half rise=1
let done_cycle = floor((done_time - edge0_time) / 8n)
echo done_cycle = $&done_cycle

meas tran launch_start when v(launch)=half rise=1
meas tran launch_end when v(launch)=half fall=1
let launch_width_ns = (launch_end - launch_start) / 1n
echo launch_width_ns = $&launch_width_ns

meas tran busy_start when v(busy)=half rise=1
meas tran busy_end when v(busy)=half fall=1
let busy_cycles = floor((busy_end - edge0_time) / 8n) - floor((busy_start - edge0_time) / 8n)
echo busy_cycles = $&busy_cycles

* Code and flags at the end of the run
let code_value = 16 * (v(code_4)[length(time) - 1] gt half) + 8 * (v(code_3)[length(time) - 1] gt half)
let code_value = code_value + 4 * (v(code_2)[length(time) - 1] gt half) + 2 * (v(code_1)[length(time) - 1] gt half)
let code_value = code_value + (v(code_0)[length(time) - 1] gt half)
let error_value = v(error)[length(time) - 1] gt half
let saturated_value = v(saturated)[length(time) - 1] gt half
echo code = $&code_value
echo error = $&error_value
echo saturated = $&saturated_value

* Logic clock events per analog clock edge
* The run ends 2 ns after a clock edge, when the last count has reached its bridge output.
let points = length(time)
let clock_high = v(clk_search) gt half
let clock_changes = abs(clock_high[1,points - 1] - clock_high[0,points - 2])
let clock_edges = mean(clock_changes) * length(clock_changes)
let events = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9
  let events = events + weight * (v(events_$bit)[points - 1] gt half)
  let weight = 2 * weight
end
echo clock_edges = $&clock_edges
echo clock_events = $&events
let events_per_edge = events / clock_edges
echo clock_events_per_edge = $&events_per_edge
.endc

.end
