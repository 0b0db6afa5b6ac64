Design review
=============

The plan was reviewed against the specification before the circuits were built, and a second
review added the trim-noise case (N1). Cases C1 to C8 come from a review of the first cut, and
A1 to A4 from a review, by reading and short runs, of the change that gave the input devices a
supply port of their own and a cascode. D1 to D3 come from a review of the whole channel once the
specification was built (overload, two channels on one supply, the pole-zero match on the drawn
feedback), and E2 to E5 from a review of the overload scheme (overload at every charge and sign,
the calibration range, figures that the change left behind). Each row gives the failing case found
in the plan, its severity, what the design does about it, and the bench or run that shows the
result. Figures of R and N rows are from the schematic of the first cut; figures of C and A rows
are from the whole ``signoff run`` of ``signoff/saprel.toml`` with the extracted preamplifier and
the other blocks as schematics, unless a development run is named. Figures of D and E rows named
"the run of bbc41da" are from the whole run that ``.ci/run`` made on a clean clone of that commit.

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
       swing is printed as cascode_margin_mv (C6); at the crossing with the passives low at ss, 1.62 V,
       0 C the linearity is 0.62 % (crossings table).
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
   * - C1
     - At ff_hot the input devices carried 17 % of the output noise power, the two boost
       amplifiers 37 %, the folding sinks 22 %; enc was 0.499 fC and mip_snr 7.39.
     - fails function, no margin on enc
     - Input cascode, so the folding-node boost no longer sees the input devices' conductance;
       load source 0.16 V from vdd; output buffer Miller capacitor 1 pF, which takes the shaper's
       wideband noise out.
     - noise bench prints each group's share at every corner. ff_hot: input 25 %, sinks 22 %; enc
       0.389, 0.354, 0.450 fC and mip_snr 10.3, 11.3, 8.90 (tt, ss_cold, ff_hot). The aim of 40 %
       for the input device at tt is not reached (24 %); the sinks, pole-zero and shaper
       resistors and the DAC carry the rest.
   * - C2
     - The input devices' sources sat at vdd, so a 1 mV step on vdd gave 100 fC at the input.
     - fails in a system with any supply noise
     - Port vddin for the input devices, their cascode bias, the in-side switch's well and gate
       drive and the baseline replica; the DAC's PMOS gate filter to vdd.
     - supply bench, project row supply_vdd_step: 0.093, 0.088, 0.107 fC for 1 mV behind 0.5 Ohm
       and 2 nH. vddin itself gives 100 fC per mV, and a density of 1.37, 1.32, 1.51 nV per root Hz
       on it equals the channel's own noise. A vss step gives 2.2 fC per mV, printed only.
   * - C3
     - The comparator kept clocking after done and kicked out at every clock edge.
     - spurious output on every sample
     - trim_sar gates the latch clock with done (latch_clk).
     - project row clock_feedthrough: 1.33, 5.21, 0.17 uV.
   * - C4
     - The boost, bias and comparator loops inside the blocks had no stability figure.
     - fails local_loops_pm
     - DAC diode loop: 5 pF at pdrain. Comparator common-mode loop: the load capacitors' bottom
       plates moved from vss to the loads' gate (cm). Boost loops on the extraction: 2 pF from pc
       to vdd and Ccg raised to 1.8 pF, drawn in the load capacitor cell.
     - loop bench, seven loops each opened at one gate, worst of the four modes and strips:
       local_loops_pm 61.8, 52.8, 60.8 deg (tt, ss_cold, ff_hot),
       met; over both modes and strips 59.9, 52.8, 59.5 deg. Worst loops: sink replica with settle
       high 52.8 deg, fold boost 59.5 deg, comparator 62.0 deg, load boost 65.3 deg.
   * - C5
     - DAC step 4.75 mV, half cell off 0.5 LSB, DNL never run, trim read before out settled,
       trim_with_noise 4.96 mV.
     - no margin on trim_error
     - Ratio 46 with larger reference fingers, half cell at 0.88 um, trim read at the operating
       point of the final code, two idle clocks after settle falls, comparator pair at four times
       the area, comparator input filter raised from 8 to 12 kOhm (about 60 ns) for less
       decision noise.
     - dac bench: step 4.07, 4.10, 3.93 mV, 3.84 to 4.30 mV over 20 seeds; DNL at most 0.17 LSB;
       half cell 0.50, 0.49, 0.52 LSB. trim_with_noise 3.80 mV worst over
       20 seeds, so 1.20 mV of margin.
   * - C6
     - Promised figures not printed: open-loop gain, cascode margin at 10 pC (R1), decay beside
       Rpz Cpz (R3), start-up at 10 pF with no leakage (R2).
     - unshown budgets
     - Printed.
     - loop bench preamp_open_loop_db; linearity bench cascode_margin_mv 405, 146, 667 mV; decay
       bench 13 to 16 % longer than Rpz Cpz (stretch row pz_decay_match, missed); startup bench
       0, 0.65, 0 mV.
   * - C7
     - A change of phys while running gives a rail-to-rail false pulse, and Cc's bottom plate
       recharged through a weak pull-up only.
     - fails recovery after a mode change
     - Cc's plate is held at vddin in physics mode and, since the overload change (E2), Cc is
       shorted in calibration mode, so its charge moves only at settle's edges. trim_sar takes the
       mode request through a two-flop synchroniser, raises settle and drops done on a change,
       applies phys one clock later, holds settle for five clocks and trims again as after reset,
       so that the feedback switches move only at settle's edges while done is low.
     - mode bench, 100 pF, 10 nA, tt, ss_cold, ff_hot, in the run of bbc41da: baseline error after
       the new trim 1.98, 1.36, 0.43 mV (to physics) and 1.23, 0.10, 0.09 mV (to calibration); out
       within 0.30 mV of its level from 0.5 to 30 us after done. Within the first 0.5 us after done out still
       moves by 2.5 to 8.3 mV while it reaches the last code (design notes).
   * - C8
     - The baseline reference left -19 to -32 mV at the reset code before mismatch.
     - half the trim range spent
     - Replica drain held 0.3 V below vddin by a cascode, closed by a follower; 17 kOhm on the
       DAC's mid-code source; untrimmed figure taken after settle falls.
     - channel bench untrimmed_error_mv +3.2, +4.5, +0.4 mV with no mismatch, the leakage term
       of about 5 mV included; spread 8.5 mV sigma over 20 seeds.
   * - A1
     - At ss_cold the PMOS-only bypass of the new input-cascode gate filter was off, and in
       drifted 18.6 mV before reset was released.
     - fails input_settled
     - Transmission-gate bypass.
     - startup bench and input_settled: 0.65 mV at ss_cold.
   * - A2
     - With vddin 10 us late or early against vdd, in still drifts by hundreds of mV at 30 us.
     - fails the power-up sequence
     - None in the circuit; both supplies must be up before rst_n rises, which the README states.
     - not covered by a bench.
   * - A3
     - Calibration open-loop gain 82 dB at ss_cold, below the plan's 85 dB.
     - detunes the pole-zero cancellation
     - Not traced.
     - loop bench preamp_open_loop_db; recovery_cal stays open.
   * - A4
     - Calibration crossover at 100 pF near 11 to 13 MHz, below the plan's 16 MHz, once pre has
       1.3 pF for the 10 pF phase margin.
     - slower peak (peaking stretch row, model_cal)
     - None; recorded.
     - loop bench preamp_crossover_mhz.
   * - D1
     - A 10 pC shower in calibration mode takes the preamplifier out of its loop: the fold boost
       drives cg to the supply, xcas becomes a closed switch, pc pins at 0 V and ccb rises above
       vdd, and the first clamp drains in on a node that nothing controls (22 to 34 % left at
       700 ns at ss_cold and ff_hot).
     - fails recovery_cal; blinds the channel for 1 to 2.5 us
     - An overload path between in and pre that conducts both ways on fixed replica levels (forward
       NMOS on when pre falls below 0.6 V, reverse PMOS on when pre rises 0.3 V above in), parked
       off in physics mode, and a fold limit that takes the input devices' current from vddin once
       cg rises 0.25 V above its rest level. The clamp is removed.
     - recovery bench in the clean-clone run of fe91df7: recovery_cal 0.007 and 0.117 % at tt,
       0.270 and 0.416 % at ss_cold, 0.294 and 0.012 % at ff_hot (10 and 100 pF, extracted); the
       fault that draws the forward threshold resistor too short fails recovery_cal. The first
       clamp's failure was reproduced on its extraction with internal nodes saved (design notes).
       ccb's rise above vdd that this scheme left is fixed under E2 and E3.
   * - D2
     - Two channels on one vddin and one vss bond wire (0.1 Ohm, 1 nH), vdd and vbl shared: a
       10 pC shower in one channel moves the other by about 15 fC in calibration mode and 43 fC in
       physics mode.
     - fake hits beside every shower, correlated errors between pads
     - 6 pF at the middle of the baseline reference's Rs copy keeps vbl kicks out of vref; the fold
       limit holds most of vddin's current through a shower; Cc's plate on vddin keeps the charge
       that Cc carries in physics mode off vddin's wire. The coupling left is the aggressor's
       vddin current in calibration mode (design notes, three attempts).
     - two-channel bench in the run of bbc41da: neighbour_cal 5.52, 5.78 and 4.49 fC (tt,
       ss_cold, ff_hot), open in the pending list after three attempts (design notes);
       neighbour_phys 6.06, 4.74 and 7.40 fC, met; with 0.01 Ohm and 0.1 nH (neighbour_cal_small,
       neighbour_phys_small, printed) 1.92, 1.92 and 1.52 fC and 5.92, 4.58 and 7.29 fC, which the
       datasheet states as the largest impedance that channels may share. Open.
   * - D3
     - The pole-zero network matched a schematic Cf; on the extraction the calibration decay was 13
       to 15 % longer than Rpz Cpz.
     - fails recovery_cal; each MIP carries a tail into the next bunch
     - Cf_phys (160 units) and Cpz (4 units) drawn of Cf's 7.8 um unit in one array with Cf, Rpz
       (20 units) beside Rf, so that Cpz's wiring copies Cf's; Rpz and the physics resistor
       lengthened for the overload devices' wiring on fb, which zero lacks; Cc cut to 41 pF and a
       conductance at pre in calibration mode (under E3), which take the dependence of the decay on
       the strip out of both modes.
     - decay bench in the run of bbc41da: pz_decay_match 0.72, 0.84 and 0.82 % (tt, ss_cold,
       ff_hot, worst of both modes at 10 and 100 pF, extracted), now a binding row; recovery_cal
       at most 0.75 % and recovery_phys at most 0.57 %, pole_zero_mismatch at most 0.16 % over 20
       seeds. Fixed.
   * - E2
     - 3 pC in calibration mode at ss_cold, 100 pF: the forward path drains in 7 mV below rest, pre
       rises past the load cascode to 1.50 V, pc pins at -5 mV and ccb reaches 2.13 V; 13 % is left
       at 700 ns. Only 10 pC was tested.
     - fails recovery at medium charges; ccb above vdd forward-biases its switch's junction
     - A reverse path that catches the overshoot inside the loop (under E3), and Cc shorted in
       calibration mode so that its plate follows pre instead of hanging on a pull-up to the supply.
       The forward path is unchanged; a 4 um device overshot less but left 2.1 % after
       10 pC at ff_hot (design notes, attempts 1 to 3).
     - overload bench in the run of bbc41da, 0.5 to 10 pC at 10 and 100 pF: recovery_cal_charges at
       most 0.11, 0.75 and 0.30 % (tt, ss_cold, ff_hot); overload_pc_floor at least 482, 220 and
       762 mV; overload_ccb 0 mV in every case; dead time 254 to 691 ns (overload_dead_time,
       printed); the overload fault still fails recovery_cal. Fixed.
   * - E3
     - The reverse path's threshold sat 0.3 V above in, above pre's ceiling at tt and ff_hot, and its
       1/2 um device was weak; -1 pC at tt left 48 % at 700 ns with pc pinned and ccb 0.44 V above
       vdd.
     - fails recovery after a negative charge
     - A comparator of pre against in (an NMOS pair with a 2:1 mirror, so about 25 mV) closes a
       20 um low-threshold PMOS from pre to in; the in side sees fb through 1 MOhm and 2.5 pF so
       that the pair puts no signal-dependent capacitance across Cf; parked in physics mode. The
       Cc short changed the amplifier's phase at the decay, so 3 Rf units from Cc's plate to vddin
       load pre in calibration mode and keep the decay independent of the strip.
     - overload bench in the run of bbc41da, -0.3 and -1 pC: recovery_cal_negative at most 0.11,
       0.89 and 0.10 %; pc and ccb as under E2; overload_leakage 0.00004, 7.3 and 6.2 pA. Fixed.
   * - E4
     - The forward path's threshold sits 0.30 V below pre's rest at ss_cold, so the calibration
       gain falls 1.9 % at 160 fC at 100 pF; neither the datasheet nor the model said so.
     - calibration-mode amplitudes above about 100 fC read low
     - Calibration-range bench and row (the largest charge within 1 % of the line through the 4 fC
       gain). The bench also showed the gain rising with charge, by the comparator pair's
       capacitance and the load cascode's room at ff_hot, mended by the pair's filter and a 13 kOhm
       load reference (design notes). The model does not carry the limit yet.
     - calrange bench in the run of bbc41da: cal_range 311, 129 and 281 fC at the worst strip (tt,
       ss_cold, ff_hot; at ss_cold the forward path sets it, elsewhere at least 280 fC); the
       datasheet gives the range per corner. Fixed, except for the model.
   * - E5
     - Figures left behind by the overload change: 79 to 82 dB of open-loop gain, 24.7 kOhm for the
       physics resistor, the load source 0.12 V below vdd, in at 1.03 V at ss_cold, and no word on the
       fold limit's cost.
     - datasheet figures that the design no longer has
     - The datasheet takes them from the run, by rows that print them (open_loop_gain,
       load_source_drop, input_level), and gives the fold limit's cost from its noise share in the
       run and a development run of the loop bench without it.
     - run of bbc41da and the datasheet's Design section. Fixed.
   * - F1
     - ff, 1.98 V, 70 C, passives high: 10 pC leaves 1.32 to 1.46 % at 700 ns.
     - fails recovery at a crossing
     - Cs 16 % smaller, Rs Cs near 52 ns.
     - crossings run of f16a178: at most 0.76 %. Fixed.
   * - F2
     - No document gave rst_n's power-up interval, and early release misses the trim; a physics
       request held through reset gives one search, not the two documented.
     - misleading datasheet
     - 28 us and one search stated.
     - channel bench at 28 us. Fixed.
