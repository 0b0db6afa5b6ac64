* silicon strip: capacitance and leakage into in
.subckt sensor in vss cdet=100p ileak=10n
cstrip in vss {cdet}

* the leakage flows through dshot so that .noise sees its shot noise; a replica junction
* at the same current sets the voltage across it, so the current is ileak at every temperature
ireplica vss vrep {ileak}
dreplica vrep vss dleak
creplica vrep vss 1u
bshot anode vss v = v(in, vss) + v(vrep, vss)
dshot anode in dleak
.model dleak d(is=1e-15 n=1 kf=0)
.ends
