* lv_pair: one sg13_lv_nmos and one sg13_lv_pmos with every terminal a port

.subckt lv_pair nd ng ns nb pd pg ps pb
XM1 nd ng ns nb sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 pd pg ps pb sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends
