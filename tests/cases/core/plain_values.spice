* a unit cell with plain-valued elements, as the q2_damping_removed fault writes them
.subckt hbt_cell_l in out vcas gnd
XQ1 c1 b1 gnd gnd npn13G2 Nx=10
XQ2 out b2 c1 gnd npn13G2 Nx=10
Rb2 vcas b2 1e-3
Rd b2 gnd 1e-3
XRs in b1 gnd rppd w=1e-6 l=2e-6 m=1 b=0
.ends
