Saprel linearity: physics-mode peaks from 0.1 to 10 pC at 100 pF
.include lib/sensor.spice
.include lib/fixture.spice
.include ../circuits/saprel.spice
.param cdet=100p phys=1 q=0.1p tpulse=200n vbl=0.4
.option num_threads=1
.save v(out)

.control
* one transient a charge; scripts/linefit.py fits the line to the table
echo "charge_pc peak_v" > linearity_peaks.txt
foreach charge 0.1 0.2 0.5 1 2 5 10
  alterparam q = {$charge * 1e-12}
  reset
  tran 0.5n 800n
  meas tran base find v(out) at=190n
  meas tran peak max v(out) from=200n to=800n
  let amplitude = peak - base
  echo "$charge $&amplitude" >> linearity_peaks.txt
  if $charge = 10
    echo "peak_10pc_v = $&amplitude"
  end
end
.endc
.end
