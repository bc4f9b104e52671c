* mdac, hierarchical stand-in written by make_cases.py, as xschem writes a stage around its ota
.subckt mdac vdd vss vin vdac vcm ibias p1 p1e p2 vout
XCs1 sum ns cap_cmim w=6u l=6u m=1
XCf1 sum nf cap_cmim w=6u l=6u m=1
xota vdd vss ibias vcm sum vout ota
XMsum sum p1e vcm vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMins ns p1 vin vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
XMfb nf p2 vout vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
.ends

.subckt ota vdd vss ibias vinp vinn vout
XM1 fa vinp tail vdd sg13_hv_pmos w=222.64u l=0.45u ng=22 m=1
XM2 fb vinn tail vdd sg13_hv_pmos w=222.64u l=0.45u ng=22 m=1
XM3 tail vbp vdd vdd sg13_hv_pmos w=126.25u l=1u ng=25 m=1
XM7 vout vboost fb vss sg13_hv_nmos w=123.12u l=0.45u ng=12 m=1
XM13 vboost fb btail vdd sg13_hv_pmos w=30u l=0.8u ng=2 m=1
.ends
