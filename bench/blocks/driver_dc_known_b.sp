* driver impedance bench on a stand-in with the two sides of the known deck swapped
.param vdd=1.2 rpu_zero=62 rpu_step=0.5 rpd_zero=80 rpd_step=1.5
.include driver_dc_standin.sp
.include driver_dc_body.sp
.control
let known = 0
if pu_code <> 24 or pd_code <> 20 or failures <> 0
  let known = known + 1
end
if abs(rpu[0] - 62) > 0.01 or abs(rpd[0] - 80) > 0.01
  let known = known + 1
end
echo "known_answer_failures = $&known"
.endc
.end
