* tap load: one sampling flip-flop's input with its clock held low and held high
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 1

* clock levels, each through its own leaf
vclk_low clk_low_source 0 0
rclk_low clk_low_source clk_low 50
vclk_high clk_high_source 0 {vdd}
rclk_high clk_high_source clk_high 50
xleaf_low clk_low ck_low ckb_low ckd_low vdd 0 tree_leaf
xleaf_high clk_high ck_high ckb_high ckd_high vdd 0 tree_leaf

* the other five flip-flops of each leaf
xrest_low1 0 ck_low ckb_low ckd_low rest_low1 vdd 0 tg_dff
xrest_low2 0 ck_low ckb_low ckd_low rest_low2 vdd 0 tg_dff
xrest_low3 0 ck_low ckb_low ckd_low rest_low3 vdd 0 tg_dff
xrest_low4 0 ck_low ckb_low ckd_low rest_low4 vdd 0 tg_dff
xrest_low5 0 ck_low ckb_low ckd_low rest_low5 vdd 0 tg_dff
xrest_high1 0 ck_high ckb_high ckd_high rest_high1 vdd 0 tg_dff
xrest_high2 0 ck_high ckb_high ckd_high rest_high2 vdd 0 tg_dff
xrest_high3 0 ck_high ckb_high ckd_high rest_high3 vdd 0 tg_dff
xrest_high4 0 ck_high ckb_high ckd_high rest_high4 vdd 0 tg_dff
xrest_high5 0 ck_high ckb_high ckd_high rest_high5 vdd 0 tg_dff

* A tap step through 50 ohm: the charge that the resistor passes over one edge is the input's charge.
vstep step_source 0 pulse(0 {vdd} 0.2n 50p 50p 1.95n 4n)
rstep_low step_source charge_low 50
rstep_high step_source charge_high 50
xcharge_low charge_low ck_low ckb_low ckd_low q_charge_low vdd 0 tg_dff
xcharge_high charge_high ck_high ckb_high ckd_high q_charge_high vdd 0 tg_dff

* The same step through a kit inverter, the fixed driver whose delay the load sets.
rdrive step_source drive_in 50
xdrive_low drive_low drive_in vdd 0 sg13g2_inv_1
xdrive_high drive_high drive_in vdd 0 sg13g2_inv_1
xdelay_low drive_low ck_low ckb_low ckd_low q_delay_low vdd 0 tg_dff
xdelay_high drive_high ck_high ckb_high ckd_high q_delay_high vdd 0 tg_dff
xwire_low drive_low 0 cparasitic C=3f
xwire_high drive_high 0 cparasitic C=3f

* Each figure is the mean of the rising and the falling edge. The load must not change by more than 2 %
* between the two clock levels.
.control
set num_threads=1
tran 1p 4.2n 0 1p
let supply = v(vdd)[0]
let half = supply / 2
let current_low = (v(step_source) - v(charge_low)) / 50
let current_high = (v(step_source) - v(charge_high)) / 50
meas tran charge_rise_low integ current_low from=0.15n to=2.1n
meas tran charge_rise_high integ current_high from=0.15n to=2.1n
meas tran charge_fall_low integ current_low from=2.15n to=4.1n
meas tran charge_fall_high integ current_high from=2.15n to=4.1n
meas tran delay_fall_low trig v(drive_in) val=$&half rise=1 targ v(drive_low) val=$&half fall=1
meas tran delay_fall_high trig v(drive_in) val=$&half rise=1 targ v(drive_high) val=$&half fall=1
meas tran delay_rise_low trig v(drive_in) val=$&half fall=1 targ v(drive_low) val=$&half rise=1
meas tran delay_rise_high trig v(drive_in) val=$&half fall=1 targ v(drive_high) val=$&half rise=1
let cap_low_ff = (charge_rise_low - charge_fall_low) / 2 / supply * 1e15
let cap_high_ff = (charge_rise_high - charge_fall_high) / 2 / supply * 1e15
let cap_change_pct = (cap_high_ff - cap_low_ff) / cap_low_ff * 100
let delay_low_ps = (delay_fall_low + delay_rise_low) / 2 * 1e12
let delay_high_ps = (delay_fall_high + delay_rise_high) / 2 * 1e12
let delay_change_pct = (delay_high_ps - delay_low_ps) / delay_low_ps * 100
echo cap_low_ff = $&cap_low_ff
echo cap_high_ff = $&cap_high_ff
echo cap_change_pct = $&cap_change_pct
echo delay_low_ps = $&delay_low_ps
echo delay_high_ps = $&delay_high_ps
echo delay_change_pct = $&delay_change_pct
.endc
.end
