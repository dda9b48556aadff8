.subckt tx_replica data_b pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 balance0 balance1 balance2 balance3 balance4
+ balance5 balance6 idle rep vdd vss
* Linear stand-in, 200 ohm to the rail that data_b selects and a capacitor of rep_ff to vss.
Bup vdd rep I=V(data_b)/V(vdd)*(V(vdd)-V(rep))/200
Bdown rep vss I=(1-V(data_b)/V(vdd))*V(rep)/200
Crep rep vss {rep_ff*1f}
.ends
