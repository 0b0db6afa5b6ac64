.subckt buffer vdd vss stage out ib
* bias
xmib ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua unit
xmnp pbias ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua into the pmos diode
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ unit of the source, lvt for headroom

* class-a output
xmsrc out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 $ 300 ua, holds saturation to 1.2 v at 1.62 v
xmdrv out stage vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ moderate inversion for gm into 2 pf

* miller compensation
xcc stage cz sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf, crossover near 20 mhz, which takes the wideband part out of the output noise
xrz cz out vss sky130_fd_pr__res_high_po w=0.35 l=2 $ about 3 kohm, zero near the output pole
.ends buffer
