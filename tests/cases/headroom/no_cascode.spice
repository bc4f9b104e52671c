* the boosted cascode is missing: its gate net is vbnc, as on the mirror side
.subckt ota vdd vss ibias vinp vinn vout
X0 fb ibias vss vss sg13_hv_nmos w=10u l=0.9u
X1 vout vbnc fb vss sg13_hv_nmos w=10u l=0.45u
X2 vout vbpc pb vdd sg13_hv_pmos w=10u l=0.9u
X3 pb na vdd vdd sg13_hv_pmos w=10u l=0.9u
.ends
