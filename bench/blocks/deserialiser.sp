rx_deserialiser: capture timing and words of a PRBS7 stream

.csparam half={vdd/2}

vsupply vdd 0 {vdd}
xdut q_even q_odd ck ckb rx_word0 rx_word1 rx_word2 rx_word3 rx_word4 rx_word5 rx_word6 rx_word7 rx_word8 rx_word9 rx_word10 rx_word11 rx_word12 rx_word13 rx_word14 rx_word15 rx_word_clock vdd 0 rx_deserialiser

* CLOCKS
* ck rises at 0.5 ns + k ns and ckb half a period later, both behind 50 ohm with 40 ps edges.
vck ck_source 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
vckb ckb_source 0 pulse({vdd} 0 0.5n 40p 40p 460p 1n)
rck ck_source ck 50
rckb ckb_source ckb 50

* SLICER LATCH OUTPUTS
* A PRBS7 stream, bit 2k on q_even in cycle k and bit 2k+1 on q_odd. Each latch output moves from
* 100 to 200 ps after its own clock edge, through 200 ohm. Only the points of a change are listed,
* since every PWL point is a breakpoint that restarts the time step.
vq_even q_even_source 0 pwl( 0 0 0.6n 0 0.7n {vdd} 1.6n {vdd} 1.7n 0 7.6n 0 7.7n {vdd} 8.6n {vdd}
+ 8.7n 0 13.6n 0 13.7n {vdd} 15.6n {vdd} 15.7n 0 19.6n 0 19.7n {vdd} 20.6n {vdd} 20.7n 0 21.6n 0
+ 21.7n {vdd} 22.6n {vdd} 22.7n 0 25.6n 0 25.7n {vdd} 29.6n {vdd} 29.7n 0 31.6n 0 31.7n {vdd}
+ 32.6n {vdd} 32.7n 0 35.6n 0 35.7n {vdd} 36.6n {vdd} 36.7n 0 37.6n 0 37.7n {vdd} 39.6n {vdd}
+ 39.7n 0 41.6n 0 41.7n {vdd} 44.6n {vdd} 44.7n 0 45.6n 0 45.7n {vdd} 46.6n {vdd} 46.7n 0 47.6n 0
+ 47.7n {vdd} 48.6n {vdd} 48.7n 0 50.6n 0 50.7n {vdd} 55.6n {vdd} 55.7n 0 56.6n 0 56.7n {vdd}
+ 57.6n {vdd} 57.7n 0 59.7n 0)
vq_odd q_odd_source 0 pwl( 0 0 4.1n 0 4.2n {vdd} 5.1n {vdd} 5.2n 0 7.1n 0 7.2n {vdd} 8.1n {vdd}
+ 8.2n 0 10.1n 0 10.2n {vdd} 12.1n {vdd} 12.2n 0 13.1n 0 13.2n {vdd} 15.1n {vdd} 15.2n 0 16.1n 0
+ 16.2n {vdd} 17.1n {vdd} 17.2n 0 18.1n 0 18.2n {vdd} 20.1n {vdd} 20.2n 0 21.1n 0 21.2n {vdd}
+ 25.1n {vdd} 25.2n 0 26.1n 0 26.2n {vdd} 28.1n {vdd} 28.2n 0 31.1n 0 31.2n {vdd} 33.1n {vdd}
+ 33.2n 0 34.1n 0 34.2n {vdd} 35.1n {vdd} 35.2n 0 37.1n 0 37.2n {vdd} 38.1n {vdd} 38.2n 0 39.1n 0
+ 39.2n {vdd} 42.1n {vdd} 42.2n 0 43.1n 0 43.2n {vdd} 46.1n {vdd} 46.2n 0 48.1n 0 48.2n {vdd}
+ 50.1n {vdd} 50.2n 0 52.1n 0 52.2n {vdd} 53.1n {vdd} 53.2n 0 54.1n 0 54.2n {vdd} 55.1n {vdd}
+ 55.2n 0 56.1n 0 56.2n {vdd} 57.1n {vdd} 57.2n 0 58.1n 0 58.2n {vdd} 60.2n {vdd})
rq_even q_even_source q_even 200
rq_odd q_odd_source q_odd 200

