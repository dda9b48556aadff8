* slicer offset and trim, both slicers, binary search on the input
.include ../../build/xschem/rx_front.spice

.param dve=0 dvo=0
.param te0=0 te1=0 te2=0 te3=0 te4=0 te5=1
.param to0=0 to1=0 to2=0 to3=0 to4=0 to5=1

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias_e vdd ibias_e 20u
ibias_o vdd ibias_o 20u
vlow low 0 0
vhigh high 0 {vdd}

* CLOCKS, 1 GHz, 40 ps edges behind 100 ohm
vck ck_src 0 pulse(0 {vdd} 200p 40p 40p 460p 1000p)
vckb ckb_src 0 pulse({vdd} 0 200p 40p 40p 460p 1000p)
rck ck_src ck 100
rckb ckb_src ckb 100

* INPUTS
* pad and rep both at vtt plus the test step, so sum_p - sum_n equals it
vtt_src vtt_src 0 {vdd/2}
rtt vtt_src vtt 100
ctt vtt 0 2p
vin_e in_e 0 {vdd/2+dve}
rpad_e in_e pad_e 25
rrep_e in_e rep_e 100
vin_o in_o 0 {vdd/2+dvo}
rpad_o in_o pad_o 25
rrep_o in_o rep_o 100

* TRIM CODES
vte0 trim_e0 0 {vdd*te0}
vte1 trim_e1 0 {vdd*te1}
vte2 trim_e2 0 {vdd*te2}
vte3 trim_e3 0 {vdd*te3}
vte4 trim_e4 0 {vdd*te4}
vte5 trim_e5 0 {vdd*te5}
vto0 trim_o0 0 {vdd*to0}
vto1 trim_o1 0 {vdd*to1}
vto2 trim_o2 0 {vdd*to2}
vto3 trim_o3 0 {vdd*to3}
vto4 trim_o4 0 {vdd*to4}
vto5 trim_o5 0 {vdd*to5}

* DEVICES UNDER TEST
* x_even is searched on its even slicer, x_odd on its odd slicer; tap idle
x_even pad_e rep_e vtt low low low low low low low high
+ trim_e0 trim_e1 trim_e2 trim_e3 trim_e4 trim_e5 trim_o0 trim_o1 trim_o2 trim_o3 trim_o4 trim_o5
+ ck ckb ibias_e q_even_e q_odd_e vdd vss rx_front
x_odd pad_o rep_o vtt low low low low low low low high
+ trim_e0 trim_e1 trim_e2 trim_e3 trim_e4 trim_e5 trim_o0 trim_o1 trim_o2 trim_o3 trim_o4 trim_o5
+ ck ckb ibias_o q_even_o q_odd_o vdd vss rx_front

* NEXT STAGE
* rx_deserialiser flop inputs, about 5 fF each
cq1 q_even_e 0 5f
cq2 q_odd_e 0 5f
cq3 q_even_o 0 5f
cq4 q_odd_o 0 5f

.options method=gear
.control
set noinit
* loop state lives in shell variables, because each run opens a new plot
set codes = ( 0 31 32 33 63 )
set thr_even = ( )
set thr_odd = ( )
set bad = 0
foreach code $codes
  let c = $code
  let bits = vector(6)
  let bits[0] = c - 2*floor(c/2)
  let bits[1] = floor(c/2) - 2*floor(c/4)
  let bits[2] = floor(c/4) - 2*floor(c/8)
  let bits[3] = floor(c/8) - 2*floor(c/16)
  let bits[4] = floor(c/16) - 2*floor(c/32)
  let bits[5] = floor(c/32)
  foreach i 0 1 2 3 4 5
    let b = bits[$i]
    alterparam te$i = $&b
    alterparam to$i = $&b
  end

  * bracket at +-80 mV, then 11 halvings
  set lo_e = -0.08
  set hi_e = 0.08
  set lo_o = -0.08
  set hi_o = 0.08
  foreach n -2 -1 0 1 2 3 4 5 6 7 8 9 10
    if $n = -2
      set ve = $lo_e
      set vo = $lo_o
    else
      if $n = -1
        set ve = $hi_e
        set vo = $hi_o
      else
        let ve = ($lo_e + $hi_e)/2
        let vo = ($lo_o + $hi_o)/2
        set ve = $&ve
        set vo = $&vo
      end
    end
    alterparam dve = $ve
    alterparam dvo = $vo
    reset
    tran 2p 2.1n
    let qe = v(q_even_e)[length(v(q_even_e))-1] gt 0.5*v(vdd)[0]
    let qo = v(q_odd_o)[length(v(q_odd_o))-1] gt 0.5*v(vdd)[0]
    set qe = $&qe
    set qo = $&qo
    destroy all
    if $n = -2
      if $qe = 1
        set bad = "$bad"1
      end
      if $qo = 1
        set bad = "$bad"1
      end
    end
    if $n = -1
      if $qe = 0
        set bad = "$bad"1
      end
      if $qo = 0
        set bad = "$bad"1
      end
    end
    if $n ge 0
      if $qe = 1
        set hi_e = $ve
      else
        set lo_e = $ve
      end
      if $qo = 1
        set hi_o = $vo
      else
        set lo_o = $vo
      end
    end
  end
  let te = 500*($lo_e + $hi_e)
  let to = 500*($lo_o + $hi_o)
  set thr_even = ( $thr_even $&te )
  set thr_odd = ( $thr_odd $&to )
  echo "code $code threshold_even_mv $&te threshold_odd_mv $&to"
end

let te = vector(5)
let to = vector(5)
let k = 0
foreach v $thr_even
  let te[k] = $v
  let k = k + 1
end
let k = 0
foreach v $thr_odd
  let to[k] = $v
  let k = k + 1
end
let offset_even_mv = te[2]
let offset_odd_mv = to[2]
let trim_step_even_mv = (te[1] - te[3])/2
let trim_step_odd_mv = (to[1] - to[3])/2
let trim_low_even_mv = te[0] - te[2]
let trim_high_even_mv = te[4] - te[2]
let trim_low_odd_mv = to[0] - to[2]
let trim_high_odd_mv = to[4] - to[2]
let mono_even = (te[0] gt te[1]) and (te[1] gt te[2]) and (te[2] gt te[3]) and (te[3] gt te[4])
let mono_odd = (to[0] gt to[1]) and (to[1] gt to[2]) and (to[2] gt to[3]) and (to[3] gt to[4])
echo "offset_even_mv $&offset_even_mv"
echo "offset_odd_mv $&offset_odd_mv"
echo "trim_step_even_mv $&trim_step_even_mv"
echo "trim_step_odd_mv $&trim_step_odd_mv"
echo "trim_low_even_mv $&trim_low_even_mv"
echo "trim_high_even_mv $&trim_high_even_mv"
echo "trim_low_odd_mv $&trim_low_odd_mv"
echo "trim_high_odd_mv $&trim_high_odd_mv"
echo "monotonic_even $&mono_even"
echo "monotonic_odd $&mono_odd"
if $bad ne 0
  echo "offset search failed: a bracket end gave the wrong decision"
  quit 1
end
if (mono_even eq 0) or (mono_odd eq 0)
  echo "offset search failed: thresholds not monotonic in code"
  quit 1
end
.endc
