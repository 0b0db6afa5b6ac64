Saprel overload: calibration-mode recovery after one charge of either sign, to 2.2 us
.include lib/sensor.spice
.include lib/fixture.spice
.include ../circuits/saprel.spice
.param cdet=100p phys=0 q=3p tpulse=200n vbl=0.4
.option num_threads=1
.save v(out) v(vdd) v(xdut.xpreamp.pc) v(xdut.xpreamp.ccb)

.control
tran 0.5n 2.4u
meas tran base find v(out) at=190n
meas tran late find v(out) at=900n

* the peak is the largest excursion of either sign, since a negative charge drives out to ground
let excursion = abs(v(out) - base)
let peak = vecmax(excursion)
let residual = 100 * abs(late - base) / peak
echo "residual_pct = $&residual"

* dead time, the last instant out stands more than 1 % of the peak from its baseline
let outside = excursion gt 0.01 * peak
let dead = 1e9 * (vecmax(outside * time) - 200e-9)
echo "dead_time_ns = $&dead"

* load boost output and compensation plate through the overload
let pc_floor = 1000 * vecmin(v(xdut.xpreamp.pc))
echo "pc_min_mv = $&pc_floor"
* zero where the plate never rises above vdd
let ccb_above = 1000 * vecmax(v(xdut.xpreamp.ccb) - v(vdd))
let ccb_rise = (ccb_above + abs(ccb_above)) / 2
echo "ccb_over_vdd_mv = $&ccb_rise"
.endc
.end
