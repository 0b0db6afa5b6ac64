* preamp, extracted by Magic
.subckt pair vdd vss a b g
X0 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=10 l=0.5
X1 vdd g a vdd sky130_fd_pr__pfet_01v8_lvt ad=3 pd=8 as=5 ps=12 w=10 l=0.5
X2 b g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=10 l=0.5
X3 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=10 l=1
X4 a b vss sky130_fd_pr__res_high_po_0p35 l=50
Cw0 a b 1.5e-15
.ends pair
