* deliberate test bug: the stand-in is named ota2, so the bench finds no ota
.subckt ota2 vdd vss ibias vinp vinn vout
rbias ibias vss 10k
gin vss vout vinp vinn 1m
rload vout vss 1meg
.ends
