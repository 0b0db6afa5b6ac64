Saprel channel: power-up, baseline trim and a 4 fC MIP at 100 pF
.include lib/sensor.spice
.include ../circuits/saprel.spice
.param cdet=100p phys=0 vbl=0.4 q=4f tmip=40u
.option num_threads=1 reltol=1e-4 abstol=1e-14 chgtol=1e-16
.save v(supplyin) i(vsupplyin) v(out) v(in) v(vbl) v(done) v(rst_n) v(supply) i(vsupply) v(code4) v(code3) v(code2) v(code1) v(code0) v(settle) v(dec) v(clk) v(latch_clk)

* supply and reference ramp up together
vsupply supply 0 dc {vdd} pwl(0 0 2u {vdd})
rsupply supply vdd 0.1
vsupplyin supplyin 0 dc {vdd} pwl(0 0 2u {vdd})
rsupplyin supplyin vddin 0.1
iiref vdd iref dc 10u pwl(0 0 2u 10u)
vvbl vbl_source 0 {vbl}
rvbl vbl_source vbl 1k
vrequest request_source 0 {phys*vdd}
rrequest request_source phys_request 1k

* 1 mhz clock rising on whole microseconds, reset released at 30 us; the comparator takes trim_sar's
* latch clock, which stops at done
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

* strip, MIP and sampling load
xsensor in 0 sensor cdet={cdet}
isignal 0 in dc 0 ac 1 pulse(0 {q/10n} {tmip} 2n 2n 8n 1)
cload out 0 2p

xdut vdd vddin 0 in out iref vbl phys latch_clk code4 code3 code2 code1 code0 half settle dec saprel

.control
tran 2n 40.6u 0 5n
wrdata channel_wave.txt v(out) v(in) v(done) v(settle) v(rst_n) v(vbl)

* trim
meas tran t_release when v(rst_n)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1 from=30u
meas tran trimmed avg v(out) from=38u to=39.9u
meas tran target avg v(vbl) from=38u to=39.9u
meas tran in_25 find v(in) at=25u
meas tran in_29 find v(in) at=29.9u
meas tran b4 find v(code4) at=39u
meas tran b3 find v(code3) at=39u
meas tran b2 find v(code2) at=39u
meas tran b1 find v(code1) at=39u
meas tran b0 find v(code0) at=39u
let code = 16*(b4 gt 0.9) + 8*(b3 gt 0.9) + 4*(b2 gt 0.9) + 2*(b1 gt 0.9) + (b0 gt 0.9)
let trim_time = (t_done - t_release) * 1e6
let trim_error = abs(trimmed - target) * 1000
let in_drift = abs(in_29 - in_25) * 1000

* clock edges at out, from 0.5 us after done up to the mip
let clock_window = (time gt t_done + 0.5e-6) and (time lt 39.9e-6)
wrdata channel_clock.txt v(out) v(clk) clock_window

* idle power after the trim
let supply_power = -v(supply) * i(vsupply) - v(supplyin) * i(vsupplyin)
meas tran power avg supply_power from=37u to=39.9u
let power_mw = power * 1000

* MIP
meas tran mip_base find v(out) at=39.99u
meas tran mip_peak max v(out) from=40u to=40.6u
let mip = (mip_peak - mip_base) * 1000

echo "final_code = $&code"
echo "in_drift_before_release_mv = $&in_drift"
echo "trim_error_at_done_mv = $&trim_error"
echo "trim_time_us = $&trim_time"
echo "power_mw = $&power_mw"
echo "mip_peak_mv = $&mip"

.endc
.end
