* the preamplifier's own pole-zero network (rpz and cpz from pre to zero, with their drawn wiring)
* in an unpowered copy of the preamplifier, every other port at vss, so that pre can be driven from
* outside while in and fb sit at ground as the virtual ground does
.subckt pz_network pre zero vss
xpreamp vss vss vss vss vss pre zero vss vss vss vss vss vss vss vss vss vss vss vss vss preamp
.ends pz_network

* the same network at an operating point: a copy with its wells on the supplies, every gate input
* at the rail that turns its devices off, and in and fb at held (pre's level, so that neither rf
* nor the overload path carries current)
.subckt pz_network_held pre zero held vdd vddin vss
xpreamp vdd vddin vss held held pre zero vss vss vss sgr vss rep vdd pb vdd vlr vss icgr vddin preamp
.ends pz_network_held
