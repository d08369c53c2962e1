* driver and hbt_cell_l lines of build/netlists/driver.spice
.subckt driver rf_in rf_out vcc iref gnd

*.PININFO rf_in:I rf_out:O vcc:B iref:I gnd:B
XLi rf_in gnd gnd inductor2 w=5e-6 s=2.1e-6 d=69.3e-6 nr_r=1 m=1
XCi rf_in core_in cap_cmim w=10.9e-6 l=10.9e-6 m=1
XLin1 core_in vb gnd inductor2 w=5e-6 s=2.1e-6 d=60.1e-6 nr_r=1 m=1
XLin2 core_in vb gnd inductor2 w=5e-6 s=2.1e-6 d=60.1e-6 nr_r=1 m=1
XLin3 core_in vb gnd inductor2 w=5e-6 s=2.1e-6 d=60.1e-6 nr_r=1 m=1
XRsa core_in seg_a gnd rppd w=11.1e-6 l=0.5e-6 m=1 b=0
x1 seg_a core_out vcas gnd hbt_cell_l
x2 seg_a core_out vcas gnd hbt_cell_l
XRsb core_in seg_b gnd rppd w=11.1e-6 l=0.5e-6 m=1 b=0
x3 seg_b core_out vcas gnd hbt_cell_l
x4 seg_b core_out vcas gnd hbt_cell_l
XRsc core_in seg_c gnd rppd w=11.1e-6 l=0.5e-6 m=1 b=0
x5 seg_c core_out vcas gnd hbt_cell_l
x6 seg_c core_out vcas gnd hbt_cell_l
XLout1 core_out vcc gnd inductor2 w=10e-6 s=2.1e-6 d=124.3e-6 nr_r=1 m=1
XLout2 core_out vcc gnd inductor2 w=10e-6 s=2.1e-6 d=1z4.3e-6 nr_r=1 m=1
XLout3 core_out vcc gnd inductor2 w=10e-6 s=2.1e-6 d=124.3e-6 nr_r=1 m=1
XCo core_out rf_out cap_cmim w=8.8e-6 l=8.8e-6 m=1
XLo rf_out gnd gnd inductor2 w=10e-6 s=2.1e-6 d=86.5e-6 nr_r=1 m=1
xbb vb gnd damped_bypass_m
XRbb vb cold_b gnd rppd w=20e-6 l=0.5e-6 m=10 b=0
XCbb cold_b gnd cap_cmim w=25e-6 l=25e-6 m=16
xbv vcc gnd damped_bypass_l
XRbv vcc cold_v gnd rppd w=20e-6 l=0.5e-6 m=10 b=0
XCbv cold_v gnd cap_cmim w=25e-6 l=25e-6 m=16
xbc vcas gnd damped_bypass_s
xbias vcc iref vb vcas gnd bias
.ends

* hbt_cell_l: cascode unit cell, npn13G2 Nx = 10
.subckt hbt_cell_l in out vcas gnd
XQ1  c1  b1   gnd gnd npn13G2 Nx=10
XQ2  out b2   c1  gnd npn13G2 Nx=10
XRs  in  b1   gnd rppd w=1e-6 l=2e-6 m=1 b=0
XCs  b1  in   cap_cmim w=16e-6 l=16e-6 m=1
XRb2 vcas b2  gnd rppd w=6e-6 l=0.5e-6 m=1 b=0
XCb  cb  b2   cap_cmim w=25e-6 l=25e-6 m=1
XRd  cb  gnd  gnd rppd w=10e-6 l=0.5e-6 m=1 b=0
.ends
