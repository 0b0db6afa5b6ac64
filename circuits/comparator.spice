.subckt comparator vdd vss out vbl clk dec ib

* bias
xnbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=6 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ long for the mirror accuracy
xnfeed pbias ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=6 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 10 uA into the pmos diode
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ a quarter of the tail
xptail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ 40 uA tail for the pair gm, low vdsat for 1.62 V

* input filter
* the rc with the pair's gate capacitance sets about 60 ns, which averages the channel noise and settles
* to 0.03 % of a step in the half clock before the latch
xrfilta out fa vss sky130_fd_pr__res_high_po w=1 l=36 $ about 12 kohm
xrfiltb vbl fb vss sky130_fd_pr__res_high_po w=1 l=36
xcfilta fa vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pf
xcfiltb fb vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* preamplifier
xpina da fa tail tail sky130_fd_pr__pfet_01v8_lvt w=300 l=6.4 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28 $ 1920 um2 with the loads below gives 0.38 mv of offset sigma, wide for weak inversion, lvt for headroom
xpinb db fb tail tail sky130_fd_pr__pfet_01v8_lvt w=300 l=6.4 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28
* lvt loads biased from the output midpoint, so the output level is their vgs
xnloada da cm vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=14 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 $ long for matching, vgs near 0.6 V keeps the pair saturated
xnloadb db cm vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=14 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74
xrloada da cm vss sky130_fd_pr__res_high_po w=1 l=615 $ about 200 kohm, the differential load
xrloadb db cm vss sky130_fd_pr__res_high_po w=1 l=615
xcloada da cm sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ second pole near 55 ns, also absorbs the latch kickback; to cm so the common-mode loop does not see it
xcloadb db cm sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* clock buffer
xnclk1 clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverters
xpclk1 clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnclk2 clkp clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpclk2 clkp clkn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnclk3 clkb clkp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpclk3 clkb clkp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch, evaluates while clk is high, minimum length for speed
xplatch ltail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xplina xa da ltail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ l=0.5 for its offset, divided by the preamplifier gain
xplinb xb db ltail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpcrossa ya yb xa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcrossb yb ya xb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncrossa ya yb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncrossb yb ya vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnresetxa xa clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnresetxb xb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnresetya ya clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnresetyb yb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set-reset latch, holds while the latch is reset
xpnorq1 mq ya vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, twice the inverter pmos
xpnorq2 q qb mq vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnnorq1 q ya vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnnorq2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpnorqb1 mqb yb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpnorqb2 qb q mqb vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnnorqb1 qb yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnnorqb2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnout dec qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xpout dec qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
