Saprel decay: preamplifier decay after a small pulse in each mode, beside Rpz Cpz of the pole-zero network
.include lib/sensor.spice
.include lib/fixture.spice
.include lib/pz_network.spice
.include ../circuits/saprel.spice
.param cdet=10p phys=0 q=20f tpulse=200n vbl=0.4
.option num_threads=1 reltol=1e-5
.save v(xdut.pre) i(vzero) v(in) v(vdd) v(xdut.xpreamp.pl)

* the drawn Rpz and Cpz, in a second preamplifier with its amplifier off, driven at pre with the
* zero node held at ground, so that the current in vzero is the transfer admittance 1/Rpz + s Cpz
* of the drawn network, its wiring to pre and to the nets that follow pre included
xpz_alone drive pz_zero 0 pz_network
vdrive drive 0 dc 0 ac 1
vzero pz_zero 0 0

.control
* rpz cpz at 10 khz; at 318 khz it differs by 0.01 %
ac lin 1 10k 10k
let admittance = i(vzero)
let rpz_kohm = 1e-3 / real(admittance)
let cpz_pf = 1e12 * imag(admittance) / (2 * pi * 10e3)
let rpz_cpz_ns = rpz_kohm * cpz_pf
echo "rpz_kohm = $&rpz_kohm"
echo "cpz_pf = $&cpz_pf"
echo "rpz_cpz_ns = $&rpz_cpz_ns"
set reference = "$&rpz_cpz_ns"

* overload path at rest, calibration mode
op
let leakage = 1e12 * (abs(@m.xdut.xpreamp.xon.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xpreamp.xop.msky130_fd_pr__pfet_01v8_lvt[id]))
echo "overload_leakage_pa = $&leakage"
let in_level = v(in)
echo "in_level_v = $&in_level"
let load_drop = v(vdd) - v(xdut.xpreamp.pl)
echo "load_source_drop_v = $&load_drop"

* decay of pre, a straight line fitted to its logarithm from 150 ns to 1.65 us after the pulse
* (samples 700 to 3700 of the 0.5 ns grid); 20 fC in calibration and 0.8 pC in physics mode keep
* pre within 40 mV, far from the overload path, and a fit off by more than 1 % rms voids the figure
set worst = 0
set bad_fit = 0
foreach state 0 1
  alterparam phys = $state
  if $state = 1
    set mode = phys
    alterparam q = 0.8p
  else
    set mode = cal
    alterparam q = 20f
  end
  foreach c 10p 100p
    alterparam cdet = $c
    reset
    tran 0.5n 1.9u 0 1n
    meas tran base find v(xdut.pre) at=190n
    set baseline = "$&base"
    linearize v(xdut.pre)
    let t = time[700,3700]
    let y = ln($baseline - v(xdut.pre)[700,3700])
    let tm = mean(t)
    let ym = mean(y)
    let slope = mean((t - tm) * (y - ym)) / mean((t - tm) * (t - tm))
    let decay = -1e9 / slope
    let fit = ym + slope * (t - tm)
    let residual = 100 * sqrt(mean((y - fit) * (y - fit)))
    let mismatch = 100 * (decay - $reference) / $reference
    echo "decay_{$mode}_{$c}_ns = $&decay"
    echo "fit_residual_{$mode}_{$c}_pct = $&residual"
    echo "pz_mismatch_{$mode}_{$c}_pct = $&mismatch"
    if residual > 1
      set bad_fit = 1
    end
    if abs(mismatch) > $worst
      let worst_abs = abs(mismatch)
      set worst = "$&worst_abs"
    end
  end
end
if $bad_fit = 0
  echo "pz_mismatch_pct = $worst"
end
.endc
.end
