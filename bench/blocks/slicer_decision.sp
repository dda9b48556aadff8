* slicer decision and latch at +-5 mV about each slicer's threshold, both slicers

.param vin=0 shift=0 level_even=0 level_odd=0

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias vdd ibias 20u
vlow low 0 0
vhigh high 0 {vdd}

* CLOCKS
* 1 GHz with 40 ps edges behind 100 ohm, ck rising at 0.22, 1.22, 2.22 ns and so on
vck ck_src 0 pulse(0 {vdd} 200p 40p 40p 460p 1000p)
vckb ckb_src 0 pulse({vdd} 0 200p 40p 40p 460p 1000p)
rck ck_src ck 100
rckb ckb_src ckb 100

* INPUT
* pad and rep move together behind driver-like impedances, and sum_p follows them by 6/7. The input
* takes the even slicer's level around even samples and the odd slicer's around odd ones, switching
* 250 ps before each sample; shift cancels the resting difference, and the step adds +-vin with a
* sign that changes every period.
vin rest 0 pulse({vdd/2+shift+7/6*level_even} {vdd/2+shift+7/6*level_odd} 450p 20p 20p 480p 1000p)
vstep in rest pulse({-7/6*vin} {7/6*vin} 950p 20p 20p 980p 2000p)
rpad in pad 25
cpad pad 0 180f
rrep in rep 100
crep rep 0 45f
vvtt vtt 0 {vdd/2}

* DEVICE UNDER TEST
* tap idle, both trims at mid code
xdut pad rep vtt low high low low low low low high
+ low low low low low high low low low low low high
+ ck ckb ibias q_even q_odd vdd vss rx_front

* NEXT STAGE
* deserialiser flop input and 60 um of wire
cq1 q_even 0 9f
cq2 q_odd 0 9f

.options method=gear klu
.control
set noinit

* RESTING DIFFERENCE
op
let shift = -7/6*(v(xdut.sum_p) - v(xdut.sum_n))
alterparam shift = $&shift

* THRESHOLDS
* Each trial reads each slicer's second decision of a short run.
set low_even = -0.02
set high_even = 0.02
set low_odd = -0.02
set high_odd = 0.02
foreach n 1 2 3 4 5 6
  let middle = ($low_even + $high_even)/2
  set middle_even = $&middle
  alterparam level_even = $middle_even
  let middle = ($low_odd + $high_odd)/2
  set middle_odd = $&middle
  alterparam level_odd = $middle_odd
  reset
  tran 10p 2.7n 0 20p
  meas tran q_even_read find v(q_even) at=2.15n
  meas tran q_odd_read find v(q_odd) at=2.65n
  if q_even_read gt 0.5*v(vdd)[0]
    set high_even = $middle_even
  else
    set low_even = $middle_even
  end
  if q_odd_read gt 0.5*v(vdd)[0]
    set high_odd = $middle_odd
  else
    set low_odd = $middle_odd
  end
  destroy all
end
let center = ($low_even + $high_even)/2
alterparam level_even = $&center
let center = ($low_odd + $high_odd)/2
alterparam level_odd = $&center
alterparam vin = 5m
reset
* With KLU, a 4 ps maximum step moved each decision time by 0.65 ps at most against 1 ps, and
* decision_ps at ff by 0.42 ps (signoff sim, tt, ss, ff).
tran 1p 4.3n 0 4p
let half = 0.5*v(vdd)[0]
let diff = v(xdut.sum_p) - v(xdut.sum_n)

* EDGES AND DECISIONS
* both slicers see - at their third sample and + at their fourth
meas tran t_even_fall when v(ck)=half rise=3
meas tran t_even_rise when v(ck)=half rise=4
meas tran t_odd_fall when v(ckb)=half rise=3
meas tran t_odd_rise when v(ckb)=half rise=4
meas tran in_even_rise find diff at=t_even_rise
meas tran in_even_fall find diff at=t_even_fall
meas tran q_even_rise when v(q_even)=half rise=1 from=t_even_rise
meas tran q_even_fall when v(q_even)=half fall=1 from=t_even_fall
meas tran q_odd_rise when v(q_odd)=half rise=1 from=t_odd_rise
meas tran q_odd_fall when v(q_odd)=half fall=1 from=t_odd_fall
let decision_even_rise_ps = 1e12*(q_even_rise - t_even_rise)
let decision_even_fall_ps = 1e12*(q_even_fall - t_even_fall)
let decision_odd_rise_ps = 1e12*(q_odd_rise - t_odd_rise)
let decision_odd_fall_ps = 1e12*(q_odd_fall - t_odd_fall)
let threshold_even_mv = 500*($low_even + $high_even)
let threshold_odd_mv = 500*($low_odd + $high_odd)
let input_even_rise_mv = 1000*in_even_rise
let input_even_fall_mv = 1000*in_even_fall

* WORST OF FOUR
* An output that moves in the wrong cycle gives a time beyond the period and fails the row.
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
echo "threshold_even_mv = $&threshold_even_mv"
echo "threshold_odd_mv = $&threshold_odd_mv"
echo "input_even_rise_mv = $&input_even_rise_mv"
echo "input_even_fall_mv = $&input_even_fall_mv"
echo "decision_even_rise_ps = $&decision_even_rise_ps"
echo "decision_even_fall_ps = $&decision_even_fall_ps"
echo "decision_odd_rise_ps = $&decision_odd_rise_ps"
echo "decision_odd_fall_ps = $&decision_odd_fall_ps"
echo "decision_ps = $&worst"
.endc
.end
