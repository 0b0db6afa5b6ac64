Saprel loop: channel loops and the local loops inside the blocks, by double injection
.include lib/sensor.spice
.param cdet=100p phys=0 vbl=0.4
.option num_threads=1

.include lib/supplies.spice
vcode4 code4_source 0 {vdd}
rcode4 code4_source code4 1k
vlow low_source 0 0
rlow low_source low 1k
xsensor in 0 sensor cdet={cdet}

* the channel of circuits/saprel.spice, opened at two points
xbias vdd 0 iref ib_pre ib_shp ib_buf ib_ref ib_dac ib_cmp bias
xpreamp vdd vddin 0 in fb pre zero phys settle ib_pre sgr sg rep repf pb pbf vlr vlrf icgr icg preamp
xfilter vdd vddin 0 settle sgr sg rep repf pb pbf vlr vlrf icgr icg preamp_filter
cw_zero zero 0 30f
xpzc zero sum 0 pzc
cw_sum sum 0 10f
xshaper vdd 0 sum vref stage feedback ib_shp shaper
xbuffer vdd 0 stage out ib_buf buffer
cw_out out 0 60f
cload out 0 2p
xref vdd vddin 0 vbl vref ib_ref baseline_ref
cw_vref vref 0 20f
xdac vdd 0 code4 low low low low low settle sum ib_dac trim_dac
xcomp vdd 0 out vbl clk dec ib_cmp comparator

* probes: the feedback network drives the gate through vpreamp, the buffer drives Rs Cs through vshaper
vpreamp in fb dc 0 ac 0
ipreamp 0 fb dc 0 ac 0
vshaper feedback out dc 0 ac 0
ishaper 0 out dc 0 ac 0

* local loops, each opened at one gate
* in the blocks that are not drawn, the control section turns the block's own device down to
* m = 1e-6 (0 leaves its body nodes floating) and gives the copy here its geometry, so that only
* the copy's gate takes the probe. The preamplifier is drawn and its extraction renumbers the
* devices, so there a copy at m = -1 on the labelled nets cancels the device and a second copy
* takes the probe; these copies carry the sizes of xba1, xla1 and xbrs in circuits/preamp.spice
* by hand and must follow them. Every copy draws its own mismatch.
.param shaper_mirror_w=1 shaper_mirror_l=1 shaper_mirror_nf=1 shaper_mirror_ad=0 shaper_mirror_as=0 shaper_mirror_pd=0 shaper_mirror_ps=0
.param dac_pbias_w=1 dac_pbias_l=1 dac_pbias_nf=1 dac_pbias_ad=0 dac_pbias_as=0 dac_pbias_pd=0 dac_pbias_ps=0
.param dac_nbias_w=1 dac_nbias_l=1 dac_nbias_nf=1 dac_nbias_ad=0 dac_nbias_as=0 dac_nbias_pd=0 dac_nbias_ps=0
.param comparator_loada_w=1 comparator_loada_l=1 comparator_loada_nf=1 comparator_loada_ad=0 comparator_loada_as=0 comparator_loada_pd=0 comparator_loada_ps=0
.param comparator_loadb_w=1 comparator_loadb_l=1 comparator_loadb_nf=1 comparator_loadb_ad=0 comparator_loadb_as=0 comparator_loadb_pd=0 comparator_loadb_ps=0

* folding-node boost, at the gate of xba1 (fold)
xfold_boost xpreamp.da1 gate_fold_boost xpreamp.bt vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
xfold_boost_cancel xpreamp.da1 xpreamp.fold xpreamp.bt vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
vfold_boost gate_fold_boost xpreamp.fold dc 0 ac 0
ifold_boost 0 xpreamp.fold dc 0 ac 0 pulse(0 0 0.2u 1n 1n 0.3u 1)

* load boost, at the gate of xla1 (pl)
xload_boost xpreamp.la1 gate_load_boost xpreamp.lt 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xload_boost_cancel xpreamp.la1 xpreamp.pl xpreamp.lt 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
vload_boost gate_load_boost xpreamp.pl dc 0 ac 0
iload_boost 0 xpreamp.pl dc 0 ac 0 pulse(0 0 0.2u 1n 1n 0.3u 1)

