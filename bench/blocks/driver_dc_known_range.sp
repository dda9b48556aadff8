* driver impedance bench on a stand-in whose pull-up never comes below 84 ohm
.param vdd=1.2 rpu_zero=100 rpu_step=0.5 rpd_zero=62 rpd_step=0.5
.include driver_dc_standin.sp
.include driver_dc_body.sp
.control
* The bench must report the range fault, so a count of zero here is the failure.
let known = 0
if failures = 0 or pu_code <> 31
  let known = known + 1
end
echo "known_answer_failures = $&known"
.endc
.end
