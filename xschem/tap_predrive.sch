v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {ipin.sym} -400 40 0 0 {name=p2 lab=in_b}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {opin.sym} -400 120 0 0 {name=p4 lab=out_b}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {INPUT LOADS} 0 -200 0 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=CIN model=cap_cmim w=5.6e-6 l=5.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 -70 0 0 {name=l2 sig_type=std_logic lab=vss}
T {47 fF: the tap mux's output stage is the first delay stage} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=CIN_B model=cap_cmim w=5.6e-6 l=5.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 0 {name=l3 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 400 -70 0 0 {name=l4 sig_type=std_logic lab=vss}
T {FIRST STAGE} 0 100 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 170 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {2x NMOS, equal rise and fall; at 0.6 of the first cut, so that with the junction loads below it sets the delay} 50 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 330 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MP1B l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l13 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 380 200 0 0 {name=l14 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 420 170 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l17 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 380 300 0 0 {name=l18 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 420 330 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MCN l=1u w=16.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l21 sig_type=std_logic lab=mid}
C {lab_pin.sym} 780 300 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 330 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MCP l=1u w=16.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l43 sig_type=std_logic lab=mid}
C {lab_pin.sym} 780 200 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 170 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {drain junctions of off devices in place of a 47 fF MIM: they follow the transistor corner, as the driver's own loads do, where the MIM added the cap corner; 16.3 um of each sets the delay} 840 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MCN_B l=1u w=16.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l23 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 1080 300 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 330 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 300 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=MCP_B l=1u w=16.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 230 0 0 {name=l49 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 1080 200 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 170 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 200 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {LAST STAGE} 0 500 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP2 l=0.13u w=2.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 600 0 0 {name=l26 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 570 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {no MIM of its own: the wire and the steering inverters load it, which keeps its edge slow and tracks better; PMOS above 2x so the rise does not lag the fall at ss} 50 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 700 0 0 {name=l30 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 730 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP2B l=0.13u w=2.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l33 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 380 600 0 0 {name=l34 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 420 570 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MN2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l37 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 380 700 0 0 {name=l38 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 420 730 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l40 sig_type=std_logic lab=vss}
T {Three loaded stages, counting the mux's own, delay tap_data by the driver's predrive.} 0 900 0 0 0.2 0.2 {}
T {The input MIMs follow the cap corner; the second stage's junction loads do not. Tuned with rx_front extracted and 10 fF of wire on tap_data.} 0 930 0 0 0.2 0.2 {}
