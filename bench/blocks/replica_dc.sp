* tx_replica balance termination and swing against the pad
* SUPPLIES AND CODES
* One swept source sets the balance code, and the bench decodes it to the five bits.
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vpu_code pu_code 0 16
Vpd_code pd_code 0 16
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
Vcode code 0 0
Bbit0 balance0 0 V={vdd}*(floor(floor(V(code)+0.5)/1)-2*floor(floor(V(code)+0.5)/2))
Bbit1 balance1 0 V={vdd}*(floor(floor(V(code)+0.5)/2)-2*floor(floor(V(code)+0.5)/4))
Bbit2 balance2 0 V={vdd}*(floor(floor(V(code)+0.5)/4)-2*floor(floor(V(code)+0.5)/8))
Bbit3 balance3 0 V={vdd}*(floor(floor(V(code)+0.5)/8)-2*floor(floor(V(code)+0.5)/16))
Bbit4 balance4 0 V={vdd}*(floor(floor(V(code)+0.5)/16)-2*floor(floor(V(code)+0.5)/32))
Vidle idle 0 0
Vdata data 0 {vdd}
Vdata_b data_b 0 0

* DRIVER INTO THE LINE AND REPLICA
* The line is the resistance seen at the pad, Rline to vdd/2. The summing branch of the
* receiver, 1.5 kohm from each of pad and rep to an open node, is switched in by value.
Xdriver data pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 idle pad vdd vss tx_driver
Xreplica data_b pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 balance0 balance1 balance2 balance3 balance4 idle rep
+ vdd vss tx_replica
Rline pad mid 50
Vmid mid 0 {vdd/2}
Rsum_pad pad sum 1e6
Rsum_rep rep sum 1e6
Iprobe 0 rep 0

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

* KLU, with the sweeps merged, moved no printed value by more than 10 nV (signoff sim, tt, ss, ff).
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

* REPLICA
let probe = 100e-6
let failures = 0
let code = 0
let k = 0
let best = 0
let best_loaded = 0
let line = 0
let padv = 0
let padl = 0
let error = 0
let error_loaded = 0
let value = 0
let c1 = 0
let c2 = 0
let c3 = 0
let c4 = 0
let c5 = 0
let c6 = 0
let c7 = 0
let c8 = 0
let high = -unitvec(32)
let high_probe = -unitvec(32)
let low = -unitvec(32)
let low_probe = -unitvec(32)
let rbal = -unitvec(32)
let vth = -unitvec(32)
let rpu = -unitvec(32)
let rpd = -unitvec(32)
let swing = -unitvec(32)
let lines = -unitvec(3)
let loaded_codes = -unitvec(3)
let lines[0] = 50
let lines[1] = 58
let lines[2] = 125
let pad_swing = -unitvec(3)
let rep_a = -unitvec(32)
let pad_a = -unitvec(32)
let loaded_50 = -unitvec(32)
let loaded_58 = -unitvec(32)
let loaded_125 = -unitvec(32)
let pad_50 = -unitvec(32)
let pad_58 = -unitvec(32)
let pad_125 = -unitvec(32)

* TERMINATION THEVENIN
* Each state of the replica is solved with and without a forced 100 uA into rep, and
* the two conductances and two levels give the termination's resistance and voltage.
alter vdata_b dc = $supply_value
dc vcode 0 31 1 iprobe 0 100e-6 100e-6
let high = v(rep)[0,31]
let high_probe = v(rep)[32,63]
alter vdata_b dc = 0
dc vcode 0 31 1 iprobe 0 100e-6 100e-6
let low = v(rep)[0,31]
let low_probe = v(rep)[32,63]
setplot const
let gup = probe/(high_probe - high)
let gdown = probe/(low_probe - low)
let gpu = (high*gup - low*gdown)/supply
let gbal = gup - gpu
let rbal = 1/gbal
let vth = low*gdown/gbal
let rpu = 1/gpu
let rpd = 1/(gdown - gbal)
let swing = high - low

