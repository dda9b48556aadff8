TX digital path: serialiser, sign gates, both muxes and clock buffers at phase code 32


.csparam vhalf={vdd/2}
.csparam v20={0.2*vdd}
.csparam v80={0.8*vdd}
.csparam vsupply={vdd}

* SUPPLIES
* One source per block, for the power figures.
vdd_clock vdd_clock 0 {vdd}
vdd_serialiser vdd_serialiser 0 {vdd}
vdd_mux vdd_mux 0 {vdd}
vdd_tap vdd_tap 0 {vdd}

* CLOCKS
* 40 ps edges behind 100 ohm. ck2 and ck3 start high, so the four phases are consistent from t = 0.
vck0 ck0_source 0 pulse(0 {vdd} 0.98n 40p 40p 0.96n 2n)
rck0 ck0_source ck0_in 100
vck1 ck1_source 0 pulse(0 {vdd} 1.48n 40p 40p 0.96n 2n)
rck1 ck1_source ck1_in 100
vck2 ck2_source 0 pulse({vdd} 0 0.98n 40p 40p 0.96n 2n)
rck2 ck2_source ck2_in 100
vck3 ck3_source 0 pulse({vdd} 0 1.48n 40p 40p 0.96n 2n)
rck3 ck3_source ck3_in 100
vck_word ck_word_source 0 pulse(0 {vdd} 0.98n 40p 40p 3.96n 8n)
rck_word ck_word_source ck_word_in 100

* WORDS
* PRBS7 words as the logic would launch them, 500 ps after each rising edge of ck_word,
* with 50 ps edges behind 100 ohm. The inputs sit at 0 before the first word.
vword0 word0_source 0 pwl(0 0 17.50n 0 17.55n {vdd})
rword0 word0_source word0 100
vword1 word1_source 0 pwl(0 0 1.50n 0 1.55n {vdd} 9.50n {vdd} 9.55n 0 17.50n 0 17.55n {vdd} 25.50n {vdd} 25.55n 0)
rword1 word1_source word1 100
vword2 word2_source 0 pwl(0 0 1.50n 0 1.55n {vdd} 25.50n {vdd} 25.55n 0)
rword2 word2_source word2 100
vword3 word3_source 0 pwl(0 0 9.50n 0 9.55n {vdd} 17.50n {vdd} 17.55n 0)
rword3 word3_source word3 100
vword4 word4_source 0 pwl(0 0 1.50n 0 1.55n {vdd} 9.50n {vdd} 9.55n 0)
rword4 word4_source word4 100
vword5 word5_source 0 pwl(0 0 25.50n 0 25.55n {vdd})
rword5 word5_source word5 100
vword6 word6_source 0 pwl(0 0 9.50n 0 9.55n {vdd} 17.50n {vdd} 17.55n 0)
rword6 word6_source word6 100
vword7 word7_source 0 pwl(0 0 1.50n 0 1.55n {vdd} 9.50n {vdd} 9.55n 0 25.50n 0 25.55n {vdd})
rword7 word7_source word7 100
vword8 word8_source 0 pwl(0 0 9.50n 0 9.55n {vdd} 17.50n {vdd} 17.55n 0)
rword8 word8_source word8 100
vword9 word9_source 0 pwl(0 0 1.50n 0 1.55n {vdd} 9.50n {vdd} 9.55n 0 17.50n 0 17.55n {vdd} 25.50n {vdd} 25.55n 0)
rword9 word9_source word9 100
vword10 word10_source 0 pwl(0 0 1.50n 0 1.55n {vdd} 17.50n {vdd} 17.55n 0)
rword10 word10_source word10 100
vword11 word11_source 0 pwl(0 0 1.50n 0 1.55n {vdd} 9.50n {vdd} 9.55n 0 25.50n 0 25.55n {vdd})
rword11 word11_source word11 100
vword12 word12_source 0 pwl(0 0 9.50n 0 9.55n {vdd} 17.50n {vdd} 17.55n 0 25.50n 0 25.55n {vdd})
rword12 word12_source word12 100
vword13 word13_source 0 pwl(0 0 1.50n 0 1.55n {vdd} 17.50n {vdd} 17.55n 0 25.50n 0 25.55n {vdd})
rword13 word13_source word13 100
vword14 word14_source 0 pwl(0 0 1.50n 0 1.55n {vdd} 17.50n {vdd} 17.55n 0 25.50n 0 25.55n {vdd})
rword14 word14_source word14 100
vword15 word15_source 0 pwl(0 0 1.50n 0 1.55n {vdd} 25.50n {vdd} 25.55n 0)
rword15 word15_source word15 100

