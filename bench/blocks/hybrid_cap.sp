* pad and rep capacitance at the codes nearest 50 ohm
* SUPPLIES AND CODES
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vpu_code pu_code 0 16
Vpd_code pd_code 0 16
Vbalance_code balance_code 0 64
Bpu0 pu0 0 V={vdd}*(floor(floor(V(pu_code)+0.5)/1)-2*floor(floor(V(pu_code)+0.5)/2))
Bpu1 pu1 0 V={vdd}*(floor(floor(V(pu_code)+0.5)/2)-2*floor(floor(V(pu_code)+0.5)/4))
Bpu2 pu2 0 V={vdd}*(floor(floor(V(pu_code)+0.5)/4)-2*floor(floor(V(pu_code)+0.5)/8))
Bpu3 pu3 0 V={vdd}*(floor(floor(V(pu_code)+0.5)/8)-2*floor(floor(V(pu_code)+0.5)/16))
Bpu4 pu4 0 V={vdd}*(floor(floor(V(pu_code)+0.5)/16)-2*floor(floor(V(pu_code)+0.5)/32))
Bpd0 pd0 0 V={vdd}*(floor(floor(V(pd_code)+0.5)/1)-2*floor(floor(V(pd_code)+0.5)/2))
Bpd1 pd1 0 V={vdd}*(floor(floor(V(pd_code)+0.5)/2)-2*floor(floor(V(pd_code)+0.5)/4))
Bpd2 pd2 0 V={vdd}*(floor(floor(V(pd_code)+0.5)/4)-2*floor(floor(V(pd_code)+0.5)/8))
Bpd3 pd3 0 V={vdd}*(floor(floor(V(pd_code)+0.5)/8)-2*floor(floor(V(pd_code)+0.5)/16))
Bpd4 pd4 0 V={vdd}*(floor(floor(V(pd_code)+0.5)/16)-2*floor(floor(V(pd_code)+0.5)/32))
Bbalance0 balance0 0 V={vdd}*(floor(floor(V(balance_code)+0.5)/1)-2*floor(floor(V(balance_code)+0.5)/2))
Bbalance1 balance1 0 V={vdd}*(floor(floor(V(balance_code)+0.5)/2)-2*floor(floor(V(balance_code)+0.5)/4))
Bbalance2 balance2 0 V={vdd}*(floor(floor(V(balance_code)+0.5)/4)-2*floor(floor(V(balance_code)+0.5)/8))
Bbalance3 balance3 0 V={vdd}*(floor(floor(V(balance_code)+0.5)/8)-2*floor(floor(V(balance_code)+0.5)/16))
Bbalance4 balance4 0 V={vdd}*(floor(floor(V(balance_code)+0.5)/16)-2*floor(floor(V(balance_code)+0.5)/32))
Bbalance5 balance5 0 V={vdd}*(floor(floor(V(balance_code)+0.5)/32)-2*floor(floor(V(balance_code)+0.5)/64))
Bbalance6 balance6 0 V={vdd}*(floor(floor(V(balance_code)+0.5)/64)-2*floor(floor(V(balance_code)+0.5)/128))
Vdata data 0 {vdd}
Vdata_b data_b 0 0
Vidle idle 0 0

* NODES UNDER TEST
* Each node is held at vdd/2 by a source with an AC part, and its capacitance is the
* imaginary part of that source's current at 1 GHz.
Vpad pad 0 dc {vdd/2} ac 1
Vrep rep 0 dc {vdd/2} ac 1
Xdriver data pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 idle pad vdd vss tx_driver
Xpad pad vdd vss pad_esd
Xreplica data_b pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 balance0 balance1 balance2 balance3 balance4
+ balance5 balance6 idle rep vdd vss tx_replica

* CODE FINDER
* A second driver, its pad held at vdd/2, finds the codes nearest 50 ohm at this corner, as the
* calibration would, before the bench applies them to the driver under test.
Vfind_code find_code 0 0
Bfind0 find0 0 V={vdd}*(floor(floor(V(find_code)+0.5)/1)-2*floor(floor(V(find_code)+0.5)/2))
Bfind1 find1 0 V={vdd}*(floor(floor(V(find_code)+0.5)/2)-2*floor(floor(V(find_code)+0.5)/4))
Bfind2 find2 0 V={vdd}*(floor(floor(V(find_code)+0.5)/4)-2*floor(floor(V(find_code)+0.5)/8))
Bfind3 find3 0 V={vdd}*(floor(floor(V(find_code)+0.5)/8)-2*floor(floor(V(find_code)+0.5)/16))
Bfind4 find4 0 V={vdd}*(floor(floor(V(find_code)+0.5)/16)-2*floor(floor(V(find_code)+0.5)/32))
Vfind_data find_data 0 {vdd}
Vfind_pad find_pad 0 {vdd/2}
Xfind find_data find0 find1 find2 find3 find4 find0 find1 find2 find3 find4 vss find_pad vdd vss tx_driver

* KLU left every figure as it was (signoff sim, tt, ss, ff).
.options klu
.control
* CODES NEAREST 50 OHM
* One sweep takes every code with the finder's data low and then high, since each analysis begins
* with its own operating point.
let supply = @vvdd[dc]
set supply_value = "$&supply"
let half = supply/2
let rpu = -unitvec(32)
let rpd = -unitvec(32)
let pu_code = 0
let pd_code = 0
let code = 0
dc vfind_code 0 31 1 vfind_data 0 $supply_value $supply_value
let rpd = -half/i(vfind_pad)[0,31]
let rpu = (supply - half)/i(vfind_pad)[32,63]
alter vfind_data dc = 0
setplot const
while code < 32
  if abs(rpu[code] - 50) < abs(rpu[pu_code] - 50)
    let pu_code = code
  end
  if abs(rpd[code] - 50) < abs(rpd[pd_code] - 50)
    let pd_code = code
  end
  let code = code + 1
end
echo "pu_code = $&pu_code"
echo "pd_code = $&pd_code"
alter vpu_code dc = $&pu_code
alter vpd_code dc = $&pd_code

* BOTH DATA STATES, REPLICA OPPOSITE, AT BOTH ENDS AND THE MIDDLE OF THE BALANCE RANGE
* The range is that of replica_balance_range, codes 8 to 119.
let value = 0
let balance = 0
let codes = vector(3)
let codes[0] = 8
let codes[1] = 64
let codes[2] = 119
let pad_cap = unitvec(2)
let rep_cap = unitvec(2)
let share = unitvec(2)
let j = 0
while j < 3
  let balance = codes[j]
  alter vbalance_code dc = $&balance
  let k = 0
  while k < 2
    let value = supply*(1 - k)
    alter vdata dc = $&value
    let value = supply*k
    alter vdata_b dc = $&value
    ac lin 1 1g 1g
    let pad_cap[k] = -imag(i(vpad))/(2*pi*1e9)*1e15
    let rep_cap[k] = -imag(i(vrep))/(2*pi*1e9)*1e15
    let share[k] = rep_cap[k]/pad_cap[k]
    echo "balance $&balance, data_b $&k"
    let value = pad_cap[k]
    echo "pad_cap_ff = $&value"
    let value = rep_cap[k]
    echo "rep_cap_ff = $&value"
    let value = share[k]
    echo "rep_cap_share = $&value"
    let k = k + 1
  end
  let j = j + 1
end
.endc
.end
