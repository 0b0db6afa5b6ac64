Saprel calgain: calibration-mode 4 fC pulses at 10 pF and 100 pF
.include lib/sensor.spice
.include lib/fixture.spice
.include ../circuits/saprel.spice
.param cdet=10p phys=0 q=4f tpulse=200n vbl=0.4
.option num_threads=1
.save v(out)

.control
* the charge centroid of the 2-8-2 ns pulse is 6 ns after tpulse
tran 0.2n 900n
meas tran base find v(out) at=190n
meas tran peak max v(out) from=200n to=900n
meas tran tpeak max_at v(out) from=200n to=900n
let gain10 = (peak - base) / 4
let tp10 = (tpeak - 206n) * 1e9

alterparam cdet=100p
reset
tran 0.2n 900n
meas tran base find v(out) at=190n
meas tran peak max v(out) from=200n to=900n
meas tran tpeak max_at v(out) from=200n to=900n
let gain100 = (peak - base) / 4
let tp100 = (tpeak - 206n) * 1e9

let ratio = gain100 / tran1.gain10
let error10 = 100 * abs(tran1.tp10 - 70) / 70
let error100 = 100 * abs(tp100 - 70) / 70
let worst = error10
if error100 > error10
  let worst = error100
end
let g10 = tran1.gain10 * 1000
let g100 = gain100 * 1000
echo "gain10_mv_per_fc = $&g10"
echo "gain100_mv_per_fc = $&g100"
let tp10 = tran1.tp10
echo "peaking10_ns = $&tp10"
echo "peaking100_ns = $&tp100"
echo "gain_ratio = $&ratio"
echo "peaking_error_pct = $&worst"
.endc
.end
