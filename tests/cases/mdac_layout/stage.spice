* the stage as xschem writes it from xschem/mdac.sch (build/xschem/mdac.spice), with the ota cut down to its ports, for the tests of layout/mdac.py
.subckt mdac vdd vss vin vdac vcm ibias p1 p1e p2 vout
*.PININFO vdd:B vss:B vin:I vdac:I vcm:I ibias:I p1:I p1e:I p2:I vout:O
XCs1 sum ns cap_cmim w=6u l=6u m=1
XCs2 sum ns cap_cmim w=6u l=6u m=1
XCs3 sum ns cap_cmim w=6u l=6u m=1
XCs4 sum ns cap_cmim w=6u l=6u m=1
XCs5 sum ns cap_cmim w=6u l=6u m=1
XCs6 sum ns cap_cmim w=6u l=6u m=1
XCs7 sum ns cap_cmim w=6u l=6u m=1
XCs8 sum ns cap_cmim w=6u l=6u m=1
XCs9 sum ns cap_cmim w=6u l=6u m=1
XCs10 sum ns cap_cmim w=6u l=6u m=1
XCs11 sum ns cap_cmim w=6u l=6u m=1
XCs12 sum ns cap_cmim w=6u l=6u m=1
XCs13 sum ns cap_cmim w=6u l=6u m=1
XCs14 sum ns cap_cmim w=6u l=6u m=1
XCs15 sum ns cap_cmim w=6u l=6u m=1
XCs16 sum ns cap_cmim w=6u l=6u m=1
XCs17 sum ns cap_cmim w=6u l=6u m=1
XCs18 sum ns cap_cmim w=6u l=6u m=1
XCf1 sum nf cap_cmim w=6u l=6u m=1
XCf2 sum nf cap_cmim w=6u l=6u m=1
XCf3 sum nf cap_cmim w=6u l=6u m=1
XCf4 sum nf cap_cmim w=6u l=6u m=1
XCf5 sum nf cap_cmim w=6u l=6u m=1
XCf6 sum nf cap_cmim w=6u l=6u m=1
xota vdd vss ibias vcm sum vout ota
XMsum sum p1e vcm vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMins ns p1 vin vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
XMinf nf p1 vin vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
XMdac ns p2 vdac vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
XMfb nf p2 vout vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
XMrst vout p2b vcm vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
XMinvp p2b p2 vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XMinvn p2b p2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
.ends

.subckt ota vdd vss ibias vinp vinn vout
.ends
