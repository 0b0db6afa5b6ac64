Saprel calrange: calibration-mode peak against charge, beside the line through the 4 fC gain
.include lib/sensor.spice
.include lib/fixture.spice
.include ../circuits/saprel.spice
.param cdet=100p phys=0 qfc=4 tpulse=200n vbl=0.4
.param q={qfc*1f}
.option num_threads=1
.save v(out)

.control
* the range is the largest charge before the first one whose peak leaves the line by 1 %, found by
* linear interpolation of the deviation between the last charge inside and the first outside; a
* sweep that never leaves the line prints its largest charge
set limit = 1
set gain = 0
set range = 0
set previous_charge = 0
set previous_deviation = 0
set open = 1
foreach charge 4 25 50 75 100 125 150 175 200 250 300 400
  alterparam qfc = $charge
  reset
  tran 0.2n 700n
  meas tran base find v(out) at=190n
  meas tran top max v(out) from=200n to=700n
  let height = top - base
  if $charge = 4
    let unit_gain = height / 4
    set gain = "$&unit_gain"
  end
  let deviation = 100 * (height / ($charge * $gain) - 1)
  echo "deviation_{$charge}fc_pct = $&deviation"
  let outside = abs(deviation) gt $limit
  if $open = 1
    if outside
      let crossing = $previous_charge + ($charge - $previous_charge) * ($limit - abs($previous_deviation)) / (abs(deviation) - abs($previous_deviation))
      set range = "$&crossing"
      set open = 0
    else
      set range = $charge
      set previous_charge = $charge
      set previous_deviation = "$&deviation"
    end
  end
end
let gain_mv = 1000 * $gain
echo "gain_mv_per_fc = $&gain_mv"
echo "range_fc = $range"
.endc
.end
