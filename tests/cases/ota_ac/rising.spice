* stand-in ota for the ota_ac bench: gm of 1 mS into an output conductance that falls with vout
* g(vout) = 0.5 uS * exp((1.5 - vout) / 0.6), so the gain is least at 0.3 V
.subckt ota vdd vss ibias vinp vinn vout
rbias ibias vss 10k
gin vss vout vinp vinn 1m
bload vout vss i = -0.5u * 0.6 * exp((1.5 - v(vout)) / 0.6)
.ends
