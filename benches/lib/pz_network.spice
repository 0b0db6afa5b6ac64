* the preamplifier's own pole-zero network (Rpz and Cpz from pre to zero, with their drawn wiring)
* in an unpowered copy of the preamplifier, every other port at vss, so that pre can be driven from
* outside while in and fb sit at ground as the virtual ground does
.subckt pz_network pre zero vss
xpreamp vss vss vss vss vss pre zero vss vss vss vss vss vss vss vss vss vss vss vss vss preamp
.ends pz_network
