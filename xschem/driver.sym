v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* driver.sym   28 GHz cascode driver stage, netlisted by cell name
* ==========================================================================
}
G {}
K {type=primitive
format="@name @pinlist driver"
template="name=xdut"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 -40 -80 -40 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=rf_in dir=in sim_pinnumber=1}
B 5 97.5 -2.5 102.5 2.5 {name=rf_out dir=out sim_pinnumber=2}
B 5 -42.5 -82.5 -37.5 -77.5 {name=vcc dir=inout sim_pinnumber=3}
B 5 -2.5 -82.5 2.5 -77.5 {name=iref dir=in sim_pinnumber=4}
B 5 -2.5 77.5 2.5 82.5 {name=gnd dir=inout sim_pinnumber=5}
T {rf_in} -75 -6 0 0 0.2 0.2 {}
T {rf_out} 75 -6 0 1 0.2 0.2 {}
T {vcc} -36 -56 0 0 0.2 0.2 {}
T {iref} 4 -56 0 0 0.2 0.2 {}
T {gnd} 4 44 0 0 0.2 0.2 {}
T {@name} 85 -78 0 0 0.2 0.2 {}
T {driver} -20 10 0 0 0.3 0.3 {}
