* bias: vtt and ibias with their loads
.csparam half={vdd/2}

vsupply vdd 0 {vdd}
xdut iref vtt ibias vdd 0 bias

* REFERENCE AND LOADS
* The bench sinks 20 uA from iref, and ibias goes into 0.5 V, where rx_front's diode sits. vtt feeds
* only the trim cascode gates of rx_front now; istatic stands for a leak of up to 50 uA.
ireference iref 0 20u
vibias ibias 0 0.5
istatic vtt 0 5u

.control
op
let vtt_error_mv = 1000*abs(v(vtt) - half)
let ibias_ua = 1e6*i(vibias)
let supply_ua = -1e6*i(vsupply)
echo "vtt_error_mv = $&vtt_error_mv"
echo "ibias_ua = $&ibias_ua"
echo "supply_ua = $&supply_ua"

* LOAD REGULATION
dc istatic 0 50u 10u
let shift = v(vtt) - v(vtt)[0]
let vtt_shift_mv = 1000*vecmax(abs(shift))
echo "vtt_shift_mv = $&vtt_shift_mv"
.endc
.end
