* slicer decision time, +-3 mV alternating each sample, both slicers
.include ../../build/xschem/rx_front.spice

.param vin=3m

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias vdd ibias 20u
vlow low 0 0
vhigh high 0 {vdd}

* CLOCKS, 1 GHz, 40 ps edges behind 100 ohm
vck ck_src 0 pulse(0 {vdd} 200p 40p 40p 460p 1000p)
vckb ckb_src 0 pulse({vdd} 0 200p 40p 40p 460p 1000p)
rck ck_src ck 100
rckb ckb_src ckb 100

* INPUT
* changes 250 ps before each even and each odd sample, so both alternate
vtt_src vtt_src 0 {vdd/2}
rtt vtt_src vtt 100
ctt vtt 0 2p
vin in 0 pulse({vdd/2-vin} {vdd/2+vin} 450p 20p 20p 980p 2000p)
rpad in pad 25
rrep in rep 100

* DEVICE UNDER TEST, tap idle, trim at mid code
xdut pad rep vtt low low low low low low low high
+ low low low low low high low low low low low high
+ ck ckb ibias q_even q_odd vdd vss rx_front

* NEXT STAGE
cq1 q_even 0 5f
cq2 q_odd 0 5f

.options method=gear
.control
set noinit
tran 1p 5.3n
let half = 0.5*v(vdd)[0]
* even decides at 1.2 n (+), 2.2 n (-), 3.2 n (+), 4.2 n (-); odd at 1.7, 2.7, 3.7, 4.7 n
let t_ck = -1
let t_ckb = -1
let t_er = -1
let t_ef = -1
let t_or = -1
let t_of = -1
meas tran t_ck when v(ck)=half rise=4
meas tran t_er when v(q_even)=half rise=1 from=3.2n
meas tran t_ckb when v(ckb)=half rise=3
meas tran t_or when v(q_odd)=half rise=1 from=2.7n
meas tran t_ck2 when v(ck)=half rise=5
meas tran t_ef when v(q_even)=half fall=1 from=4.2n
meas tran t_ckb2 when v(ckb)=half rise=4
meas tran t_of when v(q_odd)=half fall=1 from=3.7n
let decision_even_rise_ps = 1e12*(t_er - t_ck)
let decision_even_fall_ps = 1e12*(t_ef - t_ck2)
let decision_odd_rise_ps = 1e12*(t_or - t_ckb)
let decision_odd_fall_ps = 1e12*(t_of - t_ckb2)
* a wrong or missing decision leaves its time outside 0..900 ps, and 350 ps is the limit
let worst = decision_even_rise_ps
if decision_even_fall_ps gt worst
  let worst = decision_even_fall_ps
end
if decision_odd_rise_ps gt worst
  let worst = decision_odd_rise_ps
end
if decision_odd_fall_ps gt worst
  let worst = decision_odd_fall_ps
end
let least = decision_even_rise_ps
if decision_even_fall_ps lt least
  let least = decision_even_fall_ps
end
if decision_odd_rise_ps lt least
  let least = decision_odd_rise_ps
end
if decision_odd_fall_ps lt least
  let least = decision_odd_fall_ps
end
echo "decision_even_rise_ps $&decision_even_rise_ps"
echo "decision_even_fall_ps $&decision_even_fall_ps"
echo "decision_odd_rise_ps $&decision_odd_rise_ps"
echo "decision_odd_fall_ps $&decision_odd_fall_ps"
if (least lt 0) or (worst gt 350)
  echo "decision failed"
  quit 1
end
echo "decision_ps $&worst"
.endc
