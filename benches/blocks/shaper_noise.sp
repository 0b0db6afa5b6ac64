shaper chain output noise with an ideal preamplifier output
.include /tmp/saprel_kit/corner_tt.spice
.include /work/main/circuits/pzc.spice
.include /work/main/circuits/shaper.spice
.include /work/main/circuits/buffer.spice
.include /work/main/circuits/baseline_ref.spice
.option num_threads=1
.param vbl_target=0.4

vsup vdd 0 dc {vdd}
ishp vdd ib_shp dc 10u
ibuf vdd ib_buf dc 10u
iref vdd ib_ref dc 10u
vbl_src vbl_drv 0 dc {vbl_target}
rbl vbl_drv vbl 1k
vpre pre 0 dc 1.38 ac 1

xpzc pre sum 0 pzc
cw_sum sum 0 10f
xshaper vdd 0 sum vref stage out ib_shp shaper
xbuffer vdd 0 stage out ib_buf buffer
cw_out out 0 60f
xref vdd 0 vbl vref ib_ref baseline_ref
cw_vref vref 0 20f
cload out 0 2p
ccomp out 0 0.1p

.control
op
let vrep = v(xref.vrep)
alter vpre dc = vrep
noise v(out) vpre dec 20 1k 1g
setplot noise2
let shaper_noise_uv = onoise_total*1e6
print shaper_noise_uv
.endc
.end
