* stand-in ota for the ota_ac bench: gm of 1 mS into an output conductance that rises with vout
* g(vout) = 0.5 uS * exp((vout - 0.3) / 0.6), so the gain is least at 1.5 V
.subckt ota vdd vss ibias vinp vinn vout
rbias ibias vss 10k
gin vss vout vinp vinn 1m
bload vout vss i = 0.5u * 0.6 * exp((v(vout) - 0.3) / 0.6)
.ends
