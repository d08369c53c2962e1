v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* bias_standin.sym   testbench replica bias until the bias cell exists
* ==========================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 20 {}
L 4 40 20 -40 20 {}
L 4 -40 20 -40 -20 {}
L 4 40 0 60 0 {}
L 4 0 20 0 40 {}
B 5 57.5 -2.5 62.5 2.5 {name=ref dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=gnd dir=inout}
T {ref} 35 -6 0 1 0.2 0.2 {}
T {gnd} 4 6 0 0 0.2 0.2 {}
T {@name} -40 -36 0 0 0.2 0.2 {}
T {8mA into one Nx=10 diode} -40 44 0 0 0.15 0.15 {}
