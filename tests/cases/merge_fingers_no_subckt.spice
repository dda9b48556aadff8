* merge_fingers_no_subckt, device lines without a subcircuit
X1 a g b vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
