* a device line that lost its gate and source
.subckt ota vdd vss ibias vinp vinn vout
XM1 ibias ibias vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XM2 vbp vss sg13_hv_nmos w=4u l=1u ng=1 m=1
.ends
