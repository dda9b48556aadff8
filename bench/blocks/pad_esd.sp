* pad_esd capacitance
Xpad pad vdd vss pad_esd
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vpad pad 0 dc {vdd/2} ac 1

.control
* Capacitance from the imaginary part of the pad current at 1 GHz, at three bias points.
op
let level = v(vdd)
set supply_value = "$&level"
setplot const
let supply = $supply_value
let failures = 0
let cap = -unitvec(3)
let bias = -unitvec(3)
let bias[0] = 0
let bias[1] = supply/2
let bias[2] = supply
let k = 0
let value = 0
while k < 3
  let value = bias[k]
  alter vpad dc = $&value
  ac lin 1 1g 1g
  let cap[k] = -imag(i(vpad))/(2*pi*1e9)
  let k = k + 1
end
setplot const
let c0 = cap[0]*1e15
let cmid = cap[1]*1e15
let cvdd = cap[2]*1e15
echo "pad_cap_at_0v_ff = $&c0"
echo "pad_cap_at_half_vdd_ff = $&cmid"
echo "pad_cap_at_vdd_ff = $&cvdd"
if cmid < 170 or cmid > 190
  let failures = failures + 1
  echo "ERROR pad capacitance at vdd/2 outside 170 to 190 fF"
end
echo "pad_esd_failures = $&failures"
.endc
.end
