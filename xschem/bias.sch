v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* bias.sch   replica base bias and cascode regulator of the driver
* ==========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -120 0 0 {name=p1 lab=vcc}
C {devices/ipin.sym} -200 -80 0 0 {name=p2 lab=iref}
C {devices/opin.sym} -200 -40 0 0 {name=p3 lab=vb}
C {devices/opin.sym} -200 0 0 0 {name=p4 lab=vcas}
C {devices/iopin.sym} -200 40 0 0 {name=p5 lab=gnd}
T {reference mirror} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mn1
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 1 0 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 30 3 0 {name=l3 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 0 {name=Mn2
l=1u
w=10u
ng=2
m=4
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 140 -30 1 0 {name=l5 sig_type=std_logic lab=nk}
C {devices/lab_pin.sym} 100 0 0 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 140 30 3 0 {name=l7 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 140 0 2 0 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=Qk
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 260 -30 1 0 {name=l9 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l10 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 260 30 3 0 {name=l11 sig_type=std_logic lab=nk}
C {devices/lab_pin.sym} 260 0 2 0 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=Mp1
l=1u
w=40u
ng=4
m=2
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 380 30 3 0 {name=l13 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 340 0 0 0 {name=l14 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 380 -30 1 0 {name=l15 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 380 0 2 0 {name=l16 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=Mp2
l=1u
w=40u
ng=4
m=13
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 500 30 3 0 {name=l17 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 460 0 0 0 {name=l18 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 500 -30 1 0 {name=l19 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 500 0 2 0 {name=l20 sig_type=std_logic lab=vcc}
T {replica} 0 180 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Qrc
model=npn13G2
spiceprefix=X
Nx=4}
C {devices/lab_pin.sym} 20 270 1 0 {name=l21 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 330 3 0 {name=l23 sig_type=std_logic lab=cr}
C {devices/lab_pin.sym} 20 300 2 0 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 120 300 0 0 {name=Qr1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 140 270 1 0 {name=l25 sig_type=std_logic lab=cr}
C {devices/lab_pin.sym} 100 300 0 0 {name=l26 sig_type=std_logic lab=br1}
C {devices/lab_pin.sym} 140 330 3 0 {name=l27 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 140 300 2 0 {name=l28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 240 300 0 0 {name=Qr2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 260 270 1 0 {name=l29 sig_type=std_logic lab=cr}
C {devices/lab_pin.sym} 220 300 0 0 {name=l30 sig_type=std_logic lab=br2}
C {devices/lab_pin.sym} 260 330 3 0 {name=l31 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 260 300 2 0 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 360 300 0 0 {name=Qr3
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 380 270 1 0 {name=l33 sig_type=std_logic lab=cr}
C {devices/lab_pin.sym} 340 300 0 0 {name=l34 sig_type=std_logic lab=br3}
C {devices/lab_pin.sym} 380 330 3 0 {name=l35 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 380 300 2 0 {name=l36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 480 300 0 0 {name=Qr4
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 500 270 1 0 {name=l37 sig_type=std_logic lab=cr}
C {devices/lab_pin.sym} 460 300 0 0 {name=l38 sig_type=std_logic lab=br4}
C {devices/lab_pin.sym} 500 330 3 0 {name=l39 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 500 300 2 0 {name=l40 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=Rr1
model=rppd
spiceprefix=X
body=gnd
w=1e-6
l=20e-6
b=0
m=1}
C {devices/lab_pin.sym} 600 270 1 0 {name=l41 sig_type=std_logic lab=vloc}
C {devices/lab_pin.sym} 600 330 3 0 {name=l42 sig_type=std_logic lab=br1}
C {sg13g2_pr/rppd.sym} 720 300 0 0 {name=Rr2
model=rppd
spiceprefix=X
body=gnd
w=1e-6
l=20e-6
b=0
m=1}
C {devices/lab_pin.sym} 720 270 1 0 {name=l43 sig_type=std_logic lab=vloc}
C {devices/lab_pin.sym} 720 330 3 0 {name=l44 sig_type=std_logic lab=br2}
C {sg13g2_pr/rppd.sym} 840 300 0 0 {name=Rr3
model=rppd
spiceprefix=X
body=gnd
w=1e-6
l=20e-6
b=0
m=1}
C {devices/lab_pin.sym} 840 270 1 0 {name=l45 sig_type=std_logic lab=vloc}
C {devices/lab_pin.sym} 840 330 3 0 {name=l46 sig_type=std_logic lab=br3}
C {sg13g2_pr/rppd.sym} 960 300 0 0 {name=Rr4
model=rppd
spiceprefix=X
body=gnd
w=1e-6
l=20e-6
b=0
m=1}
C {devices/lab_pin.sym} 960 270 1 0 {name=l47 sig_type=std_logic lab=vloc}
C {devices/lab_pin.sym} 960 330 3 0 {name=l48 sig_type=std_logic lab=br4}
T {followers and loop compensation} 0 480 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Qf1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 20 570 1 0 {name=l49 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 630 3 0 {name=l51 sig_type=std_logic lab=vloc}
C {devices/lab_pin.sym} 20 600 2 0 {name=l52 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 120 600 0 0 {name=Rf1
model=rppd
spiceprefix=X
body=gnd
w=1e-6
l=34e-6
b=0
m=1}
C {devices/lab_pin.sym} 120 570 1 0 {name=l53 sig_type=std_logic lab=vloc}
C {devices/lab_pin.sym} 120 630 3 0 {name=l54 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 240 600 0 0 {name=Qf2
model=npn13G2
spiceprefix=X
Nx=4}
C {devices/lab_pin.sym} 260 570 1 0 {name=l55 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 220 600 0 0 {name=l56 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 260 630 3 0 {name=l57 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 260 600 2 0 {name=l58 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 360 600 0 0 {name=Rf2
model=rppd
spiceprefix=X
body=gnd
w=1e-6
l=11e-6
b=0
m=1}
C {devices/lab_pin.sym} 360 570 1 0 {name=l59 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 360 630 3 0 {name=l60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 480 600 0 0 {name=Rx
model=rppd
spiceprefix=X
body=gnd
w=10e-6
l=0.5e-6
b=0
m=1}
C {devices/lab_pin.sym} 480 570 1 0 {name=l61 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 480 630 3 0 {name=l62 sig_type=std_logic lab=xc}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=Cx
model=cap_cmim
spiceprefix=X
w=20e-6
l=20e-6
m=1}
C {devices/lab_pin.sym} 600 570 1 0 {name=l63 sig_type=std_logic lab=xc}
C {devices/lab_pin.sym} 600 630 3 0 {name=l64 sig_type=std_logic lab=gnd}
T {cascode regulator} 0 780 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=Rfeed
model=rppd
spiceprefix=X
body=gnd
w=1e-6
l=12e-6
b=0
m=1}
C {devices/lab_pin.sym} 0 870 1 0 {name=l65 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 930 3 0 {name=l66 sig_type=std_logic lab=vcas}
C {sg13g2_pr/npn13G2.sym} 120 900 0 0 {name=Qs1
model=npn13G2
spiceprefix=X
Nx=10}
C {devices/lab_pin.sym} 140 870 1 0 {name=l67 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 100 900 0 0 {name=l68 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 140 930 3 0 {name=l69 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 140 900 2 0 {name=l70 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 240 900 0 0 {name=Qs2
model=npn13G2
spiceprefix=X
Nx=10}
C {devices/lab_pin.sym} 260 870 1 0 {name=l71 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 220 900 0 0 {name=l72 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 260 930 3 0 {name=l73 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 260 900 2 0 {name=l74 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 360 900 0 0 {name=R1a
model=rppd
spiceprefix=X
body=gnd
w=1e-6
l=11e-6
b=0
m=1}
C {devices/lab_pin.sym} 360 870 1 0 {name=l75 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 360 930 3 0 {name=l76 sig_type=std_logic lab=vtap}
C {sg13g2_pr/rppd.sym} 480 900 0 0 {name=R1b
model=rppd
spiceprefix=X
body=gnd
w=1e-6
l=10.1e-6
b=0
m=1}
C {devices/lab_pin.sym} 480 870 1 0 {name=l77 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 480 930 3 0 {name=l78 sig_type=std_logic lab=s}
C {sg13g2_pr/rhigh.sym} 600 900 0 0 {name=R2
model=rhigh
spiceprefix=X
body=gnd
w=1e-6
l=4e-6
b=0
m=1}
C {devices/lab_pin.sym} 600 870 1 0 {name=l79 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 600 930 3 0 {name=l80 sig_type=std_logic lab=gnd}
