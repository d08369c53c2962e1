* kit devices of two subcircuits, for the catalogue's tests
.subckt top a b gnd
XL1 a b gnd inductor2 w=5e-6 s=2.1e-6 d=60.1e-6 nr_r=1 m=1
XC1 a mid cap_cmim w=10.9u l=10.9u
+ m=1
XR1 mid b gnd rppd w=20e-6 l=0.5e-6 m=10 b=0
x1 a b gnd inner
.ends

.subckt inner a b gnd
XR2 a b gnd rppd w=1e-6 l=34e-6 m=1 b=0
XQ1 a b gnd gnd npn13G2 Nx=1
.ends
