.subckt shaper vdd vss sum vref stage out ib
* bias
xmib ib ib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ unit for the sinks, long l for matching
xmnp pbias ib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 10 ua into the pmos diode
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pmos unit, lvt for headroom at 1.62 v
xmpcn vcn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 10 ua for the cascode bias
xrcn vcn ncd vss sky130_fd_pr__res_high_po w=0.35 l=35 $ about 0.35 v across the sinks
xmncd ncd ncd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ same density as the nmos cascodes
xmncp vcp ib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 10 ua for the pmos cascode bias
xrcp pcd vcp vss sky130_fd_pr__res_high_po w=0.35 l=35 $ about 0.35 v across the mirror tops
xmpcd pcd pcd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same density as the pmos cascodes

* input pair
xmtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 40 ua
xmin1 fold1 sum tail vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ wide for gm against the sink noise
xmin2 fold2 vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ matched to xmin1

* folding sinks and cascodes
xmf1 fold1 ib vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=2 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ 30 ua, low gm for noise
xmf2 fold2 ib vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=2 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ 30 ua, low gm for noise
xmcn1 mir vcn fold1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 10 ua branch
xmcn2 stage vcn fold2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 10 ua branch

* cascoded mirror load
xmt1 top1 mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ small gate area keeps the mirror pole high
xmt2 top2 mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matched to xmt1
xmcp1 mir vcp top1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 ua branch
xmcp2 stage vcp top2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 ua branch

* rs, 12 units of the rf unit
xrs1 out s1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs2 s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs3 s2 s3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs4 s3 s4 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs5 s4 s5 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs6 s5 s6 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs7 s6 s7 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs8 s7 s8 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs9 s8 s9 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs10 s9 s10 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs11 s10 s11 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs12 s11 sum vss sky130_fd_pr__res_high_po w=0.35 l=50
xcs out sum sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4 $ 0.086 pf, rs cs near 52 ns, short enough for 700 ns with the passives high at 70 c
.ends shaper
