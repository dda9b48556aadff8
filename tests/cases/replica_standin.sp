.subckt tx_replica data_b pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 balance0 balance1 balance2 balance3 balance4
+ idle rep vdd vss
* Linear stand-in, 200 ohm each side and (5 + code) / 10 kohm to each rail, so the
* termination is 5 kohm / (5 + code) to vdd/2.
Bup vdd rep I=V(data_b)/V(vdd)*(V(vdd)-V(rep))/200
Bdown rep vss I=(1-V(data_b)/V(vdd))*V(rep)/200
Bterm_up vdd rep I=(V(vdd)-V(rep))*(5+(V(balance0)+2*V(balance1)+4*V(balance2)+8*V(balance3)+16*V(balance4))/V(vdd))/10000
Bterm_down rep vss I=V(rep)*(5+(V(balance0)+2*V(balance1)+4*V(balance2)+8*V(balance3)+16*V(balance4))/V(vdd))/10000
.ends
