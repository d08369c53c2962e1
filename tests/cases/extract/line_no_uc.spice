* line_no_uc: the driver holds no UC
.subckt driver rf_in rf_out vcc vbias vcasc gnd
XLin1 core_in vbias gnd inductor2 w=5e-6 s=2.1e-6 d=60.1e-6 nr_r=1 m=1
XRsa core_in seg_a gnd rppd w=11.1e-6 l=0.5e-6 m=1 b=0
XLout1 core_out vcc gnd inductor2 w=10e-6 s=2.1e-6 d=124.3e-6 nr_r=1 m=1
.ends

.subckt hbt_cell_l in out vcas gnd
XQ1  c1  b1   gnd gnd npn13G2 Nx=10
XQ2  out b2   c1  gnd npn13G2 Nx=10
XRs  in  b1   gnd rppd w=1e-6 l=2e-6 m=1 b=0
XCs  b1  in   cap_cmim w=16e-6 l=16e-6 m=1
XRb2 vcas b2  gnd rppd w=6e-6 l=0.5e-6 m=1 b=0
XCb  cb  b2   cap_cmim w=25e-6 l=25e-6 m=1
XRd  cb  gnd  gnd rppd w=10e-6 l=0.5e-6 m=1 b=0
.ends
