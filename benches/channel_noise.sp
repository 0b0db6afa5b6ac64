Saprel channel noise and settled baseline at 100 pF, with the mode and code held by static drivers
.include lib/sensor.spice
.include ../circuits/saprel.spice
.param cdet=100p phys=0 vbl=0.4 code=16
.option num_threads=1 reltol=1e-4 abstol=1e-14 chgtol=1e-16

.include lib/supplies.spice

* trimmed state of the search: settle and half low, code from the transient
vhalf half_source 0 0
rhalf half_source half 1k
vcode4 code4_source 0 {vdd*floor(code/16)}
rcode4 code4_source code4 1k
vcode3 code3_source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rcode3 code3_source code3 1k
vcode2 code2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
rcode2 code2_source code2 1k
vcode1 code1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
rcode1 code1_source code1 1k
vcode0 code0_source 0 {vdd*(code - 2*floor(code/2))}
rcode0 code0_source code0 1k

xsensor in 0 sensor cdet={cdet}
isignal 0 in dc 0 ac 1
cload out 0 2p

xdut vdd vddin 0 in out iref vbl phys clk code4 code3 code2 code1 code0 half settle dec saprel

* the trimmed baseline is judged at the operating point, since out still moves by tenths of a
* millivolt for 200 us after done
.control
op
let held = 16*(v(code4) gt 0.9) + 8*(v(code3) gt 0.9) + 4*(v(code2) gt 0.9) + 2*(v(code1) gt 0.9) + (v(code0) gt 0.9)
let settled_error = abs(v(out) - v(vbl)) * 1000
echo "noise_code = $&held"
echo "trim_error_mv = $&settled_error"
noise v(out) isignal dec 20 10k 300meg
setplot noise2
let out_rms_mv = onoise_total * 1000
echo "output_noise_mv = $&out_rms_mv"

* what the comparator's input filter passes, an upper bound on the noise of each decision
noise v(xdut.xcomp.fa, xdut.xcomp.fb) isignal dec 20 10k 300meg
setplot noise4
let decision_rms_mv = onoise_total * 1000
echo "decision_noise_mv = $&decision_rms_mv"

* untrimmed baseline at trim_sar's reset code, calibration feedback and leakage in place
alterparam code = 16
reset
op
let held = 16*(v(code4) gt 0.9) + 8*(v(code3) gt 0.9) + 4*(v(code2) gt 0.9) + 2*(v(code1) gt 0.9) + (v(code0) gt 0.9)
let untrimmed_error = (v(out) - v(vbl)) * 1000
echo "reset_code = $&held"
echo "untrimmed_error_mv = $&untrimmed_error"
.endc
.end
