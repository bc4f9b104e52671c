* mdac, extracted-style stand-in written by make_cases.py (22 fingers of the input device on the summing node)
.subckt mdac vdd vss vin vdac vcm ibias p1 p1e p2 vout
X0 xota_fb sum xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X1 xota_tail sum xota_fb vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X2 xota_fb sum xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X3 xota_tail sum xota_fb vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X4 xota_fb sum xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X5 xota_tail sum xota_fb vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X6 xota_fb sum xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X7 xota_tail sum
X8 xota_fb sum xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X9 xota_tail sum xota_fb vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X10 xota_fb sum xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X11 xota_tail sum xota_fb vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X12 xota_fb sum xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X13 xota_tail sum xota_fb vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X14 xota_fb sum xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X15 xota_tail sum xota_fb vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X16 xota_fb sum xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X17 xota_tail sum xota_fb vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X18 xota_fb sum xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X19 xota_tail sum xota_fb vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X20 xota_fb sum xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X21 xota_tail sum xota_fb vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X22 xota_fa vcm xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X23 xota_tail vcm xota_fa vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X24 xota_fa vcm xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X25 xota_tail vcm xota_fa vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X26 xota_fa vcm xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X27 xota_tail vcm xota_fa vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X28 xota_fa vcm xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X29 xota_tail vcm xota_fa vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X30 xota_fa vcm xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X31 xota_tail vcm xota_fa vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X32 xota_fa vcm xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X33 xota_tail vcm xota_fa vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X34 xota_fa vcm xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X35 xota_tail vcm xota_fa vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X36 xota_fa vcm xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X37 xota_tail vcm xota_fa vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X38 xota_fa vcm xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X39 xota_tail vcm xota_fa vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X40 xota_fa vcm xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X41 xota_tail vcm xota_fa vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X42 xota_fa vcm xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X43 xota_tail vcm xota_fa vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X44 vout xota_vboost xota_fb vss sg13_hv_nmos w=10.26u l=0.45u pre_layout=0
X45 xota_fb xota_vboost vout vss sg13_hv_nmos w=10.26u l=0.45u pre_layout=0
X46 sum p1e vcm vss sg13_hv_nmos w=2u l=0.45u pre_layout=0
X47 ns p1 vin vss sg13_hv_nmos w=10u l=0.45u pre_layout=0
X48 nf p2 vout vss sg13_hv_nmos w=10u l=0.45u pre_layout=0
X49 vout p2b vcm vss sg13_hv_nmos w=10u l=0.45u pre_layout=0
X50 xota_vboost xota_fb xota_btail vdd sg13_hv_pmos w=15u l=0.8u pre_layout=0
X51 xota_btail xota_fb xota_vboost vdd sg13_hv_pmos w=15u l=0.8u pre_layout=0
X52 sum ns cap_cmim w=6u l=6u
X53 sum ns cap_cmim w=6u l=6u
X54 sum ns cap_cmim w=6u l=6u
X55 sum ns cap_cmim w=6u l=6u
X56 sum ns cap_cmim w=6u l=6u
X57 sum ns cap_cmim w=6u l=6u
X58 sum ns cap_cmim w=6u l=6u
X59 sum ns cap_cmim w=6u l=6u
X60 sum ns cap_cmim w=6u l=6u
X61 sum ns cap_cmim w=6u l=6u
X62 sum ns cap_cmim w=6u l=6u
X63 sum ns cap_cmim w=6u l=6u
X64 sum ns cap_cmim w=6u l=6u
X65 sum ns cap_cmim w=6u l=6u
X66 sum ns cap_cmim w=6u l=6u
X67 sum ns cap_cmim w=6u l=6u
X68 sum ns cap_cmim w=6u l=6u
X69 sum ns cap_cmim w=6u l=6u
X70 sum nf cap_cmim w=6u l=6u
X71 sum nf cap_cmim w=6u l=6u
X72 sum nf cap_cmim w=6u l=6u
X73 sum nf cap_cmim w=6u l=6u
X74 sum nf cap_cmim w=6u l=6u
X75 sum nf cap_cmim w=6u l=6u
Cw0 sum vout 1.2e-16
Cw1 sum vss 2.4e-14
Cw2 nf vss 6.1e-15
Cw3 sum nf 4.0e-17
.ends