* sink bias replica, at the gate of xbrs (sgr)
xsink_replica rep gate_sink_replica xpreamp.rdeg 0 sky130_fd_pr__nfet_01v8 w=25.2 l=2 nf=3 ad=4.872 as=4.872 pd=34.76 ps=34.76
xsink_replica_cancel rep sgr xpreamp.rdeg 0 sky130_fd_pr__nfet_01v8 w=25.2 l=2 nf=3 ad=4.872 as=4.872 pd=34.76 ps=34.76
vsink_replica gate_sink_replica sgr dc 0 ac 0
isink_replica 0 sgr dc 0 ac 0 pulse(0 0 0.2u 1n 1n 0.3u 1)

* shaper mirror, cascoded diode, at the gate of xmt1 (mir)
xshaper_mirror xshaper.top1 gate_shaper_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w={shaper_mirror_w} l={shaper_mirror_l} nf={shaper_mirror_nf}
+ ad={shaper_mirror_ad} as={shaper_mirror_as} pd={shaper_mirror_pd} ps={shaper_mirror_ps}
vshaper_mirror gate_shaper_mirror xshaper.mir dc 0 ac 0
ishaper_mirror 0 xshaper.mir dc 0 ac 0 pulse(0 0 0.2u 1n 1n 0.3u 1)

* dac pmos diode loop, at the gate of xnfollowp (pdrain)
xdac_pbias vdd gate_dac_pbias xdac.pbias 0 sky130_fd_pr__nfet_01v8_lvt w={dac_pbias_w} l={dac_pbias_l} nf={dac_pbias_nf}
+ ad={dac_pbias_ad} as={dac_pbias_as} pd={dac_pbias_pd} ps={dac_pbias_ps}
vdac_pbias gate_dac_pbias xdac.pdrain dc 0 ac 0
idac_pbias 0 xdac.pdrain dc 0 ac 0 pulse(0 0 0.2u 1n 1n 0.3u 1)

* dac nmos diode loop, at the gate of xnfollown (ndrain)
xdac_nbias vdd gate_dac_nbias xdac.nbias 0 sky130_fd_pr__nfet_01v8_lvt w={dac_nbias_w} l={dac_nbias_l} nf={dac_nbias_nf}
+ ad={dac_nbias_ad} as={dac_nbias_as} pd={dac_nbias_pd} ps={dac_nbias_ps}
vdac_nbias gate_dac_nbias xdac.ndrain dc 0 ac 0
idac_nbias 0 xdac.ndrain dc 0 ac 0 pulse(0 0 0.2u 1n 1n 0.3u 1)

* comparator loads biased from the output midpoint, at both load gates (cm)
xcomparator_loada xcomp.da gate_comparator_cm 0 0 sky130_fd_pr__nfet_01v8_lvt w={comparator_loada_w} l={comparator_loada_l} nf={comparator_loada_nf}
+ ad={comparator_loada_ad} as={comparator_loada_as} pd={comparator_loada_pd} ps={comparator_loada_ps}
xcomparator_loadb xcomp.db gate_comparator_cm 0 0 sky130_fd_pr__nfet_01v8_lvt w={comparator_loadb_w} l={comparator_loadb_l} nf={comparator_loadb_nf}
+ ad={comparator_loadb_ad} as={comparator_loadb_as} pd={comparator_loadb_pd} ps={comparator_loadb_ps}
vcomparator_cm gate_comparator_cm xcomp.cm dc 0 ac 0
icomparator_cm 0 xcomp.cm dc 0 ac 0 pulse(0 0 0.2u 1n 1n 0.3u 1)

.control
* copies take the geometry of the devices that they replace
set copies = ( shaper_mirror dac_pbias dac_nbias comparator_loada comparator_loadb )
set originals = ( xshaper.xmt1.msky130_fd_pr__pfet_01v8_lvt xdac.xnfollowp.msky130_fd_pr__nfet_01v8_lvt xdac.xnfollown.msky130_fd_pr__nfet_01v8_lvt xcomp.xnloada.msky130_fd_pr__nfet_01v8_lvt xcomp.xnloadb.msky130_fd_pr__nfet_01v8_lvt )
set models = ( pfet_01v8_lvt nfet_01v8_lvt nfet_01v8_lvt nfet_01v8_lvt nfet_01v8_lvt )
let k = 1
repeat 5
  set copy = $copies[$&k]
  set original = $originals[$&k]
  foreach p w l pd ps
    let value = @m.{$original}[{$p}] * 1e6
    alterparam {$copy}_{$p} = $&value
  end
  foreach p ad as
    let value = @m.{$original}[{$p}] * 1e12
    alterparam {$copy}_{$p} = $&value
  end
  let value = @m.{$original}[nf]
  alterparam {$copy}_nf = $&value
  let k = k + 1
