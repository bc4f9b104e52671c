* the same ota with a node hold between a current source and a cascoded sink, as the replica node
* of the earlier ota
.subckt ota vdd vss ibias vinp vinn vout
XM1 ibias ibias vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XM2 vbp ibias vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XM3 vbp vbp vdd vdd sg13_hv_pmos w=8u l=1u ng=1 m=1
XM4 tail vbp vdd vdd sg13_hv_pmos w=8u l=1u ng=1 m=1
XM5 mirror vinp tail vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XM6 vout vinn tail vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XM7 mirror mirror vss vss sg13_hv_nmos w=8u l=4u ng=1 m=1
XM8 vout mirror vss vss sg13_hv_nmos w=8u l=4u ng=1 m=1
XM9 hold vbp vdd vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
XM10 hold mirror sink vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XM11 sink ibias vss vss sg13_hv_nmos w=3u l=1u ng=1 m=1
.ends
