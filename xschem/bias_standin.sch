v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* bias_standin.sch   testbench replica bias until the bias cell exists
* ==========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {One npn13G2 of Nx=10 at 8mA sets the base voltage of the six Q1 devices (ratio 6).
Vsense reads the stand-in's current for the DC power.} -40 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} 400 -160 0 0 {name=p1 lab=ref}
C {devices/iopin.sym} 400 160 0 0 {name=p2 lab=gnd}
C {devices/isource.sym} 0 -80 2 0 {name=Ibias value=8m}
N 0 -50 0 -30 {lab=gnd}
C {devices/lab_pin.sym} 0 -30 3 0 {name=l1 sig_type=std_logic lab=gnd}
N 0 -110 0 -130 {lab=src}
C {devices/lab_pin.sym} 0 -130 1 0 {name=l2 sig_type=std_logic lab=src}
C {devices/vsource.sym} 120 -160 1 0 {name=Vsense value=0 savecurrent=false}
N 90 -160 70 -160 {lab=src}
C {devices/lab_pin.sym} 70 -160 0 0 {name=l3 sig_type=std_logic lab=src}
N 150 -160 170 -160 {lab=ref}
C {devices/lab_pin.sym} 170 -160 2 0 {name=l4 sig_type=std_logic lab=ref}
C {sg13g2_pr/npn13G2.sym} 240 -40 0 0 {name=Qr
model=npn13G2
spiceprefix=X
Nx=10}
N 260 -70 260 -90 {lab=ref}
C {devices/lab_pin.sym} 260 -90 1 0 {name=l5 sig_type=std_logic lab=ref}
N 220 -40 200 -40 {lab=ref}
C {devices/lab_pin.sym} 200 -40 0 0 {name=l6 sig_type=std_logic lab=ref}
N 260 -10 260 10 {lab=gnd}
C {devices/lab_pin.sym} 260 10 3 0 {name=l7 sig_type=std_logic lab=gnd}
N 260 -40 300 -40 {lab=gnd}
C {devices/lab_pin.sym} 300 -40 2 0 {name=l8 sig_type=std_logic lab=gnd}