* TX PATH
xclock ck0_in ck1_in ck2_in ck3_in ck_word_in phase0 phase1 phase2 phase3 phase4 phase5 ck0 ck1 ck2 ck3 ck_word vdd_clock 0 tx_clock
xserialiser word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15 ck_word ck0 ck1 ck2 ck3 d0 d1 d2 d3 vdd_serialiser 0 tx_serialiser
xmux d0 d1 d2 d3 ck0 ck1 ck2 ck3 q q_b vdd_mux 0 tx_mux4
xsign d0 d1 d2 d3 tap_sign signed0 signed1 signed2 signed3 vdd_tap 0 sign_gates
xtap signed3 signed0 signed1 signed2 ck0 ck1 ck2 ck3 tap_q tap_q_b vdd_tap 0 tx_mux4
xpredrive tap_q tap_q_b tap tap_b vdd_tap 0 tap_predrive

* CODES
* Phase code 32 (mid-scale) and a negative tap sign, both logic levels behind 1 kohm. With the sign
* set, tap carries the inverted bit one UI after q.
vcode_low code_low 0 0
vcode_high code_high 0 {vdd}
rphase0 code_low phase0 1k
rphase1 code_low phase1 1k
rphase2 code_low phase2 1k
rphase3 code_low phase3 1k
rphase4 code_low phase4 1k
rphase5 code_high phase5 1k
rtap_sign code_high tap_sign 1k

* LOADS
* q and q_b drive copies of the input inverters of tx_driver and tx_replica (about 15 fF each), tap and
* tap_b a 5 fF inverter each for the tap DAC steering. Routing between the blocks as plain C (estimated
* wire loads).
xload_q_n q_load q 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
xload_q_p q_load q vdd_mux vdd_mux sg13_lv_pmos w=5.4u l=0.13u ng=1 m=1
xload_qb_n q_b_load q_b 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
xload_qb_p q_b_load q_b vdd_mux vdd_mux sg13_lv_pmos w=5.4u l=0.13u ng=1 m=1
xload_tap_n tap_load tap 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xload_tap_p tap_load tap vdd_tap vdd_tap sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
xload_tapb_n tap_b_load tap_b 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xload_tapb_p tap_b_load tap_b vdd_tap vdd_tap sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
cwire_ck0 ck0 0 20f
cwire_ck1 ck1 0 20f
cwire_ck2 ck2 0 20f
cwire_ck3 ck3 0 20f
cwire_ck_word ck_word 0 10f
cwire_d0 d0 0 10f
cwire_d1 d1 0 10f
cwire_d2 d2 0 10f
cwire_d3 d3 0 10f
cwire_signed0 signed0 0 2f
cwire_signed1 signed1 0 2f
cwire_signed2 signed2 0 2f
cwire_signed3 signed3 0 2f
cwire_q q 0 5f
cwire_q_b q_b 0 5f
cwire_tap tap 0 5f
cwire_tap_b tap_b 0 5f

* SOLVER AND STEP
* An 8 ps maximum step with reltol=2e-3 takes 68 % of the Newton iterations of the 5 ps step. It read
* the slowest q edge (edge_20_80_ps) 0.65 ps slower at tt and moved every other figure by 0.45 ps or
* less (signoff sim, tt, ss, ff). 10 ps moved edge_20_80_ps by 1.15 ps at ff. Without a maximum step
* ngspice would hold the step to TSTEP.
.options klu reltol=2e-3 trtol=20
.save v(q) v(q_b) v(tap) v(ck_word_in) v(ck_word) v(ck0_in) v(ck0) v(ck1_in) v(ck1) v(ck2_in) v(ck2) v(ck3_in) v(ck3) v(d0) v(d1) v(d2) v(d3) i(vdd_clock) i(vdd_serialiser) i(vdd_mux) i(vdd_tap)
.tran 5p 43.0n 0 8p

