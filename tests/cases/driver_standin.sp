.subckt tx_driver data pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 idle pad vdd vss
* Linear stand-in, Rpu = rpu_zero - rpu_step * code and Rpd likewise. Idle puts half of each side on.
Bup vdd pad I=(1-V(idle)/V(vdd))*V(data)/V(vdd)*(V(vdd)-V(pad))/(rpu_zero-rpu_step*(V(pu0)+2*V(pu1)+4*V(pu2)+8*V(pu3)+16*V(pu4))/V(vdd))
+ + V(idle)/V(vdd)*(V(vdd)-V(pad))/(2*(rpu_zero-rpu_step*(V(pu0)+2*V(pu1)+4*V(pu2)+8*V(pu3)+16*V(pu4))/V(vdd)))
Bdown pad vss I=(1-V(idle)/V(vdd))*(1-V(data)/V(vdd))*V(pad)/(rpd_zero-rpd_step*(V(pd0)+2*V(pd1)+4*V(pd2)+8*V(pd3)+16*V(pd4))/V(vdd))
+ + V(idle)/V(vdd)*V(pad)/(2*(rpd_zero-rpd_step*(V(pd0)+2*V(pd1)+4*V(pd2)+8*V(pd3)+16*V(pd4))/V(vdd)))
.ends
