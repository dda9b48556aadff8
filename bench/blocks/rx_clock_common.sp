.include ../../build/xschem/rx_clock.spice

.param period=1n
.csparam period={period}
.csparam half={vdd/2}
.csparam edge_low={vdd/2-0.13}
.csparam edge_high={vdd/2+0.13}

* BENCH DRIVER AND TRACE
* Full-swing driver behind 50 ohm with 50 ps edges, starting cold at t = 0. The trace stands in as
* 66 ohm and 0.5 pF, which leave a 0.36 V step at the pad (60 % of the matched 0.6 V) with about 100 ps
* edges. The termination capacitor adds a ramp on top, so the pad measures about 0.43 V peak to peak.
vdrive drive 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
rsource drive line 50
rtrace line ck_pad 66
ctrace ck_pad 0 0.5p
cpad ck_pad 0 180f

vsupply vdd 0 {vdd}
xdut ck_pad ck ckb vdd 0 rx_clock

* LOAD OF EACH PHASE
* A slicer clock input (20 fF), nine kit flop clock pins (30 fF) and the routing to rx_front and
* rx_deserialiser (30 fF estimated) on each phase.
cload_ck ck 0 80f
cload_ckb ckb 0 80f

.control
tran 1p 30n 0 2p
let failures = 0

* STEADY STATE OVER THE LAST TWO PERIODS
let pad_rise = -1
let pad_fall = -1
meas tran pad_rise when v(ck_pad)=$&half rise=1 td=27.9n
meas tran pad_fall when v(ck_pad)=$&half fall=1 td=$&pad_rise
let ck_rise = -1
let ck_fall = -1
let ckb_rise = -1
let ckb_fall = -1
meas tran ck_rise when v(ck)=$&half rise=1 td=$&pad_rise
meas tran ck_fall when v(ck)=$&half fall=1 td=$&ck_rise
meas tran ckb_fall when v(ckb)=$&half fall=1 td=$&pad_rise
meas tran ckb_rise when v(ckb)=$&half rise=1 td=$&ckb_fall
let pad_swing = -1
let pad_edge = -1
let supply_current = -1
meas tran pad_swing pp v(ck_pad) from=27n to=29n
meas tran pad_edge trig v(ck_pad) val=$&edge_low rise=1 td=27.9n targ v(ck_pad) val=$&edge_high rise=1 td=27.9n
meas tran supply_current avg i(vsupply) from=27n to=29n
foreach name pad_rise pad_fall ck_rise ck_fall ckb_rise ckb_fall pad_swing pad_edge
  if $name lt 0
    echo "measurement $name failed"
    let failures = failures + 1
  end
end
let delay_rise = ck_rise - pad_rise
let delay_fall = ck_fall - pad_fall
let delay = (delay_rise + delay_fall) / 2
let duty_error = (ck_fall - ck_rise) - period / 2
let odd_phase_error = (ckb_rise - ck_rise) - period / 2
let skew_rise = ck_rise - ckb_fall
let skew_fall = ck_fall - ckb_rise
let power = -supply_current * half * 2
echo "pad_swing = $&pad_swing V"
echo "pad_edge_20_80 = $&pad_edge s"
echo "delay_rise = $&delay_rise s"
echo "delay_fall = $&delay_fall s"
echo "delay = $&delay s"
echo "duty_error = $&duty_error s"
echo "odd_phase_error = $&odd_phase_error s"
echo "skew_rise = $&skew_rise s"
echo "skew_fall = $&skew_fall s"
echo "power = $&power W"
if abs(duty_error) gt 15p
  echo "ck duty-cycle error above 15 ps"
  let failures = failures + 1
end
if abs(skew_rise) gt 10p | abs(skew_fall) gt 10p
  echo "ck to ckb skew above 10 ps"
  let failures = failures + 1
end

* COLD START
* Each ck edge is timed from the driver's own edge, period by period. The receiver has settled from
* the first period after which both edges stay within 2 ps of their final delay.
let final_rise = ck_rise - 28n
let final_fall = ck_fall - 28.5n
let last_off = 0
let k = 1
while k lt 28
  let start = k * 1n
  let rise_k = -1
  meas tran rise_k when v(ck)=$&half rise=1 td=$&start
  let start = start + 500p
  let fall_k = -1
  meas tran fall_k when v(ck)=$&half fall=1 td=$&start
  if abs(rise_k - k * 1n - final_rise) gt 2p | abs(fall_k - k * 1n - 500p - final_fall) gt 2p
    let last_off = k
  end
  let k = k + 1
end
let settle_time = (last_off + 1) * 1n
echo "settle_time = $&settle_time s"
if last_off gt 18
  echo "ck still moving after 18 ns"
  let failures = failures + 1
end
echo "failures = $&failures"
.endc
