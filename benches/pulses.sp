Saprel pulses: output in both modes at 10 pF and 100 pF, for the datasheet's curves
.include lib/sensor.spice
.include lib/fixture.spice
.include ../circuits/saprel.spice
.param cdet=10p phys=0 q=4f tpulse=200n vbl=0.4
.option num_threads=1
.save v(out)

.control
* 4 fc in calibration mode, 1 pc in physics mode, each at 10 pf and 100 pf
tran 0.2n 1.2u
wrdata pulse_cal_10p.txt v(out)
meas tran cal10 max v(out) from=200n to=1.2u

alterparam cdet=100p
reset
tran 0.2n 1.2u
wrdata pulse_cal_100p.txt v(out)
meas tran cal100 max v(out) from=200n to=1.2u

alterparam cdet=10p
alterparam phys=1
alterparam q=1p
reset
tran 0.2n 1.2u
wrdata pulse_phys_10p.txt v(out)
meas tran phys10 max v(out) from=200n to=1.2u

alterparam cdet=100p
reset
tran 0.2n 1.2u
wrdata pulse_phys_100p.txt v(out)
meas tran phys100 max v(out) from=200n to=1.2u

let cal10 = tran1.cal10
let cal100 = tran2.cal100
let phys10 = tran3.phys10
echo "cal10_peak_v = $&cal10"
echo "cal100_peak_v = $&cal100"
echo "phys10_peak_v = $&phys10"
echo "phys100_peak_v = $&phys100"
.endc
.end
