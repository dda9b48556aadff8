* tap_data edge against our pad edge, and the tap's transient at the summing node

.csparam vsupply={vdd}
.csparam vhalf={vdd/2}

* SUPPLIES AND CODES
vsupply vdd 0 {vdd}
vground vss 0 0
vlow low 0 0
vhigh high 0 {vdd}
ibias vdd ibias 20u

* CLOCKS
* The four TX phases, 40 ps edges behind 100 ohm. ck2 and ck3 start high, so window 3 drives both
* muxes until ck0 opens window 0 at 1 ns.
vck0 ck0_source 0 pulse(0 {vdd} 0.98n 40p 40p 0.96n 2n)
rck0 ck0_source ck0 100
vck1 ck1_source 0 pulse(0 {vdd} 1.48n 40p 40p 0.96n 2n)
rck1 ck1_source ck1 100
vck2 ck2_source 0 pulse({vdd} 0 0.98n 40p 40p 0.96n 2n)
rck2 ck2_source ck2 100
vck3 ck3_source 0 pulse({vdd} 0 1.48n 40p 40p 0.96n 2n)
rck3 ck3_source ck3 100

* SERIALISER OUTPUTS
* The first 28 bits of PRBS7, as the serialiser launches them: bit n leaves the mux in the window that
* opens at 1 ns + n UI, and its d input changes 800 ps before, while neither of its gates is open.
vd0 d0_source 0 pwl(0 0 2.2n 0 2.25n {vdd} 4.2n {vdd} 4.25n 0 12.2n 0 12.25n {vdd})
rd0 d0_source d0 100
vd1 d1_source 0 pwl(0 0 0.7n 0 0.75n {vdd} 2.7n {vdd} 2.75n 0 4.7n 0 4.75n {vdd} 8.7n {vdd} 8.75n 0)
rd1 d1_source d1 100
vd2 d2_source 0 pwl(0 0 1.2n 0 1.25n {vdd} 3.2n {vdd} 3.25n 0 5.2n 0 5.25n {vdd})
rd2 d2_source d2 100
vd3 d3_source 0 pwl(0 0 3.7n 0 3.75n {vdd} 11.7n {vdd} 11.75n 0)
rd3 d3_source d3 100

* TX PATH
* Tap sign positive, so tap_data carries the bit one UI after the pad.
xsign d0 d1 d2 d3 low signed0 signed1 signed2 signed3 vdd vss sign_gates
xmux d0 d1 d2 d3 ck0 ck1 ck2 ck3 data data_b vdd vss tx_mux4
xmux_tap signed3 signed0 signed1 signed2 ck0 ck1 ck2 ck3 tap_q tap_q_b vdd vss tx_mux4
xpredrive tap_q tap_q_b tap_data tap_data_b vdd vss tap_predrive
xdriver data high low low low low high low low low low low pad vdd vss tx_driver
xesd pad vdd vss pad_esd

* WIRES
* The estimated loads of the tx and slice levels. data_b drives a copy of the replica's input
* inverter, and tap_data and tap_data_b cross to the receive front as in the slice.
cwire_ck0 ck0 0 8f
cwire_ck1 ck1 0 8f
cwire_ck2 ck2 0 8f
cwire_ck3 ck3 0 8f
cwire_d0 d0 0 4f
cwire_d1 d1 0 4f
cwire_d2 d2 0 4f
cwire_d3 d3 0 4f
cwire_data data 0 6f
cwire_data_b data_b 0 6f
cwire_signed0 signed0 0 2f
cwire_signed1 signed1 0 2f
cwire_signed2 signed2 0 2f
cwire_signed3 signed3 0 2f
cwire_mux_x xmux.x 0 2f
cwire_mux_y xmux.y 0 2f
cwire_tap_x xmux_tap.x 0 2f
cwire_tap_y xmux_tap.y 0 2f
rwire_tap tap_data tap_data_rx 20
cwire_tap tap_data 0 4f
cwire_tap_rx tap_data_rx 0 4f
rwire_tap_b tap_data_b tap_data_b_rx 20
cwire_tap_b tap_data_b 0 4f
cwire_tap_b_rx tap_data_b_rx 0 4f
xload_n data_b_load data_b 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
xload_p data_b_load data_b vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=1 m=1

