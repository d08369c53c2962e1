v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {nosuch_cell.sym} 0 0 0 0 {name=x1}
