Saprel startup: input node before reset release, supplies and reference ramped, settle held high
.include lib/sensor.spice
.include ../circuits/saprel.spice
.param cdet=10p ileak=0 phys=0 vbl=0.4
.option num_threads=1 reltol=1e-4
.save v(in) v(settle)

* supply and reference ramp up together, as in the channel bench
vsupply supply 0 dc {vdd} pwl(0 0 2u {vdd})
rsupply supply vdd 0.1
vsupplyin supplyin 0 dc {vdd} pwl(0 0 2u {vdd})
rsupplyin supplyin vddin 0.1
iiref vdd iref dc 10u pwl(0 0 2u 10u)
vvbl vbl_source 0 {vbl}
rvbl vbl_source vbl 1k
vphys phys_source 0 {phys*vdd}
rphys phys_source phys 1k

* the logic in reset: settle high and the dac at its reset code, all following the supply, settle
* falling at 30 us; 1 kohm stands for the drive of the logic's output cells
vsettle settle_source 0 pwl(0 0 2u {vdd} 30u {vdd} 30.005u 0)
rsettle settle_source settle 1k
vcode4 code4_source 0 pwl(0 0 2u {vdd})
rcode4 code4_source code4 1k
vlow low_source 0 0
rlow low_source low 1k
vclk clk_source 0 0
rclk clk_source clk 1k

xsensor in 0 sensor cdet={cdet} ileak={ileak}
cload out 0 2p

xdut vdd vddin 0 in out iref vbl phys clk code4 low low low low low settle dec saprel

.control
* 10 pf with no leakage, then 100 pf with 10 na
foreach case 1 2
  if $case = 2
    alterparam cdet = 100p
    alterparam ileak = 10n
    reset
  end
  tran 10n 30.2u 0 20n
  meas tran in_25 find v(in) at=25u
  meas tran in_30 find v(in) at=30u
  let drift = abs(in_30 - in_25) * 1000
  if $case = 1
    echo "in_drift_10p_no_leakage_mv = $&drift"
  else
    echo "in_drift_100p_10na_mv = $&drift"
  end
  set drift_{$case} = "$&drift"
end
if $drift_2 > $drift_1
  echo "in_drift_before_release_mv = $drift_2"
else
  echo "in_drift_before_release_mv = $drift_1"
end
.endc
.end
