* residue: 27 conversions of the mdac stage, nine values of vin* in each dac segment

.param vcm=0.9
* 100p for the long form (make residue-long)
.param largest_step=1n
.csparam largest_step={largest_step}
.options reltol=1e-4

* from rest: the supply ramps up over 100 ns, and the transient starts with every node at 0 V
vsup vdd 0 pwl(0 0 100n {vdd})
vgnd vss 0 0
iref vdd ibias 10u
vcm vcm 0 {vcm}
vin vin 0 pwl(0 0.6)
vdac vdac 0 pwl(0 0.3)

* 10 MHz: p1 0 to 48 ns, p1e falls at 47 ns, p2 50 to 98 ns; 0.5 ns edges
vp1 p1 0 pulse({vdd} 0 48n 0.5n 0.5n 51.5n 100n)
vp1e p1e 0 pulse({vdd} 0 47n 0.5n 0.5n 52.5n 100n)
vp2 p2 0 pulse(0 {vdd} 50n 0.5n 0.5n 47.5n 100n)

cload vout 0 0.5p

xdut vdd vss vin vdac vcm ibias p1 p1e p2 vout mdac

.control
* dac levels of "A 12-bit, 2.5-bit/Phase Column-Parallel Cyclic ADC", Section II, with cs = 3 cf
let vrl = 0.3
let vrh = 1.5
let ratio = 3
let levels = vector(3)
let levels[0] = vrl
let levels[1] = (vrh + 5 * vrl) / 6
let levels[2] = (7 * vrl + 5 * vrh) / 12

* in each segment vin* runs from the value that gives vrl to the one that gives vrh
let points = 9
let conversions = 3 * points
let period = 100n
* the stage starts at rest and settles through three conversions that are not read
let lead = 3
let inputs = vector(conversions)
let dacs = vector(conversions)
let index = 0
while index < conversions
  let segment = floor(index / points)
  let step = index - segment * points
  let dacs[index] = levels[segment]
  let inputs[index] = (vrl + step * (vrh - vrl) / (points - 1) + ratio * levels[segment]) / (1 + ratio)
  let index = index + 1
end

* sources change at 99 ns, after p2 and before the next p1
let vinwave = vector(4 * conversions - 2)
let dacwave = vector(4 * conversions - 2)
let vinwave[1] = inputs[0]
let dacwave[1] = dacs[0]
let index = 1
while index < conversions
  let slot = 4 * index - 2
  let vinwave[slot] = (lead + index) * period - 1n
  let vinwave[slot + 1] = inputs[index - 1]
  let vinwave[slot + 2] = (lead + index) * period - 0.5n
  let vinwave[slot + 3] = inputs[index]
  let dacwave[slot] = vinwave[slot]
  let dacwave[slot + 1] = dacs[index - 1]
  let dacwave[slot + 2] = vinwave[slot + 2]
  let dacwave[slot + 3] = dacs[index]
  let index = index + 1
end
alter @vin[pwl] = vinwave
alter @vdac[pwl] = dacwave

let stop = (lead + conversions) * period
tran 50p $&stop 0 $&largest_step uic
linearize v(vin) v(vdac) v(vout)

* vin* as sampled, at p1e falling; vdac and the residue at the end of p2
let grid = time[1] - time[0]
let sampled = vector(conversions)
let levelled = vector(conversions)
let residues = vector(conversions)
let index = 0
while index < conversions
  let at_sample = floor(((lead + index) * period + 47n) / grid + 0.5)
  let at_end = floor(((lead + index) * period + 98n) / grid + 0.5)
  let sampled[index] = v(vin)[at_sample]
  let levelled[index] = v(vdac)[at_end]
  let residues[index] = v(vout)[at_end]
  let index = index + 1
end

setplot new
let conversion = vector(conversions)
let vin = tran2.sampled
let vdac = tran2.levelled
let vout = tran2.residues
setscale conversion
set wr_singlescale
set wr_vecnames
wrdata residue.txt vin vdac vout
print conversions
.endc

.end
