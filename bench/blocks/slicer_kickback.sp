* kickback of both slicers onto the summing nodes, zero input
* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias vdd ibias 20u
vlow low 0 0
vhigh high 0 {vdd}

* CLOCKS, 1 GHz, 40 ps edges behind 100 ohm
vck ck_src 0 pulse(0 {vdd} 200p 40p 40p 460p 1000p)
vckb ckb_src 0 pulse({vdd} 0 200p 40p 40p 460p 1000p)
rck ck_src ck 100
rckb ckb_src ckb 100

* INPUTS AT VTT
* pad and rep through driver-like impedances
vtt vtt 0 {vdd/2}
vin in 0 {vdd/2}
rpad in pad 25
cpad pad 0 180f
rrep in rep 100
crep rep 0 45f

* DEVICE UNDER TEST, tap idle, trim at mid code
xdut pad rep vtt low high low low low low low high
+ low low low low low high low low low low low high
+ ck ckb ibias q_even q_odd vdd vss rx_front

* NEXT STAGE
cq1 q_even 0 9f
cq2 q_odd 0 9f

* The kickback peaks are sampled maxima, so the 1 ps step stays: 1.5 ps moved kick_sum_p_peak_mv by
* 0.5 mV at ff. KLU alone left every figure as it was at 93 % of the CPU (signoff sim, tt, ss, ff).
.options method=gear klu
.control
set noinit
tran 1p 4.1n
let half = 0.5*v(vdd)[0]
let vdiff = v(xdut.sum_p) - v(xdut.sum_n)
* settled levels just before the first sample, then the run after two cycles
meas tran sum_p_rest find v(xdut.sum_p) at=0.19n
meas tran diff_rest find vdiff at=0.19n
meas tran diff_max max vdiff from=2.1n to=4.1n
meas tran diff_min min vdiff from=2.1n to=4.1n
meas tran sum_p_max max v(xdut.sum_p) from=2.1n to=4.1n
meas tran sum_p_min min v(xdut.sum_p) from=2.1n to=4.1n
* what each slicer sees at its own sampling instant from the other's activity
meas tran t_even when v(ck)=half rise=3
meas tran t_odd when v(ckb)=half rise=3
meas tran diff_at_even find vdiff at=t_even
meas tran diff_at_odd find vdiff at=t_odd
let kick_peak_mv = 1000*max(abs(diff_max - diff_rest), abs(diff_min - diff_rest))
let kick_sum_p_mv = 1000*max(abs(sum_p_max - sum_p_rest), abs(sum_p_min - sum_p_rest))
let kick_at_even_mv = 1000*abs(diff_at_even - diff_rest)
let kick_at_odd_mv = 1000*abs(diff_at_odd - diff_rest)
echo "kick_diff_peak_mv = $&kick_peak_mv"
echo "kick_sum_p_peak_mv = $&kick_sum_p_mv"
echo "kick_at_even_sample_mv = $&kick_at_even_mv"
echo "kick_at_odd_sample_mv = $&kick_at_odd_mv"
.endc
