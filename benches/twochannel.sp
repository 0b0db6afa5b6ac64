Saprel two channels on one supply: a 10 pC shower in channel A seen in channel B, 100 pF, both modes
.include lib/sensor.spice
.include ../circuits/saprel.spice
.param cdet=100p phys=0 vbl=0.4 shower=10p probe=0 tpulse=200n rwire=0.1 lwire=1n
.option num_threads=1
.save v(out_b) v(vddin) v(vss)

* vdd and the baseline target, one board source each
vsupply supply 0 {vdd}
rsupply supply vdd 0.1
vvbl vbl_source 0 {vbl}
rvbl vbl_source vbl 1k

* vddin and vss reach both channels through one bond wire each
vsupplyin supplyin 0 {vdd}
rsupplyin supplyin vddin_board 0.1
cdecouple vddin_board decouple_esr 1u $ x7r 0603 at the pad
rdecouple decouple_esr 0 10m
rbondin vddin_board vddin_wire {rwire}
lbondin vddin_wire vddin {lwire}
rbondss 0 vss_wire {rwire}
lbondss vss_wire vss {lwire}

* static mode and trim drivers, a 1 kohm resistor per pin
vphys phys_source 0 {phys*vdd}
vlow low_source 0 0
vhigh high_source 0 {vdd}

* channel a, the aggressor
iiref_a vdd iref_a 10u
rphys_a phys_source phys_a 1k
rsettle_a low_source settle_a 1k
rclk_a low_source clk_a 1k
rcode4_a high_source code4_a 1k
rcode3_a low_source code3_a 1k
rcode2_a low_source code2_a 1k
rcode1_a low_source code1_a 1k
rcode0_a low_source code0_a 1k
rhalf_a low_source half_a 1k
xsensor_a in_a 0 sensor cdet={cdet}
isignal_a 0 in_a pulse(0 {shower/10n} {tpulse} 2n 2n 8n 1)
cload_a out_a 0 2p
xchannel_a vdd vddin vss in_a out_a iref_a vbl phys_a clk_a code4_a code3_a code2_a code1_a code0_a half_a
+ settle_a dec_a saprel

* channel b, the quiet one
iiref_b vdd iref_b 10u
rphys_b phys_source phys_b 1k
rsettle_b low_source settle_b 1k
rclk_b low_source clk_b 1k
rcode4_b high_source code4_b 1k
rcode3_b low_source code3_b 1k
rcode2_b low_source code2_b 1k
rcode1_b low_source code1_b 1k
rcode0_b low_source code0_b 1k
rhalf_b low_source half_b 1k
xsensor_b in_b 0 sensor cdet={cdet}
isignal_b 0 in_b pulse(0 {probe/10n} {tpulse} 2n 2n 8n 1)
cload_b out_b 0 2p
xchannel_b vdd vddin vss in_b out_b iref_b vbl phys_b clk_b code4_b code3_b code2_b code1_b code0_b half_b
+ settle_b dec_b saprel

.control
* a failed measure keeps its old value, so each starts from a marker that is checked after it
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

  * the shower into a, b quiet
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
    echo "$mode: shower transient incomplete or a measure of out_b failed"
    set failed = 1
  end
  if vddin_high > 1e29 | vddin_low > 1e29 | vss_high > 1e29 | vss_low > 1e29
    echo "$mode: a measure of vddin or vss failed"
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
  let gain_mv = $gain_value * 1000
  if $failed = 0
    echo "{$mode}_gain_b_mv_per_fc = $&gain_mv"
    echo "{$mode}_neighbour_mv = $&neighbour_mv"
    echo "{$mode}_neighbour_fc = $&neighbour_fc"
    echo "{$mode}_vddin_mv = $&vddin_mv"
    echo "{$mode}_vss_mv = $&vss_mv"
  end
end
.endc
.end
