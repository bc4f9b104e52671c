* the subcircuit has another name
.subckt amp vdd vss ibias vinp vinn vout
X0 fb ibias vss vss sg13_hv_nmos w=10u l=0.9u
.ends
