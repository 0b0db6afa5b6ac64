.subckt baseline_ref vdd vddin vss vbl vref ib
.param wrep=37.5 lrep=0.5 nrep=4 nsink=2

* replica of the preamplifier input branch
xmib ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, so the copies hold their current over the drain voltages they see
xmsink sense ib vss vss sky130_fd_pr__nfet_01v8 w={4*nsink} l=4 nf={nsink}
+ ad={int((nsink+1)/2)*4*0.29} as={int((nsink+2)/2)*4*0.29} pd={2*int((nsink+1)/2)*(4+0.29)} ps={2*int((nsink+2)/2)*(4+0.29)} $ nsink times ib
xmrep repd vrep vddin vddin sky130_fd_pr__pfet_01v8_lvt w={wrep} l={lrep} nf={nrep}
+ ad={int((nrep+1)/2)*wrep/nrep*0.29} as={int((nrep+2)/2)*wrep/nrep*0.29}
+ pd={2*int((nrep+1)/2)*(wrep/nrep+0.29)} ps={2*int((nrep+2)/2)*(wrep/nrep+0.29)} $ finger, l and current density of the input device

* replica drain held at the input device's
* repd sits 0.3 v below vddin, where the input cascode holds the input device's drain, because the
* replica's vsg moves with its vsd. a follower closes the diode from the cascode's drain, since at
* ff, 70 c the replica's vsg is smaller than that vsd and leaves a cascoded diode no room
xmcas sense cgate repd vddin sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ long and weakly inverted, so its vsg hardly moves with vsd
xmcb cgate ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua
xrcb vddin cref vss sky130_fd_pr__res_high_po w=0.35 l=30 $ 30 kohm at 10 ua, the drop of the input cascode bias
xmcd cgate cgate cref vddin sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ same density as xmcas
xmfollow vss sense vrep vrep sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ own well, so sense stays high enough for the sink at ss, 0 c
xcsense sense vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pf, the loop's dominant pole
xmpn pdiode ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua
xmpd pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmpf vrep pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 10 ua for the follower, saturated down to 0.3 v at ff, 70 c

* divider, units of twice the length of rpz's and r1's units so k = 12/23 exactly
* copy of rpz + r1, 20 units for rpz and 3 for r1
xra1 vrep a1 vss sky130_fd_pr__res_high_po w=0.35 l=104.7
xra2 a1 a2 vss sky130_fd_pr__res_high_po w=0.35 l=104.7
xra3 a2 a3 vss sky130_fd_pr__res_high_po w=0.35 l=104.7
xra4 a3 a4 vss sky130_fd_pr__res_high_po w=0.35 l=104.7
xra5 a4 a5 vss sky130_fd_pr__res_high_po w=0.35 l=104.7
xra6 a5 a6 vss sky130_fd_pr__res_high_po w=0.35 l=104.7
xra7 a6 a7 vss sky130_fd_pr__res_high_po w=0.35 l=104.7
xra8 a7 a8 vss sky130_fd_pr__res_high_po w=0.35 l=104.7
xra9 a8 a9 vss sky130_fd_pr__res_high_po w=0.35 l=104.7
xra10 a9 a10 vss sky130_fd_pr__res_high_po w=0.35 l=104.7
xra11 a10 a11 vss sky130_fd_pr__res_high_po w=0.35 l=104.7
xra12 a11 a12 vss sky130_fd_pr__res_high_po w=0.35 l=104.7
xra13 a12 a13 vss sky130_fd_pr__res_high_po w=0.35 l=104.7
xra14 a13 a14 vss sky130_fd_pr__res_high_po w=0.35 l=104.7
xra15 a14 a15 vss sky130_fd_pr__res_high_po w=0.35 l=104.7
xra16 a15 a16 vss sky130_fd_pr__res_high_po w=0.35 l=104.7
xra17 a16 a17 vss sky130_fd_pr__res_high_po w=0.35 l=104.7
xra18 a17 a18 vss sky130_fd_pr__res_high_po w=0.35 l=104.7
xra19 a18 a19 vss sky130_fd_pr__res_high_po w=0.35 l=104.7
xra20 a19 a20 vss sky130_fd_pr__res_high_po w=0.35 l=104.7
xra21 a20 a21 vss sky130_fd_pr__res_high_po w=0.35 l=100
xra22 a21 a22 vss sky130_fd_pr__res_high_po w=0.35 l=100
xra23 a22 vref vss sky130_fd_pr__res_high_po w=0.35 l=100

* copy of rs, 12 units
xrb1 vref b1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrb2 b1 b2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrb3 b2 b3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrb4 b3 b4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrb5 b4 b5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrb6 b5 b6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrb7 b6 b7 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrb8 b7 b8 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrb9 b8 b9 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrb10 b9 b10 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrb11 b10 b11 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrb12 b11 vbl vss sky130_fd_pr__res_high_po w=0.35 l=100

* vbl filter
* the capacitors sit at the middle of the rs copy, so they carry no dc and k stays 12/23. with about
* 500 kohm at b6 they add a pole near 3 us, which keeps the kicks that other channels put on the
* shared vbl line out of vref and still settles nine times over between power-up and reset release
xcvbl1 b6 vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pf unit, three for 6 pf
xcvbl2 b6 vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcvbl3 b6 vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* vref filter, about 1.6 us with the divider
xcf1 vref vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcf2 vref vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcf3 vref vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcf4 vref vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
.ends baseline_ref
