.include ../../build/xschem/bias.spice
.csparam half={vdd/2}

vsupply vdd 0 {vdd}
xdut iref vtt ibias vdd 0 bias

* REFERENCE AND IBIAS LOAD
* The bench sinks 20 uA from iref, and ibias goes into 0.5 V, where rx_front's diode sits.
ireference iref 0 20u
vibias ibias 0 0.5

* SUMMING NETWORK
* Two 1.5 kohm legs from vtt to sum_n. The tap DAC draws 50 uA from sum_n (swept from 0 to 300 uA
* in the DC analysis), and from 20 ns each slicer clock edge kicks sum_n through 5 fF. From 60 ns a
* further +-50 uA switched by a 2 Gb/s PRBS7 stands for a tap whose current follows the data.
xleg1 vtt sum_n 0 rppd w=1e-6 l=5.5e-6 m=1 b=0
xleg2 vtt sum_n 0 rppd w=1e-6 l=5.5e-6 m=1 b=0
istatic sum_n 0 50u
itap sum_n 0 pwl( 60.00n 0u 60.05n 50u 60.50n 50u 60.55n -50u 61.00n -50u 61.05n -50u 61.50n -50u
+ 61.55n -50u 62.00n -50u 62.05n -50u 62.50n -50u 62.55n -50u 63.00n -50u 63.05n -50u 63.50n -50u
+ 63.55n 50u 64.00n 50u 64.05n -50u 64.50n -50u 64.55n -50u 65.00n -50u 65.05n -50u 65.50n -50u
+ 65.55n -50u 66.00n -50u 66.05n -50u 66.50n -50u 66.55n 50u 67.00n 50u 67.05n 50u 67.50n 50u
+ 67.55n -50u 68.00n -50u 68.05n -50u 68.50n -50u 68.55n -50u 69.00n -50u 69.05n -50u 69.50n -50u
+ 69.55n 50u 70.00n 50u 70.05n -50u 70.50n -50u 70.55n 50u 71.00n 50u 71.05n -50u 71.50n -50u
+ 71.55n -50u 72.00n -50u 72.05n -50u 72.50n -50u 72.55n 50u 73.00n 50u 73.05n 50u 73.50n 50u
+ 73.55n 50u 74.00n 50u 74.05n 50u 74.50n 50u 74.55n -50u 75.00n -50u 75.05n -50u 75.50n -50u
+ 75.55n 50u 76.00n 50u 76.05n -50u 76.50n -50u 76.55n -50u 77.00n -50u 77.05n -50u 77.50n -50u
+ 77.55n 50u 78.00n 50u 78.05n -50u 78.50n -50u 78.55n 50u 79.00n 50u 79.05n 50u 79.50n 50u
+ 79.55n -50u 80.00n -50u 80.05n -50u 80.50n -50u 80.55n 50u 81.00n 50u 81.05n 50u 81.50n 50u
+ 81.55n 50u 82.00n 50u 82.05n -50u 82.50n -50u 82.55n 50u 83.00n 50u 83.05n -50u 83.50n -50u
+ 83.55n 50u 84.00n 50u 84.05n -50u 84.50n -50u 84.55n -50u 85.00n -50u 85.05n 50u 85.50n 50u
+ 85.55n 50u 86.00n 50u 86.05n 50u 86.50n 50u 86.55n 50u 87.00n 50u 87.05n 50u 87.50n 50u 87.55n -50u
+ 88.00n -50u 88.05n 50u 88.50n 50u 88.55n -50u 89.00n -50u 89.05n -50u 89.50n -50u 89.55n -50u
+ 90.00n -50u 90.05n -50u 90.50n -50u 90.55n 50u 91.00n 50u 91.05n 50u 91.50n 50u 91.55n 50u
+ 92.00n 50u 92.05n -50u 92.50n -50u 92.55n -50u 93.00n -50u 93.05n -50u 93.50n -50u 93.55n 50u
+ 94.00n 50u 94.05n -50u 94.50n -50u 94.55n -50u 95.00n -50u 95.05n 50u 95.50n 50u 95.55n -50u
+ 96.00n -50u 96.05n -50u 96.50n -50u 96.55n 50u 97.00n 50u 97.05n 50u 97.50n 50u 97.55n -50u
+ 98.00n -50u 98.05n 50u 98.50n 50u 98.55n 50u 99.00n 50u 99.05n -50u 99.50n -50u 99.55n 50u
+ 100.00n 50u 100.05n -50u 100.50n -50u 100.55n 50u 101.00n 50u 101.05n 50u 101.50n 50u 101.55n -50u
+ 102.00n -50u 102.05n 50u 102.50n 50u 102.55n 50u 103.00n 50u 103.05n 50u 103.50n 50u 103.55n 50u
+ 104.00n 50u 104.05n -50u 104.50n -50u 104.55n 50u 105.00n 50u 105.05n 50u 105.50n 50u 105.55n -50u
+ 106.00n -50u 106.05n -50u 106.50n -50u 106.55n -50u 107.00n -50u 107.05n 50u 107.50n 50u
+ 107.55n 50u 108.00n 50u 108.05n -50u 108.50n -50u 108.55n 50u 109.00n 50u 109.05n -50u 109.50n -50u
+ 109.55n -50u 110.00n -50u 110.05n 50u 110.50n 50u 110.55n -50u 111.00n -50u 111.05n 50u 111.50n 50u
+ 111.55n 50u 112.00n 50u 112.05n 50u 112.50n 50u 112.55n -50u 113.00n -50u 113.05n 50u 113.50n 50u
+ 113.55n 50u 114.00n 50u 114.05n 50u 114.50n 50u 114.55n -50u 115.00n -50u 115.05n -50u 115.50n -50u
+ 115.55n 50u 116.00n 50u 116.05n 50u 116.50n 50u 116.55n -50u 117.00n -50u 117.05n -50u 117.50n -50u
+ 117.55n 50u 118.00n 50u 118.05n -50u 118.50n -50u 118.55n 50u 119.00n 50u 119.05n -50u 119.50n -50u
+ 119.55n 50u 120.00n 50u 120.05n -50u 120.50n -50u 120.55n 50u 121.00n 50u 121.05n 50u 121.50n 50u
+ 121.55n 50u 122.00n 50u 122.05n 50u 122.50n 50u 122.55n 50u 123.00n 50u 123.05n 50u 123.50n 50u
+ 123.55n 50u 124.00n 50u 124.05n -50u 124.50n -50u 124.55n -50u 125.00n -50u 125.05n -50u
+ 125.50n -50u 125.55n -50u 126.00n -50u 126.05n -50u 126.50n -50u 126.55n -50u 127.00n -50u
+ 127.05n 50u 127.50n 50u 127.55n -50u 128.00n -50u 128.05n -50u 128.50n -50u 128.55n -50u
+ 129.00n -50u 129.05n -50u 129.50n -50u 129.55n -50u 130.00n -50u 130.05n 50u 130.50n 50u
+ 130.55n 50u 131.00n 50u 131.05n -50u 131.50n -50u 131.55n -50u 132.00n -50u 132.05n -50u
+ 132.50n -50u 132.55n -50u 133.00n -50u 133.05n 50u 133.50n 50u 133.55n -50u 134.00n -50u
+ 134.05n 50u 134.50n 50u 134.55n -50u 135.00n -50u 135.05n -50u 135.50n -50u 135.55n -50u
+ 136.00n -50u 136.05n 50u 136.50n 50u 136.55n 50u 137.00n 50u 137.05n 50u 137.50n 50u 137.55n 50u
+ 138.00n 50u 138.05n -50u 138.50n -50u 138.55n -50u 139.00n -50u 139.05n 50u 139.50n 50u
+ 139.55n -50u 140.00n -50u 140.05n -50u 140.50n -50u 140.55n -50u 141.00n -50u 141.05n 50u
+ 141.50n 50u 141.55n -50u 142.00n -50u 142.05n 50u 142.50n 50u 142.55n 50u 143.00n 50u 143.05n -50u
+ 143.50n -50u 143.55n -50u 144.00n -50u 144.05n 50u 144.50n 50u 144.55n 50u 145.00n 50u 145.05n 50u
+ 145.50n 50u 145.55n -50u 146.00n -50u 146.05n 50u 146.50n 50u 146.55n -50u 147.00n -50u 147.05n 50u
+ 147.50n 50u 147.55n -50u 148.00n -50u 148.05n -50u 148.50n -50u 148.55n 50u 149.00n 50u 149.05n 50u
+ 149.50n 50u 149.55n 50u 150.00n 50u 150.05n 50u 150.50n 50u 150.55n 50u 151.00n 50u 151.05n -50u
+ 151.50n -50u 151.55n 50u 152.00n 50u 152.05n -50u 152.50n -50u 152.55n -50u 153.00n -50u
+ 153.05n -50u 153.50n -50u 153.55n -50u 154.00n -50u 154.05n 50u 154.50n 50u 154.55n 50u 155.00n 50u
+ 155.05n 50u 155.50n 50u 155.55n -50u 156.00n -50u 156.05n -50u 156.50n -50u 156.55n -50u
+ 157.00n -50u 157.05n 50u 157.50n 50u 157.55n -50u 158.00n -50u 158.05n -50u 158.50n -50u
+ 158.55n 50u 159.00n 50u 159.05n -50u 159.50n -50u 159.55n -50u)
vck ck 0 pulse(0 {vdd} 20n 40p 40p 460p 1n)
vckb ckb 0 pulse(0 {vdd} 20.5n 40p 40p 460p 1n)
ckick_even ck sum_n 5f
ckick_odd ckb sum_n 5f

