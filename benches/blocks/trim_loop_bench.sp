trim loop closed around a shaper stand-in
.include /tmp/saprel_kit/corner_tt.spice
.include /work/main/circuits/trim_dac.spice
.include /work/main/circuits/comparator.spice
.option num_threads=1 reltol=1e-4 abstol=1e-14 chgtol=1e-16

* untrimmed offset of the baseline at mid code, swept by the caller
.param voff=20m
.param vblv=0.4
.param rs=600k

vdd vdd 0 {vdd}
vss vss 0 0
idac vdd ibdac 10u
icmp vdd ibcmp 10u
vbl vbl 0 {vblv}

* ideal shaper, sum held at 0.65 V, 62 ns into the 2 pF load
vsum sum 0 0.65
bshaper outideal 0 v = v(vbl) + voff - rs*i(vsum)
rshaper outideal out 31k
cload out 0 2p

vclk clksrc 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
rclk clksrc clk 1k
vrst rstsrc 0 pwl(0 0 5u 0 5.005u {vdd})

xdac vdd vss code4 code3 code2 code1 code0 half sum ibdac trim_dac
xcmp vdd vss out vbl clk dec ibcmp comparator

* trim_sar in icarus
.model tosar adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model fromsar dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim_sar.vvp"]
abridgein [clk rstsrc dec] [dclk drst ddec] tosar
adut [dclk drst ddec] [dc4 dc3 dc2 dc1 dc0 dhalf ddone dsettle] sar
abridgeout [dc4 dc3 dc2 dc1 dc0 dhalf ddone dsettle] [b4 b3 b2 b1 b0 bhalf bdone bsettle] fromsar
r4 b4 code4 1k
r3 b3 code3 1k
r2 b2 code2 1k
r1 b1 code1 1k
r0 b0 code0 1k
rhalf bhalf half 1k
rdone bdone done 1k
rsettle bsettle settle 1k

.control
let vblv = 0.4
save out vbl dec done settle half code4 code3 code2 code1 code0 clk
tran 2n 14u
meas tran tdone when v(done)=0.9 rise=1
let trim_time_us = (tdone - 5u)*1e6
meas tran c4 find v(code4) at=13.9u
meas tran c3 find v(code3) at=13.9u
meas tran c2 find v(code2) at=13.9u
meas tran c1 find v(code1) at=13.9u
meas tran c0 find v(code0) at=13.9u
meas tran vres find v(out) at=13.9u
meas tran settle_end find v(settle) at=13.9u
let vdd2 = 0.9
let final_code = 16*(c4 gt vdd2) + 8*(c3 gt vdd2) + 4*(c2 gt vdd2) + 2*(c1 gt vdd2) + (c0 gt vdd2)
let residue_mv = (vres - vblv)*1e3
echo "final_code = $&final_code"
echo "trim_time_us = $&trim_time_us"
echo "out_minus_vbl_mv = $&residue_mv"
.endc
.end
