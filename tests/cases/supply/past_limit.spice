* stand-in stage for benches/supply.sp: 340.1u from vdd while p2 is low and 300u while it is high
.subckt mdac vdd vss vin vdac vcm ibias p1 p1e p2 vout
bload vdd vss i = v(p2) > v(vdd) / 2 ? 300u : 340.1u
vbias ibias vss 0.7
rout vout vcm 1k
.ends