* PAD SWING INTO EACH LINE, NO SUMMING BRANCH
* Data low and then high in one sweep
let k = 0
while k < 3
  let value = lines[k]
  alter rline = $&value
  dc vdata 0 $supply_value $supply_value
  let pad_swing[k] = v(pad)[1] - v(pad)[0]
  alter vdata dc = 0
  let k = k + 1
end

* BOTH SWINGS WITH THE SUMMING BRANCH, DATA AND DATA_B COMPLEMENTARY
alter rsum_pad = 1500
alter rsum_rep = 1500
let k = 0
while k < 3
  let value = lines[k]
  alter rline = $&value
  alter vdata dc = $supply_value
  alter vdata_b dc = 0
  dc vcode 0 31 1
  let rep_a = v(rep)
  let pad_a = v(pad)
  alter vdata dc = 0
  alter vdata_b dc = $supply_value
  dc vcode 0 31 1
  if k = 0
    let loaded_50 = v(rep) - rep_a
    let pad_50 = pad_a - v(pad)
  end
  if k = 1
    let loaded_58 = v(rep) - rep_a
    let pad_58 = pad_a - v(pad)
  end
  if k = 2
    let loaded_125 = v(rep) - rep_a
    let pad_125 = pad_a - v(pad)
  end
  let k = k + 1
end
setplot const

echo "balance  rbal_ohm  vth_v  rep_rpu_ohm  rep_rpd_ohm  rep_swing_v  loaded_swing_50_v  loaded_swing_58_v  loaded_swing_125_v"
let code = 0
while code < 32
  let c1 = rbal[code]
  let c2 = vth[code]
  let c3 = rpu[code]
  let c4 = rpd[code]
  let c5 = swing[code]
  let c6 = loaded_50[code]
  let c7 = loaded_58[code]
  let c8 = loaded_125[code]
  echo "$&code  $&c1  $&c2  $&c3  $&c4  $&c5  $&c6  $&c7  $&c8"
  if c1 < 50 or c1 > 5000
    let failures = failures + 1
  end
  let code = code + 1
end

* BALANCE CODE THAT EQUALS THE PAD SWING
let k = 0
while k < 3
  if k = 0
    let rep_a = loaded_50
    let pad_a = pad_50
  end
  if k = 1
    let rep_a = loaded_58
    let pad_a = pad_58
  end
  if k = 2
    let rep_a = loaded_125
    let pad_a = pad_125
  end
  let best = 0
  let best_loaded = 0
  let code = 0
  while code < 32
    if abs(swing[code] - pad_swing[k]) < abs(swing[best] - pad_swing[k])
      let best = code
    end
    if abs(rep_a[code] - pad_a[code]) < abs(rep_a[best_loaded] - pad_a[best_loaded])
      let best_loaded = code
    end
    let code = code + 1
  end
  let line = lines[k]
  let padv = pad_swing[k]
  let padl = pad_a[best_loaded]
  let error = swing[best] - pad_swing[k]
  let error_loaded = rep_a[best_loaded] - pad_a[best_loaded]
  echo "line $&line ohm: pad swing $&padv V, balance code $&best, error $&error V"
  echo "line $&line ohm with summing branch: pad swing $&padl V, balance code $&best_loaded, error $&error_loaded V"
  let loaded_codes[k] = best_loaded
  if k > 0
    if best_loaded < 2 or best_loaded > 29
      let failures = failures + 1
      echo "ERROR balance code within two codes of a rail for line $&line ohm"
    end
  end
  let k = k + 1
end
let c1 = loaded_codes[1]
let c2 = loaded_codes[2]
echo "balance_code_loaded = $&c1"
echo "balance_code_loaded = $&c2"
let c1 = rbal[0]
let c2 = rbal[31]
echo "rbal_code0_ohm = $&c1"
echo "rbal_code31_ohm = $&c2"
if c1 < c2
  let failures = failures + 1
  echo "ERROR balance resistance rises with code"
end
echo "replica_dc_failures = $&failures"
.endc
.end
