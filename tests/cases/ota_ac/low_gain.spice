* stand-in ota for the ota_ac bench: 65.9 dB at 0.3 V, just under the specification's 66 dB, and more above
* g(vout) = gm / 10^(65.9 / 20) * exp((0.3 - vout) / 0.6) with gm of 1 mS
.subckt ota vdd vss ibias vinp vinn vout
rbias ibias vss 10k
gin vss vout vinp vinn 1m
bload vout vss i = -1m / pwr(10, 65.9 / 20) * 0.6 * exp((0.3 - v(vout)) / 0.6)
.ends
