* supply: vdd current of the mdac stage plus ibias, averaged over each clock phase

.param vcm=0.9

* from rest: the supply ramps up over 100 ns, and the transient starts with every node at 0 V
vsup vdd 0 pwl(0 0 100n {vdd})
vgnd vss 0 0
* ibias comes from a supply of its own, so that it is counted once
vref bias_supply 0 pwl(0 0 100n {vdd})
iref bias_supply ibias 10u
vcm vcm 0 {vcm}
vin vin 0 0.6
vdac vdac 0 0.3

* 10 MHz: p1 0 to 48 ns, p1e falls at 47 ns, p2 50 to 98 ns; 0.5 ns edges
vp1 p1 0 pulse({vdd} 0 48n 0.5n 0.5n 51.5n 100n)
vp1e p1e 0 pulse({vdd} 0 47n 0.5n 0.5n 52.5n 100n)
vp2 p2 0 pulse(0 {vdd} 50n 0.5n 0.5n 47.5n 100n)

cload vout 0 0.5p

xdut vdd vss vin vdac vcm ibias p1 p1e p2 vout mdac

.control
* the sixth period, after the stage has settled from rest
tran 50p 600n 0 100p uic
meas tran supply_p1 avg i(vsup) from=500n to=550n
meas tran supply_p2 avg i(vsup) from=550n to=600n
meas tran bias avg i(vref) from=500n to=600n
let ibias_ua = -bias * 1e6
let p1_current_ua = -supply_p1 * 1e6 + ibias_ua
let p2_current_ua = -supply_p2 * 1e6 + ibias_ua
let current_ua = p1_current_ua
if p2_current_ua > p1_current_ua
  let current_ua = p2_current_ua
end
print ibias_ua p1_current_ua p2_current_ua current_ua
.endc

.end
