* replica bench on linear stand-ins, 50 ohm driver and a 200 ohm replica with a known termination
.param vdd=1.2 pu_code=0 pd_code=0 rpu_zero=50 rpu_step=0 rpd_zero=50 rpd_step=0
.include driver_dc_standin.sp
.include replica_dc_standin.sp
.include replica_dc_body.sp
.control
* Expected: 1000 ohm at code 0, 138.9 ohm at code 31, vdd/2, 200 ohm sides, and the
* unloaded balance codes 20, 17 and 5 for lines of 50, 58 and 125 ohm.
let known = 0
if abs(rbal[0] - 1000) > 0.5 or abs(rbal[31] - 138.89) > 0.1 or abs(vth[7] - 0.6) > 0.001
  let known = known + 1
end
if abs(rpu[12] - 200) > 0.2 or abs(rpd[12] - 200) > 0.2
  let known = known + 1
end
let c1 = 0
let c2 = 0
let c3 = 0
let code = 0
while code < 32
  if abs(swing[code] - pad_swing[0]) < abs(swing[c1] - pad_swing[0])
    let c1 = code
  end
  if abs(swing[code] - pad_swing[1]) < abs(swing[c2] - pad_swing[1])
    let c2 = code
  end
  if abs(swing[code] - pad_swing[2]) < abs(swing[c3] - pad_swing[2])
    let c3 = code
  end
  let code = code + 1
end
if c1 <> 20 or c2 <> 17 or c3 <> 5
  let known = known + 1
end
echo "known_answer_failures = $&known"
.endc
.end
