* The including deck sets period.
.param hold={2*period}
.param lock=80n
.csparam period={period}
.csparam hold={hold}
.csparam lock={lock}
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

* DEFINED START
* The loop starts at its shortest delay, below one period at every corner and rate, from where the
* detector only lengthens the line until it locks. The duty loop starts at mid-supply.
.ic v(xdut.vcp)={vdd} v(xdut.vctrl)={vdd} v(xdut.vduty)={vdd/2} v(xdut.mix)={vdd/2}

* PHASE CODE
* Each bit toggles as a binary counter, so the code steps from 0 to 63 once every hold time after the
* loop has locked. The bits come from logic levels behind 1 kohm with 20 ps edges.
vphase0 phase0_source 0 pulse(0 {vdd} {lock+hold} 20p 20p {hold-20p} {2*hold})
vphase1 phase1_source 0 pulse(0 {vdd} {lock+2*hold} 20p 20p {2*hold-20p} {4*hold})
vphase2 phase2_source 0 pulse(0 {vdd} {lock+4*hold} 20p 20p {4*hold-20p} {8*hold})
vphase3 phase3_source 0 pulse(0 {vdd} {lock+8*hold} 20p 20p {8*hold-20p} {16*hold})
vphase4 phase4_source 0 pulse(0 {vdd} {lock+16*hold} 20p 20p {16*hold-20p} {32*hold})
vphase5 phase5_source 0 pulse(0 {vdd} {lock+32*hold} 20p 20p {32*hold-20p} {64*hold})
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

.options klu

.control
let stop = lock + 64 * hold + 2 * period
tran 10p $&stop 0 20p
let failures = 0

* LOCK AND RECEIVER BEFORE THE SWEEP
* The line's d9 follows d1 by one period less its lock error, which must move by 2 ps or less over the
* last 10 ns before the sweep, and the ck edge at code 0 must sit within 2 ps of the one 10 ns earlier.
let check = lock - 2 * period
let earlier = check - 10n
let line_start = -1
let line_end = -1
let line_start_before = -1
let line_end_before = -1
meas tran line_start when v(xdut.d1)=$&half rise=1 td=$&check
let after = line_start + period / 2
meas tran line_end when v(xdut.d9)=$&half rise=1 td=$&after
meas tran line_start_before when v(xdut.d1)=$&half rise=1 td=$&earlier
let after = line_start_before + period / 2
meas tran line_end_before when v(xdut.d9)=$&half rise=1 td=$&after
let lock_error = line_end - line_start - period
let lock_drift = abs(lock_error - (line_end_before - line_start_before - period))
let early = -1
let late = -1
meas tran early when v(ck)=$&half rise=1 td=$&earlier
meas tran late when v(ck)=$&half rise=1 td=$&check
let settle_drift = abs(late - early - floor((late - early) / period + 0.5) * period)
if line_start lt 0 | line_end lt 0 | line_start_before lt 0 | line_end_before lt 0 | lock_drift gt 2p
  echo "loop not settled before the sweep"
  let failures = failures + 1
end
if early lt 0 | late lt 0 | settle_drift gt 2p
  echo "receiver and duty loop not settled before the sweep"
  let failures = failures + 1
end

* EVERY CODE
* Each code is read on the first ck rise from one period after the change, which was launched after
* the change and lands before the next one. The delay is known modulo the period and is unwrapped
* from code to code, so that it rises over the 64 codes.
let delay = vector(64)
let duty = vector(64)
let skew = vector(64)
let spacing = vector(64)
let unwrap = 0
let code = 0
while code lt 64
  let window = lock + code * hold + period
  let ck_rise = -1
  let ck_fall = -1
  let ckb_fall = -1
  let ckb_rise = -1
  let tap0 = -1
  let tap90 = -1
  meas tran ck_rise when v(ck)=$&half rise=1 td=$&window
  meas tran ck_fall when v(ck)=$&half fall=1 td=$&ck_rise
  let before = ck_rise - period / 4
  meas tran ckb_fall when v(ckb)=$&half fall=1 td=$&before
  let before = ck_fall - period / 4
  meas tran ckb_rise when v(ckb)=$&half rise=1 td=$&before
  meas tran tap0 when v(xdut.d1)=$&half rise=1 td=$&window
  meas tran tap90 when v(xdut.d3)=$&half rise=1 td=$&tap0
  if ck_rise lt 0 | ck_fall lt 0 | ckb_fall lt 0 | ckb_rise lt 0 | tap0 lt 0 | tap90 lt 0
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
  let spacing[code] = tap90 - tap0 - period / 4
  let code = code + 1
end

* FIGURES
* The wrap from code 63 back to 0 is a step like the others.
let steps = vector(64)
let code = 0
while code lt 63
  let steps[code] = delay[code + 1] - delay[code]
  let code = code + 1
end
let steps[63] = delay[0] + period - delay[63]
let phase_range_ps = (delay[63] - delay[0]) * 1e12
let phase_step_max_ps = maximum(steps) * 1e12
let phase_step_min_ps = minimum(steps) * 1e12
let wrap_step_ps = steps[63] * 1e12
let duty_error_ps = maximum(abs(duty)) * 1e12
let worst = 0
let code = 0
while code lt 64
  if abs(duty[code]) ge abs(duty[worst])
    let worst = code
  end
  let code = code + 1
end
let skew_ps = maximum(abs(skew)) * 1e12
let iq_spacing_error_ps = maximum(abs(spacing)) * 1e12
let lock_error_ps = lock_error * 1e12
let delay_code0_ps = delay[0] * 1e12
let settle_drift_ps = settle_drift * 1e12
let supply_current = -1
let from = lock - 5n
meas tran supply_current avg i(vsupply) from=$&from to=$&lock
let power_mw = -supply_current * $&half * 2 * 1e3
let vctrl_settled = -1
meas tran vctrl_settled avg v(xdut.vctrl) from=$&from to=$&lock
echo "phase_range_ps = $&phase_range_ps"
echo "phase_step_max_ps = $&phase_step_max_ps"
echo "phase_step_min_ps = $&phase_step_min_ps"
echo "wrap_step_ps = $&wrap_step_ps"
echo "duty_error_ps = $&duty_error_ps"
echo "duty_worst_code = $&worst"
echo "skew_ps = $&skew_ps"
echo "iq_spacing_error_ps = $&iq_spacing_error_ps"
echo "lock_error_ps = $&lock_error_ps"
let lock_drift_ps = lock_drift * 1e12
echo "lock_drift_ps = $&lock_drift_ps"
echo "delay_code0_ps = $&delay_code0_ps"
echo "settle_drift_ps = $&settle_drift_ps"
echo "vctrl_settled = $&vctrl_settled"
echo "power_mw = $&power_mw"
echo "failures = $&failures"
.endc
