* merge_fingers_multiplied, a device that already carries m
.subckt multiplied a b g vss
X1 a g b vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0 m=2
X2 b g a vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
.ends
