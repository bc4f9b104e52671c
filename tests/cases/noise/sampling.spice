* stand-in for the sampling phase of benches/noise.py, flat and with the charge meter as stage_netlist.py
* writes it: 10 kohm from vcm to sum is the only noise, which charges cs 0.9 pF, cf 0.3 pF and 0.2 pF to
* ground, so the charge frozen on sum is sqrt(kT 1.4 pF)
.subckt mdac vdd vss vin vdac vcm ibias p1 p1e p2 vout
rsample ns vin 1 noisy=0
rfeedback nf vin 1 noisy=0
cs sum ns 0.9p
cf sum nf 0.3p
cgate sum 0 0.2p
xswitch vcm sum_switch noisy_resistor
rreset vout vcm 1k noisy=0
rbias ibias vss 10k noisy=0
vcharge sum_switch sum dc 0
fcharge 0 charge vcharge 1
ccharge charge 0 1u
rcharge charge 0 1e6 noisy=0
.ends

.subckt noisy_resistor a b
r1 a b 10k
.ends
