* deliberate test bug: nothing drives vout, so the servo cannot hold it
.subckt ota vdd vss ibias vinp vinn vout
rbias ibias vss 10k
rin vinp vinn 1meg
cout vout vss 1p
.ends
