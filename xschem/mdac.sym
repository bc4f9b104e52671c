v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 100 0 120 0 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -60 120 -60 140 {}
L 4 -40 -140 -40 -120 {}
L 4 40 -140 40 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vin dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vdac dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=vcm dir=in}
B 5 -62.5 137.5 -57.5 142.5 {name=ibias dir=in}
B 5 -42.5 -142.5 -37.5 -137.5 {name=p1 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=p1e dir=in}
B 5 37.5 -142.5 42.5 -137.5 {name=p2 dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=vout dir=out}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 60 -160 0 0 0.3 0.3 {}
T {vdd} 5 -115 0 0 0.2 0.2 {layer=7}
T {vss} 5 100 0 0 0.2 0.2 {layer=7}
T {vin} -95 -87 0 0 0.2 0.2 {layer=7}
T {vdac} -95 -47 0 0 0.2 0.2 {layer=7}
T {vcm} -95 -7 0 0 0.2 0.2 {layer=7}
T {ibias} -75 100 0 0 0.2 0.2 {layer=7}
T {p1} -45 -115 0 0 0.2 0.2 {layer=7}
T {p1e} -95 33 0 0 0.2 0.2 {layer=7}
T {p2} 35 -115 0 0 0.2 0.2 {layer=7}
T {vout} 65 -7 0 0 0.2 0.2 {layer=7}
