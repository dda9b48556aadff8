v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=pad}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=vdd}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 0 0 0 0 {name=D1 model=diodevdd_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=pad}
C {lab_pin.sym} -30 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {kit 2 kV diode to vdd, about 25 fF at vdd/2} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevss_2kv.sym} 0 200 0 0 {name=D2 model=diodevss_2kv m=1 spiceprefix=X}
C {lab_pin.sym} -30 200 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 170 0 0 {name=l5 sig_type=std_logic lab=pad}
C {lab_pin.sym} 0 230 0 0 {name=l6 sig_type=std_logic lab=vss}
T {kit 2 kV diode to vss, about 27 fF at vdd/2} 50 180 0 0 0.2 0.2 {}
C {capa.sym} 400 100 0 0 {name=C1 m=1 value=128f}
C {lab_pin.sym} 400 70 0 0 {name=l7 sig_type=std_logic lab=pad}
C {lab_pin.sym} 400 130 0 0 {name=l8 sig_type=std_logic lab=vss}
T {bond pad, 128 fF so that pad and diodes make 180 fF at vdd/2, kit model is empty} 450 80 0 0 0.2 0.2 {}