end
reset

* a copy that differs from its original, or sits at another operating point, voids the local loops
set copies_differ = 0
let k = 1
repeat 5
  set copy = $copies[$&k]
  set original = $originals[$&k]
  set model = $models[$&k]
  foreach p w l nf ad as pd ps
    let a = @m.{$original}[{$p}]
    let b = @m.x{$copy}.msky130_fd_pr__{$model}[{$p}]
    if abs(a - b) > 1e-6 * abs(a)
      echo "copy $copy differs from $original in $p"
      set copies_differ = 1
    end
  end
  alter @m.{$original}[m] = 1e-6
  let k = k + 1
end
alter @m.xfold_boost_cancel.msky130_fd_pr__pfet_01v8_lvt[m] = -1
alter @m.xload_boost_cancel.msky130_fd_pr__nfet_01v8[m] = -1
alter @m.xsink_replica_cancel.msky130_fd_pr__nfet_01v8[m] = -1
op
let k = 1
repeat 5
  set copy = $copies[$&k]
  set original = $originals[$&k]
  set model = $models[$&k]
  foreach p vgs vds vbs
    let a = @m.{$original}[{$p}]
    let b = @m.x{$copy}.msky130_fd_pr__{$model}[{$p}]
    if abs(a - b) > 1e-3
      echo "copy $copy is not connected as $original: $p differs"
      set copies_differ = 1
    end
  end
  let k = k + 1
end

* preamplifier: voltage then current injection
alter @vpreamp[acmag] = 1
ac dec 40 1k 2g
set voltage_plot = $curplot
let tv = -v(fb) / v(in)
let openloop = abs(v(pre) / v(in))
meas ac openloop_10k find openloop at=10k
meas ac openloop_300k find openloop at=300k
alter @vpreamp[acmag] = 0
alter @ipreamp[acmag] = 1
ac dec 40 1k 2g
alter @ipreamp[acmag] = 0
let ib = -i(vpreamp)
let ti = (1 - ib) / ib
let loopgain = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let magnitude = abs(loopgain)
let phase = cph(loopgain) * 180 / pi
meas ac crossover when magnitude=1 fall=1
meas ac phase_at find phase at=crossover
meas ac gain_low find magnitude at=10k
let pm = 180 + phase_at
let crossover_mhz = crossover / 1e6
let gain_db = 20 * log10(gain_low)
echo "preamp_crossover_mhz = $&crossover_mhz"
echo "preamp_loop_gain_10k_db = $&gain_db"
echo "preamp_pm_deg = $&pm"
let openloop_db = 20 * log10({$voltage_plot}.openloop_10k)
let openloop_300k_db = 20 * log10({$voltage_plot}.openloop_300k)
echo "preamp_open_loop_db = $&openloop_db"
echo "preamp_open_loop_300k_db = $&openloop_300k_db"

* shaper: voltage then current injection
alter @vshaper[acmag] = 1
ac dec 40 1k 2g
set voltage_plot = $curplot
let tv = -v(out) / v(feedback)
alter @vshaper[acmag] = 0
alter @ishaper[acmag] = 1
ac dec 40 1k 2g
alter @ishaper[acmag] = 0
let ib = -i(vshaper)
let ti = (1 - ib) / ib
let loopgain = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let magnitude = abs(loopgain)
let phase = cph(loopgain) * 180 / pi
meas ac crossover when magnitude=1 fall=1
meas ac phase_at find phase at=crossover
let pm = 180 + phase_at
let crossover_mhz = crossover / 1e6
echo "shaper_crossover_mhz = $&crossover_mhz"
echo "shaper_pm_deg = $&pm"

* local loops: voltage then current injection at the opened gate, with settle low (operation)
* and high (reset, filters bypassed). Every unity crossing is taken and the worst one sets the
* loop's margin; a loop that crosses more than once or never also prints its gain margin.
set worst = 1000
set unusable = $copies_differ
let settle_high = @vsupply[dc]
set settle_level = "$&settle_high"
foreach state 0 1
  if $state = 1
    alter @vsettle[dc] = $settle_level
    set tag = "_settle"
  else
    set tag = ""
  end
