.subckt trim_dac vdd vss code4 code3 code2 code1 code0 half settle sum ib
.param ratio=46

* bias chain
* ratio sets the lsb, 10 uA / ratio is 32 lsb; 46 gives 6.8 na, 4 mv at the output
xnref ib ib vss vss sky130_fd_pr__nfet_01v8 w={2*ratio} l=16 nf={ratio} ad={floor((ratio+1)/2)*0.58} as={floor((ratio+2)/2)*0.58} pd={2*floor((ratio+1)/2)*2.29} ps={2*floor((ratio+2)/2)*2.29} $ 2 um fingers, same as the copy below
xncopy pdrain ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of the reference, 32 um2 and long, since every code scales with its mismatch and its drain voltage
xpdiode pdrain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=20 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ 2 lsb a finger, 2 um fingers keep one model bin
xpfeed ndrain pbiasf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 8 lsb into the unit diode
* unit diode, 8 copies of the unit cell
xndiode0 ndrain nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndiode1 ndrain nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndiode2 ndrain nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndiode3 ndrain nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndiode4 ndrain nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndiode5 ndrain nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndiode6 ndrain nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndiode7 ndrain nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* diode followers
* the two diodes close their loops through lvt followers biased at 4.3 ua, because the
* 8 pf of unit gates would otherwise slew at the lsb current and take over 50 us to settle after power-up
xnfollowp vdd pdrain pbias vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsinkp pbias ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=16 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ 20 fingers of the reference, 4.3 ua
xcpdrain pdrain vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf swamps the 0.8 pf through which xpdiode's gate reaches pdrain and bypasses the loop
xnfollown vdd ndrain nbias vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsinkn nbias ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=16 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
xcndrain ndrain vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf keeps the 8 lsb loop stable at ff, 70 c with the gate filter released

* gate filters, 2 mohm into the unit gates; the follower and reference noise would otherwise
* reach sum directly. settle shorts them during power-up so that the filters start charged
xrpf0 pbias pf1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrpf1 pf1 pf2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrpf2 pf2 pf3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrpf3 pf3 pf4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrpf4 pf4 pf5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrpf5 pf5 pf6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrpf6 pf6 pf7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrpf7 pf7 pf8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrpf8 pf8 pf9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrpf9 pf9 pbiasf vss sky130_fd_pr__res_high_po w=0.35 l=200
xcpf pbiasf vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf to vdd, so the pmos gates follow supply steps
xspf pbias settle pbiasf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnf0 nbias nf1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrnf1 nf1 nf2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrnf2 nf2 nf3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrnf3 nf3 nf4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrnf4 nf4 nf5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrnf5 nf5 nf6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrnf6 nf6 nf7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrnf7 nf7 nf8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrnf8 nf8 nf9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrnf9 nf9 nbiasf vss sky130_fd_pr__res_high_po w=0.35 l=200
xcnf nbiasf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf beside the unit gates
xsnf nbias settle nbiasf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mid-code source, 16 lsb into sum
xpmid sum pbiasf mids vdd sky130_fd_pr__pfet_01v8 w=16 l=20 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 8 fingers
* the unit sinks sit 0.3 to 0.7 v lower than their diodes and carry about 4 % less, so 17 kohm of
* degeneration takes as much from the mid-code source
xrmid vdd mids vss sky130_fd_pr__res_high_po w=0.35 l=17

* unit sinks, one lsb each, 20 um2 for matching
xnu4_0 tail4 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu4_1 tail4 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu4_2 tail4 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu4_3 tail4 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu4_4 tail4 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu4_5 tail4 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu4_6 tail4 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu4_7 tail4 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu4_8 tail4 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu4_9 tail4 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu4_10 tail4 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu4_11 tail4 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu4_12 tail4 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu4_13 tail4 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu4_14 tail4 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu4_15 tail4 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu3_0 tail3 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu3_1 tail3 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu3_2 tail3 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu3_3 tail3 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu3_4 tail3 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu3_5 tail3 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu3_6 tail3 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu3_7 tail3 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu2_0 tail2 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu2_1 tail2 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu2_2 tail2 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu2_3 tail2 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu1_0 tail1 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu1_1 tail1 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu0_0 tail0 nbiasf vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half-lsb source
* 4 in series, width trimmed to half an lsb
xphalf0 stackh1 pbiasf vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=20 nf=1 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xphalf1 stackh2 pbiasf stackh1 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=20 nf=1 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xphalf2 stackh3 pbiasf stackh2 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=20 nf=1 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xphalf3 tailh pbiasf stackh3 vdd sky130_fd_pr__pfet_01v8 w=0.88 l=20 nf=1 ad=0.2552 as=0.2552 pd=2.34 ps=2.34

* steering switches, l=1 keeps the off leakage far below the lsb at ff_hot
xnon4 tail4 on4 sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnoff4 tail4 off4 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnon3 tail3 on3 sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnoff3 tail3 off3 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnon2 tail2 on2 sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnoff2 tail2 off2 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnon1 tail1 on1 sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnoff1 tail1 off1 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnon0 tail0 on0 sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnoff0 tail0 off0 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpon tailh offh sum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on while half is high
xpoff tailh onh vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input buffers, minimum inverters
xni1_code4 off4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi1_code4 off4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni2_code4 on4 off4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi2_code4 on4 off4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni1_code3 off3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi1_code3 off3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni2_code3 on3 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi2_code3 on3 off3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni1_code2 off2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi1_code2 off2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni2_code2 on2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi2_code2 on2 off2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni1_code1 off1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi1_code1 off1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni2_code1 on1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi2_code1 on1 off1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni1_code0 off0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi1_code0 off0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni2_code0 on0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi2_code0 on0 off0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni1_half offh half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi1_half offh half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni2_half onh offh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi2_half onh offh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
