* stand-in for the amplification phase of benches/noise.py, flat and with its servo as stage_netlist.py
* writes it: a transconductor of 1 mS senses sum through 100 kohm, whose noise is then the only input
* noise, with cs 0.9 pF and cf 0.3 pF (beta 0.25) into the 0.5 pF load; every other resistor is noiseless
.subckt mdac vdd vss vin vdac vcm ibias p1 p1e p2 vout
rdac ns vdac 1 noisy=0
rfeedback nf vout 1 noisy=0
cs sum ns 0.9p
cf sum nf 0.3p
xinput sum gate noisy_resistor
gota vout 0 gate vcm 1m
rota vout vcm 1g noisy=0
rbias ibias vss 10k noisy=0
lservo vout servo 1e12
vservo servo sum dc 0
.ends

.subckt noisy_resistor a b
r1 a b 100k
.ends
