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
C {opin.sym} -400 200 0 0 {name=p6 lab=ck0}
C {opin.sym} -400 240 0 0 {name=p7 lab=ck1}
C {opin.sym} -400 280 0 0 {name=p8 lab=ck2}
C {opin.sym} -400 320 0 0 {name=p9 lab=ck3}
C {opin.sym} -400 360 0 0 {name=p10 lab=ck_word}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0A l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ck0_mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ck0_in}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {10 fF input, 1 ps behind the 100 ohm source} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP0A l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=ck0_mid}
C {lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=ck0_in}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {2.3x NMOS: equal rise and fall insertion delay at every corner} 340 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN0B l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=ck0_mid}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {about 110 fF: two muxes, 3 to 5 flops, wire; fanout 4} 640 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP0B l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l14 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 880 0 0 0 {name=l15 sig_type=std_logic lab=ck0_mid}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {2x NMOS keeps the 50 % duty} 940 -60 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 0 0 0 {name=Cwire_0 value=2f m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 sig_type=std_logic lab=ck0_mid}
C {lab_pin.sym} 1200 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {estimated wire load} 1240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN1A l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 sig_type=std_logic lab=ck1_mid}
C {lab_pin.sym} 1480 0 0 0 {name=l20 sig_type=std_logic lab=ck1_in}
C {lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {10 fF input, 1 ps behind the 100 ohm source} 1540 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1A l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l24 sig_type=std_logic lab=ck1_mid}
C {lab_pin.sym} -20 200 0 0 {name=l25 sig_type=std_logic lab=ck1_in}
C {lab_pin.sym} 20 200 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {2.3x NMOS: equal rise and fall insertion delay at every corner} 40 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MN1B l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l27 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 280 200 0 0 {name=l28 sig_type=std_logic lab=ck1_mid}
C {lab_pin.sym} 320 230 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l30 sig_type=std_logic lab=vss}
T {about 110 fF: two muxes, 3 to 5 flops, wire; fanout 4} 340 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP1B l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 230 0 0 {name=l32 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 580 200 0 0 {name=l33 sig_type=std_logic lab=ck1_mid}
C {lab_pin.sym} 620 200 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {2x NMOS keeps the 50 % duty} 640 140 0 0 0.15 0.15 {}
C {devices/capa.sym} 900 200 0 0 {name=Cwire_1 value=2f m=1}
C {lab_pin.sym} 900 170 0 0 {name=l35 sig_type=std_logic lab=ck1_mid}
C {lab_pin.sym} 900 230 0 0 {name=l36 sig_type=std_logic lab=vss}
T {estimated wire load} 940 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN2A l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l37 sig_type=std_logic lab=ck2_mid}
C {lab_pin.sym} 1180 200 0 0 {name=l38 sig_type=std_logic lab=ck2_in}
C {lab_pin.sym} 1220 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {10 fF input, 1 ps behind the 100 ohm source} 1240 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MP2A l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 230 0 0 {name=l42 sig_type=std_logic lab=ck2_mid}
C {lab_pin.sym} 1480 200 0 0 {name=l43 sig_type=std_logic lab=ck2_in}
C {lab_pin.sym} 1520 200 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {2.3x NMOS: equal rise and fall insertion delay at every corner} 1540 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN2B l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l45 sig_type=std_logic lab=ck2}
C {lab_pin.sym} -20 400 0 0 {name=l46 sig_type=std_logic lab=ck2_mid}
C {lab_pin.sym} 20 430 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l48 sig_type=std_logic lab=vss}
T {about 110 fF: two muxes, 3 to 5 flops, wire; fanout 4} 40 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MP2B l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 430 0 0 {name=l50 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 280 400 0 0 {name=l51 sig_type=std_logic lab=ck2_mid}
C {lab_pin.sym} 320 400 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {2x NMOS keeps the 50 % duty} 340 340 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 400 0 0 {name=Cwire_2 value=2f m=1}
C {lab_pin.sym} 600 370 0 0 {name=l53 sig_type=std_logic lab=ck2_mid}
C {lab_pin.sym} 600 430 0 0 {name=l54 sig_type=std_logic lab=vss}
T {estimated wire load} 640 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MN3A l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l55 sig_type=std_logic lab=ck3_mid}
C {lab_pin.sym} 880 400 0 0 {name=l56 sig_type=std_logic lab=ck3_in}
C {lab_pin.sym} 920 430 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l58 sig_type=std_logic lab=vss}
T {10 fF input, 1 ps behind the 100 ohm source} 940 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MP3A l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 430 0 0 {name=l60 sig_type=std_logic lab=ck3_mid}
C {lab_pin.sym} 1180 400 0 0 {name=l61 sig_type=std_logic lab=ck3_in}
C {lab_pin.sym} 1220 400 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {2.3x NMOS: equal rise and fall insertion delay at every corner} 1240 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MN3B l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l63 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 1480 400 0 0 {name=l64 sig_type=std_logic lab=ck3_mid}
C {lab_pin.sym} 1520 430 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l66 sig_type=std_logic lab=vss}
T {about 110 fF: two muxes, 3 to 5 flops, wire; fanout 4} 1540 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP3B l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l68 sig_type=std_logic lab=ck3}
C {lab_pin.sym} -20 600 0 0 {name=l69 sig_type=std_logic lab=ck3_mid}
C {lab_pin.sym} 20 600 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {2x NMOS keeps the 50 % duty} 40 540 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 600 0 0 {name=Cwire_3 value=2f m=1}
C {lab_pin.sym} 300 570 0 0 {name=l71 sig_type=std_logic lab=ck3_mid}
C {lab_pin.sym} 300 630 0 0 {name=l72 sig_type=std_logic lab=vss}
T {estimated wire load} 340 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNWA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l73 sig_type=std_logic lab=ck_word_mid}
C {lab_pin.sym} 580 600 0 0 {name=l74 sig_type=std_logic lab=ck_word_in}
C {lab_pin.sym} 620 630 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l76 sig_type=std_logic lab=vss}
T {same first stage as the phases} 640 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MPWA l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 630 0 0 {name=l78 sig_type=std_logic lab=ck_word_mid}
C {lab_pin.sym} 880 600 0 0 {name=l79 sig_type=std_logic lab=ck_word_in}
C {lab_pin.sym} 920 600 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {as the phases} 940 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNWB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l81 sig_type=std_logic lab=ck_word}
C {lab_pin.sym} 1180 600 0 0 {name=l82 sig_type=std_logic lab=ck_word_mid}
C {lab_pin.sym} 1220 630 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l84 sig_type=std_logic lab=vss}
T {about 25 fF: one inv_4, one flop D, wire; small so its delay matches the phases} 1240 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MPWB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 630 0 0 {name=l86 sig_type=std_logic lab=ck_word}
C {lab_pin.sym} 1480 600 0 0 {name=l87 sig_type=std_logic lab=ck_word_mid}
C {lab_pin.sym} 1520 600 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {2x NMOS keeps the 50 % duty} 1540 540 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 800 0 0 {name=Cwire_word value=2f m=1}
C {lab_pin.sym} 0 770 0 0 {name=l89 sig_type=std_logic lab=ck_word_mid}
C {lab_pin.sym} 0 830 0 0 {name=l90 sig_type=std_logic lab=vss}
T {estimated wire load} 40 740 0 0 0.15 0.15 {}
