Saprel noise: calibration-mode ENC at 100 pF with 10 nA leakage
.include lib/sensor.spice
.include lib/fixture.spice
.include ../circuits/saprel.spice
.param cdet=100p phys=0 q=4f tpulse=200n vbl=0.4
.option num_threads=1

.control
op
noise v(out) isignal dec 20 10k 300meg 1
setplot noise2
let vrms = onoise_total
print vrms
print all > noise_contributions.txt

* peak per fC from a 4 fC transient in the same deck
save v(out)
tran 0.2n 900n
meas tran base find v(out) at=190n
meas tran peak max v(out) from=200n to=900n
let gain = (peak - base) / 4
let enc = noise2.vrms / gain
let vrms_mv = noise2.vrms * 1000
let gain_mv = gain * 1000
echo "output_noise_mv = $&vrms_mv"
echo "gain_mv_per_fc = $&gain_mv"
echo "enc_fc = $&enc"
.endc
.end