.control
let failures = 0

* STATIC, 50 UA TAP LOAD
op
let vtt_error = v(vtt) - half
let ibias_out = i(vibias)
let supply_current = -i(vsupply)
let static_current = supply_current - ibias_out - 50u
echo "vtt = $&v(vtt) V"
echo "vtt_error = $&vtt_error V"
echo "ibias = $&ibias_out A"
echo "supply_current = $&supply_current A"
echo "static_current = $&static_current A"
if abs(vtt_error) gt 10m
  echo "vtt more than 10 mV from vdd/2"
  let failures = failures + 1
end
if abs(ibias_out - 20u) gt 3u
  echo "ibias off by more than 15 %"
  let failures = failures + 1
end

* LOAD REGULATION
dc istatic 0 300u 50u
let shift = v(vtt) - v(vtt)[0]
let worst_shift = vecmax(abs(shift))
echo "vtt_shift_0_to_300uA = $&worst_shift V"

* VTT AT THE SAMPLING INSTANTS
* vtt is read at every ck and ckb rising edge, with the static load and kickback from 30 to 60 ns,
* then with the switched load from 80 to 160 ns.
tran 10p 160n 0 20p
let samples = vector(60)
let count = 0
let sample_time = 30n
while count lt 60
  meas tran level find v(vtt) at=$&sample_time
  let samples[count] = level
  let count = count + 1
  let sample_time = sample_time + 500p
end
let deviation = vecmax(abs(samples - mean(samples)))
echo "vtt_deviation_at_samples = $&deviation V"
if deviation gt 2m
  echo "vtt moves more than 2 mV at the sampling instants"
  let failures = failures + 1
end
let switched = vector(160)
let count = 0
let sample_time = 80n
while count lt 160
  meas tran level find v(vtt) at=$&sample_time
  let switched[count] = level
  let count = count + 1
  let sample_time = sample_time + 500p
end
let switched_deviation = vecmax(abs(switched - mean(switched)))
echo "vtt_deviation_with_switched_tap = $&switched_deviation V"
echo "failures = $&failures"
.endc
