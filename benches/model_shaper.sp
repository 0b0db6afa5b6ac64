Saprel model: shaper and buffer driven at the summing node, with the trim DAC and the comparator in place
.include lib/supplies.spice
.include lib/pz_network.spice
.param phys=0 vbl=0.4 code=16 half_level=0 pre_dc=1.3
.option num_threads=1 reltol=1e-5 abstol=1e-14

* code and half cell from static drivers
vcode4 code4_source 0 {vdd*floor(code/16)}
rcode4 code4_source code4 1k
vcode3 code3_source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rcode3 code3_source code3 1k
vcode2 code2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
rcode2 code2_source code2 1k
vcode1 code1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
rcode1 code1_source code1 1k
vcode0 code0_source 0 {vdd*(code - 2*floor(code/2))}
rcode0 code0_source code0 1k
vhalf half_source 0 {vdd*half_level}
rhalf half_source half 1k

* pre held at the preamplifier's operating point
vpre pre_source 0 {pre_dc}
rpre pre_source pre 10

* channel from pre on, as in circuits/saprel.spice
xbias vdd 0 iref ib_pre ib_shp ib_buf ib_ref ib_dac ib_cmp bias
xpz_held pre zero pre_source 0 pz_network_held
cw_zero zero 0 30f
xpzc zero sum 0 pzc
cw_sum sum 0 10f
xshaper vdd 0 sum vref stage out ib_shp shaper
xbuffer vdd 0 stage out ib_buf buffer
cw_out out 0 60f
cload out 0 2p
xref vdd vddin 0 vbl vref ib_ref baseline_ref
cw_vref vref 0 20f
xdac vdd 0 code4 code3 code2 code1 code0 half settle dacout ib_dac trim_dac
vdac dacout sum 0
xcomp vdd 0 out vbl clk dec ib_cmp comparator

* test current, out of sum as a signal's
isum sum 0 dc 0 ac 1

* drive for the output limits, open until the limit sweep
vlimit limit_source 0 0.6
rlimit limit_source sum 1e12

* a second pole-zero network at the same operating point, for its transfer admittance
xpz_alone pz_pre pz_zero pz_level 0 pz_network_held
vpz_level pz_level 0 {pre_dc}
cw_zero_alone pz_zero 0 30f
xr1_alone pz_zero pz_sum 0 pzc
vpz_pre pz_pre 0 dc {pre_dc} ac 0
vpz_sum pz_sum pz_held 0
epz_held pz_held 0 vref 0 1

.control
op
let out_dc = v(out)
echo "out_dc_v = $&out_dc"

* transfer admittance of the pole-zero network into a held summing node
alter @isum[acmag] = 0
alter @vpz_pre[acmag] = 1
ac dec 20 10k 100meg
let admittance = i(vpz_sum)
wrdata model_pz_ac.txt admittance

* transimpedance from sum to out
alter @isum[acmag] = 1
alter @vpz_pre[acmag] = 0
ac dec 20 10k 100meg
let transimpedance = v(out)
wrdata model_shaper_ac.txt transimpedance

* output noise with pre held
noise v(out) isum dec 20 10k 300meg
setplot previous
wrdata model_shaper_noise.txt onoise_spectrum

* dac current into sum at both ends and with the half cell
foreach setting 0 31 16
  alterparam code = $setting
  alterparam half_level = 0
  reset
  op
  let dac_current = i(vdac)
  let level = v(out)
  echo "dac_{$setting}_a = $&dac_current"
  echo "dac_{$setting}_out_v = $&level"
end
alterparam half_level = 1
reset
op
let dac_current = i(vdac)
let level = v(out)
echo "dac_half_a = $&dac_current"
echo "dac_half_out_v = $&level"

* output limits, sum driven far both ways through 100 kohm
alterparam half_level = 0
reset
alter rlimit 100k
dc vlimit 0 1.8 0.05
let out_high = vecmax(v(out))
let out_low = vecmin(v(out))
echo "out_low_v = $&out_low"
echo "out_high_v = $&out_high"
.endc
.end
