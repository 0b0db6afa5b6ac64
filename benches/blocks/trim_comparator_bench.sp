trim comparator gain, settling, offset and noise averaging
.include /tmp/saprel_kit/corner_tt.spice
.include /work/main/circuits/comparator.spice
.option num_threads=1

.param vblv=0.4
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ib 10u
vbl vbl 0 {vblv}

* out is the buffer output with its 2 pF sampling load
vstep src1 vbl dc 0 ac 1 pwl(0 0)
vramp src src1 pwl(0 0)
rsrc src out 5k
cload out 0 2p

vclk clkin 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clkin clk 1k
xcmp vdd vss out vbl clk dec ib comparator

.control
* own input noise
noise v(xcmp.da, xcmp.db) vstep dec 20 1k 1g
setplot noise2
let own_out_uv = onoise_total*1e6
set own_out = "$&own_out_uv"

save out dec ib xcmp.da xcmp.db xcmp.tail xcmp.fa i(vdd)
op
let gate_v = v(out)
let tail_v = v(xcmp.tail)
let da_v = v(xcmp.da)
let ib_v = v(ib)
let idd_ua = -i(vdd)*1e6
echo "out_v = $&gate_v"
echo "tail_v = $&tail_v"
echo "preamp_out_v = $&da_v"
echo "ib_v = $&ib_v"
echo "supply_ua = $&idd_ua"

* gain and noise averaging on a cr-rc spectrum of 62 ns
ac dec 40 1k 10g
let h = (v(xcmp.da) - v(xcmp.db))
let gain = mag(h[0])
let hn = real(mag(h))/gain
let tau = 62e-9
let wt = 2*pi*real(frequency)*tau
let crrc = (wt/(1 + wt*wt))^2
let ref = integ(crrc)
let filt = integ(crrc*hn*hn)
let ratio = sqrt(filt[length(filt)-1]/ref[length(ref)-1])
let noise_mv = ratio*1.0
meas ac f3db when hn=0.7071 fall=1
let f3db_mhz = f3db/1e6
echo "preamp_gain = $&gain"
set gainv = "$&gain"
let own_in_uv = $own_out/gain
echo "own_input_noise_uv = $&own_in_uv"
echo "f3db_mhz = $&f3db_mhz"
echo "noise_ratio = $&ratio"
echo "residual_noise_mv = $&noise_mv"


* 32 mV step onto the threshold, clock running
alter @vstep[pwl] = [ 0 -32m 1u -32m 1.002u 0 ]
tran 1n 4u
let vdiff = v(xcmp.da) - v(xcmp.db)
meas tran d05 find vdiff at=1.5u
meas tran d30 find vdiff at=3.9u
let settle_mv = abs(d05 - d30)/$gainv*1e3
echo "settle_err_mv_05us = $&settle_mv"
meas tran kick_max max out from=1.2u to=3.9u
meas tran kick_min min out from=1.2u to=3.9u
let kick_mv = (kick_max - kick_min)*1e3
echo "kickback_pp_mv = $&kick_mv"

* offset from a slow ramp, 0.1 mV a clock
alter @vstep[pwl] = [ 0 0 ]
alter @vramp[pwl] = [ 0 -3m 1u -3m 61u 3m ]
tran 2n 61u
meas tran tflip when v(dec)=0.9 fall=1 from=1.6u
let tedge = floor(tflip*1e6 - 0.5)*1e-6 + 0.5e-6
let offset_mv = (-3m + (tedge - 1u)*1e-4/1e-6)*1e3
echo "dec_flip_us = $&tflip"
echo "offset_mv = $&offset_mv"
.endc
.end
