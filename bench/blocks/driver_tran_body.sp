.include ../../build/xschem/tx_driver.spice
.include ../../build/xschem/tx_replica.spice
.include ../../build/xschem/pad_esd.spice

* CODE BITS FROM THE CALLING DECK'S PU_CODE, PD_CODE AND BALANCE_CODE
.param pu0={vdd*(floor(pu_code/1)-2*floor(pu_code/2))} pu1={vdd*(floor(pu_code/2)-2*floor(pu_code/4))}
.param pu2={vdd*(floor(pu_code/4)-2*floor(pu_code/8))} pu3={vdd*(floor(pu_code/8)-2*floor(pu_code/16))}
.param pu4={vdd*(floor(pu_code/16)-2*floor(pu_code/32))}
.param pd0={vdd*(floor(pd_code/1)-2*floor(pd_code/2))} pd1={vdd*(floor(pd_code/2)-2*floor(pd_code/4))}
.param pd2={vdd*(floor(pd_code/4)-2*floor(pd_code/8))} pd3={vdd*(floor(pd_code/8)-2*floor(pd_code/16))}
.param pd4={vdd*(floor(pd_code/16)-2*floor(pd_code/32))}
.param bl0={vdd*(floor(balance_code/1)-2*floor(balance_code/2))} bl1={vdd*(floor(balance_code/2)-2*floor(balance_code/4))}
.param bl2={vdd*(floor(balance_code/4)-2*floor(balance_code/8))} bl3={vdd*(floor(balance_code/8)-2*floor(balance_code/16))}
.param bl4={vdd*(floor(balance_code/16)-2*floor(balance_code/32))}

* SUPPLIES AND CODES
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vpu0 pu0 0 {pu0}
Vpu1 pu1 0 {pu1}
Vpu2 pu2 0 {pu2}
Vpu3 pu3 0 {pu3}
Vpu4 pu4 0 {pu4}
Vpd0 pd0 0 {pd0}
Vpd1 pd1 0 {pd1}
Vpd2 pd2 0 {pd2}
Vpd3 pd3 0 {pd3}
Vpd4 pd4 0 {pd4}
Vbl0 balance0 0 {bl0}
Vbl1 balance1 0 {bl1}
Vbl2 balance2 0 {bl2}
Vbl3 balance3 0 {bl3}
Vbl4 balance4 0 {bl4}

* DATA, 40 PS EDGES BEHIND 100 OHM
* Long bits settle the levels, one single UI follows, and idle rises at 6 ns while data keeps toggling.
Vdata data_source 0 PWL(0 0 1n 0 1.04n {vdd} 3n {vdd} 3.04n 0 5n 0 5.04n {vdd} 5.5n {vdd} 5.54n 0
+ 7.5n 0 7.54n {vdd} 8n {vdd} 8.04n 0 8.5n 0 8.54n {vdd})
Vdata_b data_b_source 0 PWL(0 {vdd} 1n {vdd} 1.04n 0 3n 0 3.04n {vdd} 5n {vdd} 5.04n 0 5.5n 0 5.54n {vdd}
+ 7.5n {vdd} 7.54n 0 8n 0 8.04n {vdd} 8.5n {vdd} 8.54n 0)
Vidle idle_source 0 PWL(0 0 6n 0 6.04n {vdd})
Rdata data_source data 100
Rdata_b data_b_source data_b 100
Ridle idle_source idle 100

* DEVICES UNDER TEST
Xdriver data pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 idle pad vdd vss tx_driver
Xpad pad vdd vss pad_esd
Xreplica data_b pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 balance0 balance1 balance2 balance3 balance4 idle rep
+ vdd vss tx_replica

* LOADS
* The far end is lumped as its own 180 fF and a 50 ohm termination to vdd/2, and the
* summing branch of the receiver as 1.5 kohm from each of pad and rep into 20 fF.
Cfar pad 0 180f
Rfar pad mid 50
Vmid mid 0 {vdd/2}
Rsum_pad pad sum 1.5k
Rsum_rep rep sum 1.5k
Csum sum 0 20f

.control
tran 2p 9n
let failures = 0
meas tran pad_high avg v(pad) from=2.6n to=2.95n
meas tran pad_low avg v(pad) from=4.6n to=4.95n
meas tran rep_high avg v(rep) from=4.6n to=4.95n
meas tran rep_low avg v(rep) from=2.6n to=2.95n
meas tran idle_level avg v(pad) from=7n to=9n
meas tran idle_max max v(pad) from=7n to=9n
meas tran idle_min min v(pad) from=7n to=9n
let swing = pad_high - pad_low
let rep_swing = rep_high - rep_low
let low20 = pad_low + 0.2*swing
let low80 = pad_low + 0.8*swing
let middle = pad_low + 0.5*swing
let rep20 = rep_low + 0.2*rep_swing
let rep80 = rep_low + 0.8*rep_swing
let rep_middle = rep_low + 0.5*rep_swing
let half = v(vdd)[0]/2
let data_middle = half
let rise = -1
let fall = -1
let rise_single = -1
let rep_fall = -1
let pad_cross = -1
let rep_cross = -1
let data_cross = -1
meas tran rise trig v(pad) val=$&low20 rise=1 targ v(pad) val=$&low80 rise=1
meas tran fall trig v(pad) val=$&low80 fall=1 targ v(pad) val=$&low20 fall=1
meas tran rise_single trig v(pad) val=$&low20 rise=2 targ v(pad) val=$&low80 rise=2
meas tran rep_fall trig v(rep) val=$&rep80 fall=1 targ v(rep) val=$&rep20 fall=1
meas tran data_cross when v(data)=$&data_middle rise=1
meas tran pad_cross when v(pad)=$&middle rise=1
meas tran rep_cross when v(rep)=$&rep_middle fall=1
if rise < 0 or fall < 0 or rise_single < 0 or rep_fall < 0 or pad_cross < 0 or rep_cross < 0 or data_cross < 0
  let failures = failures + 1
  echo "ERROR an edge measurement failed"
end
let rise_ps = rise*1e12
let fall_ps = fall*1e12
let single_ps = rise_single*1e12
let rep_fall_ps = rep_fall*1e12
let delay_ps = (pad_cross - data_cross)*1e12
let skew_ps = (rep_cross - pad_cross)*1e12
let idle_ripple = idle_max - idle_min
echo "pad_high_v = $&pad_high"
echo "pad_low_v = $&pad_low"
echo "pad_swing_v = $&swing"
echo "pad_rise_20_80_ps = $&rise_ps"
echo "pad_fall_20_80_ps = $&fall_ps"
echo "pad_rise_single_ui_20_80_ps = $&single_ps"
echo "data_to_pad_delay_ps = $&delay_ps"
echo "rep_swing_v = $&rep_swing"
echo "rep_fall_20_80_ps = $&rep_fall_ps"
echo "rep_minus_pad_skew_ps = $&skew_ps"
echo "pad_idle_v = $&idle_level"
echo "pad_idle_ripple_v = $&idle_ripple"
if rise_ps > 60 or fall_ps > 60
  let failures = failures + 1
  echo "ERROR pad edge slower than 60 ps"
end
if swing < 0.4 or rep_swing < 0.4 or abs(idle_level - half) > 0.03 or idle_ripple > 0.01
  let failures = failures + 1
  echo "ERROR swing or idle level out of range"
end
echo "driver_tran_failures = $&failures"
.endc
