* echo tap dac, settling after a tap_data edge and zero while idle
.param idle_level=0

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias vdd ibias 20u
vlow low 0 0
vhigh high 0 {vdd}
vidle idle 0 {vdd*idle_level}

* HYBRID AT REST
* pad and rep behind driver-like impedances
vtt_src vtt_src 0 {vdd/2}
rtt vtt_src vtt 100
vin in 0 {vdd/2}
rpad in pad 25
cpad pad 0 180f
rrep in rep 100
crep rep 0 45f

* TAP DATA
* full-scale magnitude, the signed level and its complement from the TX side, one rise and one fall
* behind 200 ohm
vdata data_src 0 pwl(0 0 1n 0 1.04n {vdd} 3n {vdd} 3.04n 0)
rdata data_src tap_data 200
vdatab datab_src 0 pwl(0 {vdd} 1n {vdd} 1.04n 0 3n 0 3.04n {vdd})
rdatab datab_src tap_data_b 200
cdata tap_data 0 4f
cdatab tap_data_b 0 4f

* DEVICE UNDER TEST, slicers stopped in reset
xdut pad rep vtt tap_data tap_data_b high high high high high idle
+ low low low low low high low low low low low high
+ low low ibias q_even q_odd vdd vss rx_front
cq1 q_even 0 9f
cq2 q_odd 0 9f

* KLU alone left every figure as it was at tt.
.options method=gear klu
.control
set noinit
let results = vector(4)
foreach level 0 1
  alterparam idle_level = $level
  reset
  * Each run stops after the last instant it reads. The idle run reads two settled levels only, so
  * its step may grow to 4 ps, which moved tap_idle_step_mv by 0.00002 mV (signoff sim, tt, ss, ff).
  if $level = 0
    tran 1p 3.6n
  else
    tran 1p 3n 0 4p
  end
  let vdiff = v(xdut.sum_p) - v(xdut.sum_n)
  meas tran low_before find vdiff at=0.95n
  meas tran high_after find vdiff at=2.9n
  let step_mv = 1000*(high_after - low_before)
  if $level = 0
    let target = high_after + 0.002
    let t_settle = 10n
    meas tran t_settle when vdiff=target cross=last from=1n to=2.9n
    let settle_ps = 1e12*(t_settle - 1.02n)
        let results[0] = step_mv
    let results[1] = settle_ps
    * the higher steering gate through both edges: one switch is always on if it stays high
    let higher = v(xdut.steer_p) + (v(xdut.steer_n) gt v(xdut.steer_p))*(v(xdut.steer_n) - v(xdut.steer_p))
    meas tran overlap_rise min higher from=0.9n to=1.5n
    meas tran overlap_fall min higher from=2.9n to=3.5n
    let results[3] = min(overlap_rise, overlap_fall)
  else
    let results[2] = step_mv
  end
  destroy all
end
* tap_data = 1 sinks the full-scale current from sum_p, so the step is about -2 x 60 mV.
* Settling is counted to within 2 mV, one dac step.
let tap_step_mv = results[0]
let tap_full_scale_mv = -results[0]/2
let tap_idle_step_mv = abs(results[2])
let tap_settle_ps = results[1]
let steer_gate_min_v = results[3]
echo "tap_step_mv = $&tap_step_mv"
echo "tap_full_scale_mv = $&tap_full_scale_mv"
echo "tap_settle_ps = $&tap_settle_ps"
echo "tap_idle_step_mv = $&tap_idle_step_mv"
echo "steer_gate_min_v = $&steer_gate_min_v"
.endc
.end
