v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=pad}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=rep}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=vtt}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=tap_data}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=tap_data_b}
C {ipin.sym} -400 0 0 0 {name=p6 lab=tap0}
C {ipin.sym} -400 40 0 0 {name=p7 lab=tap1}
C {ipin.sym} -400 80 0 0 {name=p8 lab=tap2}
C {ipin.sym} -400 120 0 0 {name=p9 lab=tap3}
C {ipin.sym} -400 160 0 0 {name=p10 lab=tap4}
C {ipin.sym} -400 200 0 0 {name=p11 lab=idle}
C {ipin.sym} -400 240 0 0 {name=p12 lab=trim_even0}
C {ipin.sym} -400 280 0 0 {name=p13 lab=trim_even1}
C {ipin.sym} -400 320 0 0 {name=p14 lab=trim_even2}
C {ipin.sym} -400 360 0 0 {name=p15 lab=trim_even3}
C {ipin.sym} -400 400 0 0 {name=p16 lab=trim_even4}
C {ipin.sym} -400 440 0 0 {name=p17 lab=trim_even5}
C {ipin.sym} -400 480 0 0 {name=p18 lab=trim_odd0}
C {ipin.sym} -400 520 0 0 {name=p19 lab=trim_odd1}
C {ipin.sym} -400 560 0 0 {name=p20 lab=trim_odd2}
C {ipin.sym} -400 600 0 0 {name=p21 lab=trim_odd3}
C {ipin.sym} -400 640 0 0 {name=p22 lab=trim_odd4}
C {ipin.sym} -400 680 0 0 {name=p23 lab=trim_odd5}
C {ipin.sym} -400 720 0 0 {name=p24 lab=ck}
C {ipin.sym} -400 760 0 0 {name=p25 lab=ckb}
C {ipin.sym} -400 800 0 0 {name=p26 lab=ibias}
C {opin.sym} -400 840 0 0 {name=p27 lab=q_even}
C {opin.sym} -400 880 0 0 {name=p28 lab=q_odd}
C {iopin.sym} -400 920 0 0 {name=p29 lab=vdd}
C {iopin.sym} -400 960 0 0 {name=p30 lab=vss}
T {SUMMING NETWORK} 0 120 0 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 60 200 0 0 {name=R1 w=2e-6 l=8.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 170 2 0 {name=l1 lab=pad}
C {lab_pin.sym} 60 230 2 0 {name=l2 lab=sum_p}
T {unit R, about 1.1 k: sum node tau near 20 ps} 100 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R2 w=2e-6 l=8.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 2 0 {name=l3 lab=rep}
C {lab_pin.sym} 400 230 2 0 {name=l4 lab=sum_p}
T {equal to R1, plain average of pad and rep} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 200 0 0 {name=R3a w=2e-6 l=8.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 170 2 0 {name=l5 lab=vdd}
C {lab_pin.sym} 740 230 2 0 {name=l6 lab=lift_p1}
T {pull-up 3R: lifts sum_p to 4/7 vdd for the slicers, at 1/7 of the signal} 780 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 200 0 0 {name=R3b w=2e-6 l=8.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 170 2 0 {name=l7 lab=lift_p1}
C {lab_pin.sym} 1080 230 2 0 {name=l8 lab=lift_p2}
C {sg13g2_pr/rppd.sym} 1420 200 0 0 {name=R3c w=2e-6 l=8.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 170 2 0 {name=l9 lab=lift_p2}
C {lab_pin.sym} 1420 230 2 0 {name=l10 lab=sum_p}
C {sg13g2_pr/rppd.sym} 1760 200 0 0 {name=R4 w=2e-6 l=8.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 170 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1760 230 2 0 {name=l12 lab=sum_n}
T {R and 3R in parallel to vdd, R to vss} 1800 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 400 0 0 {name=R5a w=2e-6 l=8.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 370 2 0 {name=l13 lab=vdd}
C {lab_pin.sym} 60 430 2 0 {name=l14 lab=lift_n1}
T {sum_n divider: same level and impedance as sum_p, no vtt current} 100 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=R5b w=2e-6 l=8.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 2 0 {name=l15 lab=lift_n1}
C {lab_pin.sym} 400 430 2 0 {name=l16 lab=lift_n2}
C {sg13g2_pr/rppd.sym} 740 400 0 0 {name=R5c w=2e-6 l=8.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 370 2 0 {name=l17 lab=lift_n2}
C {lab_pin.sym} 740 430 2 0 {name=l18 lab=sum_n}
C {sg13g2_pr/rppd.sym} 1080 400 0 0 {name=R6 w=2e-6 l=8.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 370 2 0 {name=l19 lab=sum_n}
C {lab_pin.sym} 1080 430 2 0 {name=l20 lab=vss}
T {TAP DAC} 0 720 0 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 800 0 0 {name=M1 l=0.5u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 770 2 0 {name=l21 lab=ibias}
C {lab_pin.sym} 80 830 2 0 {name=l22 lab=vss}
C {lab_pin.sym} 40 800 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} 80 800 2 0 {name=l24 lab=vss}
T {ibias diode, 6 units of 3.3 uA, long L for matching} 100 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M100 l=0.5u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 2 0 {name=l25 lab=ns0}
C {lab_pin.sym} 420 830 2 0 {name=l26 lab=vss}
C {lab_pin.sym} 380 800 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} 420 800 2 0 {name=l28 lab=vss}
T {4.3 uA a unit: full scale 134 uA, 55 mV or more into 3R/7 with low rppd} 440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 800 0 0 {name=M101 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 770 2 0 {name=l29 lab=dac_m}
C {lab_pin.sym} 760 830 2 0 {name=l30 lab=ns0}
C {lab_pin.sym} 720 800 0 0 {name=l31 lab=tap0}
C {lab_pin.sym} 760 800 2 0 {name=l32 lab=vss}
T {bit switch at the drain, little cap on dac_m} 780 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 800 0 0 {name=M110 l=0.5u w=1.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 770 2 0 {name=l33 lab=ns1}
C {lab_pin.sym} 1100 830 2 0 {name=l34 lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} 1100 800 2 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 800 0 0 {name=M111 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 770 2 0 {name=l37 lab=dac_m}
C {lab_pin.sym} 1440 830 2 0 {name=l38 lab=ns1}
C {lab_pin.sym} 1400 800 0 0 {name=l39 lab=tap1}
C {lab_pin.sym} 1440 800 2 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 800 0 0 {name=M120 l=0.5u w=1.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 770 2 0 {name=l41 lab=ns2}
C {lab_pin.sym} 1780 830 2 0 {name=l42 lab=vss}
C {lab_pin.sym} 1740 800 0 0 {name=l43 lab=ibias}
C {lab_pin.sym} 1780 800 2 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1000 0 0 {name=M121 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 970 2 0 {name=l45 lab=dac_m}
C {lab_pin.sym} 80 1030 2 0 {name=l46 lab=ns2}
C {lab_pin.sym} 40 1000 0 0 {name=l47 lab=tap2}
C {lab_pin.sym} 80 1000 2 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=M130 l=0.5u w=1.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 2 0 {name=l49 lab=ns3}
C {lab_pin.sym} 420 1030 2 0 {name=l50 lab=vss}
C {lab_pin.sym} 380 1000 0 0 {name=l51 lab=ibias}
C {lab_pin.sym} 420 1000 2 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1000 0 0 {name=M131 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 970 2 0 {name=l53 lab=dac_m}
C {lab_pin.sym} 760 1030 2 0 {name=l54 lab=ns3}
C {lab_pin.sym} 720 1000 0 0 {name=l55 lab=tap3}
C {lab_pin.sym} 760 1000 2 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1000 0 0 {name=M140 l=0.5u w=1.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 970 2 0 {name=l57 lab=ns4}
C {lab_pin.sym} 1100 1030 2 0 {name=l58 lab=vss}
C {lab_pin.sym} 1060 1000 0 0 {name=l59 lab=ibias}
C {lab_pin.sym} 1100 1000 2 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1000 0 0 {name=M141 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 970 2 0 {name=l61 lab=dac_m}
C {lab_pin.sym} 1440 1030 2 0 {name=l62 lab=ns4}
C {lab_pin.sym} 1400 1000 0 0 {name=l63 lab=tap4}
C {lab_pin.sym} 1440 1000 2 0 {name=l64 lab=vss}
T {TAP STEERING} 0 1320 0 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1400 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1370 2 0 {name=l65 lab=sum_p}
C {lab_pin.sym} 80 1430 2 0 {name=l66 lab=dac_n}
C {lab_pin.sym} 40 1400 0 0 {name=l67 lab=steer_p}
C {lab_pin.sym} 80 1400 2 0 {name=l68 lab=vss}
T {sinks from sum_p while tap_data is high} 100 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 2 0 {name=l69 lab=sum_n}
C {lab_pin.sym} 420 1430 2 0 {name=l70 lab=dac_n}
C {lab_pin.sym} 380 1400 0 0 {name=l71 lab=steer_n}
C {lab_pin.sym} 420 1400 2 0 {name=l72 lab=vss}
T {sinks from sum_n otherwise, so the load stays constant} 440 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1400 0 0 {name=M32 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1370 2 0 {name=l73 lab=dac_n}
C {lab_pin.sym} 760 1430 2 0 {name=l74 lab=dac_m}
C {lab_pin.sym} 720 1400 0 0 {name=l75 lab=idle_b}
C {lab_pin.sym} 760 1400 2 0 {name=l76 lab=vss}
T {idle cuts the dac off, so no tap current flows} 780 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1400 0 0 {name=M40p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1370 2 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1100 1430 2 0 {name=l78 lab=idle_b}
C {lab_pin.sym} 1060 1400 0 0 {name=l79 lab=idle}
C {lab_pin.sym} 1100 1400 2 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1400 0 0 {name=M40n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 1370 2 0 {name=l81 lab=idle_b}
C {lab_pin.sym} 1440 1430 2 0 {name=l82 lab=vss}
C {lab_pin.sym} 1400 1400 0 0 {name=l83 lab=idle}
C {lab_pin.sym} 1440 1400 2 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1400 0 0 {name=M43p l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1370 2 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1780 1430 2 0 {name=l86 lab=steer_p}
C {lab_pin.sym} 1740 1400 0 0 {name=l87 lab=tap_data_b}
C {lab_pin.sym} 1780 1400 2 0 {name=l88 lab=vdd}
T {one stage from the pins; strong rise and weak fall cross the gates high, make before break} 1800 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1600 0 0 {name=M43n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1570 2 0 {name=l89 lab=steer_p}
C {lab_pin.sym} 80 1630 2 0 {name=l90 lab=vss}
C {lab_pin.sym} 40 1600 0 0 {name=l91 lab=tap_data_b}
C {lab_pin.sym} 80 1600 2 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=M44p l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 2 0 {name=l93 lab=vdd}
C {lab_pin.sym} 420 1630 2 0 {name=l94 lab=steer_n}
C {lab_pin.sym} 380 1600 0 0 {name=l95 lab=tap_data}
C {lab_pin.sym} 420 1600 2 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1600 0 0 {name=M44n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1570 2 0 {name=l97 lab=steer_n}
C {lab_pin.sym} 760 1630 2 0 {name=l98 lab=vss}
C {lab_pin.sym} 720 1600 0 0 {name=l99 lab=tap_data}
C {lab_pin.sym} 760 1600 2 0 {name=l100 lab=vss}
T {EVEN SLICER} 0 1920 0 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 2000 0 0 {name=Me1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1970 2 0 {name=l101 lab=e_p}
C {lab_pin.sym} 80 2030 2 0 {name=l102 lab=e_tail}
C {lab_pin.sym} 40 2000 0 0 {name=l103 lab=sum_p}
C {lab_pin.sym} 80 2000 2 0 {name=l104 lab=vss}
T {input pair, 6 um: less offset for the trim, more kickback} 100 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=Me2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 2 0 {name=l105 lab=e_q}
C {lab_pin.sym} 420 2030 2 0 {name=l106 lab=e_tail}
C {lab_pin.sym} 380 2000 0 0 {name=l107 lab=sum_n}
C {lab_pin.sym} 420 2000 2 0 {name=l108 lab=vss}
T {matches the other input} 440 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 2000 0 0 {name=Me3 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1970 2 0 {name=l109 lab=e_tail}
C {lab_pin.sym} 760 2030 2 0 {name=l110 lab=vss}
C {lab_pin.sym} 720 2000 0 0 {name=l111 lab=ck}
C {lab_pin.sym} 760 2000 2 0 {name=l112 lab=vss}
T {tail switch} 780 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2000 0 0 {name=Me4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1970 2 0 {name=l113 lab=e_x}
C {lab_pin.sym} 1100 2030 2 0 {name=l114 lab=e_p}
C {lab_pin.sym} 1060 2000 0 0 {name=l115 lab=e_y}
C {lab_pin.sym} 1100 2000 2 0 {name=l116 lab=vss}
T {nmos latch} 1120 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 2000 0 0 {name=Me5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 1970 2 0 {name=l117 lab=e_y}
C {lab_pin.sym} 1440 2030 2 0 {name=l118 lab=e_q}
C {lab_pin.sym} 1400 2000 0 0 {name=l119 lab=e_x}
C {lab_pin.sym} 1440 2000 2 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2000 0 0 {name=Me6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1970 2 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1780 2030 2 0 {name=l122 lab=e_x}
C {lab_pin.sym} 1740 2000 0 0 {name=l123 lab=e_y}
C {lab_pin.sym} 1780 2000 2 0 {name=l124 lab=vdd}
T {pmos latch} 1800 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 2200 0 0 {name=Me7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 2170 2 0 {name=l125 lab=vdd}
C {lab_pin.sym} 80 2230 2 0 {name=l126 lab=e_y}
C {lab_pin.sym} 40 2200 0 0 {name=l127 lab=e_x}
C {lab_pin.sym} 80 2200 2 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2200 0 0 {name=Me8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2170 2 0 {name=l129 lab=vdd}
C {lab_pin.sym} 420 2230 2 0 {name=l130 lab=e_x}
C {lab_pin.sym} 380 2200 0 0 {name=l131 lab=ck}
C {lab_pin.sym} 420 2200 2 0 {name=l132 lab=vdd}
T {reset x, y, p and q to vdd} 440 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 2200 0 0 {name=Me9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 2170 2 0 {name=l133 lab=vdd}
C {lab_pin.sym} 760 2230 2 0 {name=l134 lab=e_y}
C {lab_pin.sym} 720 2200 0 0 {name=l135 lab=ck}
C {lab_pin.sym} 760 2200 2 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2200 0 0 {name=Me10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2170 2 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1100 2230 2 0 {name=l138 lab=e_p}
C {lab_pin.sym} 1060 2200 0 0 {name=l139 lab=ck}
C {lab_pin.sym} 1100 2200 2 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 2200 0 0 {name=Me11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 2170 2 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1440 2230 2 0 {name=l142 lab=e_q}
C {lab_pin.sym} 1400 2200 0 0 {name=l143 lab=ck}
C {lab_pin.sym} 1440 2200 2 0 {name=l144 lab=vdd}
T {EVEN TRIM} 0 2520 0 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 2600 0 0 {name=Me20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 2570 2 0 {name=l145 lab=e_p}
C {lab_pin.sym} 80 2630 2 0 {name=l146 lab=e_tail}
C {lab_pin.sym} 40 2600 0 0 {name=l147 lab=e_aim_p}
C {lab_pin.sym} 80 2600 2 0 {name=l148 lab=vss}
T {trim pair on the same tail, small to spare p and q} 100 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2600 0 0 {name=Me21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2570 2 0 {name=l149 lab=e_q}
C {lab_pin.sym} 420 2630 2 0 {name=l150 lab=e_tail}
C {lab_pin.sym} 380 2600 0 0 {name=l151 lab=e_aim_q}
C {lab_pin.sym} 420 2600 2 0 {name=l152 lab=vss}
C {sg13g2_pr/rppd.sym} 740 2600 0 0 {name=Re1 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 2570 2 0 {name=l153 lab=vdd}
C {lab_pin.sym} 740 2630 2 0 {name=l154 lab=e_aim_p}
T {10 k and 38 k: 0.79 vdd behind 8 k, so that the dac's mid code brings both gates near sum_p} 780 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 2600 0 0 {name=Re2 w=0.5e-6 l=73.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 2570 2 0 {name=l155 lab=e_aim_p}
C {lab_pin.sym} 1080 2630 2 0 {name=l156 lab=vss}
C {sg13g2_pr/rppd.sym} 1420 2600 0 0 {name=Re3 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 2570 2 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1420 2630 2 0 {name=l158 lab=e_aim_q}
C {sg13g2_pr/rppd.sym} 1760 2600 0 0 {name=Re4 w=0.5e-6 l=73.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 2570 2 0 {name=l159 lab=e_aim_q}
C {lab_pin.sym} 1760 2630 2 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 2800 0 0 {name=Me30p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 2770 2 0 {name=l161 lab=vdd}
C {lab_pin.sym} 80 2830 2 0 {name=l162 lab=e_trimb0}
C {lab_pin.sym} 40 2800 0 0 {name=l163 lab=trim_even0}
C {lab_pin.sym} 80 2800 2 0 {name=l164 lab=vdd}
T {bit inverse} 100 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2800 0 0 {name=Me30n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2770 2 0 {name=l165 lab=e_trimb0}
C {lab_pin.sym} 420 2830 2 0 {name=l166 lab=vss}
C {lab_pin.sym} 380 2800 0 0 {name=l167 lab=trim_even0}
C {lab_pin.sym} 420 2800 2 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 2800 0 0 {name=Me40 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 2770 2 0 {name=l169 lab=e_ts0}
C {lab_pin.sym} 760 2830 2 0 {name=l170 lab=vss}
C {lab_pin.sym} 720 2800 0 0 {name=l171 lab=ibias}
C {lab_pin.sym} 760 2800 2 0 {name=l172 lab=vss}
T {0.1 uA a unit: 5 mV a code between the trim gates; code c sinks c units from aim_q and 63 - c from aim_p} 780 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2800 0 0 {name=Me60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2770 2 0 {name=l173 lab=e_aim_q}
C {lab_pin.sym} 1100 2830 2 0 {name=l174 lab=e_ts0}
C {lab_pin.sym} 1060 2800 0 0 {name=l175 lab=trim_even0}
C {lab_pin.sym} 1100 2800 2 0 {name=l176 lab=vss}
T {switches scale with their weight, so no mirror leaves saturation} 1120 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 2800 0 0 {name=Me70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 2770 2 0 {name=l177 lab=e_aim_p}
C {lab_pin.sym} 1440 2830 2 0 {name=l178 lab=e_ts0}
C {lab_pin.sym} 1400 2800 0 0 {name=l179 lab=e_trimb0}
C {lab_pin.sym} 1440 2800 2 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2800 0 0 {name=Me31p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2770 2 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1780 2830 2 0 {name=l182 lab=e_trimb1}
C {lab_pin.sym} 1740 2800 0 0 {name=l183 lab=trim_even1}
C {lab_pin.sym} 1780 2800 2 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 3000 0 0 {name=Me31n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 2970 2 0 {name=l185 lab=e_trimb1}
C {lab_pin.sym} 80 3030 2 0 {name=l186 lab=vss}
C {lab_pin.sym} 40 3000 0 0 {name=l187 lab=trim_even1}
C {lab_pin.sym} 80 3000 2 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3000 0 0 {name=Me41 l=2.5u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2970 2 0 {name=l189 lab=e_ts1}
C {lab_pin.sym} 420 3030 2 0 {name=l190 lab=vss}
C {lab_pin.sym} 380 3000 0 0 {name=l191 lab=ibias}
C {lab_pin.sym} 420 3000 2 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 3000 0 0 {name=Me61 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 2970 2 0 {name=l193 lab=e_aim_q}
C {lab_pin.sym} 760 3030 2 0 {name=l194 lab=e_ts1}
C {lab_pin.sym} 720 3000 0 0 {name=l195 lab=trim_even1}
C {lab_pin.sym} 760 3000 2 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3000 0 0 {name=Me71 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2970 2 0 {name=l197 lab=e_aim_p}
C {lab_pin.sym} 1100 3030 2 0 {name=l198 lab=e_ts1}
C {lab_pin.sym} 1060 3000 0 0 {name=l199 lab=e_trimb1}
C {lab_pin.sym} 1100 3000 2 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 3000 0 0 {name=Me32p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 2970 2 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1440 3030 2 0 {name=l202 lab=e_trimb2}
C {lab_pin.sym} 1400 3000 0 0 {name=l203 lab=trim_even2}
C {lab_pin.sym} 1440 3000 2 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 3000 0 0 {name=Me32n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2970 2 0 {name=l205 lab=e_trimb2}
C {lab_pin.sym} 1780 3030 2 0 {name=l206 lab=vss}
C {lab_pin.sym} 1740 3000 0 0 {name=l207 lab=trim_even2}
C {lab_pin.sym} 1780 3000 2 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 3200 0 0 {name=Me42 l=2.5u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 3170 2 0 {name=l209 lab=e_ts2}
C {lab_pin.sym} 80 3230 2 0 {name=l210 lab=vss}
C {lab_pin.sym} 40 3200 0 0 {name=l211 lab=ibias}
C {lab_pin.sym} 80 3200 2 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3200 0 0 {name=Me62 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3170 2 0 {name=l213 lab=e_aim_q}
C {lab_pin.sym} 420 3230 2 0 {name=l214 lab=e_ts2}
C {lab_pin.sym} 380 3200 0 0 {name=l215 lab=trim_even2}
C {lab_pin.sym} 420 3200 2 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 3200 0 0 {name=Me72 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 3170 2 0 {name=l217 lab=e_aim_p}
C {lab_pin.sym} 760 3230 2 0 {name=l218 lab=e_ts2}
C {lab_pin.sym} 720 3200 0 0 {name=l219 lab=e_trimb2}
C {lab_pin.sym} 760 3200 2 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 3200 0 0 {name=Me33p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 3170 2 0 {name=l221 lab=vdd}
C {lab_pin.sym} 1100 3230 2 0 {name=l222 lab=e_trimb3}
C {lab_pin.sym} 1060 3200 0 0 {name=l223 lab=trim_even3}
C {lab_pin.sym} 1100 3200 2 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 3200 0 0 {name=Me33n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 3170 2 0 {name=l225 lab=e_trimb3}
C {lab_pin.sym} 1440 3230 2 0 {name=l226 lab=vss}
C {lab_pin.sym} 1400 3200 0 0 {name=l227 lab=trim_even3}
C {lab_pin.sym} 1440 3200 2 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 3200 0 0 {name=Me43 l=2.5u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 3170 2 0 {name=l229 lab=e_ts3}
C {lab_pin.sym} 1780 3230 2 0 {name=l230 lab=vss}
C {lab_pin.sym} 1740 3200 0 0 {name=l231 lab=ibias}
C {lab_pin.sym} 1780 3200 2 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 3400 0 0 {name=Me63 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 3370 2 0 {name=l233 lab=e_aim_q}
C {lab_pin.sym} 80 3430 2 0 {name=l234 lab=e_ts3}
C {lab_pin.sym} 40 3400 0 0 {name=l235 lab=trim_even3}
C {lab_pin.sym} 80 3400 2 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3400 0 0 {name=Me73 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3370 2 0 {name=l237 lab=e_aim_p}
C {lab_pin.sym} 420 3430 2 0 {name=l238 lab=e_ts3}
C {lab_pin.sym} 380 3400 0 0 {name=l239 lab=e_trimb3}
C {lab_pin.sym} 420 3400 2 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 3400 0 0 {name=Me34p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 3370 2 0 {name=l241 lab=vdd}
C {lab_pin.sym} 760 3430 2 0 {name=l242 lab=e_trimb4}
C {lab_pin.sym} 720 3400 0 0 {name=l243 lab=trim_even4}
C {lab_pin.sym} 760 3400 2 0 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3400 0 0 {name=Me34n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3370 2 0 {name=l245 lab=e_trimb4}
C {lab_pin.sym} 1100 3430 2 0 {name=l246 lab=vss}
C {lab_pin.sym} 1060 3400 0 0 {name=l247 lab=trim_even4}
C {lab_pin.sym} 1100 3400 2 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 3400 0 0 {name=Me44 l=2.5u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 3370 2 0 {name=l249 lab=e_ts4}
C {lab_pin.sym} 1440 3430 2 0 {name=l250 lab=vss}
C {lab_pin.sym} 1400 3400 0 0 {name=l251 lab=ibias}
C {lab_pin.sym} 1440 3400 2 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 3400 0 0 {name=Me64 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 3370 2 0 {name=l253 lab=e_aim_q}
C {lab_pin.sym} 1780 3430 2 0 {name=l254 lab=e_ts4}
C {lab_pin.sym} 1740 3400 0 0 {name=l255 lab=trim_even4}
C {lab_pin.sym} 1780 3400 2 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 3600 0 0 {name=Me74 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 3570 2 0 {name=l257 lab=e_aim_p}
C {lab_pin.sym} 80 3630 2 0 {name=l258 lab=e_ts4}
C {lab_pin.sym} 40 3600 0 0 {name=l259 lab=e_trimb4}
C {lab_pin.sym} 80 3600 2 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3600 0 0 {name=Me35p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3570 2 0 {name=l261 lab=vdd}
C {lab_pin.sym} 420 3630 2 0 {name=l262 lab=e_trimb5}
C {lab_pin.sym} 380 3600 0 0 {name=l263 lab=trim_even5}
C {lab_pin.sym} 420 3600 2 0 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 3600 0 0 {name=Me35n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 3570 2 0 {name=l265 lab=e_trimb5}
C {lab_pin.sym} 760 3630 2 0 {name=l266 lab=vss}
C {lab_pin.sym} 720 3600 0 0 {name=l267 lab=trim_even5}
C {lab_pin.sym} 760 3600 2 0 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3600 0 0 {name=Me45 l=2.5u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3570 2 0 {name=l269 lab=e_ts5}
C {lab_pin.sym} 1100 3630 2 0 {name=l270 lab=vss}
C {lab_pin.sym} 1060 3600 0 0 {name=l271 lab=ibias}
C {lab_pin.sym} 1100 3600 2 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 3600 0 0 {name=Me65 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 3570 2 0 {name=l273 lab=e_aim_q}
C {lab_pin.sym} 1440 3630 2 0 {name=l274 lab=e_ts5}
C {lab_pin.sym} 1400 3600 0 0 {name=l275 lab=trim_even5}
C {lab_pin.sym} 1440 3600 2 0 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 3600 0 0 {name=Me75 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 3570 2 0 {name=l277 lab=e_aim_p}
C {lab_pin.sym} 1780 3630 2 0 {name=l278 lab=e_ts5}
C {lab_pin.sym} 1740 3600 0 0 {name=l279 lab=e_trimb5}
C {lab_pin.sym} 1780 3600 2 0 {name=l280 lab=vss}
T {EVEN LATCH} 0 3920 0 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 4000 0 0 {name=Me90p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 3970 2 0 {name=l2001 lab=vdd}
C {lab_pin.sym} 80 4030 2 0 {name=l2002 lab=e_xb}
C {lab_pin.sym} 40 4000 0 0 {name=l2003 lab=e_x}
C {lab_pin.sym} 80 4000 2 0 {name=l2004 lab=vdd}
T {buffers: x and y see one small gate each} 100 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4000 0 0 {name=Me90n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3970 2 0 {name=l2005 lab=e_xb}
C {lab_pin.sym} 420 4030 2 0 {name=l2006 lab=vss}
C {lab_pin.sym} 380 4000 0 0 {name=l2007 lab=e_x}
C {lab_pin.sym} 420 4000 2 0 {name=l2008 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 4000 0 0 {name=Me91p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 3970 2 0 {name=l2009 lab=vdd}
C {lab_pin.sym} 760 4030 2 0 {name=l2010 lab=e_yb}
C {lab_pin.sym} 720 4000 0 0 {name=l2011 lab=e_y}
C {lab_pin.sym} 760 4000 2 0 {name=l2012 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 4000 0 0 {name=Me91n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3970 2 0 {name=l2013 lab=e_yb}
C {lab_pin.sym} 1100 4030 2 0 {name=l2014 lab=vss}
C {lab_pin.sym} 1060 4000 0 0 {name=l2015 lab=e_y}
C {lab_pin.sym} 1100 4000 2 0 {name=l2016 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 4200 0 0 {name=Me94 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 4170 2 0 {name=l2017 lab=q_even}
C {lab_pin.sym} 80 4230 2 0 {name=l2018 lab=vss}
C {lab_pin.sym} 40 4200 0 0 {name=l2019 lab=e_yb}
C {lab_pin.sym} 80 4200 2 0 {name=l2020 lab=vss}
T {y decided: output pulled low} 100 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4200 0 0 {name=Me95 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4170 2 0 {name=l2021 lab=vdd}
C {lab_pin.sym} 420 4230 2 0 {name=l2022 lab=q_even}
C {lab_pin.sym} 380 4200 0 0 {name=l2023 lab=e_xb}
C {lab_pin.sym} 420 4200 2 0 {name=l2024 lab=vss}
T {x decided: output lifted, same depth as the pull-down} 440 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 4200 0 0 {name=Me96 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 4170 2 0 {name=l2025 lab=e_qb}
C {lab_pin.sym} 760 4230 2 0 {name=l2026 lab=vss}
C {lab_pin.sym} 720 4200 0 0 {name=l2027 lab=e_xb}
C {lab_pin.sym} 760 4200 2 0 {name=l2028 lab=vss}
T {mirror side, same loads on xb and yb} 780 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 4200 0 0 {name=Me97 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 4170 2 0 {name=l2029 lab=vdd}
C {lab_pin.sym} 1100 4230 2 0 {name=l2030 lab=e_qb}
C {lab_pin.sym} 1060 4200 0 0 {name=l2031 lab=e_yb}
C {lab_pin.sym} 1100 4200 2 0 {name=l2032 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 4400 0 0 {name=Me98p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 4370 2 0 {name=l2033 lab=vdd}
C {lab_pin.sym} 80 4430 2 0 {name=l2034 lab=e_qb}
C {lab_pin.sym} 40 4400 0 0 {name=l2035 lab=q_even}
C {lab_pin.sym} 80 4400 2 0 {name=l2036 lab=vdd}
T {cross-coupled pair: completes the swing and holds through reset} 100 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4400 0 0 {name=Me98n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4370 2 0 {name=l2037 lab=e_qb}
C {lab_pin.sym} 420 4430 2 0 {name=l2038 lab=vss}
C {lab_pin.sym} 380 4400 0 0 {name=l2039 lab=q_even}
C {lab_pin.sym} 420 4400 2 0 {name=l2040 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 4400 0 0 {name=Me99p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 4370 2 0 {name=l2041 lab=vdd}
C {lab_pin.sym} 760 4430 2 0 {name=l2042 lab=q_even}
C {lab_pin.sym} 720 4400 0 0 {name=l2043 lab=e_qb}
C {lab_pin.sym} 760 4400 2 0 {name=l2044 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 4400 0 0 {name=Me99n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 4370 2 0 {name=l2045 lab=q_even}
C {lab_pin.sym} 1100 4430 2 0 {name=l2046 lab=vss}
C {lab_pin.sym} 1060 4400 0 0 {name=l2047 lab=e_qb}
C {lab_pin.sym} 1100 4400 2 0 {name=l2048 lab=vss}
T {ODD SLICER} 0 4720 0 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 4800 0 0 {name=Mo1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 4770 2 0 {name=l345 lab=o_p}
C {lab_pin.sym} 80 4830 2 0 {name=l346 lab=o_tail}
C {lab_pin.sym} 40 4800 0 0 {name=l347 lab=sum_p}
C {lab_pin.sym} 80 4800 2 0 {name=l348 lab=vss}
T {input pair, 6 um: less offset for the trim, more kickback} 100 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4800 0 0 {name=Mo2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4770 2 0 {name=l349 lab=o_q}
C {lab_pin.sym} 420 4830 2 0 {name=l350 lab=o_tail}
C {lab_pin.sym} 380 4800 0 0 {name=l351 lab=sum_n}
C {lab_pin.sym} 420 4800 2 0 {name=l352 lab=vss}
T {matches the other input} 440 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 4800 0 0 {name=Mo3 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 4770 2 0 {name=l353 lab=o_tail}
C {lab_pin.sym} 760 4830 2 0 {name=l354 lab=vss}
C {lab_pin.sym} 720 4800 0 0 {name=l355 lab=ckb}
C {lab_pin.sym} 760 4800 2 0 {name=l356 lab=vss}
T {tail switch} 780 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 4800 0 0 {name=Mo4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 4770 2 0 {name=l357 lab=o_x}
C {lab_pin.sym} 1100 4830 2 0 {name=l358 lab=o_p}
C {lab_pin.sym} 1060 4800 0 0 {name=l359 lab=o_y}
C {lab_pin.sym} 1100 4800 2 0 {name=l360 lab=vss}
T {nmos latch} 1120 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 4800 0 0 {name=Mo5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 4770 2 0 {name=l361 lab=o_y}
C {lab_pin.sym} 1440 4830 2 0 {name=l362 lab=o_q}
C {lab_pin.sym} 1400 4800 0 0 {name=l363 lab=o_x}
C {lab_pin.sym} 1440 4800 2 0 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 4800 0 0 {name=Mo6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 4770 2 0 {name=l365 lab=vdd}
C {lab_pin.sym} 1780 4830 2 0 {name=l366 lab=o_x}
C {lab_pin.sym} 1740 4800 0 0 {name=l367 lab=o_y}
C {lab_pin.sym} 1780 4800 2 0 {name=l368 lab=vdd}
T {pmos latch} 1800 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 5000 0 0 {name=Mo7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 4970 2 0 {name=l369 lab=vdd}
C {lab_pin.sym} 80 5030 2 0 {name=l370 lab=o_y}
C {lab_pin.sym} 40 5000 0 0 {name=l371 lab=o_x}
C {lab_pin.sym} 80 5000 2 0 {name=l372 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 5000 0 0 {name=Mo8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 4970 2 0 {name=l373 lab=vdd}
C {lab_pin.sym} 420 5030 2 0 {name=l374 lab=o_x}
C {lab_pin.sym} 380 5000 0 0 {name=l375 lab=ckb}
C {lab_pin.sym} 420 5000 2 0 {name=l376 lab=vdd}
T {reset x, y, p and q to vdd} 440 5040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 5000 0 0 {name=Mo9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 4970 2 0 {name=l377 lab=vdd}
C {lab_pin.sym} 760 5030 2 0 {name=l378 lab=o_y}
C {lab_pin.sym} 720 5000 0 0 {name=l379 lab=ckb}
C {lab_pin.sym} 760 5000 2 0 {name=l380 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 5000 0 0 {name=Mo10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 4970 2 0 {name=l381 lab=vdd}
C {lab_pin.sym} 1100 5030 2 0 {name=l382 lab=o_p}
C {lab_pin.sym} 1060 5000 0 0 {name=l383 lab=ckb}
C {lab_pin.sym} 1100 5000 2 0 {name=l384 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 5000 0 0 {name=Mo11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 4970 2 0 {name=l385 lab=vdd}
C {lab_pin.sym} 1440 5030 2 0 {name=l386 lab=o_q}
C {lab_pin.sym} 1400 5000 0 0 {name=l387 lab=ckb}
C {lab_pin.sym} 1440 5000 2 0 {name=l388 lab=vdd}
T {ODD TRIM} 0 5320 0 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 5400 0 0 {name=Mo20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 5370 2 0 {name=l389 lab=o_p}
C {lab_pin.sym} 80 5430 2 0 {name=l390 lab=o_tail}
C {lab_pin.sym} 40 5400 0 0 {name=l391 lab=o_aim_p}
C {lab_pin.sym} 80 5400 2 0 {name=l392 lab=vss}
T {trim pair on the same tail, small to spare p and q} 100 5440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5400 0 0 {name=Mo21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 5370 2 0 {name=l393 lab=o_q}
C {lab_pin.sym} 420 5430 2 0 {name=l394 lab=o_tail}
C {lab_pin.sym} 380 5400 0 0 {name=l395 lab=o_aim_q}
C {lab_pin.sym} 420 5400 2 0 {name=l396 lab=vss}
C {sg13g2_pr/rppd.sym} 740 5400 0 0 {name=Ro1 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 5370 2 0 {name=l397 lab=vdd}
C {lab_pin.sym} 740 5430 2 0 {name=l398 lab=o_aim_p}
T {10 k and 38 k: 0.79 vdd behind 8 k, so that the dac's mid code brings both gates near sum_p} 780 5440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 5400 0 0 {name=Ro2 w=0.5e-6 l=73.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 5370 2 0 {name=l399 lab=o_aim_p}
C {lab_pin.sym} 1080 5430 2 0 {name=l400 lab=vss}
C {sg13g2_pr/rppd.sym} 1420 5400 0 0 {name=Ro3 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 5370 2 0 {name=l401 lab=vdd}
C {lab_pin.sym} 1420 5430 2 0 {name=l402 lab=o_aim_q}
C {sg13g2_pr/rppd.sym} 1760 5400 0 0 {name=Ro4 w=0.5e-6 l=73.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 5370 2 0 {name=l403 lab=o_aim_q}
C {lab_pin.sym} 1760 5430 2 0 {name=l404 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 5600 0 0 {name=Mo30p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 5570 2 0 {name=l405 lab=vdd}
C {lab_pin.sym} 80 5630 2 0 {name=l406 lab=o_trimb0}
C {lab_pin.sym} 40 5600 0 0 {name=l407 lab=trim_odd0}
C {lab_pin.sym} 80 5600 2 0 {name=l408 lab=vdd}
T {bit inverse} 100 5640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5600 0 0 {name=Mo30n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 5570 2 0 {name=l409 lab=o_trimb0}
C {lab_pin.sym} 420 5630 2 0 {name=l410 lab=vss}
C {lab_pin.sym} 380 5600 0 0 {name=l411 lab=trim_odd0}
C {lab_pin.sym} 420 5600 2 0 {name=l412 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 5600 0 0 {name=Mo40 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 5570 2 0 {name=l413 lab=o_ts0}
C {lab_pin.sym} 760 5630 2 0 {name=l414 lab=vss}
C {lab_pin.sym} 720 5600 0 0 {name=l415 lab=ibias}
C {lab_pin.sym} 760 5600 2 0 {name=l416 lab=vss}
T {0.1 uA a unit: 5 mV a code between the trim gates; code c sinks c units from aim_q and 63 - c from aim_p} 780 5640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 5600 0 0 {name=Mo60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 5570 2 0 {name=l417 lab=o_aim_q}
C {lab_pin.sym} 1100 5630 2 0 {name=l418 lab=o_ts0}
C {lab_pin.sym} 1060 5600 0 0 {name=l419 lab=trim_odd0}
C {lab_pin.sym} 1100 5600 2 0 {name=l420 lab=vss}
T {switches scale with their weight, so no mirror leaves saturation} 1120 5640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 5600 0 0 {name=Mo70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 5570 2 0 {name=l421 lab=o_aim_p}
C {lab_pin.sym} 1440 5630 2 0 {name=l422 lab=o_ts0}
C {lab_pin.sym} 1400 5600 0 0 {name=l423 lab=o_trimb0}
C {lab_pin.sym} 1440 5600 2 0 {name=l424 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 5600 0 0 {name=Mo31p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 5570 2 0 {name=l425 lab=vdd}
C {lab_pin.sym} 1780 5630 2 0 {name=l426 lab=o_trimb1}
C {lab_pin.sym} 1740 5600 0 0 {name=l427 lab=trim_odd1}
C {lab_pin.sym} 1780 5600 2 0 {name=l428 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 5800 0 0 {name=Mo31n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 5770 2 0 {name=l429 lab=o_trimb1}
C {lab_pin.sym} 80 5830 2 0 {name=l430 lab=vss}
C {lab_pin.sym} 40 5800 0 0 {name=l431 lab=trim_odd1}
C {lab_pin.sym} 80 5800 2 0 {name=l432 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5800 0 0 {name=Mo41 l=2.5u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 5770 2 0 {name=l433 lab=o_ts1}
C {lab_pin.sym} 420 5830 2 0 {name=l434 lab=vss}
C {lab_pin.sym} 380 5800 0 0 {name=l435 lab=ibias}
C {lab_pin.sym} 420 5800 2 0 {name=l436 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 5800 0 0 {name=Mo61 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 5770 2 0 {name=l437 lab=o_aim_q}
C {lab_pin.sym} 760 5830 2 0 {name=l438 lab=o_ts1}
C {lab_pin.sym} 720 5800 0 0 {name=l439 lab=trim_odd1}
C {lab_pin.sym} 760 5800 2 0 {name=l440 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 5800 0 0 {name=Mo71 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 5770 2 0 {name=l441 lab=o_aim_p}
C {lab_pin.sym} 1100 5830 2 0 {name=l442 lab=o_ts1}
C {lab_pin.sym} 1060 5800 0 0 {name=l443 lab=o_trimb1}
C {lab_pin.sym} 1100 5800 2 0 {name=l444 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 5800 0 0 {name=Mo32p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 5770 2 0 {name=l445 lab=vdd}
C {lab_pin.sym} 1440 5830 2 0 {name=l446 lab=o_trimb2}
C {lab_pin.sym} 1400 5800 0 0 {name=l447 lab=trim_odd2}
C {lab_pin.sym} 1440 5800 2 0 {name=l448 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 5800 0 0 {name=Mo32n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 5770 2 0 {name=l449 lab=o_trimb2}
C {lab_pin.sym} 1780 5830 2 0 {name=l450 lab=vss}
C {lab_pin.sym} 1740 5800 0 0 {name=l451 lab=trim_odd2}
C {lab_pin.sym} 1780 5800 2 0 {name=l452 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 6000 0 0 {name=Mo42 l=2.5u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 5970 2 0 {name=l453 lab=o_ts2}
C {lab_pin.sym} 80 6030 2 0 {name=l454 lab=vss}
C {lab_pin.sym} 40 6000 0 0 {name=l455 lab=ibias}
C {lab_pin.sym} 80 6000 2 0 {name=l456 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 6000 0 0 {name=Mo62 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 5970 2 0 {name=l457 lab=o_aim_q}
C {lab_pin.sym} 420 6030 2 0 {name=l458 lab=o_ts2}
C {lab_pin.sym} 380 6000 0 0 {name=l459 lab=trim_odd2}
C {lab_pin.sym} 420 6000 2 0 {name=l460 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 6000 0 0 {name=Mo72 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 5970 2 0 {name=l461 lab=o_aim_p}
C {lab_pin.sym} 760 6030 2 0 {name=l462 lab=o_ts2}
C {lab_pin.sym} 720 6000 0 0 {name=l463 lab=o_trimb2}
C {lab_pin.sym} 760 6000 2 0 {name=l464 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 6000 0 0 {name=Mo33p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 5970 2 0 {name=l465 lab=vdd}
C {lab_pin.sym} 1100 6030 2 0 {name=l466 lab=o_trimb3}
C {lab_pin.sym} 1060 6000 0 0 {name=l467 lab=trim_odd3}
C {lab_pin.sym} 1100 6000 2 0 {name=l468 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 6000 0 0 {name=Mo33n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 5970 2 0 {name=l469 lab=o_trimb3}
C {lab_pin.sym} 1440 6030 2 0 {name=l470 lab=vss}
C {lab_pin.sym} 1400 6000 0 0 {name=l471 lab=trim_odd3}
C {lab_pin.sym} 1440 6000 2 0 {name=l472 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 6000 0 0 {name=Mo43 l=2.5u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 5970 2 0 {name=l473 lab=o_ts3}
C {lab_pin.sym} 1780 6030 2 0 {name=l474 lab=vss}
C {lab_pin.sym} 1740 6000 0 0 {name=l475 lab=ibias}
C {lab_pin.sym} 1780 6000 2 0 {name=l476 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 6200 0 0 {name=Mo63 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 6170 2 0 {name=l477 lab=o_aim_q}
C {lab_pin.sym} 80 6230 2 0 {name=l478 lab=o_ts3}
C {lab_pin.sym} 40 6200 0 0 {name=l479 lab=trim_odd3}
C {lab_pin.sym} 80 6200 2 0 {name=l480 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 6200 0 0 {name=Mo73 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 6170 2 0 {name=l481 lab=o_aim_p}
C {lab_pin.sym} 420 6230 2 0 {name=l482 lab=o_ts3}
C {lab_pin.sym} 380 6200 0 0 {name=l483 lab=o_trimb3}
C {lab_pin.sym} 420 6200 2 0 {name=l484 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 6200 0 0 {name=Mo34p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 6170 2 0 {name=l485 lab=vdd}
C {lab_pin.sym} 760 6230 2 0 {name=l486 lab=o_trimb4}
C {lab_pin.sym} 720 6200 0 0 {name=l487 lab=trim_odd4}
C {lab_pin.sym} 760 6200 2 0 {name=l488 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 6200 0 0 {name=Mo34n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 6170 2 0 {name=l489 lab=o_trimb4}
C {lab_pin.sym} 1100 6230 2 0 {name=l490 lab=vss}
C {lab_pin.sym} 1060 6200 0 0 {name=l491 lab=trim_odd4}
C {lab_pin.sym} 1100 6200 2 0 {name=l492 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 6200 0 0 {name=Mo44 l=2.5u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 6170 2 0 {name=l493 lab=o_ts4}
C {lab_pin.sym} 1440 6230 2 0 {name=l494 lab=vss}
C {lab_pin.sym} 1400 6200 0 0 {name=l495 lab=ibias}
C {lab_pin.sym} 1440 6200 2 0 {name=l496 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 6200 0 0 {name=Mo64 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 6170 2 0 {name=l497 lab=o_aim_q}
C {lab_pin.sym} 1780 6230 2 0 {name=l498 lab=o_ts4}
C {lab_pin.sym} 1740 6200 0 0 {name=l499 lab=trim_odd4}
C {lab_pin.sym} 1780 6200 2 0 {name=l500 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 6400 0 0 {name=Mo74 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 6370 2 0 {name=l501 lab=o_aim_p}
C {lab_pin.sym} 80 6430 2 0 {name=l502 lab=o_ts4}
C {lab_pin.sym} 40 6400 0 0 {name=l503 lab=o_trimb4}
C {lab_pin.sym} 80 6400 2 0 {name=l504 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 6400 0 0 {name=Mo35p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 6370 2 0 {name=l505 lab=vdd}
C {lab_pin.sym} 420 6430 2 0 {name=l506 lab=o_trimb5}
C {lab_pin.sym} 380 6400 0 0 {name=l507 lab=trim_odd5}
C {lab_pin.sym} 420 6400 2 0 {name=l508 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 6400 0 0 {name=Mo35n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 6370 2 0 {name=l509 lab=o_trimb5}
C {lab_pin.sym} 760 6430 2 0 {name=l510 lab=vss}
C {lab_pin.sym} 720 6400 0 0 {name=l511 lab=trim_odd5}
C {lab_pin.sym} 760 6400 2 0 {name=l512 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 6400 0 0 {name=Mo45 l=2.5u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 6370 2 0 {name=l513 lab=o_ts5}
C {lab_pin.sym} 1100 6430 2 0 {name=l514 lab=vss}
C {lab_pin.sym} 1060 6400 0 0 {name=l515 lab=ibias}
C {lab_pin.sym} 1100 6400 2 0 {name=l516 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 6400 0 0 {name=Mo65 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 6370 2 0 {name=l517 lab=o_aim_q}
C {lab_pin.sym} 1440 6430 2 0 {name=l518 lab=o_ts5}
C {lab_pin.sym} 1400 6400 0 0 {name=l519 lab=trim_odd5}
C {lab_pin.sym} 1440 6400 2 0 {name=l520 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 6400 0 0 {name=Mo75 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 6370 2 0 {name=l521 lab=o_aim_p}
C {lab_pin.sym} 1780 6430 2 0 {name=l522 lab=o_ts5}
C {lab_pin.sym} 1740 6400 0 0 {name=l523 lab=o_trimb5}
C {lab_pin.sym} 1780 6400 2 0 {name=l524 lab=vss}
T {ODD LATCH} 0 6720 0 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 6800 0 0 {name=Mo90p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 6770 2 0 {name=l2049 lab=vdd}
C {lab_pin.sym} 80 6830 2 0 {name=l2050 lab=o_xb}
C {lab_pin.sym} 40 6800 0 0 {name=l2051 lab=o_x}
C {lab_pin.sym} 80 6800 2 0 {name=l2052 lab=vdd}
T {buffers: x and y see one small gate each} 100 6840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 6800 0 0 {name=Mo90n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 6770 2 0 {name=l2053 lab=o_xb}
C {lab_pin.sym} 420 6830 2 0 {name=l2054 lab=vss}
C {lab_pin.sym} 380 6800 0 0 {name=l2055 lab=o_x}
C {lab_pin.sym} 420 6800 2 0 {name=l2056 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 6800 0 0 {name=Mo91p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 6770 2 0 {name=l2057 lab=vdd}
C {lab_pin.sym} 760 6830 2 0 {name=l2058 lab=o_yb}
C {lab_pin.sym} 720 6800 0 0 {name=l2059 lab=o_y}
C {lab_pin.sym} 760 6800 2 0 {name=l2060 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 6800 0 0 {name=Mo91n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 6770 2 0 {name=l2061 lab=o_yb}
C {lab_pin.sym} 1100 6830 2 0 {name=l2062 lab=vss}
C {lab_pin.sym} 1060 6800 0 0 {name=l2063 lab=o_y}
C {lab_pin.sym} 1100 6800 2 0 {name=l2064 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 7000 0 0 {name=Mo94 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 6970 2 0 {name=l2065 lab=q_odd}
C {lab_pin.sym} 80 7030 2 0 {name=l2066 lab=vss}
C {lab_pin.sym} 40 7000 0 0 {name=l2067 lab=o_yb}
C {lab_pin.sym} 80 7000 2 0 {name=l2068 lab=vss}
T {y decided: output pulled low} 100 7040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 7000 0 0 {name=Mo95 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 6970 2 0 {name=l2069 lab=vdd}
C {lab_pin.sym} 420 7030 2 0 {name=l2070 lab=q_odd}
C {lab_pin.sym} 380 7000 0 0 {name=l2071 lab=o_xb}
C {lab_pin.sym} 420 7000 2 0 {name=l2072 lab=vss}
T {x decided: output lifted, same depth as the pull-down} 440 7040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 7000 0 0 {name=Mo96 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 6970 2 0 {name=l2073 lab=o_qb}
C {lab_pin.sym} 760 7030 2 0 {name=l2074 lab=vss}
C {lab_pin.sym} 720 7000 0 0 {name=l2075 lab=o_xb}
C {lab_pin.sym} 760 7000 2 0 {name=l2076 lab=vss}
T {mirror side, same loads on xb and yb} 780 7040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 7000 0 0 {name=Mo97 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 6970 2 0 {name=l2077 lab=vdd}
C {lab_pin.sym} 1100 7030 2 0 {name=l2078 lab=o_qb}
C {lab_pin.sym} 1060 7000 0 0 {name=l2079 lab=o_yb}
C {lab_pin.sym} 1100 7000 2 0 {name=l2080 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 7200 0 0 {name=Mo98p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 7170 2 0 {name=l2081 lab=vdd}
C {lab_pin.sym} 80 7230 2 0 {name=l2082 lab=o_qb}
C {lab_pin.sym} 40 7200 0 0 {name=l2083 lab=q_odd}
C {lab_pin.sym} 80 7200 2 0 {name=l2084 lab=vdd}
T {cross-coupled pair: completes the swing and holds through reset} 100 7240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 7200 0 0 {name=Mo98n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 7170 2 0 {name=l2085 lab=o_qb}
C {lab_pin.sym} 420 7230 2 0 {name=l2086 lab=vss}
C {lab_pin.sym} 380 7200 0 0 {name=l2087 lab=q_odd}
C {lab_pin.sym} 420 7200 2 0 {name=l2088 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 7200 0 0 {name=Mo99p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 7170 2 0 {name=l2089 lab=vdd}
C {lab_pin.sym} 760 7230 2 0 {name=l2090 lab=q_odd}
C {lab_pin.sym} 720 7200 0 0 {name=l2091 lab=o_qb}
C {lab_pin.sym} 760 7200 2 0 {name=l2092 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 7200 0 0 {name=Mo99n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 7170 2 0 {name=l2093 lab=q_odd}
C {lab_pin.sym} 1100 7230 2 0 {name=l2094 lab=vss}
C {lab_pin.sym} 1060 7200 0 0 {name=l2095 lab=o_qb}
C {lab_pin.sym} 1100 7200 2 0 {name=l2096 lab=vss}
