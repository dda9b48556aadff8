rx_clock delay spread, ss and ff against tt

.control
let spread_failures = 0
let tt_delay = -1
let ss_delay = -1
let ff_delay = -1

* CORNERS
* Each corner deck runs its own transient and prints its own figures, in plots tran1 to tran3.
source $inputdir/rx_clock_tt.sp
let tt_delay = tran1.delay
source $inputdir/rx_clock_ss.sp
let ss_delay = tran2.delay
source $inputdir/rx_clock_ff.sp
let ff_delay = tran3.delay

* SPREAD
if tt_delay lt 0 | ss_delay lt 0 | ff_delay lt 0
  echo "a corner gave no delay"
  let spread_failures = spread_failures + 1
end
let spread_ss = ss_delay - tt_delay
let spread_ff = ff_delay - tt_delay
echo "delay_tt = $&tt_delay s"
echo "delay_spread_ss = $&spread_ss s"
echo "delay_spread_ff = $&spread_ff s"
if abs(spread_ss) gt 25p | abs(spread_ff) gt 25p
  echo "delay moves more than 25 ps against tt"
  let spread_failures = spread_failures + 1
end
echo "spread_failures = $&spread_failures"
.endc
.end
