* rppd_array_nested: rppd array of damped_bypass_nested
.subckt rppd_array_nested a b gnd
XR a b gnd rppd w=20e-6 l=0.5e-6 m=1 b=0
.ends
