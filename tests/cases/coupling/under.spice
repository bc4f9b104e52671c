* mdac, extracted-style coupling case written by make_cases.py: sum-vout 0.0800 fF and sum-nf 0.1199 fF, 0.1999 fF in all
.subckt mdac vdd vss vin vdac vcm ibias p1 p1e p2 vout
X0 xota_fb sum xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X1 xota_tail sum xota_fb vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X2 xota_fa vcm xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X3 xota_tail vcm xota_fa vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X4 vout xota_vboost xota_fb vss sg13_hv_nmos w=10.26u l=0.45u pre_layout=0
X5 sum p1e vcm vss sg13_hv_nmos w=2u l=0.45u pre_layout=0
X6 ns p1 vin vss sg13_hv_nmos w=10u l=0.45u pre_layout=0
X7 nf p2 vout vss sg13_hv_nmos w=10u l=0.45u pre_layout=0
X8 sum ns cap_cmim w=6u l=6u
X9 sum ns cap_cmim w=6u l=6u
X10 sum ns cap_cmim w=6u l=6u
X11 sum ns cap_cmim w=6u l=6u
X12 sum ns cap_cmim w=6u l=6u
X13 sum ns cap_cmim w=6u l=6u
X14 sum ns cap_cmim w=6u l=6u
X15 sum ns cap_cmim w=6u l=6u
X16 sum ns cap_cmim w=6u l=6u
X17 sum ns cap_cmim w=6u l=6u
X18 sum ns cap_cmim w=6u l=6u
X19 sum ns cap_cmim w=6u l=6u
X20 sum ns cap_cmim w=6u l=6u
X21 sum ns cap_cmim w=6u l=6u
X22 sum ns cap_cmim w=6u l=6u
X23 sum ns cap_cmim w=6u l=6u
X24 sum ns cap_cmim w=6u l=6u
X25 sum ns cap_cmim w=6u l=6u
X26 sum nf cap_cmim w=6u l=6u
X27 sum nf cap_cmim w=6u l=6u
X28 sum nf cap_cmim w=6u l=6u
X29 sum nf cap_cmim w=6u l=6u
X30 sum nf cap_cmim w=6u l=6u
X31 sum nf cap_cmim w=6u l=6u
Cw0 vout sum 8.0e-17
Cw1 nf sum 1.199e-16
Cw2 sum ns 3.6e-16
Cw3 sum vss 2.4e-14
Cw4 nf vss 6.1e-15
Cw5 ns vss 1.83e-14
Cw6 vout vss 5.3e-15
Cw7 nf vout 8.0e-16
Cw8 nf ns 1.2e-16
Cw9 sum xota_fb 1.1e-16
.ends
