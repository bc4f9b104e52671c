* step: the two largest steps of the mdac stage, settled value from an amplification phase of 1 us

.param vcm=0.9
.options reltol=1e-4

vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd ibias 10u
vcm vcm 0 {vcm}
vin vin 0 0.6
vdac vdac 0 0.3

* p1 0 to 48 ns, p1e falls at 47 ns, p2 from 50 ns held for 1 us; 0.5 ns edges
vp1 p1 0 pulse({vdd} 0 48n 0.5n 0.5n 2u 4u)
vp1e p1e 0 pulse({vdd} 0 47n 0.5n 0.5n 2u 4u)
vp2 p2 0 pulse(0 {vdd} 50n 0.5n 0.5n 2u 4u)

cload vout 0 0.5p

xdut vdd vss vin vdac vcm ibias p1 p1e p2 vout mdac

.control
* times from the 50 % point of the rising edge of p2, at 50.25 ns
let range = 1.2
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
  tran 20p 1.06u 0 50p
  meas tran settled find v(vout) at=1.0502u
  meas tran start find v(vout) at=50n
  meas tran sum_start find v(xdut.sum) at=50n
  meas tran at40 find v(vout) at=90.25n
  meas tran at48 find v(vout) at=98.25n
  meas tran at70 find v(vout) at=120.25n
  let size = abs(settled - start)
  let error = abs(v(vout) - settled)
  let percent = 0.01 * size
  let permille = 0.001 * size
  meas tran cross1 when error=percent fall=last
  meas tran cross2 when error=permille fall=last
  let tau = (cross2 - cross1) / ln(10) * 1e9
  let error40 = (at40 - settled) / range * 100
  let error48 = (at48 - settled) / range * 100
  let error70 = (at70 - settled) / range * 100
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
