* a driver whose spiral has a garbled w
.subckt driver rf_in rf_out vcc iref gnd
XL1 rf_in gnd gnd inductor2 w=5x s=2.1e-6 d=60.1e-6 nr_r=1 m=1
.ends
