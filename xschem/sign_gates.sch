v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d0}
C {ipin.sym} -300 40 0 0 {name=p2 lab=d1}
C {ipin.sym} -300 80 0 0 {name=p3 lab=d2}
C {ipin.sym} -300 120 0 0 {name=p4 lab=d3}
C {ipin.sym} -300 160 0 0 {name=p5 lab=sign}
C {opin.sym} -300 200 0 0 {name=p6 lab=signed0}
C {opin.sym} -300 240 0 0 {name=p7 lab=signed1}
C {opin.sym} -300 280 0 0 {name=p8 lab=signed2}
C {opin.sym} -300 320 0 0 {name=p9 lab=signed3}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vss}
T {SIGN, A STATIC LEVEL} 0 -120 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=MNS l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -30 0 1 {name=l_MNS_t lab=sign_b}
C {lab_pin.sym} 40 0 0 0 {name=l_MNS_g lab=sign}
C {lab_pin.sym} 80 30 0 1 {name=l_MNS_u lab=vss}
C {lab_pin.sym} 80 0 0 1 {name=l_MNS_b lab=vss}
T {shared by the four streams} 100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l_MPS_t lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l_MPS_g lab=sign}
C {lab_pin.sym} 380 30 0 1 {name=l_MPS_u lab=sign_b}
C {lab_pin.sym} 380 0 0 1 {name=l_MPS_b lab=vdd}
T {STREAM 0} 0 280 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 400 0 0 {name=MNI0 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 370 0 1 {name=l_MNI0_t lab=d0_b}
C {lab_pin.sym} 40 400 0 0 {name=l_MNI0_g lab=d0}
C {lab_pin.sym} 80 430 0 1 {name=l_MNI0_u lab=vss}
C {lab_pin.sym} 80 400 0 1 {name=l_MNI0_b lab=vss}
T {inverted stream, sizes of the kit's xor2_1 output} 100 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 400 0 0 {name=MPI0 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l_MPI0_t lab=vdd}
C {lab_pin.sym} 340 400 0 0 {name=l_MPI0_g lab=d0}
C {lab_pin.sym} 380 430 0 1 {name=l_MPI0_u lab=d0_b}
C {lab_pin.sym} 380 400 0 1 {name=l_MPI0_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 400 0 0 {name=MNK0 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 370 0 1 {name=l_MNK0_t lab=d0}
C {lab_pin.sym} 640 400 0 0 {name=l_MNK0_g lab=sign_b}
C {lab_pin.sym} 680 430 0 1 {name=l_MNK0_u lab=signed0}
C {lab_pin.sym} 680 400 0 1 {name=l_MNK0_b lab=vss}
T {passes the stream while the sign is low} 700 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=MPK0 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l_MPK0_t lab=d0}
C {lab_pin.sym} 940 400 0 0 {name=l_MPK0_g lab=sign}
C {lab_pin.sym} 980 430 0 1 {name=l_MPK0_u lab=signed0}
C {lab_pin.sym} 980 400 0 1 {name=l_MPK0_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 400 0 0 {name=MNV0 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 370 0 1 {name=l_MNV0_t lab=d0_b}
C {lab_pin.sym} 1240 400 0 0 {name=l_MNV0_g lab=sign}
C {lab_pin.sym} 1280 430 0 1 {name=l_MNV0_u lab=signed0}
C {lab_pin.sym} 1280 400 0 1 {name=l_MNV0_b lab=vss}
T {passes the inverted stream while the sign is high} 1300 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=MPV0 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l_MPV0_t lab=d0_b}
C {lab_pin.sym} 1540 400 0 0 {name=l_MPV0_g lab=sign_b}
C {lab_pin.sym} 1580 430 0 1 {name=l_MPV0_u lab=signed0}
C {lab_pin.sym} 1580 400 0 1 {name=l_MPV0_b lab=vdd}
T {STREAM 1} 0 680 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 800 0 0 {name=MNI1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 770 0 1 {name=l_MNI1_t lab=d1_b}
C {lab_pin.sym} 40 800 0 0 {name=l_MNI1_g lab=d1}
C {lab_pin.sym} 80 830 0 1 {name=l_MNI1_u lab=vss}
C {lab_pin.sym} 80 800 0 1 {name=l_MNI1_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 800 0 0 {name=MPI1 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 770 0 1 {name=l_MPI1_t lab=vdd}
C {lab_pin.sym} 340 800 0 0 {name=l_MPI1_g lab=d1}
C {lab_pin.sym} 380 830 0 1 {name=l_MPI1_u lab=d1_b}
C {lab_pin.sym} 380 800 0 1 {name=l_MPI1_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 800 0 0 {name=MNK1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 770 0 1 {name=l_MNK1_t lab=d1}
C {lab_pin.sym} 640 800 0 0 {name=l_MNK1_g lab=sign_b}
C {lab_pin.sym} 680 830 0 1 {name=l_MNK1_u lab=signed1}
C {lab_pin.sym} 680 800 0 1 {name=l_MNK1_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 800 0 0 {name=MPK1 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 1 {name=l_MPK1_t lab=d1}
C {lab_pin.sym} 940 800 0 0 {name=l_MPK1_g lab=sign}
C {lab_pin.sym} 980 830 0 1 {name=l_MPK1_u lab=signed1}
C {lab_pin.sym} 980 800 0 1 {name=l_MPK1_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 800 0 0 {name=MNV1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 770 0 1 {name=l_MNV1_t lab=d1_b}
C {lab_pin.sym} 1240 800 0 0 {name=l_MNV1_g lab=sign}
C {lab_pin.sym} 1280 830 0 1 {name=l_MNV1_u lab=signed1}
C {lab_pin.sym} 1280 800 0 1 {name=l_MNV1_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 800 0 0 {name=MPV1 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l_MPV1_t lab=d1_b}
C {lab_pin.sym} 1540 800 0 0 {name=l_MPV1_g lab=sign_b}
C {lab_pin.sym} 1580 830 0 1 {name=l_MPV1_u lab=signed1}
C {lab_pin.sym} 1580 800 0 1 {name=l_MPV1_b lab=vdd}
T {STREAM 2} 0 1080 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1200 0 0 {name=MNI2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1170 0 1 {name=l_MNI2_t lab=d2_b}
C {lab_pin.sym} 40 1200 0 0 {name=l_MNI2_g lab=d2}
C {lab_pin.sym} 80 1230 0 1 {name=l_MNI2_u lab=vss}
C {lab_pin.sym} 80 1200 0 1 {name=l_MNI2_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1200 0 0 {name=MPI2 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1170 0 1 {name=l_MPI2_t lab=vdd}
C {lab_pin.sym} 340 1200 0 0 {name=l_MPI2_g lab=d2}
C {lab_pin.sym} 380 1230 0 1 {name=l_MPI2_u lab=d2_b}
C {lab_pin.sym} 380 1200 0 1 {name=l_MPI2_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1200 0 0 {name=MNK2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1170 0 1 {name=l_MNK2_t lab=d2}
C {lab_pin.sym} 640 1200 0 0 {name=l_MNK2_g lab=sign_b}
C {lab_pin.sym} 680 1230 0 1 {name=l_MNK2_u lab=signed2}
C {lab_pin.sym} 680 1200 0 1 {name=l_MNK2_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MPK2 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l_MPK2_t lab=d2}
C {lab_pin.sym} 940 1200 0 0 {name=l_MPK2_g lab=sign}
C {lab_pin.sym} 980 1230 0 1 {name=l_MPK2_u lab=signed2}
C {lab_pin.sym} 980 1200 0 1 {name=l_MPK2_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1200 0 0 {name=MNV2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 1 {name=l_MNV2_t lab=d2_b}
C {lab_pin.sym} 1240 1200 0 0 {name=l_MNV2_g lab=sign}
C {lab_pin.sym} 1280 1230 0 1 {name=l_MNV2_u lab=signed2}
C {lab_pin.sym} 1280 1200 0 1 {name=l_MNV2_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1200 0 0 {name=MPV2 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l_MPV2_t lab=d2_b}
C {lab_pin.sym} 1540 1200 0 0 {name=l_MPV2_g lab=sign_b}
C {lab_pin.sym} 1580 1230 0 1 {name=l_MPV2_u lab=signed2}
C {lab_pin.sym} 1580 1200 0 1 {name=l_MPV2_b lab=vdd}
T {STREAM 3} 0 1480 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1600 0 0 {name=MNI3 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1570 0 1 {name=l_MNI3_t lab=d3_b}
C {lab_pin.sym} 40 1600 0 0 {name=l_MNI3_g lab=d3}
C {lab_pin.sym} 80 1630 0 1 {name=l_MNI3_u lab=vss}
C {lab_pin.sym} 80 1600 0 1 {name=l_MNI3_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1600 0 0 {name=MPI3 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1570 0 1 {name=l_MPI3_t lab=vdd}
C {lab_pin.sym} 340 1600 0 0 {name=l_MPI3_g lab=d3}
C {lab_pin.sym} 380 1630 0 1 {name=l_MPI3_u lab=d3_b}
C {lab_pin.sym} 380 1600 0 1 {name=l_MPI3_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1600 0 0 {name=MNK3 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1570 0 1 {name=l_MNK3_t lab=d3}
C {lab_pin.sym} 640 1600 0 0 {name=l_MNK3_g lab=sign_b}
C {lab_pin.sym} 680 1630 0 1 {name=l_MNK3_u lab=signed3}
C {lab_pin.sym} 680 1600 0 1 {name=l_MNK3_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1600 0 0 {name=MPK3 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1570 0 1 {name=l_MPK3_t lab=d3}
C {lab_pin.sym} 940 1600 0 0 {name=l_MPK3_g lab=sign}
C {lab_pin.sym} 980 1630 0 1 {name=l_MPK3_u lab=signed3}
C {lab_pin.sym} 980 1600 0 1 {name=l_MPK3_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1600 0 0 {name=MNV3 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 1 {name=l_MNV3_t lab=d3_b}
C {lab_pin.sym} 1240 1600 0 0 {name=l_MNV3_g lab=sign}
C {lab_pin.sym} 1280 1630 0 1 {name=l_MNV3_u lab=signed3}
C {lab_pin.sym} 1280 1600 0 1 {name=l_MNV3_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1600 0 0 {name=MPV3 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 1 {name=l_MPV3_t lab=d3_b}
C {lab_pin.sym} 1540 1600 0 0 {name=l_MPV3_g lab=sign_b}
C {lab_pin.sym} 1580 1630 0 1 {name=l_MPV3_u lab=signed3}
C {lab_pin.sym} 1580 1600 0 1 {name=l_MPV3_b lab=vdd}
