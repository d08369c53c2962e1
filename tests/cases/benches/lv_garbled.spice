* lv_garbled: lv_top with the drain of the sink device lost

.subckt lv_top in out vdd vss
xbias in tap vdd vss lv_bias
xsink tap out vss lv_sink
.ends

.subckt lv_bias ref tap supply ground
XM1 tap ref src ground sg13_lv_nmos w=1u l=0.13u ng=1 m=1
R1 src ground 2k
.ends

.subckt lv_sink a b gnd
XM2 a gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
