Saprel preamp_loop: preamplifier loop gain with its strip and the pole-zero network as load
.include lib/sensor.spice
.include ../circuits/pzc.spice
.include ../circuits/preamp_filter.spice
.param cdet=100p phys=0 vsum=0.83
.option num_threads=1

* supplies, bias current and mode through source impedances
vsupply supply 0 {vdd}
rsupply supply vdd 0.1
vsupplyin supplyin 0 {vdd}
rsupplyin supplyin vddin 0.1
vphys phys_source 0 {phys*vdd}
rphys phys_source phys 1k
vsettle settle_source 0 0
rsettle settle_source settle 1k
* 10 ua from a bias-tree output, a pmos of about 1 mohm
iib vdd ib 10u
rib vdd ib 1meg

xsensor in 0 sensor cdet={cdet}
xpreamp vdd vddin 0 in fb pre zero phys settle ib sgr sg rep repf pb pbf vlr vlrf icgr icg preamp
xfilter vdd vddin 0 settle sgr sg rep repf pb pbf vlr vlrf icgr icg preamp_filter

* next stage: the pole-zero network into the shaper's virtual ground
xpzc zero sum 0 pzc
vsum sum 0 {vsum}

* probe between the feedback network and the gate
vprobe in fb dc 0 ac 0
iprobe 0 fb dc 0 ac 0

.control
alter vprobe acmag=1
ac dec 40 1k 2g
let tv = -v(fb) / v(in)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 2g
let ib = -i(vprobe)
let ti = (1 - ib) / ib
let loopgain = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let magnitude = abs(loopgain)
let phase = cph(loopgain) * 180 / pi
meas ac crossover when magnitude=1 fall=1
meas ac phase_at find phase at=crossover
let pm = 180 + phase_at
let crossover_mhz = crossover / 1e6
echo "crossover_mhz = $&crossover_mhz"
echo "pm_deg = $&pm"
.endc
.end
