Saprel recovery: residual 700 ns after a 10 pC pulse in both modes
.include lib/sensor.spice
.include lib/fixture.spice
.include ../circuits/saprel.spice
.param cdet=100p phys=0 q=10p tpulse=200n vbl=0.4
.option num_threads=1
.save v(out) v(xdut.xpreamp.ccb)

.control
tran 0.5n 1.2u
meas tran base find v(out) at=190n
meas tran peak max v(out) from=200n to=1.2u
meas tran late find v(out) at=900n
let cal = 100 * abs(late - base) / (peak - base)

* dead time, the last instant out stands more than 1 % of the peak from its baseline
let outside = abs(v(out) - base) gt 0.01 * (peak - base)
let dead = 1e9 * (vecmax(outside * time) - 200e-9)
echo "cal_dead_time_ns = $&dead"

* compensation plate against the supply through and after the overload
meas tran ccb_top max v(xdut.xpreamp.ccb) from=200n to=1.2u
meas tran ccb_rest find v(xdut.xpreamp.ccb) at=190n
let ccb_rise = 1000 * (ccb_top - ccb_rest)
echo "cal_ccb_rise_mv = $&ccb_rise"

alterparam phys=1
reset
tran 0.5n 1.2u
meas tran base find v(out) at=190n
meas tran peak max v(out) from=200n to=1.2u
meas tran late find v(out) at=900n
let phys = 100 * abs(late - base) / (peak - base)

let cal = tran1.cal
echo "cal_residual_pct = $&cal"
echo "phys_residual_pct = $&phys"
.endc
.end
