* tx_replica balance termination and swing against the pad
* SUPPLIES AND CODES
* One swept source sets the balance code, and the bench decodes it to the seven bits.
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
Bbit5 balance5 0 V={vdd}*(floor(floor(V(code)+0.5)/32)-2*floor(floor(V(code)+0.5)/64))
Bbit6 balance6 0 V={vdd}*(floor(floor(V(code)+0.5)/64)-2*floor(floor(V(code)+0.5)/128))
Vidle idle 0 0
Vdata data 0 {vdd}
Vdata_b data_b 0 0

* DRIVER INTO THE LINE AND REPLICA
* The line is the resistance seen at the pad, Rline to vdd/2. The summing branch of the
* receiver, 1.5 kohm from each of pad and rep to an open node, is switched in by value.
Xdriver data pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 idle pad vdd vss tx_driver
Xreplica data_b pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 balance0 balance1 balance2 balance3 balance4
+ balance5 balance6 idle rep vdd vss tx_replica
Rline pad mid 1m
Vmid mid 0 {vdd/2}
Rsum_pad pad sum 1e6
Rsum_rep rep sum 1e6
Iprobe 0 rep 0

* KLU, with the sweeps merged, moved no printed value by more than 10 nV (signoff sim, tt, ss, ff).
.options klu
.control
* CODES NEAREST 50 OHM
* The driver under test finds them itself, its pad held at vdd/2 by a 1 mohm line, as the
* calibration would. With data high its pull-down is off whatever pd's code, and with data low
* its pull-up, so one sweep of each code gives each side.
let supply = @vvdd[dc]
set supply_value = "$&supply"
let half = supply/2
let rpu = -unitvec(32)
let rpd = -unitvec(32)
let pu_code = 0
let pd_code = 0
let code = 0
dc vpu_code 0 31 1
let rpu = (supply - half)/i(vmid)
alter vdata dc = 0
dc vpd_code 0 31 1
let rpd = -half/i(vmid)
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
alter vdata dc = $supply_value

* REPLICA
let probe = 100e-6
let failures = 0
let code = 0
let k = 0
let best = 0
let best_loaded = 0
let first = 0
let last = 0
let line = 0
let padv = 0
let padl = 0
let error = 0
let error_loaded = 0
let step = 0
let value = 0
let c1 = 0
let c2 = 0
let c3 = 0
let c4 = 0
let c5 = 0
let sweep = 0
let high = -unitvec(128)
let high_probe = -unitvec(128)
let low = -unitvec(128)
let low_probe = -unitvec(128)
let rbal = -unitvec(128)
let vth = -unitvec(128)
let rpu = -unitvec(128)
let rpd = -unitvec(128)
let swing = -unitvec(128)
let lines = -unitvec(3)
let loaded_codes = -unitvec(3)
let lines[0] = 50
let lines[1] = 58
let lines[2] = 125
let pad_swing = -unitvec(3)
let rep_a = -unitvec(128)
let pad_a = -unitvec(128)
let loaded = -unitvec(128)
let pad_loaded = -unitvec(128)

* TERMINATION THEVENIN
* Each state of the replica is solved with and without a forced 100 uA into rep, and
* the two conductances and two levels give the termination's resistance and voltage.
alter vdata_b dc = $supply_value
dc vcode 0 127 1 iprobe 0 100e-6 100e-6
let high = v(rep)[0,127]
let high_probe = v(rep)[128,255]
alter vdata_b dc = 0
dc vcode 0 127 1 iprobe 0 100e-6 100e-6
let low = v(rep)[0,127]
let low_probe = v(rep)[128,255]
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

echo "balance  rbal_ohm  vth_v  rep_rpu_ohm  rep_rpd_ohm  rep_swing_v"
let code = 0
while code < 128
  let c1 = rbal[code]
  let c2 = vth[code]
  let c3 = rpu[code]
  let c4 = rpd[code]
  let c5 = swing[code]
  echo "$&code  $&c1  $&c2  $&c3  $&c4  $&c5"
  if c1 < 50 or c1 > 5000
    let failures = failures + 1
  end
  let code = code + 1
end

* MONOTONIC CODE
let rises = 0
let code = 1
while code < 128
  if rbal[code] >= rbal[code - 1]
    let rises = rises + 1
  end
  let code = code + 1
end
echo "balance_rises = $&rises"
if rises > 0
  let failures = failures + 1
  echo "ERROR balance resistance rises with code"
end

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

* BALANCE CODE THAT EQUALS THE PAD SWING
* Without the summing branch the Thevenin table gives the code. With it, a sweep of every
* fourth code and then of the eight codes around the best one, for data and data_b
* complementary, find the code.
alter rsum_pad = 1500
alter rsum_rep = 1500
let k = 0
while k < 3
  let value = lines[k]
  alter rline = $&value
  let best = 0
  let code = 0
  while code < 128
    if abs(swing[code] - pad_swing[k]) < abs(swing[best] - pad_swing[k])
      let best = code
    end
    let code = code + 1
  end
  let first = 0
  let last = 127
  let value = 4
  let best_loaded = 0
  let sweep = 0
  while sweep < 2
    alter vdata dc = $supply_value
    alter vdata_b dc = 0
    dc vcode $&first $&last $&value
    let rep_a = v(rep)
    let pad_a = v(pad)
    alter vdata dc = 0
    alter vdata_b dc = $supply_value
    dc vcode $&first $&last $&value
    let loaded = v(rep) - rep_a
    let pad_loaded = pad_a - v(pad)
    setplot const
    let c1 = 0
    let c2 = 0
    while c2 < length(loaded)
      if abs(loaded[c2] - pad_loaded[c2]) < abs(loaded[c1] - pad_loaded[c1])
        let c1 = c2
      end
      let c2 = c2 + 1
    end
    let best_loaded = first + c1*value
    let error_loaded = loaded[c1] - pad_loaded[c1]
    let padl = pad_loaded[c1]
    if sweep = 0
      let first = best_loaded - 4
      let last = best_loaded + 4
      if first < 0
        let first = 0
      end
      if last > 127
        let last = 127
      end
      let value = 1
    else
      * The summing node moves by half of rep's swing, so its step for one code is a quarter of the
      * swing across the two codes around the best one.
      if c1 > 0 and c1 < length(loaded) - 1
        let step = abs(loaded[c1 + 1] - loaded[c1 - 1])/4*1e3
        echo "balance_step_mv = $&step"
      end
    end
    let sweep = sweep + 1
  end
  let line = lines[k]
  let padv = pad_swing[k]
  let error = swing[best] - pad_swing[k]
  echo "line $&line ohm: pad swing $&padv V, balance code $&best, error $&error V"
  echo "line $&line ohm with summing branch: pad swing $&padl V, balance code $&best_loaded, error $&error_loaded V"
  let loaded_codes[k] = best_loaded
  if k > 0
    if best_loaded < 8 or best_loaded > 119
      let failures = failures + 1
      echo "ERROR balance code within eight codes of a rail for line $&line ohm"
    end
  end
  let k = k + 1
end
let c1 = loaded_codes[1]
let c2 = loaded_codes[2]
echo "balance_code_loaded = $&c1"
echo "balance_code_loaded = $&c2"
let c1 = rbal[0]
let c2 = rbal[127]
echo "rbal_code0_ohm = $&c1"
echo "rbal_code127_ohm = $&c2"
echo "replica_dc_failures = $&failures"
.endc
.end
