* supply, reference current and baseline target through real source impedances
vsupply supply 0 {vdd}
rsupply supply vdd 0.1
vsupplyin supplyin 0 {vdd}
rsupplyin supplyin vddin 0.1
iiref vdd iref 10u
vvbl vbl_source 0 {vbl}
rvbl vbl_source vbl 1k

* static mode inputs from 1 kohm drivers
vphys phys_source 0 {phys*vdd}
rphys phys_source phys 1k
vsettle settle_source 0 0
rsettle settle_source settle 1k
vclk clk_source 0 0
rclk clk_source clk 1k
