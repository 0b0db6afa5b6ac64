.subckt preamp vdd vddin vss in fb pre zero phys settle ib sgr sg rep repf pb pbf vlr vlrf icgr icg

* mode decode, physics when phys or settle is high
xdnp1 dn1 phys vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor of phys and settle
xdnp2 cal settle dn1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnn1 cal phys vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnn2 cal settle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdip1 pm cal vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ drives the pre-side switches and the clamp
xdin1 pm cal vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdip2 pmb pm vddin vddin sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ drives the 1.5 pf gate of the in-side switch from vddin, so vdd does not reach in through it
xdin2 pmb pm vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* bias from ib
xbib ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ local diode for the 10 ua from the bias tree
xbnp pb ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 ua, so pb slews its 90 pf of gates in a few us
xbpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=426.67 l=1 nf=43 ad=63.31 as=63.31 pd=449.4 ps=449.4 $ same density as the load source, so the ratio sets the load current
xbpr sgr pb vdd vdd sky130_fd_pr__pfet_01v8 w=426.67 l=1 nf=43 ad=63.31 as=63.31 pd=449.4 ps=449.4 $ 40 ua replica, charges the sink filter quickly
xbrc0 sgr ib rep vss sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=60 ad=87 as=89.9 pd=617.4 ps=638 $ lvt, wide so the replica drain sits near 0.33 v
xbrc1 sgr ib rep vss sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=60 ad=87 as=89.9 pd=617.4 ps=638
xbrs rep sgr rdeg vss sky130_fd_pr__nfet_01v8 w=25.2 l=2 nf=3 ad=4.872 as=4.872 pd=34.76 ps=34.76 $ replica of one sink at 1/95 of its current
xrrep rdeg vss vss sky130_fd_pr__res_high_po w=1 l=5.5 $ degeneration of the replica, scaled by its current

* input device and folding sink
xin0 ind in vddin vddin sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1050 $ 3.2 ma over all fingers, gm/id near 13
xin1 ind in vddin vddin sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1050
xin2 ind in vddin vddin sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1050
xin3 ind in vddin vddin sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1050
xin4 ind in vddin vddin sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1050
xin5 ind in vddin vddin sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1050
xsink0 fold sg sdeg0 vss sky130_fd_pr__nfet_01v8 w=600 l=2 nf=30 ad=87 as=92.8 pd=608.7 ps=649.3 $ four sinks of 0.95 ma, l=2 for low 1/f noise
xrdeg0 sdeg0 vss vss sky130_fd_pr__res_high_po w=10 l=2 $ about 0.1 v of degeneration halves the sink noise
xsink1 fold sg sdeg1 vss sky130_fd_pr__nfet_01v8 w=600 l=2 nf=30 ad=87 as=92.8 pd=608.7 ps=649.3
xrdeg1 sdeg1 vss vss sky130_fd_pr__res_high_po w=10 l=2
xsink2 fold sg sdeg2 vss sky130_fd_pr__nfet_01v8 w=600 l=2 nf=30 ad=87 as=92.8 pd=608.7 ps=649.3
xrdeg2 sdeg2 vss vss sky130_fd_pr__res_high_po w=10 l=2
xsink3 fold sg sdeg3 vss sky130_fd_pr__nfet_01v8 w=600 l=2 nf=30 ad=87 as=92.8 pd=608.7 ps=649.3
xrdeg3 sdeg3 vss vss sky130_fd_pr__res_high_po w=10 l=2

* input cascode, keeps the folding node free of the input devices' output conductance
xic0 fold icg ind vddin sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=60 ad=87 as=89.9 pd=609.7 ps=629.9 $ 1.6 ma each
xic1 fold icg ind vddin sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=60 ad=87 as=89.9 pd=609.7 ps=629.9
xricb vddin icr vss sky130_fd_pr__res_high_po w=0.35 l=30 $ 30 kohm at 10 ua, the input devices' vsd
xicr icgr icgr icr vddin sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ input cascode at 1/320 of its current
xicb icgr ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ua

