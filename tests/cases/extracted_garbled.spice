.subckt pair vdd vss a g
X0 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=2 ps=six w=10 l=0.5
.ends pair
