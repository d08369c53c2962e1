v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=b}
N 0 0 100 0 {lab=a}
C {devices/lab_pin.sym} 0 0 0 0 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 100 0 2 0 {name=l2 sig_type=std_logic lab=b}
