* step: the two largest steps of the mdac stage, settled value at the end of an amplification phase held for hold

.param vcm=0.9
* 1u and 50p for the long form (make step-long)
.param hold=200n
.param largest_step=100p
.csparam hold={hold}
.csparam largest_step={largest_step}
.options reltol=1e-4

* from rest: the supply ramps up over 100 ns, and the transient starts with every node at 0 V
vsup vdd 0 pwl(0 0 100n {vdd})
vgnd vss 0 0
iref vdd ibias 10u
vcm vcm 0 {vcm}
vin vin 0 0.6
vdac vdac 0 0.3

* the stage starts at rest and settles in the sampling phase for 300 ns; from there p1 lasts 48 ns,
* p1e falls at 47 ns and p2 rises at 50 ns and is held to the end; 0.5 ns edges
vp1 p1 0 pulse({vdd} 0 348n 0.5n 0.5n 2u 4u)
vp1e p1e 0 pulse({vdd} 0 347n 0.5n 0.5n 2u 4u)
vp2 p2 0 pulse(0 {vdd} 350n 0.5n 0.5n 1.5u 4u)

cload vout 0 0.5p

xdut vdd vss vin vdac vcm ibias p1 p1e p2 vout mdac

.control
* times from the 50 % point of the rising edge of p2, 50.25 ns after the lead
let lead = 300n
let range = 1.2
let at_start = lead + 50n
let at40 = lead + 90.25n
let at48 = lead + 98.25n
let at70 = lead + 120.25n
let when = lead + 50.2n + hold
let stop = when + 10n
let steps = vector(2)
let taus = vector(2)
let index = 0
while index < 2
  if index = 0
    alter vin dc = 0.6
    alter vdac dc = 0.3
  else
    alter vin dc = 0.675
    alter vdac dc = 0.8
  end
  tran 20p $&stop $&lead $&largest_step uic
  meas tran settled find v(vout) at=$&when
  meas tran start find v(vout) at=$&at_start
  meas tran sum_start find v(xdut.sum) at=$&at_start
  meas tran out40 find v(vout) at=$&at40
  meas tran out48 find v(vout) at=$&at48
  meas tran out70 find v(vout) at=$&at70
  let size = abs(settled - start)
  let error = abs(v(vout) - settled)
  let percent = 0.01 * size
  let permille = 0.001 * size
  meas tran cross1 when error=percent fall=last
  meas tran cross2 when error=permille fall=last
  let tau = (cross2 - cross1) / ln(10) * 1e9
  let error40 = (out40 - settled) / range * 100
  let error48 = (out48 - settled) / range * 100
  let error70 = (out70 - settled) / range * 100
  if index = 0
    let settled_up_v = settled
    let start_up_v = start
    let sum_start_up_v = sum_start
    let error40_up_pct = error40
    let error48_up_pct = error48
    let error70_up_pct = error70
    let tau_up_ns = tau
    print settled_up_v start_up_v sum_start_up_v error40_up_pct error48_up_pct error70_up_pct tau_up_ns
  else
    let settled_down_v = settled
    let start_down_v = start
    let sum_start_down_v = sum_start
    let error40_down_pct = error40
    let error48_down_pct = error48
    let error70_down_pct = error70
    let tau_down_ns = tau
    print settled_down_v start_down_v sum_start_down_v error40_down_pct error48_down_pct error70_down_pct tau_down_ns
  end
  let steps[index] = abs(error40)
  let taus[index] = tau
  let index = index + 1
end
let settle_error_pct = vecmax(steps)
let tau_ns = vecmax(taus)
print settle_error_pct tau_ns
.endc

.end
