.subckt baseline_ref vdd vddin vss vbl vref ib
.param wrep=40 lrep=0.5 nrep=4 nsink=2

* replica of the preamplifier input branch at 0.5 ua per um
xmib ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsink vrep ib vss vss sky130_fd_pr__nfet_01v8 w={4*nsink} l=1 nf={nsink}
+ ad={int((nsink+1)/2)*4*0.29} as={int((nsink+2)/2)*4*0.29} pd={2*int((nsink+1)/2)*(4+0.29)} ps={2*int((nsink+2)/2)*(4+0.29)} $ nsink times ib
xmrep vrep vrep vddin vddin sky130_fd_pr__pfet_01v8_lvt w={wrep} l={lrep} nf={nrep}
+ ad={int((nrep+1)/2)*wrep/nrep*0.29} as={int((nrep+2)/2)*wrep/nrep*0.29}
+ pd={2*int((nrep+1)/2)*(wrep/nrep+0.29)} ps={2*int((nrep+2)/2)*(wrep/nrep+0.29)} $ same l and current density as the input device

* divider, units of twice the pzc unit length so k = 12/23 exactly
* copy of rpz + r1, 23 units
xra1 vrep a1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xra2 a1 a2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xra3 a2 a3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xra4 a3 a4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xra5 a4 a5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xra6 a5 a6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xra7 a6 a7 vss sky130_fd_pr__res_high_po w=0.35 l=100
xra8 a7 a8 vss sky130_fd_pr__res_high_po w=0.35 l=100
xra9 a8 a9 vss sky130_fd_pr__res_high_po w=0.35 l=100
xra10 a9 a10 vss sky130_fd_pr__res_high_po w=0.35 l=100
xra11 a10 a11 vss sky130_fd_pr__res_high_po w=0.35 l=100
xra12 a11 a12 vss sky130_fd_pr__res_high_po w=0.35 l=100
xra13 a12 a13 vss sky130_fd_pr__res_high_po w=0.35 l=100
xra14 a13 a14 vss sky130_fd_pr__res_high_po w=0.35 l=100
xra15 a14 a15 vss sky130_fd_pr__res_high_po w=0.35 l=100
xra16 a15 a16 vss sky130_fd_pr__res_high_po w=0.35 l=100
xra17 a16 a17 vss sky130_fd_pr__res_high_po w=0.35 l=100
xra18 a17 a18 vss sky130_fd_pr__res_high_po w=0.35 l=100
xra19 a18 a19 vss sky130_fd_pr__res_high_po w=0.35 l=100
xra20 a19 a20 vss sky130_fd_pr__res_high_po w=0.35 l=100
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

* vref filter, about 1.6 us with the divider
xcf1 vref vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcf2 vref vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcf3 vref vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcf4 vref vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
.ends baseline_ref
