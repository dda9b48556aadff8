v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=d1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=d2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=d3}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ck0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ck1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=ck2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=ck3}
C {opin.sym} -400 320 0 0 {name=p9 lab=q}
C {opin.sym} -400 360 0 0 {name=p10 lab=q_b}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNDA0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=da0}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=d0}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {drives two series gates onto x} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPDA0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=da0}
C {lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=d0}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {2x NMOS, equal rise and fall} 340 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNDB0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=db0}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=da0}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {same as DA0, core B matches core A} 640 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPDB0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l14 sig_type=std_logic lab=db0}
C {lab_pin.sym} 880 0 0 0 {name=l15 sig_type=std_logic lab=da0}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {2x NMOS} 940 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNDA1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=da1}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {drives two series gates onto x} 1240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPDA1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l22 sig_type=std_logic lab=da1}
C {lab_pin.sym} 1480 0 0 0 {name=l23 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {2x NMOS, equal rise and fall} 1540 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNDB1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=db1}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=da1}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {same as DA1, core B matches core A} 40 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPDB1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 230 0 0 {name=l30 sig_type=std_logic lab=db1}
C {lab_pin.sym} 280 200 0 0 {name=l31 sig_type=std_logic lab=da1}
C {lab_pin.sym} 320 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {2x NMOS} 340 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNDA2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l33 sig_type=std_logic lab=da2}
C {lab_pin.sym} 580 200 0 0 {name=l34 sig_type=std_logic lab=d2}
C {lab_pin.sym} 620 230 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {drives two series gates onto x} 640 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPDA2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 230 0 0 {name=l38 sig_type=std_logic lab=da2}
C {lab_pin.sym} 880 200 0 0 {name=l39 sig_type=std_logic lab=d2}
C {lab_pin.sym} 920 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {2x NMOS, equal rise and fall} 940 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNDB2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l41 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1180 200 0 0 {name=l42 sig_type=std_logic lab=da2}
C {lab_pin.sym} 1220 230 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {same as DA2, core B matches core A} 1240 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MPDB2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 230 0 0 {name=l46 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1480 200 0 0 {name=l47 sig_type=std_logic lab=da2}
C {lab_pin.sym} 1520 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {2x NMOS} 1540 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNDA3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=da3}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=d3}
C {lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vss}
T {drives two series gates onto x} 40 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPDA3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 430 0 0 {name=l54 sig_type=std_logic lab=da3}
C {lab_pin.sym} 280 400 0 0 {name=l55 sig_type=std_logic lab=d3}
C {lab_pin.sym} 320 400 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {2x NMOS, equal rise and fall} 340 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNDB3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l57 sig_type=std_logic lab=db3}
C {lab_pin.sym} 580 400 0 0 {name=l58 sig_type=std_logic lab=da3}
C {lab_pin.sym} 620 430 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l60 sig_type=std_logic lab=vss}
T {same as DA3, core B matches core A} 640 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MPDB3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 430 0 0 {name=l62 sig_type=std_logic lab=db3}
C {lab_pin.sym} 880 400 0 0 {name=l63 sig_type=std_logic lab=da3}
C {lab_pin.sym} 920 400 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {2x NMOS} 940 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=NA0o l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l65 sig_type=std_logic lab=x}
C {lab_pin.sym} 1180 400 0 0 {name=l66 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 1220 430 0 0 {name=l67 sig_type=std_logic lab=xm0}
C {lab_pin.sym} 1220 400 0 0 {name=l68 sig_type=std_logic lab=vss}
T {output gate, window 0 opens on ck0; 2 fingers halve drain C on x} 1240 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=PA0o l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l69 sig_type=std_logic lab=xm0}
C {lab_pin.sym} 1520 430 0 0 {name=l70 sig_type=std_logic lab=x}
C {lab_pin.sym} 1480 400 0 0 {name=l71 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 1520 400 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {PMOS of the output gate, 2x NMOS for a balanced pull-up} 1540 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=NA0d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=xm0}
C {lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=da0}
C {lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=vss}
T {data gate, open a UI before window 0 so xm0 is always driven} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=PA0d l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l77 sig_type=std_logic lab=da0}
C {lab_pin.sym} 320 630 0 0 {name=l78 sig_type=std_logic lab=xm0}
C {lab_pin.sym} 280 600 0 0 {name=l79 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 320 600 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {PMOS of the data gate, 2x NMOS} 340 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=NA1o l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l81 sig_type=std_logic lab=x}
C {lab_pin.sym} 580 600 0 0 {name=l82 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 620 630 0 0 {name=l83 sig_type=std_logic lab=xm1}
C {lab_pin.sym} 620 600 0 0 {name=l84 sig_type=std_logic lab=vss}
T {output gate, window 1 opens on ck1; 2 fingers halve drain C on x} 640 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=PA1o l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l85 sig_type=std_logic lab=xm1}
C {lab_pin.sym} 920 630 0 0 {name=l86 sig_type=std_logic lab=x}
C {lab_pin.sym} 880 600 0 0 {name=l87 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 920 600 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {PMOS of the output gate, 2x NMOS for a balanced pull-up} 940 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=NA1d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l89 sig_type=std_logic lab=xm1}
C {lab_pin.sym} 1180 600 0 0 {name=l90 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 1220 630 0 0 {name=l91 sig_type=std_logic lab=da1}
C {lab_pin.sym} 1220 600 0 0 {name=l92 sig_type=std_logic lab=vss}
T {data gate, open a UI before window 1 so xm1 is always driven} 1240 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=PA1d l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l93 sig_type=std_logic lab=da1}
C {lab_pin.sym} 1520 630 0 0 {name=l94 sig_type=std_logic lab=xm1}
C {lab_pin.sym} 1480 600 0 0 {name=l95 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 1520 600 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {PMOS of the data gate, 2x NMOS} 1540 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=NA2o l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l97 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 20 830 0 0 {name=l99 sig_type=std_logic lab=xm2}
C {lab_pin.sym} 20 800 0 0 {name=l100 sig_type=std_logic lab=vss}
T {output gate, window 2 opens on ck2; 2 fingers halve drain C on x} 40 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=PA2o l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l101 sig_type=std_logic lab=xm2}
C {lab_pin.sym} 320 830 0 0 {name=l102 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 800 0 0 {name=l103 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 320 800 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {PMOS of the output gate, 2x NMOS for a balanced pull-up} 340 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=NA2d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l105 sig_type=std_logic lab=xm2}
C {lab_pin.sym} 580 800 0 0 {name=l106 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 620 830 0 0 {name=l107 sig_type=std_logic lab=da2}
C {lab_pin.sym} 620 800 0 0 {name=l108 sig_type=std_logic lab=vss}
T {data gate, open a UI before window 2 so xm2 is always driven} 640 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=PA2d l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l109 sig_type=std_logic lab=da2}
C {lab_pin.sym} 920 830 0 0 {name=l110 sig_type=std_logic lab=xm2}
C {lab_pin.sym} 880 800 0 0 {name=l111 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 920 800 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {PMOS of the data gate, 2x NMOS} 940 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=NA3o l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l113 sig_type=std_logic lab=x}
C {lab_pin.sym} 1180 800 0 0 {name=l114 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 1220 830 0 0 {name=l115 sig_type=std_logic lab=xm3}
C {lab_pin.sym} 1220 800 0 0 {name=l116 sig_type=std_logic lab=vss}
T {output gate, window 3 opens on ck3; 2 fingers halve drain C on x} 1240 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=PA3o l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l117 sig_type=std_logic lab=xm3}
C {lab_pin.sym} 1520 830 0 0 {name=l118 sig_type=std_logic lab=x}
C {lab_pin.sym} 1480 800 0 0 {name=l119 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 1520 800 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {PMOS of the output gate, 2x NMOS for a balanced pull-up} 1540 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=NA3d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l121 sig_type=std_logic lab=xm3}
C {lab_pin.sym} -20 1000 0 0 {name=l122 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 20 1030 0 0 {name=l123 sig_type=std_logic lab=da3}
C {lab_pin.sym} 20 1000 0 0 {name=l124 sig_type=std_logic lab=vss}
T {data gate, open a UI before window 3 so xm3 is always driven} 40 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=PA3d l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l125 sig_type=std_logic lab=da3}
C {lab_pin.sym} 320 1030 0 0 {name=l126 sig_type=std_logic lab=xm3}
C {lab_pin.sym} 280 1000 0 0 {name=l127 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 320 1000 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {PMOS of the data gate, 2x NMOS} 340 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=NB0o l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l129 sig_type=std_logic lab=y}
C {lab_pin.sym} 580 1000 0 0 {name=l130 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 620 1030 0 0 {name=l131 sig_type=std_logic lab=ym0}
C {lab_pin.sym} 620 1000 0 0 {name=l132 sig_type=std_logic lab=vss}
T {output gate, window 0 opens on ck0; 2 fingers halve drain C on y} 640 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=PB0o l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l133 sig_type=std_logic lab=ym0}
C {lab_pin.sym} 920 1030 0 0 {name=l134 sig_type=std_logic lab=y}
C {lab_pin.sym} 880 1000 0 0 {name=l135 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 920 1000 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {PMOS of the output gate, 2x NMOS for a balanced pull-up} 940 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=NB0d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l137 sig_type=std_logic lab=ym0}
C {lab_pin.sym} 1180 1000 0 0 {name=l138 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 1220 1030 0 0 {name=l139 sig_type=std_logic lab=db0}
C {lab_pin.sym} 1220 1000 0 0 {name=l140 sig_type=std_logic lab=vss}
T {data gate, open a UI before window 0 so ym0 is always driven} 1240 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=PB0d l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l141 sig_type=std_logic lab=db0}
C {lab_pin.sym} 1520 1030 0 0 {name=l142 sig_type=std_logic lab=ym0}
C {lab_pin.sym} 1480 1000 0 0 {name=l143 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 1520 1000 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {PMOS of the data gate, 2x NMOS} 1540 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=NB1o l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l145 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 1200 0 0 {name=l146 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 20 1230 0 0 {name=l147 sig_type=std_logic lab=ym1}
C {lab_pin.sym} 20 1200 0 0 {name=l148 sig_type=std_logic lab=vss}
T {output gate, window 1 opens on ck1; 2 fingers halve drain C on y} 40 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=PB1o l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l149 sig_type=std_logic lab=ym1}
C {lab_pin.sym} 320 1230 0 0 {name=l150 sig_type=std_logic lab=y}
C {lab_pin.sym} 280 1200 0 0 {name=l151 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 320 1200 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {PMOS of the output gate, 2x NMOS for a balanced pull-up} 340 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=NB1d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l153 sig_type=std_logic lab=ym1}
C {lab_pin.sym} 580 1200 0 0 {name=l154 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 620 1230 0 0 {name=l155 sig_type=std_logic lab=db1}
C {lab_pin.sym} 620 1200 0 0 {name=l156 sig_type=std_logic lab=vss}
T {data gate, open a UI before window 1 so ym1 is always driven} 640 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=PB1d l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l157 sig_type=std_logic lab=db1}
C {lab_pin.sym} 920 1230 0 0 {name=l158 sig_type=std_logic lab=ym1}
C {lab_pin.sym} 880 1200 0 0 {name=l159 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 920 1200 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {PMOS of the data gate, 2x NMOS} 940 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=NB2o l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l161 sig_type=std_logic lab=y}
C {lab_pin.sym} 1180 1200 0 0 {name=l162 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 1220 1230 0 0 {name=l163 sig_type=std_logic lab=ym2}
C {lab_pin.sym} 1220 1200 0 0 {name=l164 sig_type=std_logic lab=vss}
T {output gate, window 2 opens on ck2; 2 fingers halve drain C on y} 1240 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=PB2o l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l165 sig_type=std_logic lab=ym2}
C {lab_pin.sym} 1520 1230 0 0 {name=l166 sig_type=std_logic lab=y}
C {lab_pin.sym} 1480 1200 0 0 {name=l167 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 1520 1200 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {PMOS of the output gate, 2x NMOS for a balanced pull-up} 1540 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=NB2d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l169 sig_type=std_logic lab=ym2}
C {lab_pin.sym} -20 1400 0 0 {name=l170 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 20 1430 0 0 {name=l171 sig_type=std_logic lab=db2}
C {lab_pin.sym} 20 1400 0 0 {name=l172 sig_type=std_logic lab=vss}
T {data gate, open a UI before window 2 so ym2 is always driven} 40 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=PB2d l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l173 sig_type=std_logic lab=db2}
C {lab_pin.sym} 320 1430 0 0 {name=l174 sig_type=std_logic lab=ym2}
C {lab_pin.sym} 280 1400 0 0 {name=l175 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 320 1400 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {PMOS of the data gate, 2x NMOS} 340 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=NB3o l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l177 sig_type=std_logic lab=y}
C {lab_pin.sym} 580 1400 0 0 {name=l178 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 620 1430 0 0 {name=l179 sig_type=std_logic lab=ym3}
C {lab_pin.sym} 620 1400 0 0 {name=l180 sig_type=std_logic lab=vss}
T {output gate, window 3 opens on ck3; 2 fingers halve drain C on y} 640 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=PB3o l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=l181 sig_type=std_logic lab=ym3}
C {lab_pin.sym} 920 1430 0 0 {name=l182 sig_type=std_logic lab=y}
C {lab_pin.sym} 880 1400 0 0 {name=l183 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 920 1400 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {PMOS of the output gate, 2x NMOS for a balanced pull-up} 940 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=NB3d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l185 sig_type=std_logic lab=ym3}
C {lab_pin.sym} 1180 1400 0 0 {name=l186 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 1220 1430 0 0 {name=l187 sig_type=std_logic lab=db3}
C {lab_pin.sym} 1220 1400 0 0 {name=l188 sig_type=std_logic lab=vss}
T {data gate, open a UI before window 3 so ym3 is always driven} 1240 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=PB3d l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l189 sig_type=std_logic lab=db3}
C {lab_pin.sym} 1520 1430 0 0 {name=l190 sig_type=std_logic lab=ym3}
C {lab_pin.sym} 1480 1400 0 0 {name=l191 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 1520 1400 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {PMOS of the data gate, 2x NMOS} 1540 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l193 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 1600 0 0 {name=l194 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 1630 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l196 sig_type=std_logic lab=vss}
T {small, keeps the slow core node light} 40 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=MPA1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1630 0 0 {name=l198 sig_type=std_logic lab=x1}
C {lab_pin.sym} 280 1600 0 0 {name=l199 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 1600 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {1.5x NMOS balances rise and fall on the slow core edge} 340 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MNA2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l201 sig_type=std_logic lab=x2}
C {lab_pin.sym} 580 1600 0 0 {name=l202 sig_type=std_logic lab=x1}
C {lab_pin.sym} 620 1630 0 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1600 0 0 {name=l204 sig_type=std_logic lab=vss}
T {fanout about 2} 640 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=MPA2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1630 0 0 {name=l206 sig_type=std_logic lab=x2}
C {lab_pin.sym} 880 1600 0 0 {name=l207 sig_type=std_logic lab=x1}
C {lab_pin.sym} 920 1600 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {2x NMOS} 940 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MNA3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l209 sig_type=std_logic lab=q}
C {lab_pin.sym} 1180 1600 0 0 {name=l210 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1220 1630 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l212 sig_type=std_logic lab=vss}
T {drives the 15 fF predriver, 20-80 under 45 ps at ss} 1240 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MPA3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1630 0 0 {name=l214 sig_type=std_logic lab=q}
C {lab_pin.sym} 1480 1600 0 0 {name=l215 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1520 1600 0 0 {name=l216 sig_type=std_logic lab=vdd}
T {2x NMOS} 1540 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNB1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l217 sig_type=std_logic lab=y1}
C {lab_pin.sym} -20 1800 0 0 {name=l218 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 1830 0 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l220 sig_type=std_logic lab=vss}
T {25 % wider than A1: y lags x by 3 ps and B1 adds 3 more, this puts q_b within 1 ps of q} 40 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1800 0 0 {name=MPB1 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1830 0 0 {name=l222 sig_type=std_logic lab=y1}
C {lab_pin.sym} 280 1800 0 0 {name=l223 sig_type=std_logic lab=y}
C {lab_pin.sym} 320 1800 0 0 {name=l224 sig_type=std_logic lab=vdd}
T {1.5x NMOS balances rise and fall on the slow core edge} 340 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MNB2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l225 sig_type=std_logic lab=y2}
C {lab_pin.sym} 580 1800 0 0 {name=l226 sig_type=std_logic lab=y1}
C {lab_pin.sym} 620 1830 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1800 0 0 {name=l228 sig_type=std_logic lab=vss}
T {copy of chain A, so q_b tracks q over corners} 640 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=MPB2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1830 0 0 {name=l230 sig_type=std_logic lab=y2}
C {lab_pin.sym} 880 1800 0 0 {name=l231 sig_type=std_logic lab=y1}
C {lab_pin.sym} 920 1800 0 0 {name=l232 sig_type=std_logic lab=vdd}
T {2x NMOS} 940 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MNB3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l233 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1180 1800 0 0 {name=l234 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1220 1830 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1800 0 0 {name=l236 sig_type=std_logic lab=vss}
T {copy of chain A, so q_b tracks q over corners} 1240 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=MPB3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 0 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1830 0 0 {name=l238 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1480 1800 0 0 {name=l239 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1520 1800 0 0 {name=l240 sig_type=std_logic lab=vdd}
T {2x NMOS} 1540 1740 0 0 0.15 0.15 {}