.control
run
let ui = 500p
let t0 = 1.0n
compose expect values 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0
let nbits = length(expect)
let broken = 0

* LATENCY
* Word 0 ends in 1 1 1 and word 1 begins with 0 0, so the first falling edge of q after this point
* starts word 1. It must land within 1 ns of the falling edge of ck_word that follows the next launch.
let word_delay = 0
let td = t0 + 4.25n
let word_delay_in = -1
let word_delay_out = -1
meas tran word_delay_in when v(ck_word_in)=$&vhalf rise=1 td=$&td
meas tran word_delay_out when v(ck_word)=$&vhalf rise=1 td=$&word_delay_in
let word_delay = word_delay_out - word_delay_in
let search = t0 + 12n - 0.5n + word_delay
let t_word1 = 0
meas tran t_word1 when v(q)=$&vhalf fall=1 td=$&search
let latency = t_word1 - (t0 + 8n)
if ((t_word1 lt t0 + 12n + word_delay - 0.4n) or (t_word1 gt t0 + 13n + word_delay))
  echo "latency measurement failed"
  let broken = 1
  let latency = 4n + 0.25n
end

* SERIAL AND TAP BITS
* q is sampled mid-bit. tap must carry the same bit one UI later, and is read half a UI later again,
* because the tap predrive holds it back by the driver's predrive delay (140 to 340 ps). The
* serialiser has no reset, so the word launched before its load select has seen a whole word of
* clocks is start-up, and the check begins with word 1.
let first = 16
let errors = 0
let tap_errors = 0
let eye_low = vsupply
let k = first
while k < nbits
  let ts = t0 + latency + (k + 0.5) * ui
  let vq = -1
  meas tran vq find v(q) at=$&ts
  let ts = ts + 1.5 * ui
  let vtap = -1
  meas tran vtap find v(tap) at=$&ts
  if ((vq lt -0.5) or (vtap lt -0.5))
    let broken = 1
  end
  if ((vq gt vhalf) ne expect[k])
    let errors = errors + 1
  end
  if ((vtap gt vhalf) eq expect[k])
    let tap_errors = tap_errors + 1
  end
  let margin = abs(vq - vhalf)
  if (margin lt eye_low)
    let eye_low = margin
  end
  let k = k + 1
end

* EDGES OF Q, Q_B AND TAP
let edge_early = 1
let edge_late = -1
let skew_max = 0
let slew_max = 0
let tap_early = 1
let tap_late = -1
let transitions = 0
let start_early = vector(4) * 0 + 1
let start_late = vector(4) * 0 - 1
let k = first + 1
while k < nbits
  if (expect[k] ne expect[k - 1])
    let boundary = t0 + latency + k * ui
    let td = boundary - 0.5 * ui
    let tq = 0
    let tqb = 0
    let ttap = 0
    let slew = 0
    meas tran tq when v(q)=$&vhalf cross=1 td=$&td
    meas tran tqb when v(q_b)=$&vhalf cross=1 td=$&td
    if (expect[k] gt 0.5)
      meas tran slew trig v(q) val=$&v20 rise=1 td=$&td targ v(q) val=$&v80 rise=1 td=$&td
    else
      meas tran slew trig v(q) val=$&v80 fall=1 td=$&td targ v(q) val=$&v20 fall=1 td=$&td
    end
    let td = td + 1.5 * ui
    meas tran ttap when v(tap)=$&vhalf cross=1 td=$&td
    if ((tq lt td - 1.5 * ui) or (tqb lt td - 1.5 * ui) or (ttap lt td) or (slew le 0))
      let broken = 1
    end
    let offset = tq - boundary
    let edge_early = (offset lt edge_early) ? offset : edge_early
    let edge_late = (offset gt edge_late) ? offset : edge_late
    let window = k - 4 * floor(k / 4)
    let start_early[window] = (offset lt start_early[window]) ? offset : start_early[window]
    let start_late[window] = (offset gt start_late[window]) ? offset : start_late[window]
    let skew = abs(tqb - tq)
    let skew_max = (skew gt skew_max) ? skew : skew_max
    let slew_max = (slew gt slew_max) ? slew : slew_max
    let offset = ttap - tq - ui
    let tap_early = (offset lt tap_early) ? offset : tap_early
    let tap_late = (offset gt tap_late) ? offset : tap_late
    let transitions = transitions + 1
  end
  let k = k + 1
