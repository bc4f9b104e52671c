* offset: ota input offset in unity gain with the input at 0.9 v

.param vcm=0.9

vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd ibias 10u
vin vinp 0 {vcm}
cload vout 0 0.5p

xdut vdd vss ibias vinp vout vout ota

.control
op
let offset_mv = (v(vout) - v(vinp)) * 1000
print offset_mv
.endc

.end
