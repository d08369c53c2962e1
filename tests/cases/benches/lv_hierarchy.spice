* lv_hierarchy: three sg13_lv devices placed four times, two levels below lv_top

.subckt lv_top in out vdd vss
xbias in tap vdd vss lv_bias
xsink tap out vss lv_sink
.ends

.subckt lv_bias ref tap supply ground
XM1 tap ref src ground SG13_LV_NMOS w=1u l=0.13u ng=1 m=1
R1 src ground 2k
R2 supply tap 20k
xleg1 tap supply lv_leg
xleg2 ref supply lv_leg
.ends

.subckt lv_leg node rail
XM1 node gate rail rail sg13_lv_pmos w=2u l=0.13u ng=1 m=1
R1 gate node 1k
.ends

.subckt lv_sink a b gnd
XM2 b a gnd gnd sg13_lv_nmos
+ w=1u l=0.13u ng=1 m=1
.ends