end

* UI WIDTHS
* The UI of bit k begins at boundary k and ends at boundary k + 1. Its width against one UI is read
* over every pairing of the edges seen at its two boundaries, rising and falling alike, and kept as
* the signed deviation of larger size. A boundary that saw no edge voids the run.
let ui_width = vector(4)
let window = 0
while window < 4
  let next = (window + 1) - 4 * floor((window + 1) / 4)
  if ((start_early[window] gt start_late[window]) or (start_early[next] gt start_late[next]))
    let broken = 1
  end
  let wide = start_late[next] - start_early[window]
  let narrow = start_early[next] - start_late[window]
  let ui_width[window] = (abs(wide) ge abs(narrow)) ? wide : narrow
  let window = window + 1
end

* SERIALISER OUTPUTS
* Each d_i is launched on the rising edge of ck_(i+2) and must settle within two UI. Edges where
* d_i holds its value are skipped.
let launch_low = 1
let launch_high = 0
let launches = 0
let edge = t0 + 1.0n + 2n - 0.2n
while edge lt t0 + 40n
  let tck = 0
  meas tran tck when v(ck2)=$&vhalf rise=1 td=$&edge
  let tchange = 0
  meas tran tchange when v(d0)=$&vhalf cross=1 td=$&tck
  if (tck le edge)
    let broken = 1
  end
  let launch = tchange - tck
  if ((tchange gt tck) and (launch lt 2 * ui))
    let launch_low = (launch lt launch_low) ? launch : launch_low
    let launch_high = (launch gt launch_high) ? launch : launch_high
    let launches = launches + 1
  end
  let edge = edge + 2n
end
let edge = t0 + 1.5n + 2n - 0.2n
while edge lt t0 + 40n
  let tck = 0
  meas tran tck when v(ck3)=$&vhalf rise=1 td=$&edge
  let tchange = 0
  meas tran tchange when v(d1)=$&vhalf cross=1 td=$&tck
  if (tck le edge)
    let broken = 1
  end
  let launch = tchange - tck
  if ((tchange gt tck) and (launch lt 2 * ui))
    let launch_low = (launch lt launch_low) ? launch : launch_low
    let launch_high = (launch gt launch_high) ? launch : launch_high
    let launches = launches + 1
  end
  let edge = edge + 2n
end
let edge = t0 + 0.0n + 2n - 0.2n
while edge lt t0 + 40n
  let tck = 0
  meas tran tck when v(ck0)=$&vhalf rise=1 td=$&edge
  let tchange = 0
  meas tran tchange when v(d2)=$&vhalf cross=1 td=$&tck
  if (tck le edge)
    let broken = 1
  end
  let launch = tchange - tck
  if ((tchange gt tck) and (launch lt 2 * ui))
    let launch_low = (launch lt launch_low) ? launch : launch_low
    let launch_high = (launch gt launch_high) ? launch : launch_high
    let launches = launches + 1
  end
  let edge = edge + 2n
end
let edge = t0 + 0.5n + 2n - 0.2n
while edge lt t0 + 40n
  let tck = 0
  meas tran tck when v(ck1)=$&vhalf rise=1 td=$&edge
  let tchange = 0
  meas tran tchange when v(d3)=$&vhalf cross=1 td=$&tck
  if (tck le edge)
    let broken = 1
  end
  let launch = tchange - tck
  if ((tchange gt tck) and (launch lt 2 * ui))
    let launch_low = (launch lt launch_low) ? launch : launch_low
    let launch_high = (launch gt launch_high) ? launch : launch_high
    let launches = launches + 1
  end
  let edge = edge + 2n
