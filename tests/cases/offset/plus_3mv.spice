* stand-in ota for the offset bench: a gain of 1e6 and +3 mV of input offset on the non-inverting input
.subckt ota vdd vss ibias vinp vinn vout
rbias ibias vss 10k
voffset shifted vinp dc 3m
gin vss vout shifted vinn 1
rout vout vss 1meg
.ends
