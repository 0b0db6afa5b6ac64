.subckt pair vdd vss a b g
xp0 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=1 as=1 pd=1 ps=1 $ first half
xp1 vdd g a vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=1 as=1 pd=1 ps=1
xq b g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=1 as=1 pd=1 ps=1
.ends