* cascode with its gain boost
* the boost holds the folding node at the replica level; without it the big input and sink
* devices leave about 0.4 kohm there and the gain stops near 60 db
xcas pre cg fold vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 0.6 ma, l=0.5 keeps its gate small for the boost
* folded pmos-input boost on the folding node; its input noise reaches the signal through the
* folding node conductance, so the pair runs at 50 ua a side
xbt0 bt pb vdd vdd sky130_fd_pr__pfet_01v8 w=533.33 l=1 nf=54 ad=77.33 as=80.2 pd=549 ps=569.3 $ 100 ua tail
xbt1 bt pb vdd vdd sky130_fd_pr__pfet_01v8 w=533.33 l=1 nf=54 ad=77.33 as=80.2 pd=549 ps=569.3
xba1 da1 fold bt vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ boost pair, 50 ua a side, wide for weak inversion and low noise
xba2 da2 repf bt vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ matched to xba1
xbsb bsg pb vdd vdd sky130_fd_pr__pfet_01v8 w=106.67 l=1 nf=11 ad=16.87 as=16.87 pd=119.8 ps=119.8 $ 10 ua into the sink diode
xbsd bsg bsg vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long so the folding sinks add little 1/f noise
xbs1 da1 bsg vss vss sky130_fd_pr__nfet_01v8 w=60 l=16 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 75 ua
xbs2 da2 bsg vss vss sky130_fd_pr__nfet_01v8 w=60 l=16 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ matched to xbs1
xbcb vcn pb vdd vdd sky130_fd_pr__pfet_01v8 w=106.67 l=1 nf=11 ad=16.87 as=16.87 pd=119.8 ps=119.8 $ 10 ua into the cascode diode
xbcd vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode puts the folded nodes near 0.4 v
xbc1 cg vcn da1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ folded cascode of the boost
xbc2 bm vcn da2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbm2 bm bm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ boost mirror, lvt for headroom to the cascode gate
xbm1 cg bm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ output at the folding-node side
xccg cg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf sets the boost crossover below the folding-node pole with the extracted wiring

* cascoded load
xlds0 pl pbf vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=1 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8 $ wide so both load devices stay saturated in 0.5 v at ff, 70 c
xlds1 pl pbf vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=1 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
xlds2 pl pbf vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=1 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
xlds3 pl pbf vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=1 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
xlds4 pl pbf vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=1 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
xlds5 pl pbf vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=1 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
xlds6 pl pbf vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=1 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
xlds7 pl pbf vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=1 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
xldc0 pre pc pl vdd sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8 $ 0.6 ma, l=0.5 so the boost drives a small gate
xldc1 pre pc pl vdd sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8

* load boost, holds the load source at about 0.12 v below vdd, tracking vdd, so that the cascode
* keeps its vds at ff, 70 c, where pre sits only 0.28 v below vdd
xrlr vdd vlr vss sky130_fd_pr__res_high_po w=0.35 l=13 $ 10 ua through 13 kohm sets vds of the load source; 16 kohm left the load cascode so little room at ff, 70 c that the calibration gain rose 1.1 % by 100 fc
xlrs vlr ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference current for xrlr
xlpt0 lt ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 ua tail
xlpt1 lt ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xla1 la1 pl lt vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ load boost pair, 50 ua a side
xla2 la2 vlrf lt vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matched to xla1
xls1 la1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=1 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8 $ 75 ua
xls2 la2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=1 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8 $ matched to xls1
xlcb vcp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ua into the cascode diode
xlcd vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode puts the folded nodes near vdd - 0.5 v
xlc1 pc vcp la1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ folded cascode of the load boost
xlc2 lm vcp la2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlm2 lm lm vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ load boost mirror
xlm1 pc lm vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output at the load-source side
xcpc pc vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pf sets the load boost crossover below its folded nodes' pole; to vdd, which pl follows

* calibration feedback
xcf0 pre fb sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8 $ cf, 4 units of 0.125 pf, same unit as cpz
xcf1 pre fb sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcf2 pre fb sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcf3 pre fb sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xrf0 fb rf1 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ rf, 20 units of 50.7 kohm
xrf1 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf2 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf3 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf4 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf5 rf5 rf6 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf6 rf6 rf7 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf7 rf7 rf8 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf8 rf8 rf9 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf9 rf9 rf10 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf10 rf10 rf11 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf11 rf11 rf12 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf12 rf12 rf13 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf13 rf13 rf14 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf14 rf14 rf15 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf15 rf15 rf16 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf16 rf16 rf17 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf17 rf17 rf18 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf18 rf18 rf19 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf19 rf19 pre vss sky130_fd_pr__res_high_po w=0.35 l=50

