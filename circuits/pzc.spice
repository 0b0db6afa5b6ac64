.subckt pzc pre sum vss
* rpz, 20 units of the rf unit
xrpz1 pre n1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz2 n1 n2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz3 n2 n3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz4 n3 n4 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz5 n4 n5 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz6 n5 n6 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz7 n6 n7 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz8 n7 n8 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz9 n8 n9 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz10 n9 n10 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz11 n10 n11 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz12 n11 n12 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz13 n12 n13 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz14 n13 n14 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz15 n14 n15 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz16 n15 n16 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz17 n16 n17 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz18 n17 n18 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz19 n18 n19 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrpz20 n19 zero vss sky130_fd_pr__res_high_po w=0.35 l=50

* cpz, 4 units of the cf unit
xcpz1 pre zero sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcpz2 pre zero sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcpz3 pre zero sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcpz4 pre zero sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcpz5 pre zero sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 $ the drawn feedback wiring, about 40 fF across cf

* r1, 3 units
xr1a zero r1a vss sky130_fd_pr__res_high_po w=0.35 l=50
xr1b r1a r1b vss sky130_fd_pr__res_high_po w=0.35 l=50
xr1c r1b sum vss sky130_fd_pr__res_high_po w=0.35 l=50
.ends pzc
