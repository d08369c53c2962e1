v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* bondwire.sym   supply feed of the testbenches: bond wire and decoupling
* ==========================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname feed=@feed"
template="name=x1 feed=1u"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 20 {}
L 4 40 20 -40 20 {}
L 4 -40 20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=supply dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=chip dir=inout}
T {supply} -35 -6 0 0 0.2 0.2 {}
T {chip} 35 -6 0 1 0.2 0.2 {}
T {@name} -40 -36 0 0 0.2 0.2 {}
T {1nH bond wire, 100pF off chip} -40 24 0 0 0.15 0.15 {}
T {feed=@feed} -40 36 0 0 0.15 0.15 {}
