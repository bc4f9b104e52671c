* stand-in for the whole of benches/noise.py, built from the kit's devices as the bench requires: a
* five-transistor ota drives out, and a long switch with its gate at vdd passes out to vout without dc
* current, so the noise at vout in the amplification phase is kT/C of that switch on the bench's 0.5 pF
* load; the ota's own noise, filtered by the switch and the load, adds about 1.5 % of the power
.subckt mdac vdd vss vin vdac vcm ibias p1 p1e p2 vout
xmsum sum p1e vcm vss sg13_hv_nmos w=0.3u l=0.45u
xmin ns p1 vin vss sg13_hv_nmos w=0.3u l=0.45u
xmdac ns p2 vdac vss sg13_hv_nmos w=0.3u l=0.45u
xmreset out p1 vcm vss sg13_hv_nmos w=0.3u l=0.45u
xmout vout vdd out vss sg13_hv_nmos w=0.3u l=40u
cs sum ns 0.2p
cf sum out 2p
rtail vdd tail 3k noisy=0
xpairl fold vcm tail vdd sg13_hv_pmos w=400u l=1u
xpairr out sum tail vdd sg13_hv_pmos w=400u l=1u
xsinkl fold fold vss vss sg13_hv_nmos w=400u l=10u
xsinkr out fold vss vss sg13_hv_nmos w=400u l=10u
rbias ibias vss 10k noisy=0
.ends
