* summing node time constant, a 20 mV step on pad and rep
.include ../../build/xschem/rx_front.spice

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
ctt vtt 0 2p
vin in 0 pwl(0 {vdd/2} 1.5n {vdd/2} 1.51n {vdd/2+0.02})
rpad in pad 25
rrep in rep 100

* DEVICE UNDER TEST, tap on at mid scale
xdut pad rep vtt low low low low low low high low
+ low low low low low high low low low low low high
+ ck ckb ibias q_even q_odd vdd vss rx_front
cq1 q_even 0 5f
cq2 q_odd 0 5f

.options method=gear
.control
set noinit
tran 1p 1.8n
let vdiff = v(xdut.sum_p) - v(xdut.sum_n)
meas tran start find vdiff at=1.5n
meas tran final find vdiff at=1.72n
let level = start + 0.632*(final - start)
meas tran t63 when vdiff=level rise=1 from=1.5n
let tau_ps = 1e12*(t63 - 1.505n)
if (final - start lt 0.015) or (tau_ps gt 60) or (tau_ps lt 1)
  echo "tau failed"
  quit 1
end
echo "sum_tau_ps $&tau_ps"
.endc