* LOADS
* The logic's input pins and routing, estimated.
cload0 rx_word0 0 10f
cload1 rx_word1 0 10f
cload2 rx_word2 0 10f
cload3 rx_word3 0 10f
cload4 rx_word4 0 10f
cload5 rx_word5 0 10f
cload6 rx_word6 0 10f
cload7 rx_word7 0 10f
cload8 rx_word8 0 10f
cload9 rx_word9 0 10f
cload10 rx_word10 0 10f
cload11 rx_word11 0 10f
cload12 rx_word12 0 10f
cload13 rx_word13 0 10f
cload14 rx_word14 0 10f
cload15 rx_word15 0 10f
cload_clock rx_word_clock 0 50f

* SOLVER AND STEP
* A 10 ps maximum step with KLU and reltol=2e-3 moved the capture margins by 0.61 ps at most against
* the 5 ps step (signoff sim, tt, ss, ff), with 55 % of the Newton iterations. 15 ps moved them by
* 1.35 ps. The last word is read at 40.6 ns at ss, so the run stops at 42 ns.
.options klu reltol=2e-3 trtol=20

.control
tran 5p 42n 0 10p
compose stream values 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1
let nbits = 120
let failures = 0

* CAPTURE TIMING
* The first capture edge after ck rise 30 is timed from the ckb rise just before it. The divider's own
* clock-to-q stands for that of the odd register, which shifts on the same ckb edge, and the even
* register shifts again on the next ck rise, 500 ps after ckb.
let ck_edge = -1
let capture_edge = -1
let odd_shift = -1
let ckb_before = -1
meas tran ck_edge when v(ck)=$&half rise=30
meas tran capture_edge when v(rx_word_clock)=$&half rise=1 td=$&ck_edge
let window_start = capture_edge - 1n
meas tran ckb_before when v(ckb)=$&half rise=1 td=$&window_start
let capture_delay = capture_edge - ckb_before
meas tran odd_shift when v(xdut.count0)=$&half cross=1 td=$&ckb_before
let odd_settle = odd_shift - ckb_before
if ck_edge lt 0 | capture_edge lt 0 | ckb_before lt 0 | odd_shift lt 0
  echo "capture timing not measured"
  let failures = failures + 1
end
let setup_side = capture_delay - odd_settle
let hold_side = 500p + odd_settle - capture_delay
let capture_delay_ps = capture_delay * 1e12
let divider_clock_to_q_ps = odd_settle * 1e12
let capture_after_odd_ps = setup_side * 1e12
let capture_before_even_ps = hold_side * 1e12
echo "capture_delay_ps = $&capture_delay_ps"
echo "divider_clock_to_q_ps = $&divider_clock_to_q_ps"
echo "capture_after_odd_ps = $&capture_after_odd_ps"
echo "capture_before_even_ps = $&capture_before_even_ps"

* WORD CHECK
* Each word is read at a falling edge of rx_word_clock, from the third on, when both shift registers
* have filled. The first word read fixes where the divider started in the stream, and every later
* word must be the next 16 bits, rx_word0 the oldest.
let word = vector(16)
let base = -1
let first_base = -1
let checked = 0
let errors = 0
let edge = 3
while edge lt 6
  let sample = -1
  meas tran sample when v(rx_word_clock)=$&half fall=$&edge
  if sample lt 0
    echo "word clock edge $&edge missing"
    let failures = failures + 1
    break
  end
  foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level find v(rx_word$n) at=$&sample
    let word[$n] = level gt half
  end
  if base lt 0
    let start = 0
    while start le nbits - 16
      if mean(abs(word - stream[start,start+15])) = 0
        let base = start
        let first_base = start
        break
      end
      let start = start + 2
    end
    if base lt 0
      echo "first word matches no even-aligned place in the stream"
      let failures = failures + 1
      break
    end
  else
    let base = base + 16
    let wrong = mean(abs(word - stream[base,base+15])) * 16
    let errors = errors + wrong
  end
  let checked = checked + 1
  let edge = edge + 1
end
let failures = failures + errors
echo "stream_offset_of_first_word = $&first_base"
echo "words_checked = $&checked"
echo "bit_errors = $&errors"
if checked lt 3
  let failures = failures + 1
end
echo "failures = $&failures"
.endc
.end