* LINE
* The far end as its own 180 fF and a 50 ohm termination to vdd/2.
cfar pad 0 180f
rfar pad far 50
vfar far 0 {vdd/2}

* TAP DAC
* rx_front at full-scale tap with its slicers stopped in reset, and pad and rep held at rest behind
* driver-like impedances, so that the summing node carries the tap alone.
vrest rest 0 {vdd/2}
rrest_pad rest rx_pad 25
crest_pad rx_pad 0 180f
rrest_rep rest rep 100
crest_rep rep 0 45f
rtt rest vtt 100
xfront rx_pad rep vtt tap_data_rx tap_data_b_rx high high high high high low
+ low low low low low high low low low low low high
+ low low ibias q_even q_odd vdd vss rx_front
cq_even q_even 0 9f
cq_odd q_odd 0 9f

.options klu reltol=2e-3 method=gear
.save v(data) v(pad) v(tap_q) v(tap_q_b) v(tap_data) v(tap_data_b) v(xfront.sum_p) v(xfront.sum_n)
.tran 2p 15.4n 0 5p

.control
run
let ui = 500p
let t0 = 1n
compose bits values 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
let nbits = length(bits)
let first = 4
let broken = 0

* PAD LEVELS
* Our edge is read halfway between the pad's levels, which the driver's code need not centre on vdd/2.
let from = t0 + first * ui
let to = t0 + nbits * ui
let pad_high = 0
let pad_low = 0
meas tran pad_high max v(pad) from=$&from to=$&to
meas tran pad_low min v(pad) from=$&from to=$&to
let pad_middle = (pad_high + pad_low) / 2
if (pad_high - pad_low lt 0.2 * vsupply)
  let broken = 1
end

* EDGES
* The delay of each edge from the opening of its window, our pad's at every change of the bit and
* tap_data's and tap_data_b's at every change of the bit before it. Each is sought after its mux
* output's edge, because at ss the pad's edge comes more than a UI after its window opens.
let pad_rise_low = 1
let pad_rise_high = -1
let pad_fall_low = 1
let pad_fall_high = -1
let tap_rise_low = 1
let tap_rise_high = -1
let tap_fall_low = 1
let tap_fall_high = -1
let pair_skew = 0
let pad_edges = 0
let tap_edges = 0
let k = first
while k < nbits
  let boundary = t0 + k * ui
  if (bits[k] ne bits[k - 1])
    let tdata = 0
    let tpad = 0
    meas tran tdata when v(data)=$&vhalf cross=1 td=$&boundary
    meas tran tpad when v(pad)=$&pad_middle cross=1 td=$&tdata
    let delay = tpad - boundary
    if ((delay le 0) or (delay ge 2 * ui))
      let broken = 1
    end
    if (bits[k] gt 0.5)
      let pad_rise_low = (delay lt pad_rise_low) ? delay : pad_rise_low
      let pad_rise_high = (delay gt pad_rise_high) ? delay : pad_rise_high
    else
      let pad_fall_low = (delay lt pad_fall_low) ? delay : pad_fall_low
      let pad_fall_high = (delay gt pad_fall_high) ? delay : pad_fall_high
    end
    let pad_edges = pad_edges + 1
  end
  if (bits[k - 1] ne bits[k - 2])
    let tq = 0
    let tq_b = 0
    let ttap = 0
    let ttap_b = 0
    meas tran tq when v(tap_q)=$&vhalf cross=1 td=$&boundary
    meas tran tq_b when v(tap_q_b)=$&vhalf cross=1 td=$&boundary
    let tq_early = tq - 50p
    let tq_b_early = tq_b - 50p
    meas tran ttap when v(tap_data)=$&vhalf cross=1 td=$&tq_early
    meas tran ttap_b when v(tap_data_b)=$&vhalf cross=1 td=$&tq_b_early
    let delay = ttap - boundary
    if ((delay le 0) or (delay ge 2 * ui) or (ttap_b le boundary))
      let broken = 1
    end
    if (bits[k - 1] gt 0.5)
      let tap_rise_low = (delay lt tap_rise_low) ? delay : tap_rise_low
      let tap_rise_high = (delay gt tap_rise_high) ? delay : tap_rise_high
    else
      let tap_fall_low = (delay lt tap_fall_low) ? delay : tap_fall_low
      let tap_fall_high = (delay gt tap_fall_high) ? delay : tap_fall_high
    end
    let skew = abs(ttap_b - ttap)
    let pair_skew = (skew gt pair_skew) ? skew : pair_skew
    let tap_edges = tap_edges + 1
  end
  let k = k + 1
