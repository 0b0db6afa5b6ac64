Saprel loop: preamplifier and shaper loop gain by double injection
.include lib/sensor.spice
.param cdet=100p phys=0 vbl=0.4
.param preamp_v=0 preamp_i=0 shaper_v=0 shaper_i=0
.option num_threads=1

.include lib/supplies.spice
vcode4 code4_source 0 {vdd}
rcode4 code4_source code4 1k
vlow low_source 0 0
rlow low_source low 1k
xsensor in 0 sensor cdet={cdet}

* the channel of circuits/saprel.spice, opened at two points
xbias vdd 0 iref ib_pre ib_shp ib_buf ib_ref ib_dac ib_cmp bias
xpreamp vdd 0 in fb pre phys settle ib_pre preamp
cw_pre pre 0 30f
xpzc pre sum 0 pzc
cw_sum sum 0 10f
xshaper vdd 0 sum vref stage feedback ib_shp shaper
xbuffer vdd 0 stage out ib_buf buffer
cw_out out 0 60f
cload out 0 2p
xref vdd 0 vbl vref ib_ref baseline_ref
cw_vref vref 0 20f
xdac vdd 0 code4 low low low low low settle sum ib_dac trim_dac
xcomp vdd 0 out vbl clk dec ib_cmp comparator

* probes: the feedback network drives the gate through vpreamp, the buffer drives Rs Cs through vshaper
vpreamp in fb dc 0 ac {preamp_v}
ipreamp 0 fb dc 0 ac {preamp_i}
vshaper feedback out dc 0 ac {shaper_v}
ishaper 0 out dc 0 ac {shaper_i}

.control
* preamplifier: voltage then current injection
alterparam preamp_v=1
reset
ac dec 40 1k 2g
let tv = -v(fb) / v(in)
alterparam preamp_v=0
alterparam preamp_i=1
reset
ac dec 40 1k 2g
let ib = -i(vpreamp)
let ti = (1 - ib) / ib
let loopgain = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let magnitude = abs(loopgain)
let phase = cph(loopgain) * 180 / pi
meas ac crossover when magnitude=1 fall=1
meas ac phase_at find phase at=crossover
meas ac gain_low find magnitude at=10k
let pm = 180 + phase_at
let crossover_mhz = crossover / 1e6
let gain_db = 20 * log10(gain_low)
echo "preamp_crossover_mhz = $&crossover_mhz"
echo "preamp_loop_gain_10k_db = $&gain_db"
echo "preamp_pm_deg = $&pm"

* shaper: voltage then current injection
alterparam preamp_i=0
alterparam shaper_v=1
reset
ac dec 40 1k 2g
let tv = -v(out) / v(feedback)
alterparam shaper_v=0
alterparam shaper_i=1
reset
ac dec 40 1k 2g
let ib = -i(vshaper)
let ti = (1 - ib) / ib
let loopgain = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let magnitude = abs(loopgain)
let phase = cph(loopgain) * 180 / pi
meas ac crossover when magnitude=1 fall=1
meas ac phase_at find phase at=crossover
let pm = 180 + phase_at
let crossover_mhz = crossover / 1e6
echo "shaper_crossover_mhz = $&crossover_mhz"
echo "shaper_pm_deg = $&pm"
.endc
.end
