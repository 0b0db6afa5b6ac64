preamp loop gain, middlebrook double injection at the input gate
.param cdet=100p
.param phys=0
.include /tmp/saprel_kit/corner_tt.spice
.include /tmp/run_A/loop/preamp_open.spice
.option num_threads=1

* supply and bias
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1
vgnd vss 0 0
iib vdd ib 10u
vph phys 0 {phys*vdd}
vst settle 0 0

* the open copy takes the input device gate on its own port
xamp vdd vss fb pre phys settle ib gate preamp_open

* loop break, fb is the feedback end and gate carries the detector
vinj gate fb dc 0 ac 0
iinj 0 gate dc 0 ac 0

* sensor
cdet gate vss {cdet}
ileak vss gate 10n

* pole-zero load and shaper virtual ground
xcpz0 pre pz sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcpz1 pre pz sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcpz2 pre pz sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcpz3 pre pz sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xrpz0 pre pzr1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz1 pzr1 pzr2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz2 pzr2 pzr3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz3 pzr3 pzr4 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz4 pzr4 pzr5 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz5 pzr5 pzr6 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz6 pzr6 pzr7 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz7 pzr7 pzr8 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz8 pzr8 pzr9 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz9 pzr9 pzr10 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz10 pzr10 pzr11 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz11 pzr11 pzr12 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz12 pzr12 pzr13 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz13 pzr13 pzr14 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz14 pzr14 pzr15 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz15 pzr15 pzr16 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz16 pzr16 pzr17 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz17 pzr17 pzr18 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz18 pzr18 pzr19 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz19 pzr19 pz vss sky130_fd_pr__res_high_po w=0.35 l=50
xr1_0 pz r1n1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr1_1 r1n1 r1n2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr1_2 r1n2 vsh vss sky130_fd_pr__res_high_po w=0.35 l=50
vsh vsh 0 0.68

.control
op
print v(gate) v(pre) i(vsup)

alter vinj acmag=1
ac dec 40 1 10g
let tv = -v(fb)/v(gate)
let gain = v(pre)/v(gate)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1 10g
let ti = i(vinj)/(1 - i(vinj))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let adb = db(ac1.gain)
meas ac fc when tdb=0 fall=1
meas ac phc find tph when tdb=0 fall=1
meas ac adc find adb at=10
meas ac t318 find tdb at=318e3
let pm = 180 + phc
print pm
echo "preamp_pm_deg = $&pm"
echo "preamp_crossover_hz = $&fc"
echo "preamp_open_loop_gain_db = $&adc"
echo "preamp_loop_gain_318k_db = $&t318"
.endc
.end
