shaper chain operating point and baseline
.include /tmp/saprel_kit/corner_tt.spice
.include /work/main/circuits/pzc.spice
.include /work/main/circuits/shaper.spice
.include /work/main/circuits/buffer.spice
.include /work/main/circuits/baseline_ref.spice
.option num_threads=1
.param vbl_target=0.4

vsup vdd 0 dc {vdd}
vshp vdd vdd_shp dc 0
vbuf vdd vdd_buf dc 0
vref_sup vdd vdd_ref dc 0
ishp vdd ib_shp dc 10u
ibuf vdd ib_buf dc 10u
iref vdd ib_ref dc 10u

vbl_src vbl_drv 0 dc {vbl_target}
rbl vbl_drv vbl 1k
vpre pre 0 dc 1.25 ac 0

xpzc pre sum 0 pzc
cw_sum sum 0 10f
xshaper vdd_shp 0 sum vref stage out ib_shp shaper
xbuffer vdd_buf 0 stage out ib_buf buffer
cw_out out 0 60f
xref vdd_ref 0 vbl vref ib_ref baseline_ref
cw_vref vref 0 20f
cload out 0 2p
ccomp out 0 0.1p

.control
op
let vrep = v(xref.vrep)
alter vpre dc = vrep
op
let baseline_error_mv = (v(out) - v(vbl))*1000
let shaper_supply_ua = 1e6*(i(vshp) + i(vbuf))
let ref_supply_ua = 1e6*i(vref_sup)
let baseline_v = v(out)
let vref_v = v(vref)
let vrep_v = v(xref.vrep)
print baseline_v baseline_error_mv vref_v vrep_v shaper_supply_ua ref_supply_ua
alter vpre acmag = 1
ac lin 1 300k 300k
let pre_load_kohm = mag(1/i(vpre))/1000
print pre_load_kohm
.endc
.end
