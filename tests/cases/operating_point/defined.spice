* five-transistor ota with its bias, and an extra node hold on a diode fed by a current source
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
XM10 hold hold vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
.ends
