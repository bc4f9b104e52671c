* mdac, extracted-style coupling case written by make_cases.py: the summing node named xota_vinn
.subckt mdac vdd vss vin vdac vcm ibias p1 p1e p2 vout
X0 xota_fb xota_vinn xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X1 xota_tail xota_vinn xota_fb vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X2 xota_fa vcm xota_tail vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X3 xota_tail vcm xota_fa vdd sg13_hv_pmos ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0
X4 vout xota_vboost xota_fb vss sg13_hv_nmos w=10.26u l=0.45u pre_layout=0
X5 xota_vinn p1e vcm vss sg13_hv_nmos w=2u l=0.45u pre_layout=0
X6 ns p1 vin vss sg13_hv_nmos w=10u l=0.45u pre_layout=0
X7 nf p2 vout vss sg13_hv_nmos w=10u l=0.45u pre_layout=0
X8 xota_vinn ns cap_cmim w=6u l=6u
X9 xota_vinn ns cap_cmim w=6u l=6u
X10 xota_vinn ns cap_cmim w=6u l=6u
X11 xota_vinn ns cap_cmim w=6u l=6u
X12 xota_vinn ns cap_cmim w=6u l=6u
X13 xota_vinn ns cap_cmim w=6u l=6u
X14 xota_vinn ns cap_cmim w=6u l=6u
X15 xota_vinn ns cap_cmim w=6u l=6u
X16 xota_vinn ns cap_cmim w=6u l=6u
X17 xota_vinn ns cap_cmim w=6u l=6u
X18 xota_vinn ns cap_cmim w=6u l=6u
X19 xota_vinn ns cap_cmim w=6u l=6u
X20 xota_vinn ns cap_cmim w=6u l=6u
X21 xota_vinn ns cap_cmim w=6u l=6u
X22 xota_vinn ns cap_cmim w=6u l=6u
X23 xota_vinn ns cap_cmim w=6u l=6u
X24 xota_vinn ns cap_cmim w=6u l=6u
X25 xota_vinn ns cap_cmim w=6u l=6u
X26 xota_vinn nf cap_cmim w=6u l=6u
X27 xota_vinn nf cap_cmim w=6u l=6u
X28 xota_vinn nf cap_cmim w=6u l=6u
X29 xota_vinn nf cap_cmim w=6u l=6u
X30 xota_vinn nf cap_cmim w=6u l=6u
X31 xota_vinn nf cap_cmim w=6u l=6u
Cw0 xota_vinn vout 3.1e-17
Cw1 nf xota_vinn 6.2e-17
Cw2 xota_vinn nf 4.0e-17
Cw3 xota_vinn ns 2.5e-16
Cw4 ns xota_vinn 5.0e-17
Cw5 xota_vinn vss 2.4e-14
Cw6 nf vss 6.1e-15
Cw7 ns vss 1.83e-14
Cw8 vout vss 5.3e-15
Cw9 nf vout 8.0e-16
Cw10 nf ns 1.2e-16
Cw11 xota_vinn xota_fb 1.1e-16
.ends
