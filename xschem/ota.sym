v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 -80 80 {}
L 4 -80 -80 80 0 {}
L 4 -80 80 80 0 {}
L 4 -120 -40 -80 -40 {}
L 4 -120 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -40 {}
L 4 0 40 0 80 {}
L 4 -40 60 -40 80 {}
L 4 -70 -40 -60 -40 {}
L 4 -65 -45 -65 -35 {}
L 4 -70 40 -60 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=ibias dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vinp dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=vinn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=vout dir=out}
T {@symname} -55 -10 0 0 0.3 0.3 {}
T {@name} 25 -60 0 0 0.3 0.3 {}
T {vdd} 5 -75 0 0 0.2 0.2 {layer=7}
T {vss} 5 63 0 0 0.2 0.2 {layer=7}
T {ibias} -35 63 0 0 0.2 0.2 {layer=7}
T {vinp} -117 -57 0 0 0.2 0.2 {layer=7}
T {vinn} -117 23 0 0 0.2 0.2 {layer=7}
T {vout} 82 -17 0 0 0.2 0.2 {layer=7}