* pole-zero network, rpz and cpz drawn beside rf and cf so that their wiring and corners match
xcpz0 pre zero sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8 $ cpz, the same four units and wiring shape as cf
xcpz1 pre zero sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcpz2 pre zero sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcpz3 pre zero sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xrpz0 zero rpz1 vss sky130_fd_pr__res_high_po w=0.35 l=52.35 $ rpz, 20 units 4.7 % longer than rf's for the wiring that fb has and zero lacks
xrpz1 rpz1 rpz2 vss sky130_fd_pr__res_high_po w=0.35 l=52.35
xrpz2 rpz2 rpz3 vss sky130_fd_pr__res_high_po w=0.35 l=52.35
xrpz3 rpz3 rpz4 vss sky130_fd_pr__res_high_po w=0.35 l=52.35
xrpz4 rpz4 rpz5 vss sky130_fd_pr__res_high_po w=0.35 l=52.35
xrpz5 rpz5 rpz6 vss sky130_fd_pr__res_high_po w=0.35 l=52.35
xrpz6 rpz6 rpz7 vss sky130_fd_pr__res_high_po w=0.35 l=52.35
xrpz7 rpz7 rpz8 vss sky130_fd_pr__res_high_po w=0.35 l=52.35
xrpz8 rpz8 rpz9 vss sky130_fd_pr__res_high_po w=0.35 l=52.35
xrpz9 rpz9 rpz10 vss sky130_fd_pr__res_high_po w=0.35 l=52.35
xrpz10 rpz10 rpz11 vss sky130_fd_pr__res_high_po w=0.35 l=52.35
xrpz11 rpz11 rpz12 vss sky130_fd_pr__res_high_po w=0.35 l=52.35
xrpz12 rpz12 rpz13 vss sky130_fd_pr__res_high_po w=0.35 l=52.35
xrpz13 rpz13 rpz14 vss sky130_fd_pr__res_high_po w=0.35 l=52.35
xrpz14 rpz14 rpz15 vss sky130_fd_pr__res_high_po w=0.35 l=52.35
xrpz15 rpz15 rpz16 vss sky130_fd_pr__res_high_po w=0.35 l=52.35
xrpz16 rpz16 rpz17 vss sky130_fd_pr__res_high_po w=0.35 l=52.35
xrpz17 rpz17 rpz18 vss sky130_fd_pr__res_high_po w=0.35 l=52.35
xrpz18 rpz18 rpz19 vss sky130_fd_pr__res_high_po w=0.35 l=52.35
xrpz19 rpz19 pre vss sky130_fd_pr__res_high_po w=0.35 l=52.35

* physics feedback, 40 times cf in parallel with cf and about rf/40, so the decay stays rf cf
xswi fpa pmb fb vddin sky130_fd_pr__pfet_01v8 w=800 l=0.15 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8 $ under 30 ohm at ss, 0 c, 1.62 v; its well is on vddin
xcfp0 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8 $ cf_phys, 160 units of cf's unit in cf's array, so its edge term and wiring follow cf
xcfp1 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp2 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp3 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp4 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp5 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp6 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp7 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp8 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp9 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp10 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp11 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp12 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp13 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp14 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp15 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp16 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp17 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp18 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp19 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp20 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp21 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp22 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp23 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp24 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp25 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp26 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp27 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp28 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp29 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp30 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp31 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp32 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp33 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp34 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp35 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp36 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp37 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp38 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp39 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp40 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp41 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp42 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp43 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp44 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp45 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp46 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp47 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp48 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp49 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp50 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp51 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp52 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp53 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp54 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp55 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp56 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp57 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp58 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp59 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp60 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp61 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp62 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp63 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp64 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp65 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp66 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp67 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp68 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp69 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp70 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp71 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp72 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp73 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp74 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp75 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp76 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp77 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp78 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp79 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp80 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp81 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp82 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp83 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp84 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp85 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp86 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp87 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp88 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp89 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp90 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp91 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp92 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp93 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp94 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp95 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp96 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp97 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp98 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp99 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp100 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp101 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp102 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp103 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp104 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp105 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp106 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp107 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp108 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp109 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp110 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp111 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp112 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp113 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp114 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp115 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp116 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp117 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp118 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp119 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp120 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp121 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp122 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp123 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp124 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp125 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp126 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp127 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp128 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp129 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp130 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp131 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp132 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp133 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp134 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp135 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp136 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp137 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp138 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp139 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp140 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp141 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp142 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp143 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp144 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp145 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp146 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp147 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp148 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp149 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp150 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp151 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp152 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp153 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp154 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp155 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp156 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp157 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp158 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcfp159 pre fpa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xrfp0 fpa pre vss sky130_fd_pr__res_high_po w=0.35 l=52.5 $ two units in parallel, with rf near rf/41 against 41 times cf; the length sets the physics decay against rpz cpz
xrfp1 fpa pre vss sky130_fd_pr__res_high_po w=0.35 l=52.5