end

* OFFSETS
* Every pairing of a tap edge with a pad edge, rising or falling, counts, since the next bit's edge
* may go either way: the latest tap edge against the earliest pad edge, and the other way round.
let pad_early = (pad_rise_low lt pad_fall_low) ? pad_rise_low : pad_fall_low
let pad_late = (pad_rise_high gt pad_fall_high) ? pad_rise_high : pad_fall_high
let tap_early = (tap_rise_low lt tap_fall_low) ? tap_rise_low : tap_fall_low
let tap_late = (tap_rise_high gt tap_fall_high) ? tap_rise_high : tap_fall_high
let offset_late = tap_late - pad_early
let offset_early = tap_early - pad_late
let offset = (abs(offset_late) ge abs(offset_early)) ? offset_late : offset_early
let pad_delay = (pad_early + pad_late) / 2

* SUMMING NODE
* Each tap edge steps the summing node by about twice the full scale. The swing against the step's
* direction is the steering's feedthrough, and the step has settled once it stays within 2 mV, one
* dac step, of the level that it holds a UI later. Both levels are read 150 ps before the tap edge,
* ahead of the slow edge's first move, and the last bit is left out, as the run ends within its UI.
let vdiff = v(xfront.sum_p) - v(xfront.sum_n)
let feedthrough = 0
let settle_late = -1
let steps = 0
let k = first
while k < nbits - 1
  let boundary = t0 + k * ui
  if (bits[k - 1] ne bits[k - 2])
    let before = boundary + tap_early - 0.3 * ui
    let after = before + ui
    let level_before = 0
    let level_after = 0
    let peak = 0
    let dip = 0
    meas tran level_before find vdiff at=$&before
    meas tran level_after find vdiff at=$&after
    meas tran peak max vdiff from=$&before to=$&after
    meas tran dip min vdiff from=$&before to=$&after
    let step = level_after - level_before
    if (abs(step) lt 0.05)
      let broken = 1
    end
    if (step lt 0)
      let swing = peak - level_before
      let target = level_after + 0.002
    else
      let swing = level_before - dip
      let target = level_after - 0.002
    end
    let feedthrough = (swing gt feedthrough) ? swing : feedthrough
    let tsettle = after
    meas tran tsettle when vdiff=$&target cross=last from=$&before to=$&after
    let settle = tsettle - (boundary + pad_delay)
    let settle_late = (settle gt settle_late) ? settle : settle_late
    let steps = steps + 1
  end
  let k = k + 1
end

* FIGURES
if ((broken ne 0) or (pad_edges lt 8) or (tap_edges lt 8) or (steps lt tap_edges - 1) or (pad_rise_high lt 0) or (pad_fall_high lt 0) or (tap_rise_high lt 0) or (tap_fall_high lt 0))
  echo "tap_timing measurement failed"
  let offset = 1n
  let offset_late = 1n
  let offset_early = -1n
  let feedthrough = 1
  let settle_late = 1n
end
let value = offset * 1e12
echo "tap_offset_ps = $&value"
let value = offset_late * 1e12
echo "tap_offset_late_ps = $&value"
let value = offset_early * 1e12
echo "tap_offset_early_ps = $&value"
let value = pad_delay * 1e12
echo "pad_delay_ps = $&value"
let value = pair_skew * 1e12
echo "tap_pair_skew_ps = $&value"
let value = feedthrough * 1e3
echo "tap_feedthrough_mv = $&value"
let value = settle_late * 1e12
echo "tap_settle_after_pad_ps = $&value"
.endc
.end
