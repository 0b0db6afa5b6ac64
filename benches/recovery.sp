Saprel recovery: residual 700 ns after a 10 pC pulse in both modes
.include lib/sensor.spice
.include lib/fixture.spice
.include ../circuits/saprel.spice
.param cdet=100p phys=0 q=10p tpulse=200n vbl=0.4
.option num_threads=1
.save v(out)

.control
tran 0.5n 1.2u
meas tran base find v(out) at=190n
meas tran peak max v(out) from=200n to=1.2u
meas tran late find v(out) at=900n
let cal = 100 * abs(late - base) / (peak - base)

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
