v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=ck_pad}
C {ipin.sym} -400 40 0 0 {name=p2 lab=phase0}
C {ipin.sym} -400 80 0 0 {name=p3 lab=phase1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=phase2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=phase3}
C {ipin.sym} -400 200 0 0 {name=p6 lab=phase4}
C {ipin.sym} -400 240 0 0 {name=p7 lab=phase5}
C {opin.sym} -400 280 0 0 {name=p8 lab=ck}
C {opin.sym} -400 320 0 0 {name=p9 lab=ckb}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R1 w=2e-06 l=1.27e-06 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 0 570 0 0 {name=l1 lab=ck_pad}
C {lab_pin.sym} 0 630 0 0 {name=l2 lab=term}
T {four 200 ohm legs: 50 ohm, wide for 6 mA peaks} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C1 model=cap_cmim w=5.8e-05 l=5.8e-05 m=2 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l3 lab=term}
C {lab_pin.sym} 300 630 0 0 {name=l4 lab=vss}
T {10 pF: 16 ohm at 1 GHz, 1.7 ns with the wire for the pad to settle} 340 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C2 model=cap_cmim w=1.4e-05 l=1.4e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l5 lab=ck_pad}
C {lab_pin.sym} 600 630 0 0 {name=l6 lab=rx_in}
T {290 fF: ten times the receiver input} 640 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=R2 w=5e-07 l=1.3e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 0 {name=l7 lab=rx_in}
C {lab_pin.sym} 900 630 0 0 {name=l8 lab=a}
T {6.8 kohm: 2 ns with C2, 8 % feedback at 1 GHz} 940 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M1 l=0.13u w=8e-06 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l10 lab=rx_in}
C {lab_pin.sym} 1220 630 0 1 {name=l11 lab=a}
C {lab_pin.sym} 1220 600 0 1 {name=l12 lab=vdd}
T {receiver, 2:1 puts its trip near vdd/2} 1240 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M2 l=0.13u w=4e-06 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l13 lab=a}
C {lab_pin.sym} 1480 600 0 0 {name=l14 lab=rx_in}
C {lab_pin.sym} 1520 630 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l16 lab=vss}
T {receiver, drives the first delay stage} 1540 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MND1 l=0.13u w=8e-06 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l17 lab=delay1_drive}
C {lab_pin.sym} 1780 600 0 0 {name=l18 lab=a}
C {lab_pin.sym} 1820 630 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l20 lab=vss}
T {delay stage: 2.2x PMOS, equal edges} 1840 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MPD1 l=0.13u w=1.76e-05 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2080 600 0 0 {name=l22 lab=a}
C {lab_pin.sym} 2120 630 0 1 {name=l23 lab=delay1_drive}
C {lab_pin.sym} 2120 600 0 1 {name=l24 lab=vdd}
T {wide, so the poly resistor sets most of the step} 2140 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RD1 w=1e-06 l=3.8e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l25 lab=delay1_drive}
C {lab_pin.sym} 0 830 0 0 {name=l26 lab=delay1}
T {1 kohm of rppd: tracks the corners far less than the MOS} 40 740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=CD1_1 model=cap_cmim w=1.14e-06 l=1.14e-06 m=4 spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l27 lab=delay1}
C {lab_pin.sym} 300 830 0 0 {name=l28 lab=delay1_plate1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MSD1_1 l=0.13u w=3e-07 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l29 lab=delay1_plate1}
C {lab_pin.sym} 580 800 0 0 {name=l30 lab=phase1}
C {lab_pin.sym} 620 830 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 800 0 1 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 800 0 0 {name=CD1_2 model=cap_cmim w=1.14e-06 l=1.14e-06 m=4 spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l33 lab=delay1}
C {lab_pin.sym} 900 830 0 0 {name=l34 lab=delay1_plate2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MSD1_2 l=0.13u w=3e-07 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l35 lab=delay1_plate2}
C {lab_pin.sym} 1180 800 0 0 {name=l36 lab=phase2}
C {lab_pin.sym} 1220 830 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 800 0 0 {name=CD1_3 model=cap_cmim w=1.14e-06 l=1.14e-06 m=3 spiceprefix=X}
C {lab_pin.sym} 1500 770 0 0 {name=l39 lab=delay1}
C {lab_pin.sym} 1500 830 0 0 {name=l40 lab=delay1_plate3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MSD1_3 l=0.13u w=3e-07 ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l41 lab=delay1_plate3}
C {lab_pin.sym} 1780 800 0 0 {name=l42 lab=phase3}
C {lab_pin.sym} 1820 830 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1820 800 0 1 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 800 0 0 {name=CD1_4 model=cap_cmim w=1.14e-06 l=1.14e-06 m=7 spiceprefix=X}
C {lab_pin.sym} 2100 770 0 0 {name=l45 lab=delay1}
C {lab_pin.sym} 2100 830 0 0 {name=l46 lab=delay1_plate4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MSD1_4 l=0.13u w=3e-07 ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l47 lab=delay1_plate4}
C {lab_pin.sym} -20 1000 0 0 {name=l48 lab=phase4}
C {lab_pin.sym} 20 1030 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=CD1_5 model=cap_cmim w=1.14e-06 l=1.14e-06 m=15 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l51 lab=delay1}
C {lab_pin.sym} 300 1030 0 0 {name=l52 lab=delay1_plate5}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MSD1_5 l=0.13u w=3e-07 ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l53 lab=delay1_plate5}
C {lab_pin.sym} 580 1000 0 0 {name=l54 lab=phase5}
C {lab_pin.sym} 620 1030 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l56 lab=vss}
C {sg13g2_pr/rppd.sym} 900 1000 0 0 {name=RF1 w=5e-07 l=1.346e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 970 0 0 {name=l57 lab=delay2_drive}
C {lab_pin.sym} 900 1030 0 0 {name=l58 lab=delay1}
T {7 kohm from the next stage's output holds this node's mean at that stage's trip, so a duty error no longer grows from stage to stage at slow and cold} 940 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MND2 l=0.13u w=8e-06 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l59 lab=delay2_drive}
C {lab_pin.sym} 1180 1000 0 0 {name=l60 lab=delay1}
C {lab_pin.sym} 1220 1030 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MPD2 l=0.13u w=1.76e-05 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1480 1000 0 0 {name=l64 lab=delay1}
C {lab_pin.sym} 1520 1030 0 1 {name=l65 lab=delay2_drive}
C {lab_pin.sym} 1520 1000 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/rppd.sym} 1800 1000 0 0 {name=RD2 w=1e-06 l=3.8e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 970 0 0 {name=l67 lab=delay2_drive}
C {lab_pin.sym} 1800 1030 0 0 {name=l68 lab=delay2}
C {sg13g2_pr/cap_cmim.sym} 2100 1000 0 0 {name=CD2_3 model=cap_cmim w=1.14e-06 l=1.14e-06 m=3 spiceprefix=X}
C {lab_pin.sym} 2100 970 0 0 {name=l69 lab=delay2}
C {lab_pin.sym} 2100 1030 0 0 {name=l70 lab=delay2_plate3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MSD2_3 l=0.13u w=3e-07 ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l71 lab=delay2_plate3}
C {lab_pin.sym} -20 1200 0 0 {name=l72 lab=phase3}
C {lab_pin.sym} 20 1230 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l74 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=CD2_4 model=cap_cmim w=1.14e-06 l=1.14e-06 m=7 spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l75 lab=delay2}
C {lab_pin.sym} 300 1230 0 0 {name=l76 lab=delay2_plate4}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MSD2_4 l=0.13u w=3e-07 ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l77 lab=delay2_plate4}
C {lab_pin.sym} 580 1200 0 0 {name=l78 lab=phase4}
C {lab_pin.sym} 620 1230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 620 1200 0 1 {name=l80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=CD2_5 model=cap_cmim w=1.14e-06 l=1.14e-06 m=15 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l81 lab=delay2}
C {lab_pin.sym} 900 1230 0 0 {name=l82 lab=delay2_plate5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MSD2_5 l=0.13u w=3e-07 ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l83 lab=delay2_plate5}
C {lab_pin.sym} 1180 1200 0 0 {name=l84 lab=phase5}
C {lab_pin.sym} 1220 1230 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l86 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 1200 0 0 {name=RF2 w=5e-07 l=1.346e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1170 0 0 {name=l87 lab=delay3_drive}
C {lab_pin.sym} 1500 1230 0 0 {name=l88 lab=delay2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MND3 l=0.13u w=8e-06 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l89 lab=delay3_drive}
C {lab_pin.sym} 1780 1200 0 0 {name=l90 lab=delay2}
C {lab_pin.sym} 1820 1230 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1820 1200 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MPD3 l=0.13u w=1.76e-05 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2080 1200 0 0 {name=l94 lab=delay2}
C {lab_pin.sym} 2120 1230 0 1 {name=l95 lab=delay3_drive}
C {lab_pin.sym} 2120 1200 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RD3 w=1e-06 l=3.8e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l97 lab=delay3_drive}
C {lab_pin.sym} 0 1430 0 0 {name=l98 lab=delay3}
C {sg13g2_pr/cap_cmim.sym} 300 1400 0 0 {name=CD3_2 model=cap_cmim w=1.14e-06 l=1.14e-06 m=4 spiceprefix=X}
C {lab_pin.sym} 300 1370 0 0 {name=l99 lab=delay3}
C {lab_pin.sym} 300 1430 0 0 {name=l100 lab=delay3_plate2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MSD3_2 l=0.13u w=3e-07 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l101 lab=delay3_plate2}
C {lab_pin.sym} 580 1400 0 0 {name=l102 lab=phase2}
C {lab_pin.sym} 620 1430 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 620 1400 0 1 {name=l104 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1400 0 0 {name=CD3_3 model=cap_cmim w=1.14e-06 l=1.14e-06 m=4 spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l105 lab=delay3}
C {lab_pin.sym} 900 1430 0 0 {name=l106 lab=delay3_plate3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MSD3_3 l=0.13u w=3e-07 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l107 lab=delay3_plate3}
C {lab_pin.sym} 1180 1400 0 0 {name=l108 lab=phase3}
C {lab_pin.sym} 1220 1430 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1220 1400 0 1 {name=l110 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1400 0 0 {name=CD3_4 model=cap_cmim w=1.14e-06 l=1.14e-06 m=7 spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 0 {name=l111 lab=delay3}
C {lab_pin.sym} 1500 1430 0 0 {name=l112 lab=delay3_plate4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MSD3_4 l=0.13u w=3e-07 ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l113 lab=delay3_plate4}
C {lab_pin.sym} 1780 1400 0 0 {name=l114 lab=phase4}
C {lab_pin.sym} 1820 1430 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1820 1400 0 1 {name=l116 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 1400 0 0 {name=CD3_5 model=cap_cmim w=1.14e-06 l=1.14e-06 m=15 spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 0 {name=l117 lab=delay3}
C {lab_pin.sym} 2100 1430 0 0 {name=l118 lab=delay3_plate5}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MSD3_5 l=0.13u w=3e-07 ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l119 lab=delay3_plate5}
C {lab_pin.sym} -20 1600 0 0 {name=l120 lab=phase5}
C {lab_pin.sym} 20 1630 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l122 lab=vss}
C {sg13g2_pr/rppd.sym} 300 1600 0 0 {name=RF3 w=5e-07 l=1.346e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1570 0 0 {name=l123 lab=delay4_drive}
C {lab_pin.sym} 300 1630 0 0 {name=l124 lab=delay3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MND4 l=0.13u w=8e-06 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l125 lab=delay4_drive}
C {lab_pin.sym} 580 1600 0 0 {name=l126 lab=delay3}
C {lab_pin.sym} 620 1630 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 620 1600 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=MPD4 l=0.13u w=1.76e-05 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 880 1600 0 0 {name=l130 lab=delay3}
C {lab_pin.sym} 920 1630 0 1 {name=l131 lab=delay4_drive}
C {lab_pin.sym} 920 1600 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 1600 0 0 {name=RD4 w=1e-06 l=3.8e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1570 0 0 {name=l133 lab=delay4_drive}
C {lab_pin.sym} 1200 1630 0 0 {name=l134 lab=delay4}
C {sg13g2_pr/cap_cmim.sym} 1500 1600 0 0 {name=CD4_3 model=cap_cmim w=1.14e-06 l=1.14e-06 m=4 spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 0 {name=l135 lab=delay4}
C {lab_pin.sym} 1500 1630 0 0 {name=l136 lab=delay4_plate3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=MSD4_3 l=0.13u w=3e-07 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 1 {name=l137 lab=delay4_plate3}
C {lab_pin.sym} 1780 1600 0 0 {name=l138 lab=phase3}
C {lab_pin.sym} 1820 1630 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1820 1600 0 1 {name=l140 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 1600 0 0 {name=CD4_4 model=cap_cmim w=1.14e-06 l=1.14e-06 m=7 spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 0 {name=l141 lab=delay4}
C {lab_pin.sym} 2100 1630 0 0 {name=l142 lab=delay4_plate4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MSD4_4 l=0.13u w=3e-07 ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l143 lab=delay4_plate4}
C {lab_pin.sym} -20 1800 0 0 {name=l144 lab=phase4}
C {lab_pin.sym} 20 1830 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l146 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1800 0 0 {name=CD4_5 model=cap_cmim w=1.14e-06 l=1.14e-06 m=15 spiceprefix=X}
C {lab_pin.sym} 300 1770 0 0 {name=l147 lab=delay4}
C {lab_pin.sym} 300 1830 0 0 {name=l148 lab=delay4_plate5}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MSD4_5 l=0.13u w=3e-07 ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l149 lab=delay4_plate5}
C {lab_pin.sym} 580 1800 0 0 {name=l150 lab=phase5}
C {lab_pin.sym} 620 1830 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 620 1800 0 1 {name=l152 lab=vss}
C {sg13g2_pr/rppd.sym} 900 1800 0 0 {name=RF4 w=5e-07 l=1.346e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1770 0 0 {name=l153 lab=delay5_drive}
C {lab_pin.sym} 900 1830 0 0 {name=l154 lab=delay4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MND5 l=0.13u w=8e-06 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l155 lab=delay5_drive}
C {lab_pin.sym} 1180 1800 0 0 {name=l156 lab=delay4}
C {lab_pin.sym} 1220 1830 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=MPD5 l=0.13u w=1.76e-05 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1480 1800 0 0 {name=l160 lab=delay4}
C {lab_pin.sym} 1520 1830 0 1 {name=l161 lab=delay5_drive}
C {lab_pin.sym} 1520 1800 0 1 {name=l162 lab=vdd}
C {sg13g2_pr/rppd.sym} 1800 1800 0 0 {name=RD5 w=1e-06 l=3.8e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1770 0 0 {name=l163 lab=delay5_drive}
C {lab_pin.sym} 1800 1830 0 0 {name=l164 lab=delay5}
C {sg13g2_pr/cap_cmim.sym} 2100 1800 0 0 {name=CD5_1 model=cap_cmim w=1.14e-06 l=1.14e-06 m=4 spiceprefix=X}
C {lab_pin.sym} 2100 1770 0 0 {name=l165 lab=delay5}
C {lab_pin.sym} 2100 1830 0 0 {name=l166 lab=delay5_plate1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MSD5_1 l=0.13u w=3e-07 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l167 lab=delay5_plate1}
C {lab_pin.sym} -20 2000 0 0 {name=l168 lab=phase1}
C {lab_pin.sym} 20 2030 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l170 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 2000 0 0 {name=CD5_2 model=cap_cmim w=1.14e-06 l=1.14e-06 m=4 spiceprefix=X}
C {lab_pin.sym} 300 1970 0 0 {name=l171 lab=delay5}
C {lab_pin.sym} 300 2030 0 0 {name=l172 lab=delay5_plate2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=MSD5_2 l=0.13u w=3e-07 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l173 lab=delay5_plate2}
C {lab_pin.sym} 580 2000 0 0 {name=l174 lab=phase2}
C {lab_pin.sym} 620 2030 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 620 2000 0 1 {name=l176 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 2000 0 0 {name=CD5_3 model=cap_cmim w=1.14e-06 l=1.14e-06 m=4 spiceprefix=X}
C {lab_pin.sym} 900 1970 0 0 {name=l177 lab=delay5}
C {lab_pin.sym} 900 2030 0 0 {name=l178 lab=delay5_plate3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MSD5_3 l=0.13u w=3e-07 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l179 lab=delay5_plate3}
C {lab_pin.sym} 1180 2000 0 0 {name=l180 lab=phase3}
C {lab_pin.sym} 1220 2030 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 1220 2000 0 1 {name=l182 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 2000 0 0 {name=CD5_4 model=cap_cmim w=1.14e-06 l=1.14e-06 m=8 spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 0 {name=l183 lab=delay5}
C {lab_pin.sym} 1500 2030 0 0 {name=l184 lab=delay5_plate4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=MSD5_4 l=0.13u w=3e-07 ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 1 {name=l185 lab=delay5_plate4}
C {lab_pin.sym} 1780 2000 0 0 {name=l186 lab=phase4}
C {lab_pin.sym} 1820 2030 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1820 2000 0 1 {name=l188 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 2000 0 0 {name=CD5_5 model=cap_cmim w=1.14e-06 l=1.14e-06 m=15 spiceprefix=X}
C {lab_pin.sym} 2100 1970 0 0 {name=l189 lab=delay5}
C {lab_pin.sym} 2100 2030 0 0 {name=l190 lab=delay5_plate5}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MSD5_5 l=0.13u w=3e-07 ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l191 lab=delay5_plate5}
C {lab_pin.sym} -20 2200 0 0 {name=l192 lab=phase5}
C {lab_pin.sym} 20 2230 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l194 lab=vss}
C {sg13g2_pr/rppd.sym} 300 2200 0 0 {name=RF5 w=5e-07 l=1.346e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2170 0 0 {name=l195 lab=delay6_drive}
C {lab_pin.sym} 300 2230 0 0 {name=l196 lab=delay5}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2200 0 0 {name=MND6 l=0.13u w=8e-06 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l197 lab=delay6_drive}
C {lab_pin.sym} 580 2200 0 0 {name=l198 lab=delay5}
C {lab_pin.sym} 620 2230 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 620 2200 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2200 0 0 {name=MPD6 l=0.13u w=1.76e-05 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2170 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 880 2200 0 0 {name=l202 lab=delay5}
C {lab_pin.sym} 920 2230 0 1 {name=l203 lab=delay6_drive}
C {lab_pin.sym} 920 2200 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 2200 0 0 {name=RD6 w=1e-06 l=3.8e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2170 0 0 {name=l205 lab=delay6_drive}
C {lab_pin.sym} 1200 2230 0 0 {name=l206 lab=delay6}
C {sg13g2_pr/cap_cmim.sym} 1500 2200 0 0 {name=CD6_3 model=cap_cmim w=1.14e-06 l=1.14e-06 m=4 spiceprefix=X}
C {lab_pin.sym} 1500 2170 0 0 {name=l207 lab=delay6}
C {lab_pin.sym} 1500 2230 0 0 {name=l208 lab=delay6_plate3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2200 0 0 {name=MSD6_3 l=0.13u w=3e-07 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 1 {name=l209 lab=delay6_plate3}
C {lab_pin.sym} 1780 2200 0 0 {name=l210 lab=phase3}
C {lab_pin.sym} 1820 2230 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1820 2200 0 1 {name=l212 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 2200 0 0 {name=CD6_4 model=cap_cmim w=1.14e-06 l=1.14e-06 m=8 spiceprefix=X}
C {lab_pin.sym} 2100 2170 0 0 {name=l213 lab=delay6}
C {lab_pin.sym} 2100 2230 0 0 {name=l214 lab=delay6_plate4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MSD6_4 l=0.13u w=3e-07 ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l215 lab=delay6_plate4}
C {lab_pin.sym} -20 2400 0 0 {name=l216 lab=phase4}
C {lab_pin.sym} 20 2430 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l218 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 2400 0 0 {name=CD6_5 model=cap_cmim w=1.14e-06 l=1.14e-06 m=15 spiceprefix=X}
C {lab_pin.sym} 300 2370 0 0 {name=l219 lab=delay6}
C {lab_pin.sym} 300 2430 0 0 {name=l220 lab=delay6_plate5}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=MSD6_5 l=0.13u w=3e-07 ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l221 lab=delay6_plate5}
C {lab_pin.sym} 580 2400 0 0 {name=l222 lab=phase5}
C {lab_pin.sym} 620 2430 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 620 2400 0 1 {name=l224 lab=vss}
C {sg13g2_pr/rppd.sym} 900 2400 0 0 {name=RF6 w=5e-07 l=1.346e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2370 0 0 {name=l225 lab=delay7_drive}
C {lab_pin.sym} 900 2430 0 0 {name=l226 lab=delay6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MND7 l=0.13u w=8e-06 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l227 lab=delay7_drive}
C {lab_pin.sym} 1180 2400 0 0 {name=l228 lab=delay6}
C {lab_pin.sym} 1220 2430 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 1220 2400 0 1 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2400 0 0 {name=MPD7 l=0.13u w=1.76e-05 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 1480 2400 0 0 {name=l232 lab=delay6}
C {lab_pin.sym} 1520 2430 0 1 {name=l233 lab=delay7_drive}
C {lab_pin.sym} 1520 2400 0 1 {name=l234 lab=vdd}
C {sg13g2_pr/rppd.sym} 1800 2400 0 0 {name=RD7 w=1e-06 l=3.8e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2370 0 0 {name=l235 lab=delay7_drive}
C {lab_pin.sym} 1800 2430 0 0 {name=l236 lab=delay7}
C {sg13g2_pr/cap_cmim.sym} 2100 2400 0 0 {name=CD7_0 model=cap_cmim w=1.14e-06 l=1.14e-06 m=4 spiceprefix=X}
C {lab_pin.sym} 2100 2370 0 0 {name=l237 lab=delay7}
C {lab_pin.sym} 2100 2430 0 0 {name=l238 lab=delay7_plate0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MSD7_0 l=0.13u w=3e-07 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l239 lab=delay7_plate0}
C {lab_pin.sym} -20 2600 0 0 {name=l240 lab=phase0}
C {lab_pin.sym} 20 2630 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l242 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 2600 0 0 {name=CD7_2 model=cap_cmim w=1.14e-06 l=1.14e-06 m=4 spiceprefix=X}
C {lab_pin.sym} 300 2570 0 0 {name=l243 lab=delay7}
C {lab_pin.sym} 300 2630 0 0 {name=l244 lab=delay7_plate2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2600 0 0 {name=MSD7_2 l=0.13u w=3e-07 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2570 0 1 {name=l245 lab=delay7_plate2}
C {lab_pin.sym} 580 2600 0 0 {name=l246 lab=phase2}
C {lab_pin.sym} 620 2630 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 620 2600 0 1 {name=l248 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 2600 0 0 {name=CD7_3 model=cap_cmim w=1.14e-06 l=1.14e-06 m=4 spiceprefix=X}
C {lab_pin.sym} 900 2570 0 0 {name=l249 lab=delay7}
C {lab_pin.sym} 900 2630 0 0 {name=l250 lab=delay7_plate3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=MSD7_3 l=0.13u w=3e-07 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 1 {name=l251 lab=delay7_plate3}
C {lab_pin.sym} 1180 2600 0 0 {name=l252 lab=phase3}
C {lab_pin.sym} 1220 2630 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 1220 2600 0 1 {name=l254 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 2600 0 0 {name=CD7_4 model=cap_cmim w=1.14e-06 l=1.14e-06 m=8 spiceprefix=X}
C {lab_pin.sym} 1500 2570 0 0 {name=l255 lab=delay7}
C {lab_pin.sym} 1500 2630 0 0 {name=l256 lab=delay7_plate4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2600 0 0 {name=MSD7_4 l=0.13u w=3e-07 ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2570 0 1 {name=l257 lab=delay7_plate4}
C {lab_pin.sym} 1780 2600 0 0 {name=l258 lab=phase4}
C {lab_pin.sym} 1820 2630 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 1820 2600 0 1 {name=l260 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 2600 0 0 {name=CD7_5 model=cap_cmim w=1.14e-06 l=1.14e-06 m=15 spiceprefix=X}
C {lab_pin.sym} 2100 2570 0 0 {name=l261 lab=delay7}
C {lab_pin.sym} 2100 2630 0 0 {name=l262 lab=delay7_plate5}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MSD7_5 l=0.13u w=3e-07 ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l263 lab=delay7_plate5}
C {lab_pin.sym} -20 2800 0 0 {name=l264 lab=phase5}
C {lab_pin.sym} 20 2830 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 20 2800 0 1 {name=l266 lab=vss}
C {sg13g2_pr/rppd.sym} 300 2800 0 0 {name=RF7 w=5e-07 l=1.346e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2770 0 0 {name=l267 lab=delay8_drive}
C {lab_pin.sym} 300 2830 0 0 {name=l268 lab=delay7}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2800 0 0 {name=MND8 l=0.13u w=8e-06 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2770 0 1 {name=l269 lab=delay8_drive}
C {lab_pin.sym} 580 2800 0 0 {name=l270 lab=delay7}
C {lab_pin.sym} 620 2830 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 620 2800 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2800 0 0 {name=MPD8 l=0.13u w=1.76e-05 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2770 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 880 2800 0 0 {name=l274 lab=delay7}
C {lab_pin.sym} 920 2830 0 1 {name=l275 lab=delay8_drive}
C {lab_pin.sym} 920 2800 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 2800 0 0 {name=RD8 w=1e-06 l=3.8e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2770 0 0 {name=l277 lab=delay8_drive}
C {lab_pin.sym} 1200 2830 0 0 {name=l278 lab=delay8}
C {sg13g2_pr/cap_cmim.sym} 1500 2800 0 0 {name=CD8_3 model=cap_cmim w=1.14e-06 l=1.14e-06 m=4 spiceprefix=X}
C {lab_pin.sym} 1500 2770 0 0 {name=l279 lab=delay8}
C {lab_pin.sym} 1500 2830 0 0 {name=l280 lab=delay8_plate3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2800 0 0 {name=MSD8_3 l=0.13u w=3e-07 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2770 0 1 {name=l281 lab=delay8_plate3}
C {lab_pin.sym} 1780 2800 0 0 {name=l282 lab=phase3}
C {lab_pin.sym} 1820 2830 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 1820 2800 0 1 {name=l284 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 2800 0 0 {name=CD8_4 model=cap_cmim w=1.14e-06 l=1.14e-06 m=8 spiceprefix=X}
C {lab_pin.sym} 2100 2770 0 0 {name=l285 lab=delay8}
C {lab_pin.sym} 2100 2830 0 0 {name=l286 lab=delay8_plate4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MSD8_4 l=0.13u w=3e-07 ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l287 lab=delay8_plate4}
C {lab_pin.sym} -20 3000 0 0 {name=l288 lab=phase4}
C {lab_pin.sym} 20 3030 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 20 3000 0 1 {name=l290 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 3000 0 0 {name=CD8_5 model=cap_cmim w=1.14e-06 l=1.14e-06 m=16 spiceprefix=X}
C {lab_pin.sym} 300 2970 0 0 {name=l291 lab=delay8}
C {lab_pin.sym} 300 3030 0 0 {name=l292 lab=delay8_plate5}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3000 0 0 {name=MSD8_5 l=0.13u w=3e-07 ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2970 0 1 {name=l293 lab=delay8_plate5}
C {lab_pin.sym} 580 3000 0 0 {name=l294 lab=phase5}
C {lab_pin.sym} 620 3030 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 620 3000 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3000 0 0 {name=MNE l=0.13u w=3e-06 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2970 0 1 {name=l297 lab=even}
C {lab_pin.sym} 880 3000 0 0 {name=l298 lab=delay8}
C {lab_pin.sym} 920 3030 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 920 3000 0 1 {name=l300 lab=vss}
T {squares the last RC edge before the split} 940 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=MPE l=0.13u w=6.7e-06 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 1180 3000 0 0 {name=l302 lab=delay8}
C {lab_pin.sym} 1220 3030 0 1 {name=l303 lab=even}
C {lab_pin.sym} 1220 3000 0 1 {name=l304 lab=vdd}
T {sets the duty: 0.1 um moves it about 2 ps at ss and slow-cold} 1240 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3000 0 0 {name=MNX l=0.13u w=3e-06 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2970 0 1 {name=l305 lab=inverted}
C {lab_pin.sym} 1480 3000 0 0 {name=l306 lab=even}
C {lab_pin.sym} 1520 3030 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 1520 3000 0 1 {name=l308 lab=vss}
T {inverting branch} 1540 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3000 0 0 {name=MPX l=0.13u w=6.6e-06 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2970 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 1780 3000 0 0 {name=l310 lab=even}
C {lab_pin.sym} 1820 3030 0 1 {name=l311 lab=inverted}
C {lab_pin.sym} 1820 3000 0 1 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3000 0 0 {name=MNT l=0.13u w=3e-06 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2970 0 1 {name=l313 lab=passed}
C {lab_pin.sym} 2080 3000 0 0 {name=l314 lab=vdd}
C {lab_pin.sym} 2120 3030 0 1 {name=l315 lab=even}
C {lab_pin.sym} 2120 3000 0 1 {name=l316 lab=vss}
T {pass gate: one inverter's delay, no inversion} 2140 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MPT l=0.13u w=6.6e-06 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l317 lab=even}
C {lab_pin.sym} -20 3200 0 0 {name=l318 lab=vss}
C {lab_pin.sym} 20 3230 0 1 {name=l319 lab=passed}
C {lab_pin.sym} 20 3200 0 1 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3200 0 0 {name=MNKA l=0.13u w=1e-06 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3170 0 1 {name=l321 lab=passed}
C {lab_pin.sym} 280 3200 0 0 {name=l322 lab=inverted}
C {lab_pin.sym} 320 3230 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 320 3200 0 1 {name=l324 lab=vss}
T {cross-coupled pair pulls the branches into step} 340 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3200 0 0 {name=MPKA l=0.13u w=2.2e-06 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3170 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 580 3200 0 0 {name=l326 lab=inverted}
C {lab_pin.sym} 620 3230 0 1 {name=l327 lab=passed}
C {lab_pin.sym} 620 3200 0 1 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3200 0 0 {name=MNKB l=0.13u w=1e-06 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3170 0 1 {name=l329 lab=inverted}
C {lab_pin.sym} 880 3200 0 0 {name=l330 lab=passed}
C {lab_pin.sym} 920 3230 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 920 3200 0 1 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3200 0 0 {name=MPKB l=0.13u w=2.2e-06 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 1180 3200 0 0 {name=l334 lab=passed}
C {lab_pin.sym} 1220 3230 0 1 {name=l335 lab=inverted}
C {lab_pin.sym} 1220 3200 0 1 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3200 0 0 {name=MNOK l=0.13u w=6e-06 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 1 {name=l337 lab=ck}
C {lab_pin.sym} 1480 3200 0 0 {name=l338 lab=inverted}
C {lab_pin.sym} 1520 3230 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 1520 3200 0 1 {name=l340 lab=vss}
T {drives 80 fF of slicer, flops and wire} 1540 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3200 0 0 {name=MPOK l=0.13u w=1.32e-05 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3170 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} 1780 3200 0 0 {name=l342 lab=inverted}
C {lab_pin.sym} 1820 3230 0 1 {name=l343 lab=ck}
C {lab_pin.sym} 1820 3200 0 1 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3200 0 0 {name=MNOB l=0.13u w=6e-06 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3170 0 1 {name=l345 lab=ckb}
C {lab_pin.sym} 2080 3200 0 0 {name=l346 lab=passed}
C {lab_pin.sym} 2120 3230 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 2120 3200 0 1 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=MPOB l=0.13u w=1.32e-05 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} -20 3400 0 0 {name=l350 lab=passed}
C {lab_pin.sym} 20 3430 0 1 {name=l351 lab=ckb}
C {lab_pin.sym} 20 3400 0 1 {name=l352 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3400 0 0 {name=MNLA l=0.13u w=1.5e-06 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3370 0 1 {name=l353 lab=ck}
C {lab_pin.sym} 280 3400 0 0 {name=l354 lab=ckb}
C {lab_pin.sym} 320 3430 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 320 3400 0 1 {name=l356 lab=vss}
T {cross-coupled pair at the outputs holds the skew at corners} 340 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3400 0 0 {name=MPLA l=0.13u w=3.3e-06 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3370 0 1 {name=l357 lab=vdd}
C {lab_pin.sym} 580 3400 0 0 {name=l358 lab=ckb}
C {lab_pin.sym} 620 3430 0 1 {name=l359 lab=ck}
C {lab_pin.sym} 620 3400 0 1 {name=l360 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3400 0 0 {name=MNLB l=0.13u w=1.5e-06 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3370 0 1 {name=l361 lab=ckb}
C {lab_pin.sym} 880 3400 0 0 {name=l362 lab=ck}
C {lab_pin.sym} 920 3430 0 1 {name=l363 lab=vss}
C {lab_pin.sym} 920 3400 0 1 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3400 0 0 {name=MPLB l=0.13u w=3.3e-06 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3370 0 1 {name=l365 lab=vdd}
C {lab_pin.sym} 1180 3400 0 0 {name=l366 lab=ck}
C {lab_pin.sym} 1220 3430 0 1 {name=l367 lab=ckb}
C {lab_pin.sym} 1220 3400 0 1 {name=l368 lab=vdd}
