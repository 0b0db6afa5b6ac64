Saprel model: the whole channel at 100 pF, one calibration and one physics pulse, for the model's comparison
.include lib/sensor.spice
.include lib/fixture.spice
.include ../circuits/saprel.spice
.param cdet=100p phys=0 q=4f tpulse=200n vbl=0.4
.option num_threads=1
.save v(out)

.control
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
  tran 0.1n 1u 0 0.2n
  linearize v(out)
  wrdata model_channel_{$mode}.txt v(out)
  echo "{$mode}_charge_fc = $charge_fc"
end
.endc
.end
