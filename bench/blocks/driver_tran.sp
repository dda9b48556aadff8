* tx_driver and tx_replica edges at the codes nearest 50 ohm
* SUPPLIES AND CODES
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vpu_code pu_code 0 16
Vpd_code pd_code 0 16
Vbalance_code balance_code 0 91
Bpu0 pu0 0 V={vdd}*(floor(floor(V(pu_code)+0.5)/1)-2*floor(floor(V(pu_code)+0.5)/2))
Bpu1 pu1 0 V={vdd}*(floor(floor(V(pu_code)+0.5)/2)-2*floor(floor(V(pu_code)+0.5)/4))
Bpu2 pu2 0 V={vdd}*(floor(floor(V(pu_code)+0.5)/4)-2*floor(floor(V(pu_code)+0.5)/8))
Bpu3 pu3 0 V={vdd}*(floor(floor(V(pu_code)+0.5)/8)-2*floor(floor(V(pu_code)+0.5)/16))
Bpu4 pu4 0 V={vdd}*(floor(floor(V(pu_code)+0.5)/16)-2*floor(floor(V(pu_code)+0.5)/32))
Bpd0 pd0 0 V={vdd}*(floor(floor(V(pd_code)+0.5)/1)-2*floor(floor(V(pd_code)+0.5)/2))
Bpd1 pd1 0 V={vdd}*(floor(floor(V(pd_code)+0.5)/2)-2*floor(floor(V(pd_code)+0.5)/4))
Bpd2 pd2 0 V={vdd}*(floor(floor(V(pd_code)+0.5)/4)-2*floor(floor(V(pd_code)+0.5)/8))
Bpd3 pd3 0 V={vdd}*(floor(floor(V(pd_code)+0.5)/8)-2*floor(floor(V(pd_code)+0.5)/16))
Bpd4 pd4 0 V={vdd}*(floor(floor(V(pd_code)+0.5)/16)-2*floor(floor(V(pd_code)+0.5)/32))
Bbalance0 balance0 0 V={vdd}*(floor(floor(V(balance_code)+0.5)/1)-2*floor(floor(V(balance_code)+0.5)/2))
Bbalance1 balance1 0 V={vdd}*(floor(floor(V(balance_code)+0.5)/2)-2*floor(floor(V(balance_code)+0.5)/4))
Bbalance2 balance2 0 V={vdd}*(floor(floor(V(balance_code)+0.5)/4)-2*floor(floor(V(balance_code)+0.5)/8))
Bbalance3 balance3 0 V={vdd}*(floor(floor(V(balance_code)+0.5)/8)-2*floor(floor(V(balance_code)+0.5)/16))
Bbalance4 balance4 0 V={vdd}*(floor(floor(V(balance_code)+0.5)/16)-2*floor(floor(V(balance_code)+0.5)/32))
Bbalance5 balance5 0 V={vdd}*(floor(floor(V(balance_code)+0.5)/32)-2*floor(floor(V(balance_code)+0.5)/64))
Bbalance6 balance6 0 V={vdd}*(floor(floor(V(balance_code)+0.5)/64)-2*floor(floor(V(balance_code)+0.5)/128))

* CODE FINDER
* A second driver, its pad held at vdd/2, finds the codes nearest 50 ohm at this corner, as the
* calibration would, before the bench applies them to the driver under test.
Vfind_code find_code 0 0
Bfind0 find0 0 V={vdd}*(floor(floor(V(find_code)+0.5)/1)-2*floor(floor(V(find_code)+0.5)/2))
Bfind1 find1 0 V={vdd}*(floor(floor(V(find_code)+0.5)/2)-2*floor(floor(V(find_code)+0.5)/4))
Bfind2 find2 0 V={vdd}*(floor(floor(V(find_code)+0.5)/4)-2*floor(floor(V(find_code)+0.5)/8))
Bfind3 find3 0 V={vdd}*(floor(floor(V(find_code)+0.5)/8)-2*floor(floor(V(find_code)+0.5)/16))
Bfind4 find4 0 V={vdd}*(floor(floor(V(find_code)+0.5)/16)-2*floor(floor(V(find_code)+0.5)/32))
Vfind_data find_data 0 {vdd}
Vfind_pad find_pad 0 {vdd/2}
Xfind find_data find0 find1 find2 find3 find4 find0 find1 find2 find3 find4 vss find_pad vdd vss tx_driver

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
Xreplica data_b pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 balance0 balance1 balance2 balance3 balance4 balance5 balance6 idle rep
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

* KLU left the codes and levels as they were (signoff sim, tt, ss, ff).
.options klu
.control
* CODES NEAREST 50 OHM
* One sweep takes every code with the finder's data low and then high, since each analysis begins
* with its own operating point.
let supply = @vvdd[dc]
set supply_value = "$&supply"
let half = supply/2
let rpu = -unitvec(32)
let rpd = -unitvec(32)
let pu_code = 0
let pd_code = 0
let code = 0
dc vfind_code 0 31 1 vfind_data 0 $supply_value $supply_value
let rpd = -half/i(vfind_pad)[0,31]
let rpu = (supply - half)/i(vfind_pad)[32,63]
alter vfind_data dc = 0
setplot const
while code < 32
  if abs(rpu[code] - 50) < abs(rpu[pu_code] - 50)
    let pu_code = code
  end
  if abs(rpd[code] - 50) < abs(rpd[pd_code] - 50)
    let pd_code = code
  end
  let code = code + 1
end
echo "pu_code = $&pu_code"
echo "pd_code = $&pd_code"
alter vpu_code dc = $&pu_code
alter vpd_code dc = $&pd_code

* EDGES AND LEVELS
* An 8 ps maximum step moved the pad edges by 0.56 ps at most against the 2 ps step (signoff sim, tt,
* ss, ff), with 35 % of the Newton iterations. 12 ps moved the data to pad delay by 1.2 ps.
tran 2p 9n 0 8p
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
echo "pad_edge_ps = $&rise_ps"
echo "pad_edge_ps = $&fall_ps"
echo "pad_edge_ps = $&single_ps"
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
.end
