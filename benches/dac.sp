Saprel trim DAC: output step, DNL and half-LSB cell through the shaper and buffer
.param phys=0 vbl=0.4
.option num_threads=1 reltol=1e-5 abstol=1e-14

.include lib/supplies.spice
.include lib/pz_network.spice

* code drivers
* vcode holds the code in volts (0 to 31), and each bit is a static driver behind 1 kohm
vcode code 0 0
bcode4 code4_source 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
rcode4 code4_source code4 1k
bcode3 code3_source 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
rcode3 code3_source code3 1k
bcode2 code2_source 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
rcode2 code2_source code2 1k
bcode1 code1_source 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
rcode1 code1_source code1 1k
bcode0 code0_source 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
rcode0 code0_source code0 1k
vhalfon half_on 0 0
bhalf half_source 0 v = {vdd} * v(half_on)
rhalf half_source half 1k

* pre held near its idle level (vdd less the input device's vsg)
vpre pre_source 0 {vdd - 0.5}
rpre pre_source pre 10

* channel from the summing node on, as in circuits/saprel.spice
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
vdac dacout sum 0 $ ammeter of the dac's output current
xcomp vdd 0 out vbl clk dec ib_cmp comparator

.control
* transfer over every code, half cell off
dc vcode 0 31 1
wrdata dac_transfer.txt v(out)
let level = v(out)
let current = i(vdac)
let lsb_current = (current[0] - current[31]) / 31
let reset_offset = current[16] / lsb_current
let lsb = (level[31] - level[0]) / 31
let steps = level[1,31] - level[0,30]
let dnl = steps / lsb - 1
let dnl_worst = vecmax(abs(dnl))
let inl_worst = vecmax(abs(level - level[0] - lsb * vector(32))) / lsb
let step_mv = lsb * 1000
echo "step_mv = $&step_mv"
echo "dnl_lsb = $&dnl_worst"
echo "inl_lsb = $&inl_worst"
echo "reset_current_lsb = $&reset_offset"
let reset_level = level[16]
set reset_level = "$&reset_level"
set lsb_volts = "$&lsb"

* half cell at the reset code
alter vhalfon dc = 1
alter vcode dc = 16
op
let half_lsb = ($reset_level - v(out)) / $lsb_volts
echo "half_lsb = $&half_lsb"
.endc
.end
