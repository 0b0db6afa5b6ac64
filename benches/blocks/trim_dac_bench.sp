trim_dac static transfer
.include /tmp/saprel_kit/corner_tt.spice
.include /work/main/circuits/trim_dac.spice
.option num_threads=1 reltol=1e-5 abstol=1e-15 chgtol=1e-18

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ib 10u
vsum sum 0 0.65

* binary count, one code a microsecond, half on from 32 to 33 us at code 0
vc0 c0 0 pulse(0 {vdd} 1u 10n 10n 0.99u 2u)
vc1 c1 0 pulse(0 {vdd} 2u 10n 10n 1.99u 4u)
vc2 c2 0 pulse(0 {vdd} 4u 10n 10n 3.99u 8u)
vc3 c3 0 pulse(0 {vdd} 8u 10n 10n 7.99u 16u)
vc4 c4 0 pulse(0 {vdd} 16u 10n 10n 15.99u 32u)
vhalf h 0 pwl(0 0 32u 0 32.01u {vdd})
xdac vdd vss c4 c3 c2 c1 c0 h sum ib trim_dac

.control
save i(vsum) i(vdd) ib
let rs = 600e3
foreach vs 0.55 0.75 0.65
  alter vsum dc = $vs
  tran 10n 33u
  let iout = vector(32)
  let k = 0
  while k < 32
    let tk = (k + 0.9)*1e-6
    meas tran isum find i(vsum) at=$&tk
    let iout[k] = -isum
    if $vs = 0.65
      let ina = iout[k]*1e9
      echo "code_$&k"_na = $&ina
    end
    let k = k + 1
  end
  let lsb = (iout[31] - iout[0])/31
  let steps = iout[1,31] - iout[0,30]
  let dnl = abs(steps - lsb)*rs*1e3
  let lsb_na = lsb*1e9
  let step_mv = lsb*rs*1e3
  let mid_na = iout[16]*1e9
  let dnl_mv = vecmax(dnl)
  echo "at vsum = $vs V"
  echo "lsb_na = $&lsb_na"
  echo "step_mv = $&step_mv"
  echo "mid_code_na = $&mid_na"
  echo "dnl_max_mv = $&dnl_mv"
end
meas tran ihalf find i(vsum) at=32.9u
let half_na = (ihalf + iout[0])*1e9
let half_lsb = half_na/lsb_na
meas tran idd find i(vdd) at=16.9u
meas tran vib find v(ib) at=16.9u
let supply_ua = -idd*1e6
echo "half_cell_na = $&half_na"
echo "half_cell_lsb = $&half_lsb"
echo "ib_v = $&vib"
echo "supply_ua = $&supply_ua"
.endc
.end