end

* CLOCK BUFFERS
* Insertion delay of each phase on its rising and falling edge, 4.25 ns after start-up, clear of
* the input edges at whole and half nanoseconds.
let rise_low = 1
let rise_high = 0
let fall_low = 1
let fall_high = 0
let td = t0 + 4.25n
let rise_delay = 0
let fall_delay = 0
let rise_delay_in = -1
let rise_delay_out = -1
meas tran rise_delay_in when v(ck0_in)=$&vhalf rise=1 td=$&td
meas tran rise_delay_out when v(ck0)=$&vhalf rise=1 td=$&rise_delay_in
let rise_delay = rise_delay_out - rise_delay_in
let fall_delay_in = -1
let fall_delay_out = -1
meas tran fall_delay_in when v(ck0_in)=$&vhalf fall=1 td=$&td
meas tran fall_delay_out when v(ck0)=$&vhalf fall=1 td=$&fall_delay_in
let fall_delay = fall_delay_out - fall_delay_in
if ((rise_delay le 0) or (fall_delay le 0) or (rise_delay gt 2n) or (fall_delay gt 2n))
  let broken = 1
end
let rise_low = (rise_delay lt rise_low) ? rise_delay : rise_low
let rise_high = (rise_delay gt rise_high) ? rise_delay : rise_high
let fall_low = (fall_delay lt fall_low) ? fall_delay : fall_low
let fall_high = (fall_delay gt fall_high) ? fall_delay : fall_high
let td = t0 + 4.25n
let rise_delay = 0
let fall_delay = 0
let rise_delay_in = -1
let rise_delay_out = -1
meas tran rise_delay_in when v(ck1_in)=$&vhalf rise=1 td=$&td
meas tran rise_delay_out when v(ck1)=$&vhalf rise=1 td=$&rise_delay_in
let rise_delay = rise_delay_out - rise_delay_in
let fall_delay_in = -1
let fall_delay_out = -1
meas tran fall_delay_in when v(ck1_in)=$&vhalf fall=1 td=$&td
meas tran fall_delay_out when v(ck1)=$&vhalf fall=1 td=$&fall_delay_in
let fall_delay = fall_delay_out - fall_delay_in
if ((rise_delay le 0) or (fall_delay le 0) or (rise_delay gt 2n) or (fall_delay gt 2n))
  let broken = 1
end
let rise_low = (rise_delay lt rise_low) ? rise_delay : rise_low
let rise_high = (rise_delay gt rise_high) ? rise_delay : rise_high
let fall_low = (fall_delay lt fall_low) ? fall_delay : fall_low
let fall_high = (fall_delay gt fall_high) ? fall_delay : fall_high
let td = t0 + 4.25n
let rise_delay = 0
let fall_delay = 0
let rise_delay_in = -1
let rise_delay_out = -1
meas tran rise_delay_in when v(ck2_in)=$&vhalf rise=1 td=$&td
meas tran rise_delay_out when v(ck2)=$&vhalf rise=1 td=$&rise_delay_in
let rise_delay = rise_delay_out - rise_delay_in
let fall_delay_in = -1
let fall_delay_out = -1
meas tran fall_delay_in when v(ck2_in)=$&vhalf fall=1 td=$&td
meas tran fall_delay_out when v(ck2)=$&vhalf fall=1 td=$&fall_delay_in
let fall_delay = fall_delay_out - fall_delay_in
if ((rise_delay le 0) or (fall_delay le 0) or (rise_delay gt 2n) or (fall_delay gt 2n))
  let broken = 1
