.subckt pzc zero sum vss
* r1, 3 units of rf's unit, from the zero node of the preamplifier's pole-zero network
xr1a zero r1a vss sky130_fd_pr__res_high_po w=0.35 l=50
xr1b r1a r1b vss sky130_fd_pr__res_high_po w=0.35 l=50
xr1c r1b sum vss sky130_fd_pr__res_high_po w=0.35 l=50
.ends pzc
