Saprel linearity: physics-mode peaks from 0.1 to 10 pC at 100 pF
.include lib/sensor.spice
.include lib/fixture.spice
.include ../circuits/saprel.spice
.param cdet=100p phys=1 q=0.1p tpulse=200n vbl=0.4
.option num_threads=1
.save v(out) v(xdut.pre) v(xdut.xpreamp.fold) @m.xcas_probe.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* one finger of the cascode xcas on its own terminal voltages, for its vdsat; the drawn
* preamplifier's devices are renumbered, so xcas itself cannot be asked
ecas_drain cas_drain 0 xdut.pre 0 1
ecas_gate cas_gate 0 xdut.xpreamp.cg 0 1
ecas_source cas_source 0 xdut.xpreamp.fold 0 1
xcas_probe cas_drain cas_gate cas_source 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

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

    * headroom of the cascode xcas, its vds less the model's vdsat, least over the pulse
    let headroom = v(xdut.pre) - v(xdut.xpreamp.fold) - @m.xcas_probe.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    meas tran headroom_min min headroom from=200n to=800n
    meas tran pre_bottom min v(xdut.pre) from=200n to=800n
    let cascode_margin = headroom_min * 1000
    echo "cascode_margin_mv = $&cascode_margin"
    echo "pre_bottom_v = $&pre_bottom"
  end
end
.endc
.end
