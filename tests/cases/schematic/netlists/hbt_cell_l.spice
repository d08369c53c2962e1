* hbt_cell_l: stand-in of the unit cell
.subckt hbt_cell_l in out vcas gnd
XRs in out gnd rppd w=1e-6 l=2e-6 m=1 b=0
.ends
