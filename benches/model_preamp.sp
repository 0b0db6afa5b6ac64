Saprel model: preamplifier with its 100 pF strip and the pole-zero network as load
.include lib/sensor.spice
.include lib/supplies.spice
.param cdet=100p phys=0 q=4f tpulse=200n vbl=0.4
.option num_threads=1 reltol=1e-5

* preamplifier and its bias, as in circuits/saprel.spice
xbias vdd 0 iref ib_pre ib_shp ib_buf ib_ref ib_dac ib_cmp bias
xpreamp vdd vddin 0 in in pre zero phys settle ib_pre sgr sg rep repf pb pbf vlr vlrf icgr icg preamp
xfilter vdd vddin 0 settle sgr sg rep repf pb pbf vlr vlrf icgr icg preamp_filter
cw_zero zero 0 30f
xpzc zero sum 0 pzc
cw_sum sum 0 10f
xref vdd vddin 0 vbl vref ib_ref baseline_ref
cw_vref vref 0 20f

* the shaper's summing node is a virtual ground at vref
esum sum 0 vref 0 1

xsensor in 0 sensor cdet={cdet}
isignal 0 in dc 0 ac 1 pulse(0 {q/10n} {tpulse} 2n 2n 8n 1)

.control
* each mode: operating point, gain from in to pre, pulse response of pre and in
foreach phys_level 0 1
  alterparam phys = $phys_level
  if $phys_level = 0
    set mode = cal
    set charge_fc = 4
    alterparam q = 4f
  else
    set mode = phys
    set charge_fc = 5000
    alterparam q = 5p
  end
  reset
  op
  let pre_dc = v(pre)
  echo "{$mode}_pre_dc_v = $&pre_dc"
  ac dec 10 1k 10g
  let gain = -v(pre) / v(in)
  wrdata model_preamp_{$mode}_ac.txt gain
  tran 0.1n 1.4u 0 0.2n
  linearize v(pre) v(in)
  wrdata model_preamp_{$mode}_tran.txt v(pre) v(in)
  echo "{$mode}_charge_fc = $charge_fc"
end

* output noise of pre in calibration mode
alterparam phys = 0
reset
noise v(pre) isignal dec 20 10k 300meg
setplot previous
wrdata model_preamp_noise.txt onoise_spectrum
.endc
.end