end
let rise_low = (rise_delay lt rise_low) ? rise_delay : rise_low
let rise_high = (rise_delay gt rise_high) ? rise_delay : rise_high
let fall_low = (fall_delay lt fall_low) ? fall_delay : fall_low
let fall_high = (fall_delay gt fall_high) ? fall_delay : fall_high
let td = t0 + 4.25n
let rise_delay = 0
let fall_delay = 0
let rise_delay_in = -1
let rise_delay_out = -1
meas tran rise_delay_in when v(ck3_in)=$&vhalf rise=1 td=$&td
meas tran rise_delay_out when v(ck3)=$&vhalf rise=1 td=$&rise_delay_in
let rise_delay = rise_delay_out - rise_delay_in
let fall_delay_in = -1
let fall_delay_out = -1
meas tran fall_delay_in when v(ck3_in)=$&vhalf fall=1 td=$&td
meas tran fall_delay_out when v(ck3)=$&vhalf fall=1 td=$&fall_delay_in
let fall_delay = fall_delay_out - fall_delay_in
if ((rise_delay le 0) or (fall_delay le 0) or (rise_delay gt 2n) or (fall_delay gt 2n))
  let broken = 1
end
let rise_low = (rise_delay lt rise_low) ? rise_delay : rise_low
let rise_high = (rise_delay gt rise_high) ? rise_delay : rise_high
let fall_low = (fall_delay lt fall_low) ? fall_delay : fall_low
let fall_high = (fall_delay gt fall_high) ? fall_delay : fall_high

* POWER
* Average over the compared words.
let from = t0 + 8n
let to = t0 + 40n
let i_clock = 0
let i_serialiser = 0
let i_mux = 0
let i_tap = 0
meas tran i_clock avg i(vdd_clock) from=$&from to=$&to
meas tran i_serialiser avg i(vdd_serialiser) from=$&from to=$&to
meas tran i_mux avg i(vdd_mux) from=$&from to=$&to
meas tran i_tap avg i(vdd_tap) from=$&from to=$&to
let power = -vsupply * (i_clock + i_serialiser + i_mux + i_tap)

* FIGURES
if ((broken ne 0) or (transitions lt 10) or (launches lt 10) or (word_delay le 0))
  echo "tx_path measurement failed"
  let errors = nbits - first
  let tap_errors = nbits - first
  let ui_width = vector(4) * 0 + ui
end
let value = nbits - first
echo "bits = $&value"
echo "errors = $&errors"
echo "tap_errors = $&tap_errors"
let value = latency * 1e12
echo "latency_ps = $&value"
let value = latency / ui
echo "latency_ui = $&value"
let value = slew_max * 1e12
echo "edge_20_80_ps = $&value"
let value = skew_max * 1e12
echo "q_skew_ps = $&value"
let ui_width_ps = ui_width * 1e12
let value = ui_width_ps[0]
echo "ui_width0_ps = $&value"
let value = ui_width_ps[1]
echo "ui_width1_ps = $&value"
let value = ui_width_ps[2]
echo "ui_width2_ps = $&value"
let value = ui_width_ps[3]
echo "ui_width3_ps = $&value"
let value = maximum(abs(ui_width_ps))
echo "ui_width_error_ps = $&value"
let value = (edge_late - edge_early) * 1e12
echo "edge_spread_ps = $&value"
let value = eye_low / vsupply
echo "level_margin = $&value"
let value = tap_early * 1e12
echo "tap_lag_min_ps = $&value"
let value = tap_late * 1e12
echo "tap_lag_max_ps = $&value"
let value = rise_high * 1e12
echo "clock_rise_delay_ps = $&value"
let value = fall_high * 1e12
echo "clock_fall_delay_ps = $&value"
let value = (rise_high - rise_low) * 1e12
echo "clock_spread_rise_ps = $&value"
let value = (fall_high - fall_low) * 1e12
echo "clock_spread_fall_ps = $&value"
let value = word_delay * 1e12
echo "word_delay_ps = $&value"
let value = launch_high * 1e12
echo "launch_max_ps = $&value"
let value = launch_low * 1e12
echo "launch_min_ps = $&value"
let value = (2 * ui - launch_high) * 1e12
echo "setup_slack_ps = $&value"
let value = power * 1e3
echo "power_mw = $&value"
let value = -vsupply * i_clock * 1e3
echo "clock_power_mw = $&value"
let value = -vsupply * i_serialiser * 1e3
echo "serialiser_power_mw = $&value"
let value = -vsupply * (i_mux + i_tap) * 1e3
echo "mux_power_mw = $&value"
.endc
.end
