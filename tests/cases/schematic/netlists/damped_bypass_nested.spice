* damped_bypass_nested: a bypass whose array sits in a file of its own
.subckt damped_bypass_nested node gnd
XR node mid gnd rppd_array_nested
XC mid gnd cap_cmim w=25e-6 l=25e-6 m=1
.ends
