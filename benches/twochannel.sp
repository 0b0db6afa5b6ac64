Saprel two channels on one supply: a 10 pC shower in channel A seen in channel B, 100 pF, both modes
.include lib/sensor.spice
.include ../circuits/saprel.spice
.param cdet=100p phys=0 vbl=0.4 shower=10p probe=0 tpulse=200n rwire=0.1 lwire=1n scale=1
.option num_threads=1
.save v(out_b) v(vddin) v(vss)

* vdd and the baseline target, one board source each
vsupply supply 0 {vdd}
rsupply supply vdd 0.1
vvbl vbl_source 0 {vbl}
rvbl vbl_source vbl 1k

* vddin and vss reach both channels through one bond wire each, scaled down for the smaller case
vsupplyin supplyin 0 {vdd}
rsupplyin supplyin vddin_board 0.1
cdecouple vddin_board decouple_esr 1u $ x7r 0603 at the pad
rdecouple decouple_esr 0 10m
rbondin vddin_board vddin_wire {rwire*scale}
lbondin vddin_wire vddin {lwire*scale}
rbondss 0 vss_wire {rwire*scale}
lbondss vss_wire vss {lwire*scale}

* static mode and trim drivers
vphys phys_source 0 {phys*vdd}
vlow low_source 0 0
vhigh high_source 0 {vdd}

* a channel with its own reference current, 1 kohm drivers at the reset code, strip and sampling load
.subckt strip_channel vdd vddin vss vbl phys_source low_source high_source out charge=0 cdet=100p tpulse=200n
iiref vdd iref 10u
rphys phys_source phys 1k
rsettle low_source settle 1k
rclk low_source clk 1k
rcode4 high_source code4 1k
rcode3 low_source code3 1k
rcode2 low_source code2 1k
rcode1 low_source code1 1k
rcode0 low_source code0 1k
rhalf low_source half 1k
xsensor in 0 sensor cdet={cdet}
isignal 0 in pulse(0 {charge/10n} {tpulse} 2n 2n 8n 1)
cload out 0 2p
xchannel vdd vddin vss in out iref vbl phys clk code4 code3 code2 code1 code0 half settle dec saprel
.ends

* channel a takes the shower, channel b is the quiet one
xchannel_a vdd vddin vss vbl phys_source low_source high_source out_a strip_channel charge={shower} cdet={cdet} tpulse={tpulse}
xchannel_b vdd vddin vss vbl phys_source low_source high_source out_b strip_channel charge={probe} cdet={cdet} tpulse={tpulse}

* the comparators' output latches start resolved, since the operating point leaves them at mid-rail
* and their fall near 35 ns would ring the shared wires and move b by about 0.5 mV until 500 ns
.ic v(xchannel_a.xchannel.xcomp.q)={vdd} v(xchannel_a.xchannel.xcomp.qb)=0
.ic v(xchannel_b.xchannel.xcomp.q)={vdd} v(xchannel_b.xchannel.xcomp.qb)=0

.control
* a failed measure keeps its old value, so each starts from a marker that is checked after it
set small_scale = 0.1
foreach state 0 1
  alterparam phys=$state
  if $state = 1
    set mode = phys
    set probe_fc = 100
  else
    set mode = cal
    set probe_fc = 4
  end
  set failed = 0

  * gain of b from a small pulse into b alone
  alterparam scale=1
  alterparam shower=0
  alterparam probe={$probe_fc}f
  reset
  tran 0.5n 800n
  let base = 1e30
  let peak = 1e30
  meas tran base find v(out_b) at=190n
  meas tran peak max v(out_b) from=200n to=800n
  if time[length(time) - 1] < 799n | base > 1e29 | peak > 1e29
    echo "$mode: gain transient incomplete or a measure failed"
    set failed = 1
  end
  let gain = (peak - base) / $probe_fc
  set gain_value = "$&gain"
  let gain_mv = $gain_value * 1000
  if $failed = 0
    echo "{$mode}_gain_b_mv_per_fc = $&gain_mv"
  end

  * the shower into a, b quiet, on the full wires and then on the smaller ones
  foreach smaller 0 1
    if $smaller = 1
      alterparam scale=$small_scale
      set case = {$mode}_small
    else
      alterparam scale=1
      set case = $mode
    end
    alterparam shower=10p
    alterparam probe=0
    reset
    tran 0.5n 2.2u
    let base = 1e30
    let high = 1e30
    let low = 1e30
    let vddin_high = 1e30
    let vddin_low = 1e30
    let vss_high = 1e30
    let vss_low = 1e30
    meas tran base find v(out_b) at=190n
    meas tran high max v(out_b) from=200n to=2.2u
    meas tran low min v(out_b) from=200n to=2.2u
    meas tran vddin_high max v(vddin) from=200n to=2.2u
    meas tran vddin_low min v(vddin) from=200n to=2.2u
    meas tran vss_high max v(vss) from=200n to=2.2u
    meas tran vss_low min v(vss) from=200n to=2.2u
    if time[length(time) - 1] < 2.199u | base > 1e29 | high > 1e29 | low > 1e29
      echo "$case: shower transient incomplete or a measure of out_b failed"
      set failed = 1
    end
    if vddin_high > 1e29 | vddin_low > 1e29 | vss_high > 1e29 | vss_low > 1e29
      echo "$case: a measure of vddin or vss failed"
      set failed = 1
    end

    let excursion = high - base
    if abs(low - base) > abs(high - base)
      let excursion = low - base
    end
    let neighbour_mv = excursion * 1000
    let neighbour_fc = abs(excursion) / $gain_value
    let vddin_mv = (vddin_high - vddin_low) * 1000
    let vss_mv = (vss_high - vss_low) * 1000
    if $failed = 0
      echo "{$case}_neighbour_mv = $&neighbour_mv"
      echo "{$case}_neighbour_fc = $&neighbour_fc"
      echo "{$case}_vddin_mv = $&vddin_mv"
      echo "{$case}_vss_mv = $&vss_mv"
    end
  end
end
.endc
.end
