* toy loop of known gain with tian's probe placed as benches/loop.py places it
* an inverting amplifier of 1000 with 100 kohm output resistance drives 0.5 pF and cf into the summing
* node s, which carries cs; the gate g, on the other side of the probe, carries cg
e1 o1 0 g 0 -1000
r1 o1 vout 100k
cl vout 0 0.5p
cf vout s 0.33p
cs s 0 1p
cg g 0 0.3p
rdc s 0 1e15
vtian s g dc 0 ac 0
itian 0 s dc 0 ac 0
.control
alter vtian acmag = 1
ac dec 10 1k 1g
let vx = v(s)
let ix = i(vtian)
alter vtian acmag = 0
alter itian acmag = 1
ac dec 10 1k 1g
let vx1 = ac1.vx
let ix1 = ac1.ix
let vx2 = v(s)
let ix2 = i(vtian)
set wr_singlescale
set wr_vecnames
wrdata probe.txt vx1 ix1 vx2 ix2
.endc
.end
