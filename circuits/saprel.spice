.subckt saprel vdd vddin vss in out iref vbl phys clk code4 code3 code2 code1 code0 half settle dec

xbias vdd vss iref ib_pre ib_shp ib_buf ib_ref ib_dac ib_cmp bias

* charge-sensitive preamplifier
xpreamp vdd vddin vss in in pre zero phys settle ib_pre sgr sg rep repf pb pbf vlr vlrf icgr icg preamp
xfilter vdd vddin vss settle sgr sg rep repf pb pbf vlr vlrf icgr icg preamp_filter
cw_zero zero vss 30f $ wire load, preamplifier to r1

* pole-zero cancellation and shaper
xpzc zero sum vss pzc
cw_sum sum vss 10f $ wire load
xshaper vdd vss sum vref stage out ib_shp shaper
xbuffer vdd vss stage out ib_buf buffer
cw_out out vss 60f $ wire load, buffer to pad and comparator
xref vdd vddin vss vbl vref ib_ref baseline_ref
cw_vref vref vss 20f $ wire load

* baseline trim
xdac vdd vss code4 code3 code2 code1 code0 half settle sum ib_dac trim_dac
xcomp vdd vss out vbl clk dec ib_cmp comparator
.ends
