Design review
=============

The plan was reviewed against the specification before the circuits were built, and a second
review added the trim-noise case (N1). Each row gives the failing case found in the plan, its
severity, what the design does about it, and the bench or run that shows the result. Figures are
from the schematic, in the whole ``signoff run`` of ``signoff/saprel.toml`` unless a development
run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 22 10 33 30

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and result
   * - R1
     - At ss, 0 C, 1.62 V a 10 pC physics pulse pulls pre below the NMOS cascode's saturation;
       a follower at pre made the headroom worse.
     - fails phys_linearity
     - No follower; pre is the core node. Low-threshold input device (in at 1.03 V at ss_cold),
       folding node at 0.33 V, Cf_phys 20 pF.
     - linearity bench at ss_cold: 0.26 %. The cascode's Vds less Vdsat at the bottom of the
       swing is not printed yet, and the crossing with the capacitors low at 1.62 V was not run.
   * - R2
     - In calibration the strip charges through 1 MOhm and takes over 100 us after power-up.
     - fails trim_error, function
     - trim_sar holds settle high during reset, which selects the physics feedback; the large
       bias filters are bypassed while settle is high.
     - project row input_settled: change of in over the 5 us before release 0 mV (tt),
       0.63 mV (ss_cold), 0 mV (ff_hot), at 100 pF and 10 nA. The 10 pF and 0 nA cases were not
       run.
   * - R3
     - Finite gain detunes the pole-zero cancellation by Ct/(A Cf).
     - fails recovery_cal
     - Gain-boosted NMOS and PMOS cascodes; open-loop gain 90 dB (tt), 91 dB (ss_cold),
       83 dB (ff_hot) in a development run of the preamplifier with the pole-zero load.
     - recovery bench: physics mode met everywhere; calibration mode missed (see R9). The
       fitted decay beside Rpz Cpz is not printed yet.
   * - R4
     - The locked RC corners move the shaping constant by 27 %.
     - no margin on recovery and enc
     - Shaping constant near 65 ns; ENC closed at ff_hot.
     - recovery bench at ss_cold, physics 0.34 %; noise bench at ff_hot, 0.499 fC (met by
       1 fC in 500). The 2-bit constant setting of the plan is not built.
   * - R5
     - A slow preamplifier lowers the peak and delays it; the model misses it.
     - fails model_cal
     - Calibration crossover at 100 pF 15.0 MHz (tt), 18.2 MHz (ss_cold), 9.2 MHz (ff_hot),
       short of the plan's 16 MHz at tt and ff_hot.
     - loop bench prints preamp_crossover_mhz. The model is not built, so the model rows do not
       run yet.
   * - R6
     - A truncating search leaves up to one LSB.
     - fails trim_error
     - Half-LSB cell on during the search only.
     - channel bench, 20 seeds: worst trim error 2.98 mV.
   * - R7
     - A transmission gate at in grows to kilohms at ss_cold and detunes the physics loop.
     - fails preamp_pm, recovery_phys
     - Single PMOS switch on the in side, regular threshold (the low-threshold one leaked
       1.5 nA at ff_hot and shunted Rf). It measures 60 Ohm at ss_cold, above the plan's 30 Ohm;
       the pre side has no switch.
     - loop bench, physics at 10 pF: 84.6 deg at ss_cold; recovery_phys met at every corner.
   * - R8
     - The folding sink's noise was under-counted.
     - no margin on enc and function
     - Sinks at 0.33 V with 0.1 V of source degeneration, long channels, filtered gates; the
       gain-boost amplifiers use large, low-noise devices.
     - noise bench: enc 0.440, 0.404, 0.499 fC. Each device's share was taken in development
       runs (at tt: input device 0.52 mV, sinks 0.46 mV, folded boost 0.49 mV, shaper 0.38 mV,
       DAC 0.33 mV of 1.24 mV); the noise bench does not print the shares yet. mip_snr at ff_hot is
       7.39 and the function row is open.
   * - R9
     - The clamp never engages at ss_cold because pre reaches its floor first.
     - fails recovery_cal
     - Not fixed. The clamp engages near 0.6 V of swing at tt; three designs with an earlier
       threshold were tried (design notes, calibration clamp).
     - recovery bench, calibration: 0.07 % and 1.75 % at tt, 6.8 % and 33.7 % at ss_cold,
       9.2 % and 8.0 % at ff_hot, for 10 pF and 100 pF. Open in the pending list.
   * - N1
     - Every comparator decision samples the channel's output noise (about 1 mV rms at
       calibration gain), which a noiseless transient cannot show, and the trim budget had no
       line for it.
     - fails trim_error in silicon
     - The comparator's input passes through a 20 kOhm, 1 pF filter; the channel bench takes the
       noise at the filtered input from .noise at the trimmed code and adds 2.5 times its rms to
       the trim error.
     - project row trim_with_noise, 20 seeds at tt: worst 4.96 mV against 5 mV (decision noise
       about 0.77 mV rms, an upper bound since the preamplifier stage's second pole is left out).
