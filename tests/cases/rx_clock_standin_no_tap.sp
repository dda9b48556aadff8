* rx_clock stand-in whose 90 degree tap never rises
.subckt rx_clock ck_pad phase0 phase1 phase2 phase3 phase4 phase5 ck ckb vdd vss
vck ck vss pulse(0 1.2 0.3n 20p 20p 0.46n 1n)
vckb ckb vss pulse(1.2 0 0.3n 20p 20p 0.46n 1n)
vd1 d1 vss pulse(0 1.2 0.1n 20p 20p 0.48n 1n)
vd3 d3 vss 0
vd9 d9 vss pulse(0 1.2 0.1n 20p 20p 0.48n 1n)
rcp vcp vss 1k
rctrl vctrl vss 1k
rduty vduty vss 1k
rmix mix vss 1k
.ends
