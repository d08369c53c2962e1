v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* bondwire.sch   supply feed of the testbenches: bond wire and decoupling
* ==========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {An ideal source at the board node would short the decoupling capacitor,
so the source reaches it through the feed inductor damped by 10 ohm.
The default 1uH shows the decoupling down to 16 MHz for the small-signal benches.
Stepped-drive benches pass feed=1n, which settles within 2 ns (2 Rfeed Cdec)
so that every drive level is measured at a settled supply.} -40 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -40 -160 0 1 {name=p1 lab=supply}
C {devices/iopin.sym} 640 -160 0 0 {name=p2 lab=chip}
C {devices/ind.sym} 80 -80 0 0 {name=Lfeed m=1 value=\{feed\}}
N 80 -110 80 -130 {lab=supply}
C {devices/lab_pin.sym} 80 -130 1 0 {name=l1 sig_type=std_logic lab=supply}
N 80 -50 80 -30 {lab=board}
C {devices/lab_pin.sym} 80 -30 3 0 {name=l2 sig_type=std_logic lab=board}
C {devices/res.sym} 160 -80 0 0 {name=Rfeed value=10 m=1}
N 160 -110 160 -130 {lab=supply}
C {devices/lab_pin.sym} 160 -130 1 0 {name=l3 sig_type=std_logic lab=supply}
N 160 -50 160 -30 {lab=board}
C {devices/lab_pin.sym} 160 -30 3 0 {name=l4 sig_type=std_logic lab=board}
C {devices/ind.sym} 280 -80 0 0 {name=Lesl m=1 value=0.3n}
N 280 -110 280 -130 {lab=board}
C {devices/lab_pin.sym} 280 -130 1 0 {name=l5 sig_type=std_logic lab=board}
N 280 -50 280 -30 {lab=esl}
C {devices/lab_pin.sym} 280 -30 3 0 {name=l6 sig_type=std_logic lab=esl}
C {devices/res.sym} 280 40 0 0 {name=Resr value=0.05 m=1}
N 280 10 280 -10 {lab=esl}
C {devices/lab_pin.sym} 280 -10 1 0 {name=l7 sig_type=std_logic lab=esl}
N 280 70 280 90 {lab=esr}
C {devices/lab_pin.sym} 280 90 3 0 {name=l8 sig_type=std_logic lab=esr}
C {devices/capa.sym} 280 160 0 0 {name=Cdec m=1 value=100p}
N 280 130 280 110 {lab=esr}
C {devices/lab_pin.sym} 280 110 1 0 {name=l9 sig_type=std_logic lab=esr}
N 280 190 280 210 {lab=GND}
C {devices/gnd.sym} 280 210 0 0 {name=l10 lab=GND}
C {devices/ind.sym} 440 -80 0 0 {name=Lbond m=1 value=1n}
N 440 -110 440 -130 {lab=board}
C {devices/lab_pin.sym} 440 -130 1 0 {name=l11 sig_type=std_logic lab=board}
N 440 -50 440 -30 {lab=wire}
C {devices/lab_pin.sym} 440 -30 3 0 {name=l12 sig_type=std_logic lab=wire}
C {devices/res.sym} 560 -80 0 0 {name=Rbond value=0.1 m=1}
N 560 -110 560 -130 {lab=chip}
C {devices/lab_pin.sym} 560 -130 1 0 {name=l13 sig_type=std_logic lab=chip}
N 560 -50 560 -30 {lab=wire}
C {devices/lab_pin.sym} 560 -30 3 0 {name=l14 sig_type=std_logic lab=wire}
