** deliberate test bug: the width of XM12 is not a number
.subckt ota vdd vss ibias vinp vinn vout
*.PININFO vdd:B vss:B ibias:I vinp:I vinn:I vout:O
XM1 fa vinp tail vdd sg13_hv_pmos w=210u l=0.45u ng=20 m=1
XM2 fb vinn tail vdd sg13_hv_pmos w=210u l=0.45u ng=20 m=1
XM3 tail vbp vdd vdd sg13_hv_pmos w=120u l=1u ng=24 m=1
XM4 fa ibias vss vss sg13_hv_nmos w=360u l=0.9u ng=36 m=1
XM5 fb ibias vss vss sg13_hv_nmos w=360u l=0.9u ng=36 m=1
XM6 na vbnc fa vss sg13_hv_nmos w=120u l=0.45u ng=12 m=1
XM7 vout vboost fb vss sg13_hv_nmos w=120u l=0.45u ng=12 m=1
XM8 pa na vdd vdd sg13_hv_pmos w=100u l=0.9u ng=10 m=1
XM9 pb na vdd vdd sg13_hv_pmos w=100u l=0.9u ng=10 m=1
XM10 na vbpc pa vdd sg13_hv_pmos w=60u l=0.45u ng=6 m=1
XM11 vout vbpc pb vdd sg13_hv_pmos w=60u l=0.45u ng=6 m=1
XM12 btail vbp vdd vdd sg13_hv_pmos w=2#5u l=1u ng=5 m=1
XM13 vboost fb btail vdd sg13_hv_pmos w=30u l=0.8u ng=2 m=1
XM14 bd fa btail vdd sg13_hv_pmos w=30u l=0.8u ng=2 m=1
XM15 bd bd vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XM16 vboost bd vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XM17 ibias ibias vss vss sg13_hv_nmos w=24u l=0.9u ng=4 m=1
XM18 vbp ibias vss vss sg13_hv_nmos w=9.6u l=0.9u ng=2 m=1
XM19 vbp vbp vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=1
XM20 vbpc ibias vss vss sg13_hv_nmos w=10u l=0.9u ng=2 m=1
XM21 vbpc vbpc vdd vdd sg13_hv_pmos w=1.2u l=1u ng=1 m=1
XM22 vbnc vbp vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=1
XM23 vbnc vbnc vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1 m=1
.ends
