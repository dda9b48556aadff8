* Stand-ins for the TX path deck. Each clock line delays its phase by clock_delay, and ck1 and ck3
* by ck1_extra and ck3_extra more, so that the UIs on either side of their windows change width.
* Thresholds are steep tanh curves rather than comparisons, which KLU does not follow.
.func above(x, supply) {0.5*(1+tanh(8*(x-supply/2)))}

.subckt edge_delay in out vdd delay=100p
Bin logic 0 V=V(vdd)*above(V(in),V(vdd))
rin logic sharp 1k
cin sharp 0 5f
esource source 0 sharp 0 2
rsource source late_in 50
tline late_in 0 late 0 z0=50 td={delay}
rline late 0 50
Bout raw 0 V=V(vdd)*above(V(late),V(vdd))
rout raw smooth 1k
cout smooth 0 20f
eout out 0 smooth 0 1
.ends

.subckt tx_clock ck0_in ck1_in ck2_in ck3_in ck_word_in phase0 phase1 phase2 phase3 phase4 phase5 ck0 ck1
+ ck2 ck3 ck_word vdd vss
xck0 ck0_in ck0 vdd edge_delay delay={clock_delay}
xck1 ck1_in ck1 vdd edge_delay delay={clock_delay+ck1_extra}
xck2 ck2_in ck2 vdd edge_delay delay={clock_delay}
xck3 ck3_in ck3 vdd edge_delay delay={clock_delay+ck3_extra}
xck_word ck_word_in ck_word vdd edge_delay delay={clock_delay}
.ends

* WINDOWS
* Window i passes d_i while ck_i is high and ck_(i+1) low.
.subckt tx_mux4 d0 d1 d2 d3 ck0 ck1 ck2 ck3 q q_b vdd vss
Bq raw 0 V=V(vdd)*(above(V(ck0),V(vdd))*(1-above(V(ck1),V(vdd)))*above(V(d0),V(vdd))
+ + above(V(ck1),V(vdd))*(1-above(V(ck2),V(vdd)))*above(V(d1),V(vdd))
+ + above(V(ck2),V(vdd))*(1-above(V(ck3),V(vdd)))*above(V(d2),V(vdd))
+ + above(V(ck3),V(vdd))*(1-above(V(ck0),V(vdd)))*above(V(d3),V(vdd)))
rq raw smooth 1k
cq smooth 0 20f
eq q 0 smooth 0 1
Bqb q_b 0 V=V(vdd)-V(smooth)
.ends

* Each output is the input bit, inverted while sign is high.
.subckt sign_gates d0 d1 d2 d3 sign signed0 signed1 signed2 signed3 vdd vss
B0 signed0 0 V=V(vdd)*(above(V(d0),V(vdd))+above(V(sign),V(vdd))-2*above(V(d0),V(vdd))*above(V(sign),V(vdd)))
B1 signed1 0 V=V(vdd)*(above(V(d1),V(vdd))+above(V(sign),V(vdd))-2*above(V(d1),V(vdd))*above(V(sign),V(vdd)))
B2 signed2 0 V=V(vdd)*(above(V(d2),V(vdd))+above(V(sign),V(vdd))-2*above(V(d2),V(vdd))*above(V(sign),V(vdd)))
B3 signed3 0 V=V(vdd)*(above(V(d3),V(vdd))+above(V(sign),V(vdd))-2*above(V(d3),V(vdd))*above(V(sign),V(vdd)))
.ends

.subckt tap_predrive in in_b out out_b vdd vss
xout in out vdd edge_delay delay=200p
xout_b in_b out_b vdd edge_delay delay=200p
.ends

.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1 m=1
r d s 1meg
.ends

.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1 m=1
r d s 1meg
.ends
