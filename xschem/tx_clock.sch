v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck0_in}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ck1_in}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ck2_in}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ck3_in}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ck_word_in}
C {ipin.sym} -400 200 0 0 {name=p6 lab=phase0}
C {ipin.sym} -400 240 0 0 {name=p7 lab=phase1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=phase2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=phase3}
C {ipin.sym} -400 360 0 0 {name=p10 lab=phase4}
C {ipin.sym} -400 400 0 0 {name=p11 lab=phase5}
C {opin.sym} -400 440 0 0 {name=p12 lab=ck0}
C {opin.sym} -400 480 0 0 {name=p13 lab=ck1}
C {opin.sym} -400 520 0 0 {name=p14 lab=ck2}
C {opin.sym} -400 560 0 0 {name=p15 lab=ck3}
C {opin.sym} -400 600 0 0 {name=p16 lab=ck_word}
C {iopin.sym} -400 640 0 0 {name=p17 lab=vdd}
C {iopin.sym} -400 680 0 0 {name=p18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNA_ck0 l=0.13u w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l1 lab=ck0_input}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=ck0_in}
C {lab_pin.sym} 20 630 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l4 lab=vss}
T {20 fF input behind the 100 ohm source} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPA_ck0 l=0.13u w=4.4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l6 lab=ck0_in}
C {lab_pin.sym} 320 630 0 1 {name=l7 lab=ck0_input}
C {lab_pin.sym} 320 600 0 1 {name=l8 lab=vdd}
T {2.2x NMOS} 340 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MND1_ck0 l=0.13u w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l9 lab=ck0_delay1_drive}
C {lab_pin.sym} 580 600 0 0 {name=l10 lab=ck0_input}
C {lab_pin.sym} 620 630 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l12 lab=vss}
T {delay stage, same in every clock} 640 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MPD1_ck0 l=0.13u w=13.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l14 lab=ck0_input}
C {lab_pin.sym} 920 630 0 1 {name=l15 lab=ck0_delay1_drive}
C {lab_pin.sym} 920 600 0 1 {name=l16 lab=vdd}
T {wide, so the poly resistor sets most of the step} 940 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RD1_ck0 w=1e-6 l=8.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l17 lab=ck0_delay1_drive}
C {lab_pin.sym} 1200 630 0 0 {name=l18 lab=ck0_delay1}
T {2.1 kohm of rppd: tracks the corners far less than the MOS} 1240 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=CD1_ck0_5 model=cap_cmim w=1.16e-6 l=1.16e-6 m=63 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l19 lab=ck0_delay1}
C {lab_pin.sym} 1500 630 0 0 {name=l20 lab=ck0_delay1_plate5}
T {2.1 fF units. Bit 5 sits alone on stages 1 and 2, bits 4 and 3 share stage 3, and bit 4 shares stage 4 with bits 2 to 0, so that bit 5 never shares a stage. A unit delays less on a stage that is already loaded, so bit 3 and bit 5 carry one unit less than binary. Bit 4 has 27 units on stage 3 and 36 smaller ones on stage 4, because bit 4 on stage 3 shrank the step of bit 3 to -0.2 ps at slow and cold} 1540 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MSD1_ck0_5 l=0.13u w=0.3e-6 ng=1 m=63 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l21 lab=ck0_delay1_plate5}
C {lab_pin.sym} 1780 600 0 0 {name=l22 lab=phase5}
C {lab_pin.sym} 1820 630 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l24 lab=vss}
T {bottom-plate switch, 0.3 um a unit} 1840 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MND2_ck0 l=0.13u w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l25 lab=ck0_delay2_drive}
C {lab_pin.sym} 2080 600 0 0 {name=l26 lab=ck0_delay1}
C {lab_pin.sym} 2120 630 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2120 600 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPD2_ck0 l=0.13u w=13.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l30 lab=ck0_delay1}
C {lab_pin.sym} 20 830 0 1 {name=l31 lab=ck0_delay2_drive}
C {lab_pin.sym} 20 800 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/rppd.sym} 300 800 0 0 {name=RD2_ck0 w=1e-6 l=8.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 770 0 0 {name=l33 lab=ck0_delay2_drive}
C {lab_pin.sym} 300 830 0 0 {name=l34 lab=ck0_delay2}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CD2_ck0_5 model=cap_cmim w=1.16e-6 l=1.16e-6 m=63 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l35 lab=ck0_delay2}
C {lab_pin.sym} 600 830 0 0 {name=l36 lab=ck0_delay2_plate5}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MSD2_ck0_5 l=0.13u w=0.3e-6 ng=1 m=63 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l37 lab=ck0_delay2_plate5}
C {lab_pin.sym} 880 800 0 0 {name=l38 lab=phase5}
C {lab_pin.sym} 920 830 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 800 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MND3_ck0 l=0.13u w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l41 lab=ck0_delay3_drive}
C {lab_pin.sym} 1180 800 0 0 {name=l42 lab=ck0_delay2}
C {lab_pin.sym} 1220 830 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MPD3_ck0 l=0.13u w=13.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1480 800 0 0 {name=l46 lab=ck0_delay2}
C {lab_pin.sym} 1520 830 0 1 {name=l47 lab=ck0_delay3_drive}
C {lab_pin.sym} 1520 800 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/rppd.sym} 1800 800 0 0 {name=RD3_ck0 w=1e-6 l=8.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 770 0 0 {name=l49 lab=ck0_delay3_drive}
C {lab_pin.sym} 1800 830 0 0 {name=l50 lab=ck0_delay3}
C {sg13g2_pr/cap_cmim.sym} 2100 800 0 0 {name=CD3_ck0_4 model=cap_cmim w=1.16e-6 l=1.16e-6 m=27 spiceprefix=X}
C {lab_pin.sym} 2100 770 0 0 {name=l51 lab=ck0_delay3}
C {lab_pin.sym} 2100 830 0 0 {name=l52 lab=ck0_delay3_plate4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MSD3_ck0_4 l=0.13u w=0.3e-6 ng=1 m=27 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l53 lab=ck0_delay3_plate4}
C {lab_pin.sym} -20 1000 0 0 {name=l54 lab=phase4}
C {lab_pin.sym} 20 1030 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=CD3_ck0_3 model=cap_cmim w=1.16e-6 l=1.16e-6 m=31 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l57 lab=ck0_delay3}
C {lab_pin.sym} 300 1030 0 0 {name=l58 lab=ck0_delay3_plate3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MSD3_ck0_3 l=0.13u w=0.3e-6 ng=1 m=31 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l59 lab=ck0_delay3_plate3}
C {lab_pin.sym} 580 1000 0 0 {name=l60 lab=phase3}
C {lab_pin.sym} 620 1030 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MND4_ck0 l=0.13u w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l63 lab=ck0_delay4_drive}
C {lab_pin.sym} 880 1000 0 0 {name=l64 lab=ck0_delay3}
C {lab_pin.sym} 920 1030 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 920 1000 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPD4_ck0 l=0.13u w=13.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l68 lab=ck0_delay3}
C {lab_pin.sym} 1220 1030 0 1 {name=l69 lab=ck0_delay4_drive}
C {lab_pin.sym} 1220 1000 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/rppd.sym} 1500 1000 0 0 {name=RD4_ck0 w=1e-6 l=8.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 970 0 0 {name=l71 lab=ck0_delay4_drive}
C {lab_pin.sym} 1500 1030 0 0 {name=l72 lab=ck0_delay4}
C {sg13g2_pr/cap_cmim.sym} 1800 1000 0 0 {name=CD4_ck0_4 model=cap_cmim w=1.06e-6 l=1.06e-6 m=36 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=l73 lab=ck0_delay4}
C {lab_pin.sym} 1800 1030 0 0 {name=l74 lab=ck0_delay4_plate4}
T {1.7 fF units on stage 4, which drives the output buffer and so delays about 20 % more a unit} 1840 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=MSD4_ck0_4 l=0.13u w=0.3e-6 ng=1 m=36 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l75 lab=ck0_delay4_plate4}
C {lab_pin.sym} 2080 1000 0 0 {name=l76 lab=phase4}
C {lab_pin.sym} 2120 1030 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2120 1000 0 1 {name=l78 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CD4_ck0_2 model=cap_cmim w=1.06e-6 l=1.06e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l79 lab=ck0_delay4}
C {lab_pin.sym} 0 1230 0 0 {name=l80 lab=ck0_delay4_plate2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MSD4_ck0_2 l=0.13u w=0.3e-6 ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l81 lab=ck0_delay4_plate2}
C {lab_pin.sym} 280 1200 0 0 {name=l82 lab=phase2}
C {lab_pin.sym} 320 1230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 320 1200 0 1 {name=l84 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=CD4_ck0_1 model=cap_cmim w=1.06e-6 l=1.06e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l85 lab=ck0_delay4}
C {lab_pin.sym} 600 1230 0 0 {name=l86 lab=ck0_delay4_plate1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MSD4_ck0_1 l=0.13u w=0.3e-6 ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l87 lab=ck0_delay4_plate1}
C {lab_pin.sym} 880 1200 0 0 {name=l88 lab=phase1}
C {lab_pin.sym} 920 1230 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 920 1200 0 1 {name=l90 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CD4_ck0_0 model=cap_cmim w=1.06e-6 l=1.06e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l91 lab=ck0_delay4}
C {lab_pin.sym} 1200 1230 0 0 {name=l92 lab=ck0_delay4_plate0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MSD4_ck0_0 l=0.13u w=0.3e-6 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l93 lab=ck0_delay4_plate0}
C {lab_pin.sym} 1480 1200 0 0 {name=l94 lab=phase0}
C {lab_pin.sym} 1520 1230 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1520 1200 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MNB_ck0 l=0.13u w=6e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l97 lab=ck0}
C {lab_pin.sym} 1780 1200 0 0 {name=l98 lab=ck0_delay4}
C {lab_pin.sym} 1820 1230 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1820 1200 0 1 {name=l100 lab=vss}
T {about 110 fF: two muxes, 3 to 5 flops, wire} 1840 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MPB_ck0 l=0.13u w=12e-6 ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2080 1200 0 0 {name=l102 lab=ck0_delay4}
C {lab_pin.sym} 2120 1230 0 1 {name=l103 lab=ck0}
C {lab_pin.sym} 2120 1200 0 1 {name=l104 lab=vdd}
T {2x NMOS. Its low trip on the slow node keeps the duty error near zero as the code loads stage 4} 2140 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNA_ck1 l=0.13u w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l105 lab=ck1_input}
C {lab_pin.sym} -20 1400 0 0 {name=l106 lab=ck1_in}
C {lab_pin.sym} 20 1430 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=MPA_ck1 l=0.13u w=4.4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 280 1400 0 0 {name=l110 lab=ck1_in}
C {lab_pin.sym} 320 1430 0 1 {name=l111 lab=ck1_input}
C {lab_pin.sym} 320 1400 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MND1_ck1 l=0.13u w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l113 lab=ck1_delay1_drive}
C {lab_pin.sym} 580 1400 0 0 {name=l114 lab=ck1_input}
C {lab_pin.sym} 620 1430 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 620 1400 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=MPD1_ck1 l=0.13u w=13.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 880 1400 0 0 {name=l118 lab=ck1_input}
C {lab_pin.sym} 920 1430 0 1 {name=l119 lab=ck1_delay1_drive}
C {lab_pin.sym} 920 1400 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 1400 0 0 {name=RD1_ck1 w=1e-6 l=8.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1370 0 0 {name=l121 lab=ck1_delay1_drive}
C {lab_pin.sym} 1200 1430 0 0 {name=l122 lab=ck1_delay1}
C {sg13g2_pr/cap_cmim.sym} 1500 1400 0 0 {name=CD1_ck1_5 model=cap_cmim w=1.16e-6 l=1.16e-6 m=63 spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 0 {name=l123 lab=ck1_delay1}
C {lab_pin.sym} 1500 1430 0 0 {name=l124 lab=ck1_delay1_plate5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MSD1_ck1_5 l=0.13u w=0.3e-6 ng=1 m=63 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l125 lab=ck1_delay1_plate5}
C {lab_pin.sym} 1780 1400 0 0 {name=l126 lab=phase5}
C {lab_pin.sym} 1820 1430 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1820 1400 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1400 0 0 {name=MND2_ck1 l=0.13u w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 1 {name=l129 lab=ck1_delay2_drive}
C {lab_pin.sym} 2080 1400 0 0 {name=l130 lab=ck1_delay1}
C {lab_pin.sym} 2120 1430 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2120 1400 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPD2_ck1 l=0.13u w=13.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l134 lab=ck1_delay1}
C {lab_pin.sym} 20 1630 0 1 {name=l135 lab=ck1_delay2_drive}
C {lab_pin.sym} 20 1600 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/rppd.sym} 300 1600 0 0 {name=RD2_ck1 w=1e-6 l=8.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1570 0 0 {name=l137 lab=ck1_delay2_drive}
C {lab_pin.sym} 300 1630 0 0 {name=l138 lab=ck1_delay2}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=CD2_ck1_5 model=cap_cmim w=1.16e-6 l=1.16e-6 m=63 spiceprefix=X}
C {lab_pin.sym} 600 1570 0 0 {name=l139 lab=ck1_delay2}
C {lab_pin.sym} 600 1630 0 0 {name=l140 lab=ck1_delay2_plate5}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MSD2_ck1_5 l=0.13u w=0.3e-6 ng=1 m=63 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l141 lab=ck1_delay2_plate5}
C {lab_pin.sym} 880 1600 0 0 {name=l142 lab=phase5}
C {lab_pin.sym} 920 1630 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 920 1600 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MND3_ck1 l=0.13u w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l145 lab=ck1_delay3_drive}
C {lab_pin.sym} 1180 1600 0 0 {name=l146 lab=ck1_delay2}
C {lab_pin.sym} 1220 1630 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1220 1600 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MPD3_ck1 l=0.13u w=13.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1480 1600 0 0 {name=l150 lab=ck1_delay2}
C {lab_pin.sym} 1520 1630 0 1 {name=l151 lab=ck1_delay3_drive}
C {lab_pin.sym} 1520 1600 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/rppd.sym} 1800 1600 0 0 {name=RD3_ck1 w=1e-6 l=8.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1570 0 0 {name=l153 lab=ck1_delay3_drive}
C {lab_pin.sym} 1800 1630 0 0 {name=l154 lab=ck1_delay3}
C {sg13g2_pr/cap_cmim.sym} 2100 1600 0 0 {name=CD3_ck1_4 model=cap_cmim w=1.16e-6 l=1.16e-6 m=27 spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 0 {name=l155 lab=ck1_delay3}
C {lab_pin.sym} 2100 1630 0 0 {name=l156 lab=ck1_delay3_plate4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MSD3_ck1_4 l=0.13u w=0.3e-6 ng=1 m=27 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l157 lab=ck1_delay3_plate4}
C {lab_pin.sym} -20 1800 0 0 {name=l158 lab=phase4}
C {lab_pin.sym} 20 1830 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l160 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1800 0 0 {name=CD3_ck1_3 model=cap_cmim w=1.16e-6 l=1.16e-6 m=31 spiceprefix=X}
C {lab_pin.sym} 300 1770 0 0 {name=l161 lab=ck1_delay3}
C {lab_pin.sym} 300 1830 0 0 {name=l162 lab=ck1_delay3_plate3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MSD3_ck1_3 l=0.13u w=0.3e-6 ng=1 m=31 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l163 lab=ck1_delay3_plate3}
C {lab_pin.sym} 580 1800 0 0 {name=l164 lab=phase3}
C {lab_pin.sym} 620 1830 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 620 1800 0 1 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=MND4_ck1 l=0.13u w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l167 lab=ck1_delay4_drive}
C {lab_pin.sym} 880 1800 0 0 {name=l168 lab=ck1_delay3}
C {lab_pin.sym} 920 1830 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 920 1800 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MPD4_ck1 l=0.13u w=13.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1180 1800 0 0 {name=l172 lab=ck1_delay3}
C {lab_pin.sym} 1220 1830 0 1 {name=l173 lab=ck1_delay4_drive}
C {lab_pin.sym} 1220 1800 0 1 {name=l174 lab=vdd}
C {sg13g2_pr/rppd.sym} 1500 1800 0 0 {name=RD4_ck1 w=1e-6 l=8.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1770 0 0 {name=l175 lab=ck1_delay4_drive}
C {lab_pin.sym} 1500 1830 0 0 {name=l176 lab=ck1_delay4}
C {sg13g2_pr/cap_cmim.sym} 1800 1800 0 0 {name=CD4_ck1_4 model=cap_cmim w=1.06e-6 l=1.06e-6 m=36 spiceprefix=X}
C {lab_pin.sym} 1800 1770 0 0 {name=l177 lab=ck1_delay4}
C {lab_pin.sym} 1800 1830 0 0 {name=l178 lab=ck1_delay4_plate4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=MSD4_ck1_4 l=0.13u w=0.3e-6 ng=1 m=36 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 1 {name=l179 lab=ck1_delay4_plate4}
C {lab_pin.sym} 2080 1800 0 0 {name=l180 lab=phase4}
C {lab_pin.sym} 2120 1830 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 2120 1800 0 1 {name=l182 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CD4_ck1_2 model=cap_cmim w=1.06e-6 l=1.06e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l183 lab=ck1_delay4}
C {lab_pin.sym} 0 2030 0 0 {name=l184 lab=ck1_delay4_plate2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2000 0 0 {name=MSD4_ck1_2 l=0.13u w=0.3e-6 ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1970 0 1 {name=l185 lab=ck1_delay4_plate2}
C {lab_pin.sym} 280 2000 0 0 {name=l186 lab=phase2}
C {lab_pin.sym} 320 2030 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 320 2000 0 1 {name=l188 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2000 0 0 {name=CD4_ck1_1 model=cap_cmim w=1.06e-6 l=1.06e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 600 1970 0 0 {name=l189 lab=ck1_delay4}
C {lab_pin.sym} 600 2030 0 0 {name=l190 lab=ck1_delay4_plate1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2000 0 0 {name=MSD4_ck1_1 l=0.13u w=0.3e-6 ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1970 0 1 {name=l191 lab=ck1_delay4_plate1}
C {lab_pin.sym} 880 2000 0 0 {name=l192 lab=phase1}
C {lab_pin.sym} 920 2030 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 920 2000 0 1 {name=l194 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 2000 0 0 {name=CD4_ck1_0 model=cap_cmim w=1.06e-6 l=1.06e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1200 1970 0 0 {name=l195 lab=ck1_delay4}
C {lab_pin.sym} 1200 2030 0 0 {name=l196 lab=ck1_delay4_plate0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2000 0 0 {name=MSD4_ck1_0 l=0.13u w=0.3e-6 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 1 {name=l197 lab=ck1_delay4_plate0}
C {lab_pin.sym} 1480 2000 0 0 {name=l198 lab=phase0}
C {lab_pin.sym} 1520 2030 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1520 2000 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=MNB_ck1 l=0.13u w=6e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 1 {name=l201 lab=ck1}
C {lab_pin.sym} 1780 2000 0 0 {name=l202 lab=ck1_delay4}
C {lab_pin.sym} 1820 2030 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1820 2000 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2000 0 0 {name=MPB_ck1 l=0.13u w=12e-6 ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1970 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 2080 2000 0 0 {name=l206 lab=ck1_delay4}
C {lab_pin.sym} 2120 2030 0 1 {name=l207 lab=ck1}
C {lab_pin.sym} 2120 2000 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MNA_ck2 l=0.13u w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l209 lab=ck2_input}
C {lab_pin.sym} -20 2200 0 0 {name=l210 lab=ck2_in}
C {lab_pin.sym} 20 2230 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2200 0 0 {name=MPA_ck2 l=0.13u w=4.4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2170 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 280 2200 0 0 {name=l214 lab=ck2_in}
C {lab_pin.sym} 320 2230 0 1 {name=l215 lab=ck2_input}
C {lab_pin.sym} 320 2200 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2200 0 0 {name=MND1_ck2 l=0.13u w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l217 lab=ck2_delay1_drive}
C {lab_pin.sym} 580 2200 0 0 {name=l218 lab=ck2_input}
C {lab_pin.sym} 620 2230 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 620 2200 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2200 0 0 {name=MPD1_ck2 l=0.13u w=13.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2170 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 880 2200 0 0 {name=l222 lab=ck2_input}
C {lab_pin.sym} 920 2230 0 1 {name=l223 lab=ck2_delay1_drive}
C {lab_pin.sym} 920 2200 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 2200 0 0 {name=RD1_ck2 w=1e-6 l=8.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2170 0 0 {name=l225 lab=ck2_delay1_drive}
C {lab_pin.sym} 1200 2230 0 0 {name=l226 lab=ck2_delay1}
C {sg13g2_pr/cap_cmim.sym} 1500 2200 0 0 {name=CD1_ck2_5 model=cap_cmim w=1.16e-6 l=1.16e-6 m=63 spiceprefix=X}
C {lab_pin.sym} 1500 2170 0 0 {name=l227 lab=ck2_delay1}
C {lab_pin.sym} 1500 2230 0 0 {name=l228 lab=ck2_delay1_plate5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2200 0 0 {name=MSD1_ck2_5 l=0.13u w=0.3e-6 ng=1 m=63 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 1 {name=l229 lab=ck2_delay1_plate5}
C {lab_pin.sym} 1780 2200 0 0 {name=l230 lab=phase5}
C {lab_pin.sym} 1820 2230 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1820 2200 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2200 0 0 {name=MND2_ck2 l=0.13u w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2170 0 1 {name=l233 lab=ck2_delay2_drive}
C {lab_pin.sym} 2080 2200 0 0 {name=l234 lab=ck2_delay1}
C {lab_pin.sym} 2120 2230 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 2120 2200 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPD2_ck2 l=0.13u w=13.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l238 lab=ck2_delay1}
C {lab_pin.sym} 20 2430 0 1 {name=l239 lab=ck2_delay2_drive}
C {lab_pin.sym} 20 2400 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/rppd.sym} 300 2400 0 0 {name=RD2_ck2 w=1e-6 l=8.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2370 0 0 {name=l241 lab=ck2_delay2_drive}
C {lab_pin.sym} 300 2430 0 0 {name=l242 lab=ck2_delay2}
C {sg13g2_pr/cap_cmim.sym} 600 2400 0 0 {name=CD2_ck2_5 model=cap_cmim w=1.16e-6 l=1.16e-6 m=63 spiceprefix=X}
C {lab_pin.sym} 600 2370 0 0 {name=l243 lab=ck2_delay2}
C {lab_pin.sym} 600 2430 0 0 {name=l244 lab=ck2_delay2_plate5}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=MSD2_ck2_5 l=0.13u w=0.3e-6 ng=1 m=63 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2370 0 1 {name=l245 lab=ck2_delay2_plate5}
C {lab_pin.sym} 880 2400 0 0 {name=l246 lab=phase5}
C {lab_pin.sym} 920 2430 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 920 2400 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MND3_ck2 l=0.13u w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l249 lab=ck2_delay3_drive}
C {lab_pin.sym} 1180 2400 0 0 {name=l250 lab=ck2_delay2}
C {lab_pin.sym} 1220 2430 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1220 2400 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2400 0 0 {name=MPD3_ck2 l=0.13u w=13.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 1480 2400 0 0 {name=l254 lab=ck2_delay2}
C {lab_pin.sym} 1520 2430 0 1 {name=l255 lab=ck2_delay3_drive}
C {lab_pin.sym} 1520 2400 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/rppd.sym} 1800 2400 0 0 {name=RD3_ck2 w=1e-6 l=8.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2370 0 0 {name=l257 lab=ck2_delay3_drive}
C {lab_pin.sym} 1800 2430 0 0 {name=l258 lab=ck2_delay3}
C {sg13g2_pr/cap_cmim.sym} 2100 2400 0 0 {name=CD3_ck2_4 model=cap_cmim w=1.16e-6 l=1.16e-6 m=27 spiceprefix=X}
C {lab_pin.sym} 2100 2370 0 0 {name=l259 lab=ck2_delay3}
C {lab_pin.sym} 2100 2430 0 0 {name=l260 lab=ck2_delay3_plate4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MSD3_ck2_4 l=0.13u w=0.3e-6 ng=1 m=27 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l261 lab=ck2_delay3_plate4}
C {lab_pin.sym} -20 2600 0 0 {name=l262 lab=phase4}
C {lab_pin.sym} 20 2630 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l264 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 2600 0 0 {name=CD3_ck2_3 model=cap_cmim w=1.16e-6 l=1.16e-6 m=31 spiceprefix=X}
C {lab_pin.sym} 300 2570 0 0 {name=l265 lab=ck2_delay3}
C {lab_pin.sym} 300 2630 0 0 {name=l266 lab=ck2_delay3_plate3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2600 0 0 {name=MSD3_ck2_3 l=0.13u w=0.3e-6 ng=1 m=31 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2570 0 1 {name=l267 lab=ck2_delay3_plate3}
C {lab_pin.sym} 580 2600 0 0 {name=l268 lab=phase3}
C {lab_pin.sym} 620 2630 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 620 2600 0 1 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2600 0 0 {name=MND4_ck2 l=0.13u w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2570 0 1 {name=l271 lab=ck2_delay4_drive}
C {lab_pin.sym} 880 2600 0 0 {name=l272 lab=ck2_delay3}
C {lab_pin.sym} 920 2630 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 920 2600 0 1 {name=l274 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2600 0 0 {name=MPD4_ck2 l=0.13u w=13.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 1180 2600 0 0 {name=l276 lab=ck2_delay3}
C {lab_pin.sym} 1220 2630 0 1 {name=l277 lab=ck2_delay4_drive}
C {lab_pin.sym} 1220 2600 0 1 {name=l278 lab=vdd}
C {sg13g2_pr/rppd.sym} 1500 2600 0 0 {name=RD4_ck2 w=1e-6 l=8.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2570 0 0 {name=l279 lab=ck2_delay4_drive}
C {lab_pin.sym} 1500 2630 0 0 {name=l280 lab=ck2_delay4}
C {sg13g2_pr/cap_cmim.sym} 1800 2600 0 0 {name=CD4_ck2_4 model=cap_cmim w=1.06e-6 l=1.06e-6 m=36 spiceprefix=X}
C {lab_pin.sym} 1800 2570 0 0 {name=l281 lab=ck2_delay4}
C {lab_pin.sym} 1800 2630 0 0 {name=l282 lab=ck2_delay4_plate4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2600 0 0 {name=MSD4_ck2_4 l=0.13u w=0.3e-6 ng=1 m=36 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2570 0 1 {name=l283 lab=ck2_delay4_plate4}
C {lab_pin.sym} 2080 2600 0 0 {name=l284 lab=phase4}
C {lab_pin.sym} 2120 2630 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 2120 2600 0 1 {name=l286 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 2800 0 0 {name=CD4_ck2_2 model=cap_cmim w=1.06e-6 l=1.06e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 0 2770 0 0 {name=l287 lab=ck2_delay4}
C {lab_pin.sym} 0 2830 0 0 {name=l288 lab=ck2_delay4_plate2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2800 0 0 {name=MSD4_ck2_2 l=0.13u w=0.3e-6 ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2770 0 1 {name=l289 lab=ck2_delay4_plate2}
C {lab_pin.sym} 280 2800 0 0 {name=l290 lab=phase2}
C {lab_pin.sym} 320 2830 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 320 2800 0 1 {name=l292 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2800 0 0 {name=CD4_ck2_1 model=cap_cmim w=1.06e-6 l=1.06e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 600 2770 0 0 {name=l293 lab=ck2_delay4}
C {lab_pin.sym} 600 2830 0 0 {name=l294 lab=ck2_delay4_plate1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2800 0 0 {name=MSD4_ck2_1 l=0.13u w=0.3e-6 ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2770 0 1 {name=l295 lab=ck2_delay4_plate1}
C {lab_pin.sym} 880 2800 0 0 {name=l296 lab=phase1}
C {lab_pin.sym} 920 2830 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 920 2800 0 1 {name=l298 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 2800 0 0 {name=CD4_ck2_0 model=cap_cmim w=1.06e-6 l=1.06e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1200 2770 0 0 {name=l299 lab=ck2_delay4}
C {lab_pin.sym} 1200 2830 0 0 {name=l300 lab=ck2_delay4_plate0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2800 0 0 {name=MSD4_ck2_0 l=0.13u w=0.3e-6 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2770 0 1 {name=l301 lab=ck2_delay4_plate0}
C {lab_pin.sym} 1480 2800 0 0 {name=l302 lab=phase0}
C {lab_pin.sym} 1520 2830 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1520 2800 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2800 0 0 {name=MNB_ck2 l=0.13u w=6e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2770 0 1 {name=l305 lab=ck2}
C {lab_pin.sym} 1780 2800 0 0 {name=l306 lab=ck2_delay4}
C {lab_pin.sym} 1820 2830 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 1820 2800 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2800 0 0 {name=MPB_ck2 l=0.13u w=12e-6 ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2770 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 2080 2800 0 0 {name=l310 lab=ck2_delay4}
C {lab_pin.sym} 2120 2830 0 1 {name=l311 lab=ck2}
C {lab_pin.sym} 2120 2800 0 1 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MNA_ck3 l=0.13u w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l313 lab=ck3_input}
C {lab_pin.sym} -20 3000 0 0 {name=l314 lab=ck3_in}
C {lab_pin.sym} 20 3030 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 20 3000 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3000 0 0 {name=MPA_ck3 l=0.13u w=4.4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2970 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 280 3000 0 0 {name=l318 lab=ck3_in}
C {lab_pin.sym} 320 3030 0 1 {name=l319 lab=ck3_input}
C {lab_pin.sym} 320 3000 0 1 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3000 0 0 {name=MND1_ck3 l=0.13u w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2970 0 1 {name=l321 lab=ck3_delay1_drive}
C {lab_pin.sym} 580 3000 0 0 {name=l322 lab=ck3_input}
C {lab_pin.sym} 620 3030 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 620 3000 0 1 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3000 0 0 {name=MPD1_ck3 l=0.13u w=13.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2970 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 880 3000 0 0 {name=l326 lab=ck3_input}
C {lab_pin.sym} 920 3030 0 1 {name=l327 lab=ck3_delay1_drive}
C {lab_pin.sym} 920 3000 0 1 {name=l328 lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 3000 0 0 {name=RD1_ck3 w=1e-6 l=8.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2970 0 0 {name=l329 lab=ck3_delay1_drive}
C {lab_pin.sym} 1200 3030 0 0 {name=l330 lab=ck3_delay1}
C {sg13g2_pr/cap_cmim.sym} 1500 3000 0 0 {name=CD1_ck3_5 model=cap_cmim w=1.16e-6 l=1.16e-6 m=63 spiceprefix=X}
C {lab_pin.sym} 1500 2970 0 0 {name=l331 lab=ck3_delay1}
C {lab_pin.sym} 1500 3030 0 0 {name=l332 lab=ck3_delay1_plate5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3000 0 0 {name=MSD1_ck3_5 l=0.13u w=0.3e-6 ng=1 m=63 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2970 0 1 {name=l333 lab=ck3_delay1_plate5}
C {lab_pin.sym} 1780 3000 0 0 {name=l334 lab=phase5}
C {lab_pin.sym} 1820 3030 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 1820 3000 0 1 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3000 0 0 {name=MND2_ck3 l=0.13u w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2970 0 1 {name=l337 lab=ck3_delay2_drive}
C {lab_pin.sym} 2080 3000 0 0 {name=l338 lab=ck3_delay1}
C {lab_pin.sym} 2120 3030 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 2120 3000 0 1 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MPD2_ck3 l=0.13u w=13.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} -20 3200 0 0 {name=l342 lab=ck3_delay1}
C {lab_pin.sym} 20 3230 0 1 {name=l343 lab=ck3_delay2_drive}
C {lab_pin.sym} 20 3200 0 1 {name=l344 lab=vdd}
C {sg13g2_pr/rppd.sym} 300 3200 0 0 {name=RD2_ck3 w=1e-6 l=8.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 3170 0 0 {name=l345 lab=ck3_delay2_drive}
C {lab_pin.sym} 300 3230 0 0 {name=l346 lab=ck3_delay2}
C {sg13g2_pr/cap_cmim.sym} 600 3200 0 0 {name=CD2_ck3_5 model=cap_cmim w=1.16e-6 l=1.16e-6 m=63 spiceprefix=X}
C {lab_pin.sym} 600 3170 0 0 {name=l347 lab=ck3_delay2}
C {lab_pin.sym} 600 3230 0 0 {name=l348 lab=ck3_delay2_plate5}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3200 0 0 {name=MSD2_ck3_5 l=0.13u w=0.3e-6 ng=1 m=63 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3170 0 1 {name=l349 lab=ck3_delay2_plate5}
C {lab_pin.sym} 880 3200 0 0 {name=l350 lab=phase5}
C {lab_pin.sym} 920 3230 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 920 3200 0 1 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3200 0 0 {name=MND3_ck3 l=0.13u w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 1 {name=l353 lab=ck3_delay3_drive}
C {lab_pin.sym} 1180 3200 0 0 {name=l354 lab=ck3_delay2}
C {lab_pin.sym} 1220 3230 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 1220 3200 0 1 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3200 0 0 {name=MPD3_ck3 l=0.13u w=13.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 1 {name=l357 lab=vdd}
C {lab_pin.sym} 1480 3200 0 0 {name=l358 lab=ck3_delay2}
C {lab_pin.sym} 1520 3230 0 1 {name=l359 lab=ck3_delay3_drive}
C {lab_pin.sym} 1520 3200 0 1 {name=l360 lab=vdd}
C {sg13g2_pr/rppd.sym} 1800 3200 0 0 {name=RD3_ck3 w=1e-6 l=8.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 3170 0 0 {name=l361 lab=ck3_delay3_drive}
C {lab_pin.sym} 1800 3230 0 0 {name=l362 lab=ck3_delay3}
C {sg13g2_pr/cap_cmim.sym} 2100 3200 0 0 {name=CD3_ck3_4 model=cap_cmim w=1.16e-6 l=1.16e-6 m=27 spiceprefix=X}
C {lab_pin.sym} 2100 3170 0 0 {name=l363 lab=ck3_delay3}
C {lab_pin.sym} 2100 3230 0 0 {name=l364 lab=ck3_delay3_plate4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=MSD3_ck3_4 l=0.13u w=0.3e-6 ng=1 m=27 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l365 lab=ck3_delay3_plate4}
C {lab_pin.sym} -20 3400 0 0 {name=l366 lab=phase4}
C {lab_pin.sym} 20 3430 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 20 3400 0 1 {name=l368 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 3400 0 0 {name=CD3_ck3_3 model=cap_cmim w=1.16e-6 l=1.16e-6 m=31 spiceprefix=X}
C {lab_pin.sym} 300 3370 0 0 {name=l369 lab=ck3_delay3}
C {lab_pin.sym} 300 3430 0 0 {name=l370 lab=ck3_delay3_plate3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3400 0 0 {name=MSD3_ck3_3 l=0.13u w=0.3e-6 ng=1 m=31 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3370 0 1 {name=l371 lab=ck3_delay3_plate3}
C {lab_pin.sym} 580 3400 0 0 {name=l372 lab=phase3}
C {lab_pin.sym} 620 3430 0 1 {name=l373 lab=vss}
C {lab_pin.sym} 620 3400 0 1 {name=l374 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3400 0 0 {name=MND4_ck3 l=0.13u w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3370 0 1 {name=l375 lab=ck3_delay4_drive}
C {lab_pin.sym} 880 3400 0 0 {name=l376 lab=ck3_delay3}
C {lab_pin.sym} 920 3430 0 1 {name=l377 lab=vss}
C {lab_pin.sym} 920 3400 0 1 {name=l378 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3400 0 0 {name=MPD4_ck3 l=0.13u w=13.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3370 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 1180 3400 0 0 {name=l380 lab=ck3_delay3}
C {lab_pin.sym} 1220 3430 0 1 {name=l381 lab=ck3_delay4_drive}
C {lab_pin.sym} 1220 3400 0 1 {name=l382 lab=vdd}
C {sg13g2_pr/rppd.sym} 1500 3400 0 0 {name=RD4_ck3 w=1e-6 l=8.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 3370 0 0 {name=l383 lab=ck3_delay4_drive}
C {lab_pin.sym} 1500 3430 0 0 {name=l384 lab=ck3_delay4}
C {sg13g2_pr/cap_cmim.sym} 1800 3400 0 0 {name=CD4_ck3_4 model=cap_cmim w=1.06e-6 l=1.06e-6 m=36 spiceprefix=X}
C {lab_pin.sym} 1800 3370 0 0 {name=l385 lab=ck3_delay4}
C {lab_pin.sym} 1800 3430 0 0 {name=l386 lab=ck3_delay4_plate4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3400 0 0 {name=MSD4_ck3_4 l=0.13u w=0.3e-6 ng=1 m=36 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3370 0 1 {name=l387 lab=ck3_delay4_plate4}
C {lab_pin.sym} 2080 3400 0 0 {name=l388 lab=phase4}
C {lab_pin.sym} 2120 3430 0 1 {name=l389 lab=vss}
C {lab_pin.sym} 2120 3400 0 1 {name=l390 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 3600 0 0 {name=CD4_ck3_2 model=cap_cmim w=1.06e-6 l=1.06e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 0 3570 0 0 {name=l391 lab=ck3_delay4}
C {lab_pin.sym} 0 3630 0 0 {name=l392 lab=ck3_delay4_plate2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3600 0 0 {name=MSD4_ck3_2 l=0.13u w=0.3e-6 ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3570 0 1 {name=l393 lab=ck3_delay4_plate2}
C {lab_pin.sym} 280 3600 0 0 {name=l394 lab=phase2}
C {lab_pin.sym} 320 3630 0 1 {name=l395 lab=vss}
C {lab_pin.sym} 320 3600 0 1 {name=l396 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 3600 0 0 {name=CD4_ck3_1 model=cap_cmim w=1.06e-6 l=1.06e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 600 3570 0 0 {name=l397 lab=ck3_delay4}
C {lab_pin.sym} 600 3630 0 0 {name=l398 lab=ck3_delay4_plate1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3600 0 0 {name=MSD4_ck3_1 l=0.13u w=0.3e-6 ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3570 0 1 {name=l399 lab=ck3_delay4_plate1}
C {lab_pin.sym} 880 3600 0 0 {name=l400 lab=phase1}
C {lab_pin.sym} 920 3630 0 1 {name=l401 lab=vss}
C {lab_pin.sym} 920 3600 0 1 {name=l402 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 3600 0 0 {name=CD4_ck3_0 model=cap_cmim w=1.06e-6 l=1.06e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1200 3570 0 0 {name=l403 lab=ck3_delay4}
C {lab_pin.sym} 1200 3630 0 0 {name=l404 lab=ck3_delay4_plate0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3600 0 0 {name=MSD4_ck3_0 l=0.13u w=0.3e-6 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3570 0 1 {name=l405 lab=ck3_delay4_plate0}
C {lab_pin.sym} 1480 3600 0 0 {name=l406 lab=phase0}
C {lab_pin.sym} 1520 3630 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 1520 3600 0 1 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3600 0 0 {name=MNB_ck3 l=0.13u w=6e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3570 0 1 {name=l409 lab=ck3}
C {lab_pin.sym} 1780 3600 0 0 {name=l410 lab=ck3_delay4}
C {lab_pin.sym} 1820 3630 0 1 {name=l411 lab=vss}
C {lab_pin.sym} 1820 3600 0 1 {name=l412 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3600 0 0 {name=MPB_ck3 l=0.13u w=12e-6 ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3570 0 1 {name=l413 lab=vdd}
C {lab_pin.sym} 2080 3600 0 0 {name=l414 lab=ck3_delay4}
C {lab_pin.sym} 2120 3630 0 1 {name=l415 lab=ck3}
C {lab_pin.sym} 2120 3600 0 1 {name=l416 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3800 0 0 {name=MNA_ck_word l=0.13u w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3770 0 1 {name=l417 lab=ck_word_input}
C {lab_pin.sym} -20 3800 0 0 {name=l418 lab=ck_word_in}
C {lab_pin.sym} 20 3830 0 1 {name=l419 lab=vss}
C {lab_pin.sym} 20 3800 0 1 {name=l420 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3800 0 0 {name=MPA_ck_word l=0.13u w=4.4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3770 0 1 {name=l421 lab=vdd}
C {lab_pin.sym} 280 3800 0 0 {name=l422 lab=ck_word_in}
C {lab_pin.sym} 320 3830 0 1 {name=l423 lab=ck_word_input}
C {lab_pin.sym} 320 3800 0 1 {name=l424 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3800 0 0 {name=MND1_ck_word l=0.13u w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3770 0 1 {name=l425 lab=ck_word_delay1_drive}
C {lab_pin.sym} 580 3800 0 0 {name=l426 lab=ck_word_input}
C {lab_pin.sym} 620 3830 0 1 {name=l427 lab=vss}
C {lab_pin.sym} 620 3800 0 1 {name=l428 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3800 0 0 {name=MPD1_ck_word l=0.13u w=13.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3770 0 1 {name=l429 lab=vdd}
C {lab_pin.sym} 880 3800 0 0 {name=l430 lab=ck_word_input}
C {lab_pin.sym} 920 3830 0 1 {name=l431 lab=ck_word_delay1_drive}
C {lab_pin.sym} 920 3800 0 1 {name=l432 lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 3800 0 0 {name=RD1_ck_word w=1e-6 l=8.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3770 0 0 {name=l433 lab=ck_word_delay1_drive}
C {lab_pin.sym} 1200 3830 0 0 {name=l434 lab=ck_word_delay1}
C {sg13g2_pr/cap_cmim.sym} 1500 3800 0 0 {name=CD1_ck_word_5 model=cap_cmim w=1.16e-6 l=1.16e-6 m=63 spiceprefix=X}
C {lab_pin.sym} 1500 3770 0 0 {name=l435 lab=ck_word_delay1}
C {lab_pin.sym} 1500 3830 0 0 {name=l436 lab=ck_word_delay1_plate5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3800 0 0 {name=MSD1_ck_word_5 l=0.13u w=0.3e-6 ng=1 m=63 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3770 0 1 {name=l437 lab=ck_word_delay1_plate5}
C {lab_pin.sym} 1780 3800 0 0 {name=l438 lab=phase5}
C {lab_pin.sym} 1820 3830 0 1 {name=l439 lab=vss}
C {lab_pin.sym} 1820 3800 0 1 {name=l440 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3800 0 0 {name=MND2_ck_word l=0.13u w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3770 0 1 {name=l441 lab=ck_word_delay2_drive}
C {lab_pin.sym} 2080 3800 0 0 {name=l442 lab=ck_word_delay1}
C {lab_pin.sym} 2120 3830 0 1 {name=l443 lab=vss}
C {lab_pin.sym} 2120 3800 0 1 {name=l444 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=MPD2_ck_word l=0.13u w=13.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=l445 lab=vdd}
C {lab_pin.sym} -20 4000 0 0 {name=l446 lab=ck_word_delay1}
C {lab_pin.sym} 20 4030 0 1 {name=l447 lab=ck_word_delay2_drive}
C {lab_pin.sym} 20 4000 0 1 {name=l448 lab=vdd}
C {sg13g2_pr/rppd.sym} 300 4000 0 0 {name=RD2_ck_word w=1e-6 l=8.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 3970 0 0 {name=l449 lab=ck_word_delay2_drive}
C {lab_pin.sym} 300 4030 0 0 {name=l450 lab=ck_word_delay2}
C {sg13g2_pr/cap_cmim.sym} 600 4000 0 0 {name=CD2_ck_word_5 model=cap_cmim w=1.16e-6 l=1.16e-6 m=63 spiceprefix=X}
C {lab_pin.sym} 600 3970 0 0 {name=l451 lab=ck_word_delay2}
C {lab_pin.sym} 600 4030 0 0 {name=l452 lab=ck_word_delay2_plate5}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4000 0 0 {name=MSD2_ck_word_5 l=0.13u w=0.3e-6 ng=1 m=63 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3970 0 1 {name=l453 lab=ck_word_delay2_plate5}
C {lab_pin.sym} 880 4000 0 0 {name=l454 lab=phase5}
C {lab_pin.sym} 920 4030 0 1 {name=l455 lab=vss}
C {lab_pin.sym} 920 4000 0 1 {name=l456 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4000 0 0 {name=MND3_ck_word l=0.13u w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3970 0 1 {name=l457 lab=ck_word_delay3_drive}
C {lab_pin.sym} 1180 4000 0 0 {name=l458 lab=ck_word_delay2}
C {lab_pin.sym} 1220 4030 0 1 {name=l459 lab=vss}
C {lab_pin.sym} 1220 4000 0 1 {name=l460 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 4000 0 0 {name=MPD3_ck_word l=0.13u w=13.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3970 0 1 {name=l461 lab=vdd}
C {lab_pin.sym} 1480 4000 0 0 {name=l462 lab=ck_word_delay2}
C {lab_pin.sym} 1520 4030 0 1 {name=l463 lab=ck_word_delay3_drive}
C {lab_pin.sym} 1520 4000 0 1 {name=l464 lab=vdd}
C {sg13g2_pr/rppd.sym} 1800 4000 0 0 {name=RD3_ck_word w=1e-6 l=8.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 3970 0 0 {name=l465 lab=ck_word_delay3_drive}
C {lab_pin.sym} 1800 4030 0 0 {name=l466 lab=ck_word_delay3}
C {sg13g2_pr/cap_cmim.sym} 2100 4000 0 0 {name=CD3_ck_word_4 model=cap_cmim w=1.16e-6 l=1.16e-6 m=27 spiceprefix=X}
C {lab_pin.sym} 2100 3970 0 0 {name=l467 lab=ck_word_delay3}
C {lab_pin.sym} 2100 4030 0 0 {name=l468 lab=ck_word_delay3_plate4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=MSD3_ck_word_4 l=0.13u w=0.3e-6 ng=1 m=27 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4170 0 1 {name=l469 lab=ck_word_delay3_plate4}
C {lab_pin.sym} -20 4200 0 0 {name=l470 lab=phase4}
C {lab_pin.sym} 20 4230 0 1 {name=l471 lab=vss}
C {lab_pin.sym} 20 4200 0 1 {name=l472 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 4200 0 0 {name=CD3_ck_word_3 model=cap_cmim w=1.16e-6 l=1.16e-6 m=31 spiceprefix=X}
C {lab_pin.sym} 300 4170 0 0 {name=l473 lab=ck_word_delay3}
C {lab_pin.sym} 300 4230 0 0 {name=l474 lab=ck_word_delay3_plate3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4200 0 0 {name=MSD3_ck_word_3 l=0.13u w=0.3e-6 ng=1 m=31 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4170 0 1 {name=l475 lab=ck_word_delay3_plate3}
C {lab_pin.sym} 580 4200 0 0 {name=l476 lab=phase3}
C {lab_pin.sym} 620 4230 0 1 {name=l477 lab=vss}
C {lab_pin.sym} 620 4200 0 1 {name=l478 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4200 0 0 {name=MND4_ck_word l=0.13u w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4170 0 1 {name=l479 lab=ck_word_delay4_drive}
C {lab_pin.sym} 880 4200 0 0 {name=l480 lab=ck_word_delay3}
C {lab_pin.sym} 920 4230 0 1 {name=l481 lab=vss}
C {lab_pin.sym} 920 4200 0 1 {name=l482 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4200 0 0 {name=MPD4_ck_word l=0.13u w=13.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 4170 0 1 {name=l483 lab=vdd}
C {lab_pin.sym} 1180 4200 0 0 {name=l484 lab=ck_word_delay3}
C {lab_pin.sym} 1220 4230 0 1 {name=l485 lab=ck_word_delay4_drive}
C {lab_pin.sym} 1220 4200 0 1 {name=l486 lab=vdd}
C {sg13g2_pr/rppd.sym} 1500 4200 0 0 {name=RD4_ck_word w=1e-6 l=8.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 4170 0 0 {name=l487 lab=ck_word_delay4_drive}
C {lab_pin.sym} 1500 4230 0 0 {name=l488 lab=ck_word_delay4}
C {sg13g2_pr/cap_cmim.sym} 1800 4200 0 0 {name=CD4_ck_word_4 model=cap_cmim w=1.06e-6 l=1.06e-6 m=36 spiceprefix=X}
C {lab_pin.sym} 1800 4170 0 0 {name=l489 lab=ck_word_delay4}
C {lab_pin.sym} 1800 4230 0 0 {name=l490 lab=ck_word_delay4_plate4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4200 0 0 {name=MSD4_ck_word_4 l=0.13u w=0.3e-6 ng=1 m=36 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 4170 0 1 {name=l491 lab=ck_word_delay4_plate4}
C {lab_pin.sym} 2080 4200 0 0 {name=l492 lab=phase4}
C {lab_pin.sym} 2120 4230 0 1 {name=l493 lab=vss}
C {lab_pin.sym} 2120 4200 0 1 {name=l494 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 4400 0 0 {name=CD4_ck_word_2 model=cap_cmim w=1.06e-6 l=1.06e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 0 4370 0 0 {name=l495 lab=ck_word_delay4}
C {lab_pin.sym} 0 4430 0 0 {name=l496 lab=ck_word_delay4_plate2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4400 0 0 {name=MSD4_ck_word_2 l=0.13u w=0.3e-6 ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4370 0 1 {name=l497 lab=ck_word_delay4_plate2}
C {lab_pin.sym} 280 4400 0 0 {name=l498 lab=phase2}
C {lab_pin.sym} 320 4430 0 1 {name=l499 lab=vss}
C {lab_pin.sym} 320 4400 0 1 {name=l500 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 4400 0 0 {name=CD4_ck_word_1 model=cap_cmim w=1.06e-6 l=1.06e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 600 4370 0 0 {name=l501 lab=ck_word_delay4}
C {lab_pin.sym} 600 4430 0 0 {name=l502 lab=ck_word_delay4_plate1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4400 0 0 {name=MSD4_ck_word_1 l=0.13u w=0.3e-6 ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4370 0 1 {name=l503 lab=ck_word_delay4_plate1}
C {lab_pin.sym} 880 4400 0 0 {name=l504 lab=phase1}
C {lab_pin.sym} 920 4430 0 1 {name=l505 lab=vss}
C {lab_pin.sym} 920 4400 0 1 {name=l506 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 4400 0 0 {name=CD4_ck_word_0 model=cap_cmim w=1.06e-6 l=1.06e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1200 4370 0 0 {name=l507 lab=ck_word_delay4}
C {lab_pin.sym} 1200 4430 0 0 {name=l508 lab=ck_word_delay4_plate0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4400 0 0 {name=MSD4_ck_word_0 l=0.13u w=0.3e-6 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4370 0 1 {name=l509 lab=ck_word_delay4_plate0}
C {lab_pin.sym} 1480 4400 0 0 {name=l510 lab=phase0}
C {lab_pin.sym} 1520 4430 0 1 {name=l511 lab=vss}
C {lab_pin.sym} 1520 4400 0 1 {name=l512 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4400 0 0 {name=MNB_ck_word l=0.13u w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4370 0 1 {name=l513 lab=ck_word}
C {lab_pin.sym} 1780 4400 0 0 {name=l514 lab=ck_word_delay4}
C {lab_pin.sym} 1820 4430 0 1 {name=l515 lab=vss}
C {lab_pin.sym} 1820 4400 0 1 {name=l516 lab=vss}
T {about 25 fF: one inv_4, one flop D, wire} 1840 4340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4400 0 0 {name=MPB_ck_word l=0.13u w=2.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 4370 0 1 {name=l517 lab=vdd}
C {lab_pin.sym} 2080 4400 0 0 {name=l518 lab=ck_word_delay4}
C {lab_pin.sym} 2120 4430 0 1 {name=l519 lab=ck_word}
C {lab_pin.sym} 2120 4400 0 1 {name=l520 lab=vdd}
