* driver impedance bench on a stand-in with 50 ohm at pull-up code 20 and pull-down code 24
.param vdd=1.2 rpu_zero=80 rpu_step=1.5 rpd_zero=62 rpd_step=0.5
.include driver_dc_standin.sp
.include driver_dc_body.sp
.control
* Expected: codes 20 and 24, 80 and 62 ohm at code 0, idle 100 || 104 ohm at code 20 with its divider voltage.
let known = 0
if pu_code <> 20 or pd_code <> 24
  let known = known + 1
end
if abs(rpu[0] - 80) > 0.01 or abs(rpd[0] - 62) > 0.01 or abs(rpu[31] - 33.5) > 0.01 or abs(rpd[31] - 46.5) > 0.01
  let known = known + 1
end
if abs(ridle - 50.980) > 0.01 or abs(vidle - 0.61176) > 0.0001 or failures <> 0
  let known = known + 1
end
echo "known_answer_failures = $&known"
.endc
.end
