* bias subcircuit of build/netlists/driver.spice, the reader's reference input
.subckt bias vcc iref vb vcas gnd
*.PININFO vcc:B iref:I vb:O vcas:O gnd:B
XMn1 iref iref gnd gnd sg13_lv_nmos w=10u l=1u ng=2 m=1
XMn2 nk iref gnd gnd sg13_lv_nmos w=10u l=1u ng=2 m=4
XQk nd1 vtap nk gnd npn13G2 Nx=1
XMp1 nd1 nd1 vcc vcc sg13_hv_pmos w=40u l=1u ng=4 m=2
XMp2 x nd1 vcc vcc sg13_hv_pmos w=40u l=1u ng=4 m=13
XQrc x vcas cr gnd npn13G2 Nx=4
XQr1 cr br1 gnd gnd npn13G2 Nx=1
XQr2 cr br2 gnd gnd npn13G2 Nx=1
XQr3 cr br3 gnd gnd npn13G2 Nx=1
XQr4 cr br4 gnd gnd npn13G2 Nx=1
XRr1 vloc br1 gnd rppd w=1e-6 l=20e-6 m=1 b=0
XRr2 vloc br2 gnd rppd w=1e-6 l=20e-6 m=1 b=0
XRr3 vloc br3 gnd rppd w=1e-6 l=20e-6 m=1 b=0
XRr4 vloc br4 gnd rppd w=1e-6 l=20e-6 m=1 b=0
XQf1 vcc x vloc gnd npn13G2 Nx=1
XRf1 vloc gnd gnd rppd w=1e-6 l=34e-6 m=1 b=0
XQf2 vcc x vb gnd npn13G2 Nx=4
XRf2 vb gnd gnd rppd w=1e-6 l=11e-6 m=1 b=0
XRx x xc gnd rppd w=10e-6 l=0.5e-6 m=1 b=0
XCx xc gnd cap_cmim w=20e-6 l=20e-6 m=1
XRfeed vcc vcas gnd rppd w=1e-6 l=12e-6 m=1 b=0
XQs1 vcas s gnd gnd npn13G2 Nx=10
XQs2 vcas s gnd gnd npn13G2 Nx=10
XR1a vcas vtap gnd rppd w=1e-6 l=11e-6 m=1 b=0
XR1b vtap s gnd rppd w=1e-6 l=10.1e-6 m=1 b=0
XR2 s gnd gnd rhigh w=1e-6 l=4e-6 m=1 b=0
.ends
