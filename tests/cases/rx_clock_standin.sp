* rx_clock stand-in: ck 300 ps after each period start and 480 ps high, ckb its complement, d3 252 ps after d1
.subckt rx_clock ck_pad phase0 phase1 phase2 phase3 phase4 phase5 ck ckb vdd vss
vck ck vss pulse(0 1.2 0.3n 20p 20p 0.46n 1n)
vckb ckb vss pulse(1.2 0 0.3n 20p 20p 0.46n 1n)
vd1 d1 vss pulse(0 1.2 0.1n 20p 20p 0.48n 1n)
vd3 d3 vss pulse(0 1.2 0.352n 20p 20p 0.48n 1n)
vd9 d9 vss pulse(0 1.2 0.1n 20p 20p 0.48n 1n)
rcp vcp vss 1k
rctrl vctrl vss 1k
rduty vduty vss 1k
rmix mix vss 1k
.ends
