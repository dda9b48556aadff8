* mixed, two nmos fingers among other lines
.subckt mixed a b g vdd vss
X0 a b vss rppd l=18.45u w=0.5u
X1 a g b vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
Cw0 a vss 1.5f
X2 b g a vss sg13_lv_nmos ad=79.5f pd=0.83u as=79.5f ps=0.83u w=0.3u l=0.13u pre_layout=0
* load
X3 vdd g b vdd sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.6u l=0.13u pre_layout=0
.ends
