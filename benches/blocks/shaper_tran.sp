shaper chain pulse response
.include /tmp/saprel_kit/corner_tt.spice
.include /work/main/circuits/pzc.spice
.include /work/main/circuits/shaper.spice
.include /work/main/circuits/buffer.spice
.include /work/main/circuits/baseline_ref.spice
.option num_threads=1
.option reltol=1e-4 abstol=1e-13 vntol=1e-7
.param vbl_target=0.4 vpre=1.38 v0=8m tau_rise=4.5n tau_pre=500n t0=200n

vsup vdd 0 dc {vdd}
vshp vdd vdd_shp dc 0
vbuf vdd vdd_buf dc 0
ishp vdd ib_shp dc 10u
ibuf vdd ib_buf dc 10u
iref vdd ib_ref dc 10u
vbl_src vbl_drv 0 dc {vbl_target}
rbl vbl_drv vbl 1k

* preamplifier output, 10 ns rise and the rf cf decay of this corner
bpre pre 0 v = vpre - (time > t0 ? v0*(exp(-(time-t0)/tau_pre) - exp(-(time-t0)/tau_rise)) : 0)

xpzc pre sum 0 pzc
cw_sum sum 0 10f
xshaper vdd_shp 0 sum vref stage out ib_shp shaper
xbuffer vdd_buf 0 stage out ib_buf buffer
cw_out out 0 60f
xref vdd 0 vbl vref ib_ref baseline_ref
cw_vref vref 0 20f
cload out 0 2p
ccomp out 0 0.1p

* one resistor unit and one mim unit give rf cf at this corner
* (rf is 20 units, cf 4 units)
vunit runit 0 dc 1
xrunit runit 0 0 sky130_fd_pr__res_high_po w=0.35 l=50
vcunit cunit 0 dc 0 ac 1
xcunit cunit 0 sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8

.control
save out xref.vrep vunit#branch vcunit#branch vshp#branch vbuf#branch
op
let r_unit = -1/vunit#branch
let vrep = v(xref.vrep)
ac lin 1 1meg 1meg
let c_unit = -imag(vcunit#branch)/(2*pi*1e6)
let tau = 20*op1.r_unit*4*c_unit
let vrep_dc = op1.vrep
alterparam tau_pre = $&tau
alterparam vpre = $&vrep_dc
let tau_pre_ns = tau*1e9
print tau_pre_ns vrep_dc

* calibration mip, 4 fc on 0.5 pf
alterparam v0 = 8m
reset
tran 0.2n 1.2u
meas tran base find v(out) at=190n
meas tran top max v(out) from=200n to=600n
meas tran t_top max_at v(out) from=200n to=600n
meas tran v_700 find v(out) at=900n
meas tran i_shaper avg vshp#branch from=100n to=190n
meas tran i_buffer avg vbuf#branch from=100n to=190n
let mip_peak_mv = (top - base)*1000
let mip_peaking_ns = (t_top - 200n)*1e9
let mip_residual_pct = 100*(v_700 - base)/(top - base)
let mip_gain = (top - base)/8m
let supply_ua = (i_shaper + i_buffer)*1e6
let baseline_v = base
print mip_peak_mv mip_peaking_ns mip_residual_pct supply_ua baseline_v

* 10 pc in physics mode
alterparam v0 = 0.44
reset
tran 0.2n 1.2u
meas tran base find v(out) at=190n
meas tran top max v(out) from=200n to=600n
meas tran t_top max_at v(out) from=200n to=600n
meas tran v_700 find v(out) at=900n
let big_peak_mv = (top - base)*1000
let big_peaking_ns = (t_top - 200n)*1e9
let big_residual_pct = 100*(v_700 - base)/(top - base)
let gain_deviation_pct = 100*((top - base)/0.44/tran1.mip_gain - 1)
print big_peak_mv big_peaking_ns big_residual_pct gain_deviation_pct
.endc
.end
