tx_clock: delay of the TX phases and the word clock at every phase code

.param hold=6n
.param start=2n
.csparam hold={hold}
.csparam start={start}
.csparam half={vdd/2}

vsupply vdd 0 {vdd}
xdut ck0_in ck1_in ck2_in ck3_in ck_word_in phase0 phase1 phase2 phase3 phase4 phase5 ck0 ck1 ck2 ck3 ck_word vdd 0 tx_clock

* CLOCKS
* Four 500 MHz phases one UI apart, 40 ps edges behind 100 ohm. The word clock input runs at the
* phase rate here, so that its delay is read at every code in a short run. ck0 and ck_word rise
* together at every even nanosecond.
vck0 ck0_source 0 pulse(0 {vdd} -20p 40p 40p 0.96n 2n)
vck1 ck1_source 0 pulse(0 {vdd} 0.48n 40p 40p 0.96n 2n)
vck2 ck2_source 0 pulse({vdd} 0 -20p 40p 40p 0.96n 2n)
vck3 ck3_source 0 pulse({vdd} 0 0.48n 40p 40p 0.96n 2n)
vck_word ck_word_source 0 pulse(0 {vdd} -20p 40p 40p 0.96n 2n)
rck0 ck0_source ck0_in 100
rck1 ck1_source ck1_in 100
rck2 ck2_source ck2_in 100
rck3 ck3_source ck3_in 100
rck_word ck_word_source ck_word_in 100

* PHASE CODE
* A binary counter from logic levels behind 1 kohm: the code steps from 0 to 63, one code every hold.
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

* LOADS
* Each phase: two muxes, three to five serialiser flops and about 40 um of wire. The word clock: one
* inverter, one flop and wire.
cload0 ck0 0 110f
cload1 ck1 0 110f
cload2 ck2 0 110f
cload3 ck3 0 110f
cload_word ck_word 0 25f

* SOLVER AND STEP
* On the 5-bit line a 12 ps maximum step moved the phase step by 0.03 ps, and every other delay figure
* by 0.25 ps or less, against the 10 ps step (signoff sim, tt, ss, ff), with 84 % of the time points.
* On the 6-bit line 15 ps moved every figure by 0.2 ps or less and saved no CPU at ss or ff, and 20 ps
* saved none at tt. KLU left every figure as it was, and reltol=2e-3 saved only 3 % of the iterations,
* so it is not used. At slow and cold KLU found no operating point (a singular matrix at ck1_delay4,
* every stepping method failed), and a 1 Tohm shunt on every node lets source stepping through.
.options klu rshunt=1e12

.control
tran 10p 390n 0 12p
let failures = 0

* EVERY CODE
* Each code is read on the ck0 and word clock edges launched 2 ns after it was set and on the other
* phases' edges launched in the next 1.5 ns. An edge launched sooner runs through stages whose
* switch gates are still charging behind the code's 1 kohm, and read 14.8 ps of spread at ff where
* the settled lines differ by 0.3 ps. Every edge read must land before the next code. The delay is
* under 2 ns at every corner, so it needs no unwrapping.
let delay = vector(64)
let word_delay = vector(64)
let duty = vector(64)
let spread = vector(64)
let code = 0
while code lt 64
  let launch = start + code * hold + 2n
  let edge = -1
  let word_edge = -1
  let fall = -1
  meas tran edge when v(ck0)=$&half rise=1 td=$&launch
  meas tran word_edge when v(ck_word)=$&half rise=1 td=$&launch
  meas tran fall when v(ck0)=$&half fall=1 td=$&edge
  let latest = 0
  let earliest = 1
  foreach phase 1 2 3
    let from = launch + $phase * 0.5n
    let other = -1
    meas tran other when v(ck$phase)=$&half rise=1 td=$&from
    let offset = other - edge - $phase * 0.5n
    let latest = (offset gt latest) ? offset : latest
    let earliest = (offset lt earliest) ? offset : earliest
    if other lt 0 | other gt start + (code + 1) * hold
      let failures = failures + 1
    end
  end
  if edge lt 0 | word_edge lt 0 | fall lt 0
    echo "code $&code: an edge is missing"
    let failures = failures + 1
  end
  let delay[code] = edge - launch
  let word_delay[code] = word_edge - launch
  let duty[code] = fall - edge - 1n
  let spread[code] = (latest gt -earliest) ? latest : -earliest
  let code = code + 1
end

* FIGURES
let steps = delay[1,63] - delay[0,62]
let phase_range_ps = (delay[63] - delay[0]) * 1e12
let phase_step_max_ps = maximum(steps) * 1e12
let phase_step_min_ps = minimum(steps) * 1e12
let duty_error_ps = maximum(abs(duty)) * 1e12
let phase_spread_ps = maximum(spread) * 1e12
let word_offset_ps = maximum(abs(word_delay - delay)) * 1e12
let delay_code0_ps = delay[0] * 1e12
let delay_code32_ps = delay[32] * 1e12
echo "phase_range_ps = $&phase_range_ps"
echo "phase_step_max_ps = $&phase_step_max_ps"
echo "phase_step_min_ps = $&phase_step_min_ps"
echo "duty_error_ps = $&duty_error_ps"
echo "phase_spread_ps = $&phase_spread_ps"
echo "word_offset_ps = $&word_offset_ps"
echo "delay_code0_ps = $&delay_code0_ps"
echo "delay_code32_ps = $&delay_code32_ps"
echo "failures = $&failures"
.endc
.end
