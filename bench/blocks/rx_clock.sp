rx_clock: delay, duty cycle and ck to ckb skew at every phase code

.param period=1n
.param hold=3.5n
.param start=12n
.csparam period={period}
.csparam hold={hold}
.csparam start={start}
.csparam half={vdd/2}

* BENCH DRIVER AND TRACE
* Full-swing driver behind 50 ohm with 50 ps edges, starting cold at t = 0. The trace stands in as
* 66 ohm and 0.5 pF, which leave about 0.43 V peak to peak on the pad with about 100 ps edges.
vdrive drive 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
rsource drive line 50
rtrace line ck_pad 66
ctrace ck_pad 0 0.5p
cpad ck_pad 0 180f

vsupply vdd 0 {vdd}
xdut ck_pad phase0 phase1 phase2 phase3 phase4 phase5 ck ckb vdd 0 rx_clock

* PHASE CODE
* Each bit toggles as a binary counter, so the code steps from 0 to 63 once every hold time after the
* receiver has settled. The bits come from logic levels behind 1 kohm with 20 ps edges.
vphase0 phase0_source 0 pulse(0 {vdd} {start+hold} 20p 20p {hold-20p} {2*hold})
vphase1 phase1_source 0 pulse(0 {vdd} {start+2*hold} 20p 20p {2*hold-20p} {4*hold})
vphase2 phase2_source 0 pulse(0 {vdd} {start+4*hold} 20p 20p {4*hold-20p} {8*hold})
vphase3 phase3_source 0 pulse(0 {vdd} {start+8*hold} 20p 20p {8*hold-20p} {16*hold})
vphase4 phase4_source 0 pulse(0 {vdd} {start+16*hold} 20p 20p {16*hold-20p} {32*hold})
vphase5 phase5_source 0 pulse(0 {vdd} {start+32*hold} 20p 20p {32*hold-20p} {64*hold})
rphase0 phase0_source phase0 1k
rphase1 phase1_source phase1 1k
rphase2 phase2_source phase2 1k
rphase3 phase3_source phase3 1k
rphase4 phase4_source phase4 1k
rphase5 phase5_source phase5 1k

* LOAD OF EACH PHASE
* A slicer clock input (20 fF), nine flop clock pins (30 fF) and the routing to rx_front and
* rx_deserialiser (30 fF estimated) on each phase.
cload_ck ck 0 80f
cload_ckb ckb 0 80f

* SOLVER AND STEP
* A 10 ps maximum step with KLU moved the largest phase step by 0.06 ps at most (slow and cold) against
* the 5 ps step, and every other edge figure by 0.8 ps or less (signoff sim, every corner), with 58 %
* of the Newton iterations. A 20 ps step moved the phase step by 0.16 ps at ss.
.options klu

.control
tran 5p 237n 0 10p
let failures = 0

* SETTLING AT CODE 0
* The AC-coupled receiver starts cold. Its ck edge at 14 ns must sit within 2 ps of the one at 12 ns.
let early = -1
let late = -1
meas tran early when v(ck)=$&half rise=1 td=12n
meas tran late when v(ck)=$&half rise=1 td=14n
let settle_drift = abs((late - 2n) - early)

* EVERY CODE
* Each code is read on the ck rise in the window from 2 ns to 3 ns after the change and the edges that
* follow it. The path from ck_pad to ck takes up to 1.8 ns (slow and cold, code 63), so every edge
* read was launched after the change, and the last one lands before the next change. The delay is
* known modulo the period and is unwrapped from code to code.
let delay = vector(64)
let duty = vector(64)
let skew = vector(64)
let unwrap = 0
let code = 0
while code lt 64
  let window = start + code * hold + 2n
  let ck_rise = -1
  let ck_fall = -1
  let ckb_fall = -1
  let ckb_rise = -1
  meas tran ck_rise when v(ck)=$&half rise=1 td=$&window
  meas tran ck_fall when v(ck)=$&half fall=1 td=$&ck_rise
  let before = ck_rise - period / 4
  meas tran ckb_fall when v(ckb)=$&half fall=1 td=$&before
  let before = ck_fall - period / 4
  meas tran ckb_rise when v(ckb)=$&half rise=1 td=$&before
  if ck_rise lt 0 | ck_fall lt 0 | ckb_fall lt 0 | ckb_rise lt 0
    echo "code $&code: an edge is missing"
    let failures = failures + 1
  end
  let since = ck_rise - 25p
  let phase = since - floor(since / period) * period
  if code gt 0
    if phase + unwrap lt delay[code - 1] - period / 2
      let unwrap = unwrap + period
    end
  end
  let delay[code] = phase + unwrap
  let duty[code] = ck_fall - ck_rise - period / 2
  let skew_rise = ck_rise - ckb_fall
  let skew_fall = ck_fall - ckb_rise
  let skew[code] = (abs(skew_rise) gt abs(skew_fall)) ? skew_rise : skew_fall
  let code = code + 1
end

* FIGURES
let steps = delay[1,63] - delay[0,62]
let phase_range_ps = (delay[63] - delay[0]) * 1e12
let phase_step_max_ps = maximum(steps) * 1e12
let phase_step_min_ps = minimum(steps) * 1e12
let duty_error_ps = maximum(abs(duty)) * 1e12
let skew_ps = maximum(abs(skew)) * 1e12
let delay_code0_ps = delay[0] * 1e12
let settle_drift_ps = settle_drift * 1e12
let supply_current = -1
meas tran supply_current avg i(vsupply) from=12n to=14n
let power_mw = -supply_current * $&half * 2 * 1e3
if early lt 0 | late lt 0 | settle_drift gt 2p
  echo "receiver not settled at code 0"
  let failures = failures + 1
end
echo "phase_range_ps = $&phase_range_ps"
echo "phase_step_max_ps = $&phase_step_max_ps"
echo "phase_step_min_ps = $&phase_step_min_ps"
echo "duty_error_ps = $&duty_error_ps"
echo "skew_ps = $&skew_ps"
echo "delay_code0_ps = $&delay_code0_ps"
echo "settle_drift_ps = $&settle_drift_ps"
echo "power_mw = $&power_mw"
echo "failures = $&failures"
.endc
.end
