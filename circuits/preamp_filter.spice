.subckt preamp_filter vdd vddin vss settle sgr sg rep repf pb pbf vlr vlrf icgr icg

* settle buffers for the bypass switches
xdsp1 stb settle vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdsn1 stb settle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdsp2 st stb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdsn2 st stb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink gate, 20 units of 200 kohm with 82 pf
xrsf0 sgr sf1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrsf1 sf1 sf2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrsf2 sf2 sf3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrsf3 sf3 sf4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrsf4 sf4 sf5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrsf5 sf5 sf6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrsf6 sf6 sf7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrsf7 sf7 sf8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrsf8 sf8 sf9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrsf9 sf9 sf10 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrsf10 sf10 sf11 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrsf11 sf11 sf12 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrsf12 sf12 sf13 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrsf13 sf13 sf14 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrsf14 sf14 sf15 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrsf15 sf15 sf16 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrsf16 sf16 sf17 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrsf17 sf17 sf18 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrsf18 sf18 sf19 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrsf19 sf19 sg vss sky130_fd_pr__res_high_po w=0.35 l=200
xcsf0 sg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcsf1 sg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcsf2 sg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcsf3 sg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcsf4 sg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcsf5 sg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcsf6 sg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcsf7 sg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcsf8 sg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcsf9 sg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcsf10 sg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcsf11 sg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcsf12 sg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcsf13 sg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcsf14 sg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcsf15 sg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xsfb sgr st sg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bypass while settle is high
xsfp sgr stb sg vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pmos half of the bypass, the nmos alone is weak at ss, 0 c

* input cascode gate, 2 mohm with 20 pf to vddin
* the input devices' output conductance turns any noise on icg into signal current
xricf0 icgr icf1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xricf1 icf1 icf2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xricf2 icf2 icf3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xricf3 icf3 icf4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xricf4 icf4 icf5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xricf5 icf5 icf6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xricf6 icf6 icf7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xricf7 icf7 icf8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xricf8 icf8 icf9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xricf9 icf9 icg vss sky130_fd_pr__res_high_po w=0.35 l=200
xcicf0 icg vddin sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcicf1 icg vddin sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcicf2 icg vddin sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcicf3 icg vddin sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xicfb icg stb icgr vddin sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bypass while settle is high
xicfn icg st icgr vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos half of the bypass, since icg sits near 0.36 v at ss, 0 c where the pmos is off

* folding-node reference, 2 mohm with 20 pf
xrrf_0 rep rf_1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrrf_1 rf_1 rf_2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrrf_2 rf_2 rf_3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrrf_3 rf_3 rf_4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrrf_4 rf_4 rf_5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrrf_5 rf_5 rf_6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrrf_6 rf_6 rf_7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrrf_7 rf_7 rf_8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrrf_8 rf_8 rf_9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrrf_9 rf_9 repf vss sky130_fd_pr__res_high_po w=0.35 l=200
xcrf_0 repf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcrf_1 repf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcrf_2 repf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcrf_3 repf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrfb rep st repf vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bypass of the replica filter while settle is high

* load gate, 2 mohm with 41 pf to vdd
xrlf0 pb lf1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrlf1 lf1 lf2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrlf2 lf2 lf3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrlf3 lf3 lf4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrlf4 lf4 lf5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrlf5 lf5 lf6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrlf6 lf6 lf7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrlf7 lf7 lf8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrlf8 lf8 lf9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrlf9 lf9 pbf vss sky130_fd_pr__res_high_po w=0.35 l=200
xclf0 pbf vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xclf1 pbf vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xclf2 pbf vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xclf3 pbf vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xclf4 pbf vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xclf5 pbf vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xclf6 pbf vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xclf7 pbf vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xlfb pbf stb pb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bypass of the load gate filter while settle is high
xlfn pbf st pb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with xlfb a transmission gate, since pb sits mid-rail at ss, 0 c

* load boost reference, 1 mohm with 20 pf to vdd
xrvf0 vlr vf1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrvf1 vf1 vf2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrvf2 vf2 vf3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrvf3 vf3 vf4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrvf4 vf4 vlrf vss sky130_fd_pr__res_high_po w=0.35 l=200
xcvf0 vlrf vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvf1 vlrf vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvf2 vlrf vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvf3 vlrf vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xvfb vlrf stb vlr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bypass of the reference filter while settle is high
.ends
