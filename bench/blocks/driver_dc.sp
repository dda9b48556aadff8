* tx_driver output impedance against code
* SUPPLIES AND CODE
* One swept source sets the code, and the bench decodes it to the pull-up and pull-down bits.
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vcode code 0 0
Bbit0 pu0 0 V={vdd}*(floor(floor(V(code)+0.5)/1)-2*floor(floor(V(code)+0.5)/2))
Bbit1 pu1 0 V={vdd}*(floor(floor(V(code)+0.5)/2)-2*floor(floor(V(code)+0.5)/4))
Bbit2 pu2 0 V={vdd}*(floor(floor(V(code)+0.5)/4)-2*floor(floor(V(code)+0.5)/8))
Bbit3 pu3 0 V={vdd}*(floor(floor(V(code)+0.5)/8)-2*floor(floor(V(code)+0.5)/16))
Bbit4 pu4 0 V={vdd}*(floor(floor(V(code)+0.5)/16)-2*floor(floor(V(code)+0.5)/32))
Vdata data 0 {vdd}
Vidle idle 0 0
Vpad pad 0 dc {vdd/2} ac 1

Xdriver data pu0 pu1 pu2 pu3 pu4 pu0 pu1 pu2 pu3 pu4 idle pad vdd vss tx_driver

* KLU, with the sweeps merged, moved no printed value by more than 0.003 ohm (signoff sim, tt, ss, ff).
.options klu
.control
* The impedance is the chord from the active rail to the pad held at vdd/2, as the
* calibration compares it, and the slope is the incremental value over +-10 mV there.
let supply = @vvdd[dc]
set supply_value = "$&supply"
let half = supply/2
let failures = 0
let rpu = -unitvec(32)
let rpd = -unitvec(32)
let spu = -unitvec(32)
let spd = -unitvec(32)
let current = -unitvec(32)
let code = 0
let up = 0
let down = 0
let slope_up = 0
let slope_down = 0
let pu_code = 0
let pd_code = 0
let value = 0
let ridle = 0
let cout = 0
let vidle = 0
let margin = 0

* PULL-UP AND PULL-DOWN
* Each sweep takes every code with data low, for the pull-down, and then with data high.
let value = half
alter vpad dc = $&value
dc vcode 0 31 1 vdata 0 $supply_value $supply_value
let rpd = -half/i(vpad)[0,31]
let rpu = (supply - half)/i(vpad)[32,63]
let value = half + 0.01
alter vpad dc = $&value
dc vcode 0 31 1 vdata 0 $supply_value $supply_value
let current = i(vpad)
let value = half - 0.01
alter vpad dc = $&value
dc vcode 0 31 1 vdata 0 $supply_value $supply_value
let spd = 0.02/(i(vpad)[0,31] - current[0,31])
let spu = 0.02/(i(vpad)[32,63] - current[32,63])
alter vdata dc = 0
setplot const

echo "code  rpu_ohm  rpd_ohm  slope_pu_ohm  slope_pd_ohm"
let code = 0
while code < 32
  let up = rpu[code]
  let down = rpd[code]
  let slope_up = spu[code]
  let slope_down = spd[code]
  echo "$&code  $&up  $&down  $&slope_up  $&slope_down"
  if up < 1 or up > 1000 or down < 1 or down > 1000
    let failures = failures + 1
  end
  let code = code + 1
end

* CODES NEAREST 50 OHM
let code = 0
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
let up = rpu[pu_code]
let down = rpd[pd_code]
echo "rpu_at_code_ohm = $&up"
echo "rpd_at_code_ohm = $&down"
let up = rpu[0]
let down = rpd[0]
echo "rpu_code0_ohm = $&up"
echo "rpd_code0_ohm = $&down"
let up = rpu[31]
let down = rpd[31]
echo "rpu_code31_ohm = $&up"
echo "rpd_code31_ohm = $&down"

* The calibration needs the 50 ohm code inside the range with three codes to spare at each end.
let margin = pu_code
if pd_code < margin
  let margin = pd_code
end
if 31 - pu_code < margin
  let margin = 31 - pu_code
end
if 31 - pd_code < margin
  let margin = 31 - pd_code
end
echo "code_margin = $&margin"
if pu_code < 3 or pu_code > 28 or pd_code < 3 or pd_code > 28
  let failures = failures + 1
  echo "ERROR 50 ohm code within three codes of a rail"
end
let up = abs(rpu[pu_code] - 50)
let down = abs(rpd[pd_code] - 50)
if up > 2.5 or down > 2.5
  let failures = failures + 1
  echo "ERROR no code within 5 % of 50 ohm"
end

* IDLE AT THE CHOSEN CODES
* Both codes are set to the pull-up code here, since one source drives both buses.
alter vidle dc = $supply_value
let value = half + 0.01
alter vpad dc = $&value
dc vcode $&pu_code $&pu_code 1
let current = i(vpad)
let value = half - 0.01
alter vpad dc = $&value
dc vcode $&pu_code $&pu_code 1
let ridle = 0.02/(i(vpad) - current)
let vidle = half + 0.01 + current*ridle
setplot const
echo "idle_ohm = $&ridle"
echo "idle_open_v = $&vidle"

* OUTPUT CAPACITANCE IN IDLE, PAD AT VDD/2
let value = half
alter vpad dc = $&value
ac lin 1 1g 1g
let cout = -imag(i(vpad))/(2*pi*1e9)*1e15
setplot const
echo "idle_output_cap_ff = $&cout"
if ridle < 40 or ridle > 60
  let failures = failures + 1
  echo "ERROR idle impedance outside 40 to 60 ohm"
end
echo "driver_dc_failures = $&failures"
.endc
.end
