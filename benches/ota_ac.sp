* ota_ac: open-loop dc gain of the ota with the output held by a dc servo

.param vcm=0.9

vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd ibias 10u

vcm vcm 0 {vcm}
vin vinp vcm dc 0 ac 1

* servo: vout tracks vinn plus a shift, open above 1 Hz
eshift shift 0 vout 0 1
vlevel servo shift dc 0
lservo servo vinn 1e12
cservo vinn 0 1

cload vout 0 0.5p

xdut vdd vss ibias vinp vinn vout ota

.control
let levels = vector(3)
let levels[0] = 0.3
let levels[1] = 0.9
let levels[2] = 1.5
let gains = vector(3)
let missed = 0
let index = 0
while index < 3
  let shift = 0.9 - levels[index]
  alter vlevel dc = shift
  op
  let vout_op = v(vout)
  print vout_op
  if abs(vout_op - levels[index]) > 0.01
    let missed = 1
  end
  ac dec 20 1 10g
  meas ac gain_at_level find vdb(vout) at=10
  if index = 1
    meas ac ugf when vdb(vout)=0
    let ugf_mhz = ugf / 1e6
    print ugf_mhz
  end
  let gains[index] = gain_at_level
  let index = index + 1
end
let gain_low_db = gains[0]
let gain_mid_db = gains[1]
let gain_high_db = gains[2]
print gain_low_db
print gain_mid_db
print gain_high_db
* a level the servo did not reach leaves gain_db unprinted, so the row fails
if missed = 0
  let gain_db = vecmin(gains)
  print gain_db
else
  echo "error: the servo did not hold vout within 10 mV of every level"
end
.endc

.end
