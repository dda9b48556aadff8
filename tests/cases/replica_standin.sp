.subckt tx_replica data_b pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 balance0 balance1 balance2 balance3 balance4
+ balance5 balance6 idle rep vdd vss
* Linear stand-in, 200 ohm each side and (20 + code) / 40 kohm to each rail, so the
* termination is 20 kohm / (20 + code) to vdd/2. Bit 2 weighs bit2_weight units.
Bup vdd rep I=V(data_b)/V(vdd)*(V(vdd)-V(rep))/200
Bdown rep vss I=(1-V(data_b)/V(vdd))*V(rep)/200
Bterm_up vdd rep I=(V(vdd)-V(rep))*(20+(V(balance0)+2*V(balance1)+bit2_weight*V(balance2)+8*V(balance3)
+ +16*V(balance4)+32*V(balance5)+64*V(balance6))/V(vdd))/40000
Bterm_down rep vss I=V(rep)*(20+(V(balance0)+2*V(balance1)+bit2_weight*V(balance2)+8*V(balance3)
+ +16*V(balance4)+32*V(balance5)+64*V(balance6))/V(vdd))/40000
.ends
