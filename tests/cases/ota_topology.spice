** ota reference topology (devices, pin nets, models, port order), a copy of the hand-written stand-in netlist; sizes are not compared
.subckt ota vdd vss ibias vinp vinn vout
XM1 fa vinp tail vdd sg13_hv_pmos w=210u l=0.45u ng=20 m=1
XM2 fb vinn tail vdd sg13_hv_pmos w=210u l=0.45u ng=20 m=1
XM3 tail vbp vdd vdd sg13_hv_pmos w=240u l=1u ng=24 m=1
XM4 fa ibias vss vss sg13_hv_nmos w=400u l=1u ng=40 m=1
XM5 fb ibias vss vss sg13_hv_nmos w=400u l=1u ng=40 m=1
XM6 na vbnc fa vss sg13_hv_nmos w=100u l=0.45u ng=10 m=1
XM7 vout vboost fb vss sg13_hv_nmos w=100u l=0.45u ng=10 m=1
XM8 pa na vdd vdd sg13_hv_pmos w=200u l=1u ng=20 m=1
XM9 pb na vdd vdd sg13_hv_pmos w=200u l=1u ng=20 m=1
XM10 na vbpc pa vdd sg13_hv_pmos w=200u l=0.45u ng=20 m=1
XM11 vout vbpc pb vdd sg13_hv_pmos w=200u l=0.45u ng=20 m=1
XM12 btail vbp vdd vdd sg13_hv_pmos w=30u l=1u ng=3 m=1
XM13 vboost fb btail vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
XM14 bd fa btail vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
XM15 bd bd vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XM16 vboost bd vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XM17 ibias ibias vss vss sg13_hv_nmos w=30u l=1u ng=3 m=1
XM18 vbp ibias vss vss sg13_hv_nmos w=30u l=1u ng=3 m=1
XM19 vbp vbp vdd vdd sg13_hv_pmos w=20u l=1u ng=2 m=1
XM20 vbpc ibias vss vss sg13_hv_nmos w=30u l=1u ng=3 m=1
XM21 vbpc vbpc vdd vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
XM22 vbnc vbp vdd vdd sg13_hv_pmos w=20u l=1u ng=2 m=1
XM23 vbnc vbnc vss vss sg13_hv_nmos w=6u l=1u ng=1 m=1
.ends
