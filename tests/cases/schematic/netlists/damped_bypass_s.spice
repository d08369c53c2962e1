* damped_bypass_s: stand-in of the damped bypass, with an inner array
.subckt rppd_array_damped_bypass_s a b gnd
XR a b gnd rppd w=20e-6 l=0.5e-6 m=1 b=0
.ends

.subckt damped_bypass_s node gnd
XR node mid gnd rppd_array_damped_bypass_s
XC mid gnd cap_cmim w=25e-6 l=25e-6 m=1
.ends
