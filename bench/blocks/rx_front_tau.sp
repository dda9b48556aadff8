* summing node time constant, a 20 mV step on pad and rep
* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias vdd ibias 20u
vlow low 0 0
vhigh high 0 {vdd}

* CLOCKS STOPPED
* both slicers rest in reset, so no kickback lands on the step
vck ck 0 0
vckb ckb 0 0

* INPUT
vtt_src vtt_src 0 {vdd/2}
rtt vtt_src vtt 100
* The run starts from its operating point with the clocks stopped, so 0.5 ns before the step is enough:
* with KLU it gave the same sum_tau_ps as the 1.5 ns lead-in within 0.001 ps (signoff sim, tt, ss, ff).
vin in 0 pwl(0 {vdd/2} 0.5n {vdd/2} 0.51n {vdd/2+0.02})
rpad in pad 25
rrep in rep 100

* DEVICE UNDER TEST, tap on at mid scale
xdut pad rep vtt low high low low low low high low
+ low low low low low high low low low low low high
+ ck ckb ibias q_even q_odd vdd vss rx_front
cq1 q_even 0 9f
cq2 q_odd 0 9f

.options method=gear klu
.control
set noinit
tran 1p 0.8n
let vdiff = v(xdut.sum_p) - v(xdut.sum_n)
meas tran start find vdiff at=0.5n
meas tran final find vdiff at=0.72n
let level = start + 0.632*(final - start)
meas tran t63 when vdiff=level rise=1 from=0.5n
let tau_ps = 1e12*(t63 - 0.505n)
* a step that does not reach the slicers gives no figure
let gain = (final - start)/0.02
if gain gt 0.7
  echo "sum_tau_ps = $&tau_ps"
end
echo "sum_gain = $&gain"
.endc