foreach cut fold_boost load_boost sink_replica shaper_mirror dac_pbias dac_nbias comparator_cm
  alter @v{$cut}[acmag] = 1
  ac dec 40 1k 2g
  set voltage_plot = $curplot
  let tv = (1 - v(gate_{$cut})) / v(gate_{$cut})
  alter @v{$cut}[acmag] = 0
  alter @i{$cut}[acmag] = 1
  ac dec 40 1k 2g
  alter @i{$cut}[acmag] = 0
  let ib = -i(v{$cut})
  let ti = (1 - ib) / ib
  let loopgain = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  let gain = db(loopgain)
  let phase = cph(loopgain) * 180 / pi
  let logf = log10(real(frequency))
  let n = length(gain)
  let low_db = gain[0]
  let low_phase = phase[0]
  let top_db = gain[n - 1]

  * counterclockwise turns of 1 + T about the origin, both signs of frequency
  let turns = cph(1 + loopgain) * 180 / pi
  let encirclements = floor((turns[n - 1] - turns[0]) / 180 + 0.5)

  * unity crossings
  let crossings = 0
  let pm = 1000
  let fc = 0
  let k = 1
  while k < n
    if (gain[k - 1] > 0 & gain[k] <= 0) | (gain[k - 1] <= 0 & gain[k] > 0)
      let share = gain[k - 1] / (gain[k - 1] - gain[k])
      let margin = 180 + phase[k - 1] + share * (phase[k] - phase[k - 1])
      * with encirclements the continuous phase has turned past -1, so take the distance to it
      if encirclements ne 0
        let margin = 180 - abs(margin - 180 - 360 * floor(margin / 360))
      end
      let crossings = crossings + 1
      if margin < pm
        let pm = margin
        let fc = 10 ^ (logf[k - 1] + share * (logf[k] - logf[k - 1])) / 1e6
      end
    end
    let k = k + 1
  end

  * gain margin at the -180 degree crossings
  let phase_crossings = 0
  let gm = 1000
  let k = 1
  while k < n
    let a = phase[k - 1] + 180 - 360 * floor((phase[k - 1] + 360) / 360)
    let b = phase[k] + 180 - 360 * floor((phase[k] + 360) / 360)
    if (a > 0 & b <= 0 & a - b < 180) | (a <= 0 & b > 0 & b - a < 180)
      let share = a / (a - b)
      let margin = -(gain[k - 1] + share * (gain[k] - gain[k - 1]))
      let phase_crossings = phase_crossings + 1
      if margin < gm
        let gm = margin
      end
    end
    let k = k + 1
  end

  echo "{$cut}{$tag}_loop_gain_1k_db = $&low_db"
  echo "{$cut}{$tag}_crossings = $&crossings"
  echo "{$cut}{$tag}_encirclements = $&encirclements"
  if crossings > 0
    echo "{$cut}{$tag}_pm_deg = $&pm"
    echo "{$cut}{$tag}_crossover_mhz = $&fc"
    if pm < $worst
      set worst = "$&pm"
    end
  else
    echo "{$cut}{$tag}: no unity-gain crossing from 1 kHz to 2 GHz"
  end
  if crossings ne 1
    if phase_crossings > 0
      echo "{$cut}{$tag}_gain_margin_db = $&gm"
    else
      echo "{$cut}{$tag}: the phase does not reach -180 deg up to 2 GHz"
    end
  end

  * a loop still above unity at 2 GHz, or one that is positive at low frequency, voids the figure
  if top_db > 0
    echo "{$cut}{$tag}: loop gain above unity at 2 GHz, crossover out of the sweep"
    set unusable = 1
  end
  if abs(low_phase) > 90 & low_db > 0
    echo "{$cut}{$tag}: loop gain is negative at 1 kHz, positive feedback"
    set unusable = 1
  end

  * encirclements mean right-half-plane poles in the opened network, and then the sweep alone
  * cannot show stability: the closed loop is kicked at the driving node and must settle
  if encirclements ne 0
    alter @i{$cut}[pulse] = [ 0 100n 0.2u 1n 1n 0.3u 1 ]
    tran 1n 3u 0 1n
    alter @i{$cut}[pulse] = [ 0 0 0.2u 1n 1n 0.3u 1 ]
    let deviation = abs(v(gate_{$cut}) - v(gate_{$cut})[0])
    meas tran kick max deviation from=0.2u to=0.5u
    meas tran late max deviation from=2u to=3u
    let late_pct = 100 * late / kick
    echo "{$cut}{$tag}_kick_residual_pct = $&late_pct"
    if late_pct > 1
      echo "{$cut}{$tag}: the closed loop does not settle after a kick"
      set unusable = 1
    end
  end
end
alter @vsettle[dc] = 0
end

if $unusable = 0
  echo "local_pm_deg = $worst"
end
.endc
.end
