v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* bias.sym   replica base bias and cascode regulator
* ==========================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xbias"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vcc dir=inout sim_pinnumber=1}
B 5 -82.5 17.5 -77.5 22.5 {name=iref dir=in sim_pinnumber=2}
B 5 77.5 -22.5 82.5 -17.5 {name=vb dir=out sim_pinnumber=3}
B 5 77.5 17.5 82.5 22.5 {name=vcas dir=out sim_pinnumber=4}
B 5 -2.5 57.5 2.5 62.5 {name=gnd dir=inout sim_pinnumber=5}
T {vcc} -56 -26 0 0 0.2 0.2 {}
T {iref} -56 14 0 0 0.2 0.2 {}
T {vb} 56 -26 0 1 0.2 0.2 {}
T {vcas} 56 14 0 1 0.2 0.2 {}
T {gnd} 4 26 0 0 0.2 0.2 {}
T {@name} 65 -58 0 0 0.2 0.2 {}
T {bias} -15 -6 0 0 0.3 0.3 {}
