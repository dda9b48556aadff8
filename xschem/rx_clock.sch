v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=ck_pad}
C {opin.sym} -200 40 0 0 {name=p2 lab=ck}
C {opin.sym} -200 80 0 0 {name=p3 lab=ckb}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1 w=2e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 0 170 1 0 {name=l_R1_p lab=ck_pad}
C {lab_pin.sym} 0 230 3 0 {name=l_R1_m lab=term}
T {four 200 ohm legs: 50 ohm, wide for 6 mA peaks} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 300 170 1 0 {name=l_C1_p lab=term}
C {lab_pin.sym} 300 230 3 0 {name=l_C1_m lab=vss}
T {10 pF: 16 ohm at 1 GHz, 1.7 ns with the wire for the pad to settle} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 1 0 {name=l_C2_p lab=ck_pad}
C {lab_pin.sym} 600 230 3 0 {name=l_C2_m lab=rx_in}
T {290 fF: ten times the receiver input} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=R2 w=0.5e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 1 0 {name=l_R2_p lab=rx_in}
C {lab_pin.sym} 900 230 3 0 {name=l_R2_m lab=a}
T {6.8 kohm: 2 ns with C2, 8 % feedback at 1 GHz} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M1 l=0.13u w=8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l_M1_d lab=a}
C {lab_pin.sym} 1180 200 0 0 {name=l_M1_g lab=rx_in}
C {lab_pin.sym} 1220 170 0 1 {name=l_M1_s lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l_M1_b lab=vdd}
T {receiver, 2:1 puts its trip near vdd/2} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M2 l=0.13u w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l_M2_d lab=a}
C {lab_pin.sym} 1480 200 0 0 {name=l_M2_g lab=rx_in}
C {lab_pin.sym} 1520 230 0 1 {name=l_M2_s lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l_M2_b lab=vss}
T {receiver, 4 um drives the 30 fF of stage 1 and the pass gate} 1540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M3 l=0.13u w=6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l_M3_d lab=b}
C {lab_pin.sym} 1780 200 0 0 {name=l_M3_g lab=a}
C {lab_pin.sym} 1820 170 0 1 {name=l_M3_s lab=vdd}
C {lab_pin.sym} 1820 200 0 1 {name=l_M3_b lab=vdd}
T {stage 1, same ratio as the receiver} 1840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=M4 l=0.13u w=3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l_M4_d lab=b}
C {lab_pin.sym} 2080 200 0 0 {name=l_M4_g lab=a}
C {lab_pin.sym} 2120 230 0 1 {name=l_M4_s lab=vss}
C {lab_pin.sym} 2120 200 0 1 {name=l_M4_b lab=vss}
T {stage 1, fanout 3} 2140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M5 l=0.13u w=6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l_M5_d lab=bt}
C {lab_pin.sym} -20 500 0 0 {name=l_M5_g lab=vss}
C {lab_pin.sym} 20 470 0 1 {name=l_M5_s lab=a}
C {lab_pin.sym} 20 500 0 1 {name=l_M5_b lab=vdd}
T {pass gate: stage 1 delay without the inversion} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M6 l=0.13u w=3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l_M6_d lab=bt}
C {lab_pin.sym} 280 500 0 0 {name=l_M6_g lab=vdd}
C {lab_pin.sym} 320 530 0 1 {name=l_M6_s lab=a}
C {lab_pin.sym} 320 500 0 1 {name=l_M6_b lab=vss}
T {pass gate, matched to M3 and M4} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=M11 l=0.13u w=12e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l_M11_d lab=ckb}
C {lab_pin.sym} 580 500 0 0 {name=l_M11_g lab=b}
C {lab_pin.sym} 620 470 0 1 {name=l_M11_s lab=vdd}
C {lab_pin.sym} 620 500 0 1 {name=l_M11_b lab=vdd}
T {stage 2, 100 fF of slicer, flops and wire} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=M12 l=0.13u w=6e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l_M12_d lab=ckb}
C {lab_pin.sym} 880 500 0 0 {name=l_M12_g lab=b}
C {lab_pin.sym} 920 530 0 1 {name=l_M12_s lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l_M12_b lab=vss}
T {stage 2 of ckb} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=M13 l=0.13u w=12e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l_M13_d lab=ck}
C {lab_pin.sym} 1180 500 0 0 {name=l_M13_g lab=bt}
C {lab_pin.sym} 1220 470 0 1 {name=l_M13_s lab=vdd}
C {lab_pin.sym} 1220 500 0 1 {name=l_M13_b lab=vdd}
T {stage 2 of ck} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=M14 l=0.13u w=7e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l_M14_d lab=ck}
C {lab_pin.sym} 1480 500 0 0 {name=l_M14_g lab=bt}
C {lab_pin.sym} 1520 530 0 1 {name=l_M14_s lab=vss}
C {lab_pin.sym} 1520 500 0 1 {name=l_M14_b lab=vss}
T {7 um: the slower pass-gate fall gives ck equal halves} 1540 540 0 0 0.2 0.2 {}
