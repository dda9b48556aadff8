v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=iref}
C {opin.sym} -200 40 0 0 {name=p2 lab=vtt}
C {opin.sym} -200 80 0 0 {name=p3 lab=ibias}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l_M1_d lab=iref}
C {lab_pin.sym} -20 200 0 0 {name=l_M1_g lab=iref}
C {lab_pin.sym} 20 170 0 1 {name=l_M1_s lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l_M1_b lab=vdd}
T {reference diode, L = 1 um for mirror accuracy} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l_M2_d lab=ibias}
C {lab_pin.sym} 280 200 0 0 {name=l_M2_g lab=iref}
C {lab_pin.sym} 320 170 0 1 {name=l_M2_s lab=vdd}
C {lab_pin.sym} 320 200 0 1 {name=l_M2_b lab=vdd}
T {1:1, 20 uA to rx_front} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l_M3_d lab=nbias}
C {lab_pin.sym} 580 200 0 0 {name=l_M3_g lab=iref}
C {lab_pin.sym} 620 170 0 1 {name=l_M3_s lab=vdd}
C {lab_pin.sym} 620 200 0 1 {name=l_M3_b lab=vdd}
T {1:2, 10 uA for the NMOS bias} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l_M4_d lab=nbias}
C {lab_pin.sym} 880 200 0 0 {name=l_M4_g lab=nbias}
C {lab_pin.sym} 920 230 0 1 {name=l_M4_s lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l_M4_b lab=vss}
T {NMOS bias diode, 0.42 V at 10 uA} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l_M5_d lab=tail}
C {lab_pin.sym} 1180 200 0 0 {name=l_M5_g lab=nbias}
C {lab_pin.sym} 1220 230 0 1 {name=l_M5_s lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l_M5_b lab=vss}
T {amplifier tail, 10 uA} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M6 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l_M6_d lab=mirror}
C {lab_pin.sym} 1480 200 0 0 {name=l_M6_g lab=vtt}
C {lab_pin.sym} 1520 230 0 1 {name=l_M6_s lab=tail}
C {lab_pin.sym} 1520 200 0 1 {name=l_M6_b lab=vss}
T {wide pair: weak inversion keeps the tail in saturation at 0.6 V} 1540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M7 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l_M7_d lab=gate}
C {lab_pin.sym} 1780 200 0 0 {name=l_M7_g lab=reference}
C {lab_pin.sym} 1820 230 0 1 {name=l_M7_s lab=tail}
C {lab_pin.sym} 1820 200 0 1 {name=l_M7_b lab=vss}
T {matched to M6} 1840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l_M8_d lab=mirror}
C {lab_pin.sym} 2080 200 0 0 {name=l_M8_g lab=mirror}
C {lab_pin.sym} 2120 170 0 1 {name=l_M8_s lab=vdd}
C {lab_pin.sym} 2120 200 0 1 {name=l_M8_b lab=vdd}
T {amplifier load, L = 0.5 um for gain} 2140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M9 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l_M9_d lab=gate}
C {lab_pin.sym} -20 500 0 0 {name=l_M9_g lab=mirror}
C {lab_pin.sym} 20 470 0 1 {name=l_M9_s lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l_M9_b lab=vdd}
T {matched to M8} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=M10 l=0.2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 530 0 1 {name=l_M10_d lab=vtt}
C {lab_pin.sym} 280 500 0 0 {name=l_M10_g lab=gate}
C {lab_pin.sym} 320 470 0 1 {name=l_M10_s lab=vdd}
C {lab_pin.sym} 320 500 0 1 {name=l_M10_b lab=vdd}
T {pass device: 300 uA of tap load leaves its gate 0.4 V above vss at ss} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M11 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l_M11_d lab=vtt}
C {lab_pin.sym} 580 500 0 0 {name=l_M11_g lab=nbias}
C {lab_pin.sym} 620 530 0 1 {name=l_M11_s lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l_M11_b lab=vss}
T {bleed, 40 uA: keeps the pass device on and lets vtt sink} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 500 0 0 {name=R1 w=0.5e-6 l=92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 470 1 0 {name=l_R1_p lab=vdd}
C {lab_pin.sym} 900 530 3 0 {name=l_R1_m lab=reference}
T {48 kohm: 12.5 uA in the divider} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=R2 w=0.5e-6 l=92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 1 0 {name=l_R2_p lab=reference}
C {lab_pin.sym} 1200 530 3 0 {name=l_R2_m lab=vss}
T {equal to R1: reference at vdd/2} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 500 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 470 1 0 {name=l_C1_p lab=reference}
C {lab_pin.sym} 1500 530 3 0 {name=l_C1_m lab=vss}
T {2 pF: filters the divider, 48 ns} 1540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 500 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 470 1 0 {name=l_C2_p lab=gate}
C {lab_pin.sym} 1800 530 3 0 {name=l_C2_m lab=vtt}
T {2 pF Miller capacitor: vtt impedance shows no peak above the 20 pF line} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 500 0 0 {name=C3 model=cap_cmim w=58e-6 l=58e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2100 470 1 0 {name=l_C3_p lab=vtt}
C {lab_pin.sym} 2100 530 3 0 {name=l_C3_m lab=vss}
T {20 pF: 8 ohm at 1 GHz against the slicer kickback} 2140 540 0 0 0.2 0.2 {}
