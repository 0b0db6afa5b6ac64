Saprel supply: charge at the input from a 1 mV step on each supply port, calibration mode at 100 pF
.include lib/sensor.spice
.include ../circuits/saprel.spice
.param cdet=100p phys=0 vbl=0.4 q=4f tpulse=200n
.param step_vdd=0 step_vddin=0 step_vss=0 tstep=200n
.option num_threads=1 reltol=1e-5 abstol=1e-14 vntol=1e-8

* each port through its package and board: 0.5 ohm and 2 nh, a 2 ns step at the regulator
vsupply supply 0 dc {vdd} pwl(0 {vdd} {tstep} {vdd} {tstep+2n} {vdd+step_vdd})
rsupply supply supply_package 0.5
lsupply supply_package vdd 2n
vsupplyin supplyin 0 dc {vdd} pwl(0 {vdd} {tstep} {vdd} {tstep+2n} {vdd+step_vddin})
rsupplyin supplyin supplyin_package 0.5
lsupplyin supplyin_package vddin 2n
vground ground 0 dc 0 pwl(0 0 {tstep} 0 {tstep+2n} {step_vss})
rground ground ground_package 0.5
lground ground_package vss 2n

* bias, target and modes, returned to the board ground
iiref vdd iref 10u
vvbl vbl_source 0 {vbl}
rvbl vbl_source vbl 1k
vphys phys_source 0 {phys*vdd}
rphys phys_source phys 1k
vsettle settle_source 0 0
rsettle settle_source settle 1k
vclk clk_source 0 0
rclk clk_source clk 1k
vcode4 code4_source 0 {vdd}
rcode4 code4_source code4 1k
vlow low_source 0 0
rlow low_source low 1k

* strip returned to the board ground, mip for the gain, sampling load
xsensor in 0 sensor cdet={cdet}
isignal 0 in dc 0 ac 1 pulse(0 {q/10n} {tpulse} 2n 2n 8n 1)
cload out 0 2p

xdut vdd vddin vss in out iref vbl phys clk code4 low low low low low settle dec saprel

.control
* density on vddin that equals the channel's own output noise: the 0.5 ohm of rsupplyin is a
* known white source in series with the port, so its share of .noise scales to that density
op
let kelvin = 273.15 + @rsupplyin[temp]
noise v(out) isignal dec 20 10k 300meg 1
setplot noise2
let density = sqrt(4 * 1.380649e-23 * op1.kelvin * 0.5) * onoise_total / onoise_total_rsupplyin * 1e9
echo "vddin_equal_density_nv = $&density"


save v(out)
* calibration gain from a 4 fC mip
tran 0.2n 900n
meas tran base find v(out) at=190n
meas tran peak max v(out) from=200n to=900n
let gain = (peak - base) / 4
set gain_value = $&gain
let gain_mv = gain * 1000
echo "gain_mv_per_fc = $&gain_mv"

* 1 mV on each port in turn, the mip removed
alterparam q=0
alterparam step_vdd=1m
reset
tran 0.2n 1.2u
meas tran base find v(out) at=190n
meas tran high max v(out) from=200n to=1.2u
meas tran low min v(out) from=200n to=1.2u
let rise = abs(high - base)
let fall = abs(low - base)
let vdd_charge = (rise + fall + abs(rise - fall)) / 2 / $gain_value
echo "vdd_step_charge_fc = $&vdd_charge"

alterparam step_vdd=0
alterparam step_vddin=1m
reset
tran 0.2n 1.2u
meas tran base find v(out) at=190n
meas tran high max v(out) from=200n to=1.2u
meas tran low min v(out) from=200n to=1.2u
let rise = abs(high - base)
let fall = abs(low - base)
let vddin_charge = (rise + fall + abs(rise - fall)) / 2 / $gain_value
echo "vddin_step_charge_fc = $&vddin_charge"

alterparam step_vddin=0
alterparam step_vss=1m
reset
tran 0.2n 1.2u
meas tran base find v(out) at=190n
meas tran high max v(out) from=200n to=1.2u
meas tran low min v(out) from=200n to=1.2u
let rise = abs(high - base)
let fall = abs(low - base)
let vss_charge = (rise + fall + abs(rise - fall)) / 2 / $gain_value
echo "vss_step_charge_fc = $&vss_charge"

.endc
.end
