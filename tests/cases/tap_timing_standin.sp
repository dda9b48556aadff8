* Stand-ins for the tap timing deck. Each delay path thresholds its input, delays the rising edge by
* one line and the falling edge by the other, and smooths the result through 20 ps. Thresholds are steep
* tanh curves rather than comparisons, which KLU does not follow.
.func above(x, supply) {0.5*(1+tanh(8*(x-supply/2)))}
.func steep(x, supply) {0.5*(1+tanh(40*(x-supply/2)))}
.subckt sign_gates d0 d1 d2 d3 sign signed0 signed1 signed2 signed3 vdd vss
r0 d0 signed0 1
r1 d1 signed1 1
r2 d2 signed2 1
r3 d3 signed3 1
.ends

.subckt tx_mux4 d0 d1 d2 d3 ck0 ck1 ck2 ck3 q q_b vdd vss
Bq raw 0 V=V(vdd)*(above(V(ck0),V(vdd))*(1-above(V(ck1),V(vdd)))*above(V(d0),V(vdd))
+ + above(V(ck1),V(vdd))*(1-above(V(ck2),V(vdd)))*above(V(d1),V(vdd))
+ + above(V(ck2),V(vdd))*(1-above(V(ck3),V(vdd)))*above(V(d2),V(vdd))
+ + above(V(ck3),V(vdd))*(1-above(V(ck0),V(vdd)))*above(V(d3),V(vdd)))
rq raw smooth 1k
cq smooth 0 20f
eq q 0 smooth 0 1
Bqb q_b 0 V=V(vdd)-V(smooth)
rcore_x x vss 1meg
rcore_y y vss 1meg
rsupply vdd vss 100k
.ends

.subckt edge_delay in out vdd rise=100p fall=100p
Bin logic 0 V=V(vdd)*above(V(in),V(vdd))
rin logic sharp 1k
cin sharp 0 5f
esource source 0 sharp 0 2
rsource_rise source rise_in 50
trise rise_in 0 late_rise 0 z0=50 td={rise}
rrise late_rise 0 50
rsource_fall source fall_in 50
tfall fall_in 0 late_fall 0 z0=50 td={fall}
rfall late_fall 0 50
Band and 0 V=above(V(late_rise),V(vdd))*above(V(late_fall),V(vdd))
Bor or 0 V=1-(1-above(V(late_rise),V(vdd)))*(1-above(V(late_fall),V(vdd)))
Bout raw 0 V=V(vdd)*(0.5*(1+sgn({rise-fall}+1e-16))*V(and)+0.5*(1-sgn({rise-fall}+1e-16))*V(or))
rout raw smooth 1k
cout smooth 0 20f
eout out 0 smooth 0 1
.ends

.subckt tap_predrive in in_b out out_b vdd vss
xout in out vdd edge_delay rise={tap_rise} fall={tap_fall}
xout_b in_b out_b vdd edge_delay rise={tap_fall} fall={tap_rise}
.ends

.subckt tx_driver data pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 idle pad vdd vss
xdelay data late vdd edge_delay rise={pad_rise} fall={pad_fall}
Bdrive drive 0 V=V(late)
rdrive drive pad 1
.ends

.subckt pad_esd pad vdd vss
.ends

.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1 m=1
r d s 1meg
.ends

.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1 m=1
r d s 1meg
.ends

* The tap steps sum_p - sum_n by 2 x 60 mV, 100 ps after its edge and through 20 ps. A pulse of
* 20 mV x 0.4725 (lines of 5 and 20 ps) follows the tap edge at once, against the step.
.subckt rx_front pad rep vtt tap_data tap_data_b tap0 tap1 tap2 tap3 tap4 idle trim_even0 trim_even1
+ trim_even2 trim_even3 trim_even4 trim_even5 trim_odd0 trim_odd1 trim_odd2 trim_odd3 trim_odd4 trim_odd5
+ ck ckb ibias q_even q_odd vdd vss
Bx x 0 V=steep(V(tap_data),V(vdd))
tmain x 0 later 0 z0=50 td=100p
rmain_end later 0 50
rmain later main 20k
cmain main 0 1f
rfast x fast 5k
cfast fast 0 1f
rslow x slow 20k
cslow slow 0 1f
Bsum_p sum_p 0 V=0.6-0.06*(2*V(main)-1)+0.02*(V(fast)-V(slow))
vsum_n sum_n 0 0.6
rq_even q_even 0 1meg
rq_odd q_odd 0 1meg
ribias ibias vss 10k
.ends
