* stand-in stage for benches/step.sp: the output settles to 4 vin - 3 vdac once p2 is high, with one
* time constant for steps up (5.8n) and another for steps down (5.0n); sum is held at 0.8 V
.subckt mdac vdd vss vin vdac vcm ibias p1 p1e p2 vout
btarget target 0 v = v(p2) > v(vdd) / 2 ? 4 * v(vin) - 3 * v(vdac) : v(vcm)
rup target up 5.8k
cup up 0 {5.8n / 5.8k}
rdown target down 5.8k
cdown down 0 {5.0n / 5.8k}
bout out 0 v = v(target) > v(vcm) ? v(up) : v(down)
eout vout 0 out 0 1
vsum sum 0 0.8
rbias ibias vss 10k
.ends
