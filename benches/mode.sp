Saprel mode change: power-up trim in calibration, a request to physics and back, each followed by its own trim at 100 pF
.include lib/sensor.spice
.include ../circuits/saprel.spice
.param cdet=100p vbl=0.4 tphys=45.3u tcal=92.3u
.option num_threads=1 reltol=1e-4 abstol=1e-14 chgtol=1e-16
.save v(supplyin) v(out) v(in) v(vbl) v(done) v(rst_n) v(supply) v(code4) v(code3) v(code2) v(code1) v(code0) v(settle) v(phys) v(phys_request) v(dec) v(clk) v(half)

* supply and reference ramp up together
vsupply supply 0 dc {vdd} pwl(0 0 2u {vdd})
rsupply supply vdd 0.1
vsupplyin supplyin 0 dc {vdd} pwl(0 0 2u {vdd})
rsupplyin supplyin vddin 0.1
iiref vdd iref dc 10u pwl(0 0 2u 10u)
vvbl vbl_source 0 {vbl}
rvbl vbl_source vbl 1k

* mode request from the board, off the clock's edges
vrequest request_source 0 pwl(0 0 {tphys} 0 {tphys + 5n} {vdd} {tcal} {vdd} {tcal + 5n} 0)
rrequest request_source phys_request 1k

* 1 mhz clock rising on whole microseconds, reset released at 30 us
vclk clk_source 0 pulse(0 {vdd} 1u 5n 5n 495n 1u)
rclk clk_source clk 1k
vreset reset_source 0 pwl(0 0 30u 0 30.005u {vdd})
rreset reset_source rst_n 1k

* trim search in icarus; one threshold on each input bridge so that no edge is seen twice
.model to_sar adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model from_sar dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model sar d_cosim simulation="ivlng" sim_args=["trim_sar.vvp"]
abridge_in [clk rst_n dec phys_request] [dclk dreset ddec drequest] to_sar
asar [dclk dreset ddec drequest] [dcode4 dcode3 dcode2 dcode1 dcode0 dhalf ddone dsettle dlatch dphys] sar
abridge_out [dcode4 dcode3 dcode2 dcode1 dcode0 dhalf ddone dsettle dlatch dphys] [bcode4 bcode3 bcode2 bcode1 bcode0 bhalf bdone bsettle blatch bphys] from_sar

* 1 kohm stands for the drive of the logic's output cells
rcode4 bcode4 code4 1k
rcode3 bcode3 code3 1k
rcode2 bcode2 code2 1k
rcode1 bcode1 code1 1k
rcode0 bcode0 code0 1k
rhalf bhalf half 1k
rsettle bsettle settle 1k
rdone bdone done 1k
cdone done 0 20f
rlatch blatch latch_clk 1k
rphys bphys phys 1k

* strip with its leakage, no signal, and the sampling load
xsensor in 0 sensor cdet={cdet}
cload out 0 2p

xdut vdd vddin 0 in out iref vbl phys latch_clk code4 code3 code2 code1 code0 half settle dec saprel

.control
tran 2n 138u 0 5n
wrdata mode_wave.txt v(out) v(in) v(done) v(settle) v(phys) v(half)

* each trim ends when done rises; the later two need done to have fallen first
let window = 30e-6
meas tran t_done_power_up when v(done)=0.9 rise=1 from=30u
meas tran t_request_phys when v(phys_request)=0.9 rise=1
meas tran t_settle_phys when v(settle)=0.9 rise=1 from=$&t_request_phys
meas tran t_done_phys when v(done)=0.9 rise=1 from=$&t_request_phys
meas tran t_request_cal when v(phys_request)=0.9 fall=1
meas tran t_settle_cal when v(settle)=0.9 rise=1 from=$&t_request_cal
meas tran t_done_cal when v(done)=0.9 rise=1 from=$&t_request_cal
let end_phys = t_done_phys + window
let end_cal = t_done_cal + window
let late_phys = t_done_phys + 0.5e-6
let late_cal = t_done_cal + 0.5e-6
let tail_phys = end_phys - 1e-6
let tail_cal = end_cal - 1e-6

