v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {ipin.sym} -300 40 0 0 {name=p2 lab=ck}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ckb}
C {opin.sym} -300 120 0 0 {name=p4 lab=q}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
T {MASTER, OPEN WHILE CK IS LOW} 0 -120 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -30 0 1 {name=l_M1_t lab=m}
C {lab_pin.sym} 40 0 0 0 {name=l_M1_g lab=ckb}
C {lab_pin.sym} 80 30 0 1 {name=l_M1_u lab=d}
C {lab_pin.sym} 80 0 0 1 {name=l_M1_b lab=vss}
T {input gate} 100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l_M2_t lab=m}
C {lab_pin.sym} 340 0 0 0 {name=l_M2_g lab=ck}
C {lab_pin.sym} 380 30 0 1 {name=l_M2_u lab=d}
C {lab_pin.sym} 380 0 0 1 {name=l_M2_b lab=vdd}
T {3x: passes the high level that the nmos cannot} 400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l_M3_t lab=mb}
C {lab_pin.sym} 640 0 0 0 {name=l_M3_g lab=m}
C {lab_pin.sym} 680 30 0 1 {name=l_M3_u lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l_M3_b lab=vss}
T {drives the slave gate} 700 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l_M4_t lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l_M4_g lab=m}
C {lab_pin.sym} 980 30 0 1 {name=l_M4_u lab=mb}
C {lab_pin.sym} 980 0 0 1 {name=l_M4_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l_M5_t lab=m}
C {lab_pin.sym} 1240 0 0 0 {name=l_M5_g lab=mb}
C {lab_pin.sym} 1280 30 0 1 {name=l_M5_u lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l_M5_b lab=vss}
T {keeper, 1 um long so the gates win against it} 1300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=M6 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l_M6_t lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l_M6_g lab=mb}
C {lab_pin.sym} 1580 30 0 1 {name=l_M6_u lab=m}
C {lab_pin.sym} 1580 0 0 1 {name=l_M6_b lab=vdd}
T {keeper} 1600 40 0 0 0.2 0.2 {}
T {SLAVE, OPEN WHILE CK IS HIGH} 0 280 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 400 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 370 0 1 {name=l_M7_t lab=s}
C {lab_pin.sym} 40 400 0 0 {name=l_M7_g lab=ck}
C {lab_pin.sym} 80 430 0 1 {name=l_M7_u lab=mb}
C {lab_pin.sym} 80 400 0 1 {name=l_M7_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 400 0 0 {name=M8 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l_M8_t lab=s}
C {lab_pin.sym} 340 400 0 0 {name=l_M8_g lab=ckb}
C {lab_pin.sym} 380 430 0 1 {name=l_M8_u lab=mb}
C {lab_pin.sym} 380 400 0 1 {name=l_M8_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 400 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 370 0 1 {name=l_M9_t lab=q}
C {lab_pin.sym} 640 400 0 0 {name=l_M9_g lab=s}
C {lab_pin.sym} 680 430 0 1 {name=l_M9_u lab=vss}
C {lab_pin.sym} 680 400 0 1 {name=l_M9_b lab=vss}
T {about 15 fF of mux and wire} 700 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l_M10_t lab=vdd}
C {lab_pin.sym} 940 400 0 0 {name=l_M10_g lab=s}
C {lab_pin.sym} 980 430 0 1 {name=l_M10_u lab=q}
C {lab_pin.sym} 980 400 0 1 {name=l_M10_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 400 0 0 {name=M11 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 370 0 1 {name=l_M11_t lab=s}
C {lab_pin.sym} 1240 400 0 0 {name=l_M11_g lab=q}
C {lab_pin.sym} 1280 430 0 1 {name=l_M11_u lab=vss}
C {lab_pin.sym} 1280 400 0 1 {name=l_M11_b lab=vss}
T {keeper} 1300 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=M12 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l_M12_t lab=vdd}
C {lab_pin.sym} 1540 400 0 0 {name=l_M12_g lab=q}
C {lab_pin.sym} 1580 430 0 1 {name=l_M12_u lab=s}
C {lab_pin.sym} 1580 400 0 1 {name=l_M12_b lab=vdd}
T {keeper} 1600 440 0 0 0.2 0.2 {}
