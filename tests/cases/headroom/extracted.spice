* flat ota in the form that the extraction writes: fingers as separate devices, source and drain in
* either order, wiring capacitors; only the output branch and one mirror-side sink are present
.subckt ota vdd vss ibias vinp vinn vout
X0 fb ibias vss vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.9u pre_layout=0
X1 vss ibias fb vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.9u pre_layout=0
X2 vss ibias fa vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.9u pre_layout=0
X3 vout vboost fb vss sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
X4 fb vboost vout vss sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
X5 vout vbpc pb vdd sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.9u pre_layout=0
X6 pb na vdd vdd sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u
+ w=10u l=0.9u pre_layout=0
X7 vdd na pb vdd sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.9u pre_layout=0
X8 vdd na pb vdd sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.9u pre_layout=0
Cw0 fb vout 1.2e-16
Cw1 pb vss 3.4e-15
.ends
