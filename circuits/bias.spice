.subckt bias vdd vss iref ib_pre ib_shp ib_buf ib_ref ib_dac ib_cmp

* reference diode
xn_ref iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ long l for matching and output resistance, vgs near 0.8 v at 10 ua
xn_fold pgate iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1:1 copy into the pmos diode

* pmos master
xp_diode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ w 40 keeps vsg under 1.2 v at ss, 0 c so the outputs stay saturated at 1.62 v
cw_pgate pgate vss 50f $ wire load

* 10 ua outputs, one a block
xp_pre ib_pre pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xp_shp ib_shp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xp_buf ib_buf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xp_ref ib_ref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xp_dac ib_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xp_cmp ib_cmp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* decoupling of the master gate against supply steps
xc_pgate vdd pgate sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf from vdd keeps vsg steady while the supply moves
.ends