* physics compensation, bottom plate switched to vddin, where the charge cc takes as pre swings
* replaces the input current
* in calibration mode cc is shorted rather than left on a weak pull-up, so its plate follows pre and
* never rises above the supply when an overload lifts pre; cc's charge circulates through the short
* and reaches pre only through the plate's own capacitance
xcc0 pre ccb sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ cc, 8 units of 5.15 pf, switched in physics mode; more slows the loop at the decay frequency
xcc1 pre ccb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc2 pre ccb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc3 pre ccb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc4 pre ccb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc5 pre ccb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc6 pre ccb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc7 pre ccb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdcp pmc pm vddin vddin sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ gate drive of xswc, low in physics
xdcn pmc pm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswc ccb pmc vddin vddin sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ about 10 ohm, keeps the cc zero above 500 mhz
xccp ccb pm pre vddin sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 10 kohm, so cc is empty 2 us after a change to calibration
xccn ccb cal pre vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ conducts while a shower holds pre low
* 3 rf units from ccb to vddin load pre in calibration mode with a conductance near the decay rate
* times pre's capacitance, so the amplifier's pole sits at the decay and the decay no longer
* shortens with the strip; xswc shorts them in physics mode
xrpd0 ccb rpd1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpd1 rpd1 rpd2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpd2 rpd2 vddin vss sky130_fd_pr__res_high_po w=0.35 l=50

* fold limit
* xfl takes over the input devices' current from vddin when a shower cuts them off, so fold stays
* up, the boost stays in range and vddin carries the same current; xrfl keeps it 0.25 v below
* conduction at rest, where its conductance at fold would cost open-loop gain
xrfl cg gfl vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm at 2.4 ua
xflb gfl ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4 ua
xfl vddin gfl fold vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ up to 3 ma once cg rises 0.4 v

* forward overload path, on when pre falls below 0.6 v
* the level is fixed above vss rather than below in, so the path drains in at about one rate at
* every corner; referred to in it was fourteen times stronger at ff, 70 c than at ss, 0 c
xrovs ovs vss vss sky130_fd_pr__res_high_po w=0.35 l=59 $ forward threshold, 60 kohm at 10 ua
xonb gon pb vdd vdd sky130_fd_pr__pfet_01v8 w=106.67 l=1 nf=11 ad=16.87 as=16.87 pd=119.8 ps=119.8 $ 10 ua
xonr gon gon ovs vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ replica of xon at 16 times its width over length
xons gonx pm gon vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parked off in physics mode
xonk gonx pm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon fb gonx pre vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4 um left 2 % after 10 pc at ff_hot, 6 um let small showers overshoot at ss_cold

* reverse overload path, a switch from pre to in closed by a comparator of pre against in
* a device on a fixed gate cannot pass under 0.1 na at rest and the load current 0.2 v higher, so
* the comparator closes the switch once pre stands about 25 mv above in, and the load current
* refills in within nanoseconds; any charge that the forward path takes too much comes back the same way
xrts rt cal rtl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail off in physics mode
xrtk rtl ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 ua
xrdp rd1 pre rt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, lvt for headroom at ss_cold
xrdn rd2 fbf rt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the in side of the pair sees fb through a 2 us filter: the tail follows pre until xrdp cuts off,
* and through xrdn's gate that put a few femtofarads across cf that vanish on a shower, so the
* calibration gain rose 0.8 to 1.6 % by 100 fc
xrif0 fb rif1 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 1 mohm, 20 rf units
xrif1 rif1 rif2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrif2 rif2 rif3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrif3 rif3 rif4 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrif4 rif4 rif5 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrif5 rif5 rif6 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrif6 rif6 rif7 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrif7 rif7 rif8 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrif8 rif8 rif9 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrif9 rif9 rif10 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrif10 rif10 rif11 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrif11 rif11 rif12 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrif12 rif12 rif13 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrif13 rif13 rif14 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrif14 rif14 rif15 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrif15 rif15 rif16 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrif16 rif16 rif17 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrif17 rif17 rif18 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrif18 rif18 rif19 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrif19 rif19 fbf vss sky130_fd_pr__res_high_po w=0.35 l=50
xcif fbf vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pf
xrmd rd2 rd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm0 rd1 rd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the diode, so rd1 falls at n ut ln 2 of pre above in
xrm1 rd1 rd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrg rg2 rd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, since rd1 falls only to a vgs below in
xrgk rg2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 ua
xrgp rg2 pm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parked in physics mode
xrip rg rg2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the switch gate firmly, so its overlap adds nothing across cf
xrin rg rg2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrph rg cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xop pre rg fb vddin sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 60 um injected more charge into in at release for no better figure

xcpre pre vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pf holds the calibration crossover at 10 pf below the input cascode and folding-node poles
.ends
