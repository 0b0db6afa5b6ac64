* the preamplifier's own pole-zero network (rpz and cpz from pre to zero, with their drawn wiring)
* in an unpowered copy of the preamplifier, every other port at vss, so that pre can be driven from
* outside while in and fb sit at ground as the virtual ground does
.subckt pz_network pre zero vss
xpreamp vss vss vss vss vss pre zero vss vss vss vss vss vss vss vss vss vss vss vss vss preamp
.ends pz_network

* the same network at an operating point: the unpowered copy sits level volts below pre and zero,
* so that rpz carries the channel's dc current while the copy's nodes stay near ground; the kit's
* res_high_po and cap_mim_m3_1 have no voltage coefficient, so the shift changes nothing else
.subckt pz_network_held pre zero level vss
eshift_pre pre copy_pre level vss 1
eshift_zero zero copy_zero level vss 1
xcopy copy_pre copy_zero vss pz_network
.ends pz_network_held
