* a netlist with no driver subcircuit
.subckt other a b gnd
XL1 a b gnd inductor2 w=5e-6 s=2.1e-6 d=60.1e-6 nr_r=1 m=1
.ends
