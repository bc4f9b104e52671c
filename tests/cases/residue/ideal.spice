* stand-in stage for benches/residue.sp: ideal switches and a transconductor of 1 mS into 1 Gohm
* Cf is 2 % above a third of Cs, so the closed-loop gain is 1 + 3 / 1.02 = 3.94118, and 1 fF from p1
* to sum takes 3.3 fC off sum when p1 falls after the sum switch has opened
.subckt mdac vdd vss vin vdac vcm ibias p1 p1e p2 vout
.model closes sw vt=1.65 vh=0 ron=1 roff=1e12
.model opens sw vt=-1.65 vh=0 ron=1 roff=1e12
ssum sum vcm p1e 0 closes
sins ns vin p1 0 closes
sinf nf vin p1 0 closes
sdac ns vdac p2 0 closes
sfb nf vout p2 0 closes
srst vout vcm 0 p2 opens
cs sum ns 0.9p
cf sum nf 0.306p
cinject p1 sum 1f
gota vout 0 sum vcm 1m
rota vout vcm 1g
rbias ibias vss 10k
.ends
