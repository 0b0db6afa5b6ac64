shaper loop gain by double injection in the out net
.include /tmp/saprel_kit/corner_tt.spice
.include /work/main/circuits/pzc.spice
.include /work/main/circuits/shaper.spice
.include /work/main/circuits/buffer.spice
.include /work/main/circuits/baseline_ref.spice
.option num_threads=1
.param vbl_target=0.4 vpre=1.38

vsup vdd 0 dc {vdd}
ishp vdd ib_shp dc 10u
ibuf vdd ib_buf dc 10u
iref vdd ib_ref dc 10u
vbl_src vbl_drv 0 dc {vbl_target}
rbl vbl_drv vbl 1k
vpre pre 0 dc {vpre}

xpzc pre sum 0 pzc
cw_sum sum 0 10f
xshaper vdd 0 sum vref stage out_fb ib_shp shaper
xbuffer vdd 0 stage out ib_buf buffer
cw_out out 0 60f
xref vdd 0 vbl vref ib_ref baseline_ref
cw_vref vref 0 20f
cload out 0 2p
ccomp out 0 0.1p

* rs and cs sit inside the shaper next to the input gate, so the loop is broken
* in the out net, between the buffer with its load and the feedback network
vinj out_fb out dc 0 ac 0
iinj 0 out_fb dc 0 ac 0

.control
op
let vrep = v(xref.vrep)
alter vpre dc = vrep
alter vinj acmag = 1
ac dec 40 1k 2g
let tv = -v(out)/v(out_fb)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1k 2g
let ti = i(vinj)/(1 - i(vinj))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac fc when loop_db=0 fall=1
meas ac ph_c find loop_ph at=fc
meas ac dc_gain_db find loop_db at=1e3
meas ac f180 when loop_ph=-180 fall=1
meas ac gm_db find loop_db at=f180
meas ac db_above max loop_db from=$&fc to=2e9
let shaper_pm_deg = 180 + ph_c
let shaper_gm_db = -gm_db
let shaper_fc_mhz = fc/1e6
print shaper_pm_deg shaper_fc_mhz shaper_gm_db dc_gain_db db_above
.endc
.end