* code and mode at the end of each window, and the mode of the power-up trim
meas tran level_power_up find v(phys) at=$&t_done_power_up
meas tran p4 find v(code4) at=$&end_phys
meas tran p3 find v(code3) at=$&end_phys
meas tran p2 find v(code2) at=$&end_phys
meas tran p1 find v(code1) at=$&end_phys
meas tran p0 find v(code0) at=$&end_phys
meas tran level_phys find v(phys) at=$&end_phys
meas tran c4 find v(code4) at=$&end_cal
meas tran c3 find v(code3) at=$&end_cal
meas tran c2 find v(code2) at=$&end_cal
meas tran c1 find v(code1) at=$&end_cal
meas tran c0 find v(code0) at=$&end_cal
meas tran level_cal find v(phys) at=$&end_cal
let code_phys = 16*(p4 gt 0.9) + 8*(p3 gt 0.9) + 4*(p2 gt 0.9) + 2*(p1 gt 0.9) + (p0 gt 0.9)
let code_cal = 16*(c4 gt 0.9) + 8*(c3 gt 0.9) + 4*(c2 gt 0.9) + 2*(c1 gt 0.9) + (c0 gt 0.9)
let held_power_up = level_power_up gt 0.9
let held_phys = level_phys gt 0.9
let held_cal = level_cal gt 0.9

* out over each window from done, again from 0.5 us after done, which leaves out the step of
* the half-LSB cell that turns off as done rises, and over the window's last microsecond
meas tran out_max_phys max v(out) from=$&t_done_phys to=$&end_phys
meas tran out_min_phys min v(out) from=$&t_done_phys to=$&end_phys
meas tran late_max_phys max v(out) from=$&late_phys to=$&end_phys
meas tran late_min_phys min v(out) from=$&late_phys to=$&end_phys
meas tran out_end_phys avg v(out) from=$&tail_phys to=$&end_phys
meas tran out_max_cal max v(out) from=$&t_done_cal to=$&end_cal
meas tran out_min_cal min v(out) from=$&t_done_cal to=$&end_cal
meas tran late_max_cal max v(out) from=$&late_cal to=$&end_cal
meas tran late_min_cal min v(out) from=$&late_cal to=$&end_cal
meas tran out_end_cal avg v(out) from=$&tail_cal to=$&end_cal

let us = 1e6
let done_power_up_us = t_done_power_up * us
let request_phys_us = t_request_phys * us
let settle_phys_us = t_settle_phys * us
let done_phys_us = t_done_phys * us
let request_cal_us = t_request_cal * us
let settle_cal_us = t_settle_cal * us
let done_cal_us = t_done_cal * us
let window_us = window * us
echo "done_power_up_us = $&done_power_up_us"
echo "request_phys_us = $&request_phys_us"
echo "settle_phys_us = $&settle_phys_us"
echo "done_phys_us = $&done_phys_us"
echo "request_cal_us = $&request_cal_us"
echo "settle_cal_us = $&settle_cal_us"
echo "done_cal_us = $&done_cal_us"
echo "window_us = $&window_us"
echo "held_power_up = $&held_power_up"
echo "code_phys = $&code_phys"
echo "held_phys = $&held_phys"
echo "code_cal = $&code_cal"
echo "held_cal = $&held_cal"
echo "out_max_phys = $&out_max_phys"
echo "out_min_phys = $&out_min_phys"
echo "late_max_phys = $&late_max_phys"
echo "late_min_phys = $&late_min_phys"
echo "out_end_phys = $&out_end_phys"
echo "out_max_cal = $&out_max_cal"
echo "out_min_cal = $&out_min_cal"
echo "late_max_cal = $&late_max_cal"
echo "late_min_cal = $&late_min_cal"
echo "out_end_cal = $&out_end_cal"
.endc
.end
