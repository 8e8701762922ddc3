* hold: a start word at the fast corner, watched for 10 ns after its edge while the line runs on
.include spice/tree.spice
.include spice/bank.spice
.include spice/achtic.spice
.include benches/word_load.spice

* A 1 ohm source resistance: with an ideal supply the transient can stop on 'timestep too small'.
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 1

vclk_ref clk_ref_source 0 pulse(0 {vdd} 0 50p 50p 0.95n 2n)
rclk_ref clk_ref_source clk_ref 50
iref vdd iref 20u

* normal mode at a mid code
vbusy busy 0 0
vlaunch launch 0 0
vwitness witness 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 {vdd}
vcode4 code4 0 0

* The start pin stays high for 4 ns and then falls, so both clock levels are held.
.param tedge=5.3n
vstart start_source 0 pwl(0 0 {tedge} 0 {tedge+50p} {vdd} {tedge+4n} {vdd} {tedge+4.05n} 0)
rstart start_source start 50
vstop stop 0 0

xdut clk_ref start stop iref code0 code1 code2 code3 code4 busy launch witness
+ ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15 ts16 ts17 ts18 ts19
+ ts20 ts21 ts22 ts23 ts24 ts25 ts26 ts27 ts28 ts29 ts30 ts31 ts32 ts33 ts34 ts35 ts36 ts37 ts38 ts39
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19
+ tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36 tp37 tp38 tp39
+ tw clk_count ev_start ev_stop vdd 0 achtic

xload_ts ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15 ts16 ts17 ts18 ts19
+ ts20 ts21 ts22 ts23 ts24 ts25 ts26 ts27 ts28 ts29 ts30 ts31 ts32 ts33 ts34 ts35 ts36 ts37 ts38 ts39 vdd 0 word_load
xload_tp tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19
+ tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36 tp37 tp38 tp39 vdd 0 word_load

* The word is taken 1 ns after the edge. A bit has flipped once it sits more than vdd/2 from that value, and
* valid_ns is the time from the edge to the first flip, or the whole 10 ns window when no bit flips.
.control
set num_threads=1
save vdd ev_start ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15 ts16 ts17 ts18 ts19
+ ts20 ts21 ts22 ts23 ts24 ts25 ts26 ts27 ts28 ts29 ts30 ts31 ts32 ts33 ts34 ts35 ts36 ts37 ts38 ts39
tran 0.1n 15.4n 0 5p
let supply = v(vdd)[0]
meas tran event when v(ev_start)=0.6 rise=1
if event < 1n
  echo hold: no start event
  quit 1
end
let t_word = event + 1n
let t_end = event + 10n
let after = (time ge t_word) * (time le t_end)
let first_flip = t_end
let ones = 0
foreach bit ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15 ts16 ts17 ts18 ts19 ts20 ts21 ts22 ts23 ts24 ts25 ts26 ts27 ts28 ts29 ts30 ts31 ts32 ts33 ts34 ts35 ts36 ts37 ts38 ts39
  meas tran word find v($bit) at=$&t_word
  let ones = ones + (word gt supply/2)
  let flipped = after * (abs(v($bit) - word) gt supply/2)
  let flip_time = vecmin(time * flipped + t_end * (1 - flipped))
  if flip_time < first_flip
    let first_flip = flip_time
  end
end
* A word without both levels cannot show a flip, so it fails: an unpowered bank once passed with all zeros.
if ones < 1 or ones > 39
  echo hold: the word holds no transition, $&ones ones
  quit 1
end
let valid_ns = (first_flip - event) * 1e9
echo word_ones = $&ones
echo valid_ns = $&valid_ns
.endc
.end
