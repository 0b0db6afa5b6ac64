Design notes
============

Failures met while the first cut was built, each with its symptom, cause and fix. Figures are from
development runs on the schematic unless stated.

Preamplifier
------------

Load cascode in triode at ff_hot
   Symptom: open-loop gain 60 dB at ff_hot against 85 dB at tt. Cause: the low-threshold input
   device puts in, and so pre, only 0.28 V below vdd at ff, 70 C, which is too little for a
   source and a cascode biased from a diode. Fix: a gain boost on the PMOS cascode holds the load
   source at 0.1 V below vdd, set by a resistor from vdd so that it tracks the supply.

Slow boost amplifiers
   Symptom: loop crossover at 100 pF fell to 3 MHz at ff_hot and the phase margin at 10 pF
   dropped. Cause: the PMOS boost drove a 17 pF cascode gate with 10 uA, which put a pole-zero
   doublet near 2 MHz. Fix: shorter cascodes (l = 0.5) and 50 uA boost pairs.

Boost output out of range
   Symptom: folding node at 0.08 V and the sinks in triode. Cause: a PMOS pair sensing the
   folding node cannot drive the NMOS cascode gate up to 0.9 V. Fix: folded boost amplifiers
   (PMOS pair into NMOS folding sinks and cascodes, and the mirror image on the load side).

Noise from bias and boost
   Symptom: 6.3 mV rms at the output, about five times the budget. Cause: unfiltered bias
   noise on the gates of the large sink and load devices, and the boost amplifiers' noise, which
   reaches the signal through the folding node's conductance. Fix: RC filters (1 to 4 MOhm) on
   every large gate, bypassed while settle is high; low-noise boost amplifiers with long
   devices; sinks with 0.1 V of degeneration at a folding node of 0.33 V. Result: 1.24 mV at tt.

Clamp bias loading pre
   Symptom: gain at ff_hot dropped from 83 dB to 70 dB when the calibration clamp was added.
   Cause: the 20 uA source that lifts the clamp gate had too low an output resistance at ff,
   70 C. Fix: 2.5 uA through 70 kOhm.

Physics switch leakage
   Symptom: in less pre 8.5 mV instead of 10 mV at ff_hot. Cause: the low-threshold in-side
   switch leaked 1.5 nA at 70 C, a conductance in parallel with Rf that detunes the pole-zero
   cancellation. Fix: a regular-threshold switch of 800/0.15 um (60 Ohm at ss_cold).

Slow bias start-up at ss_cold
   Symptom: in still moving by 7 mV when reset is released at 30 us. Cause: 10 uA charged about
   90 pF of load gates and the 82 pF sink filter; the NMOS-only bypass of a mid-rail node was
   nearly off at 0 C. Fix: 40 uA into the load diode and the sink replica, transmission-gate
   bypasses. Result: 0.63 mV at ss_cold.

Supply as the input reference
   Symptom: a 1 mV step on vdd gave -285 mV at out at tt, 100 fC at the input. Cause: the
   input devices had their sources at vdd, and the strip returns to ground, so every change of
   vdd was a change of the input's gate-source voltage. Fix: the input devices, their cascode
   bias, the physics switch's well and gate drive and the baseline replica take vddin, a port
   meant to be decoupled on the board to the strip's return. Two paths remained: the 5 pF filter
   of the DAC's PMOS gates went to vss, so their source-gate voltage followed vdd (0.63 fC), and
   the physics switch's well coupled vdd to in. The DAC filter now goes to vdd.

Noise of the boost amplifiers
   Symptom: at ff_hot the two boost amplifiers carried 37 % of the output noise and the input
   devices 17 %. Cause: the folding-node boost's input noise reached the signal through the
   input devices' output conductance at the folding node (about 2.5 mS), and the load source
   sat 0.097 V from its saturation edge, so its output conductance (about 1 mS) did the same for
   the load boost. Fix: a PMOS cascode on the input devices, which takes their conductance off
   the folding node, and 16 kOhm instead of 9 kOhm for the load source's drain reference, which
   puts it 0.16 V from vdd. The boost groups now carry 7.6 % and 1.9 % at ff_hot.

Input cascode gate noise
   Symptom: 6.6 mV rms at out once the input cascode was in. Cause: its gate bias came straight
   from a 10 uA mirror, and the input devices' output conductance turns the cascode's source
   movement into signal current. Fix: a 2 MOhm, 20 pF filter to vddin, bypassed while settle is
   high.

Folding-node boost removed and restored
   Symptom: with the input cascode the boost looked redundant, but without it the open-loop
   gain fell to about 67 dB. Cause: the sinks alone leave about 2 kOhm at the folding node, so
   the unboosted NMOS cascode gives only about 160 kOhm. Fix: the boost stays; its noise is now
   small because the node's conductance is.

Wideband noise of the shaper
   Symptom: doubling the shaper's input stage current left its share of the output noise
   unchanged. Cause: above the shaping band the shaper's noise gain is set by the summing node's
   capacitance over Cs, up to the loop's crossover near 80 MHz, so a higher gm only widened the
   band. Fix: the buffer's Miller capacitor from 0.25 pF to 1 pF, crossover near 20 MHz. At
   1.5 pF the buffer slewed on a 10 pC physics pulse and the physics residual reached 1.3 % at
   ss_cold.

Half the load current
   Symptom: preamplifier phase margin 25 deg at ss_cold, 10 pF, calibration. Cause: with the
   load at 0.3 mA the NMOS cascode's gm, and with it the folding-node pole, halved while the
   crossover rose. Fix: back to 0.6 mA.

Input cascode pole at 10 pF
   Symptom: phase margin 57.7 deg at ss_cold, 10 pF, calibration. Cause: the input cascode adds
   a pole at the input devices' drains, near 600 MHz, to the folding-node pole. Fix: the cascode
   at l = 0.15 and 0.75 pF from pre to vss, which brings the crossover there from 92 MHz to
   74 MHz (63.7 deg).

Calibration clamp
   Symptom: after 10 pC in calibration mode the output is 1.75 % off at tt and 34 % at ss_cold
   700 ns later. Cause: the clamp, a low-threshold PMOS from in to pre with its gate 0.17 V
   above pre, conducts only near 0.6 V of swing; at ss_cold pre reaches its floor first, and
   once the preamplifier comes out of saturation Cf holds a reversed charge that decays with
   Rf Cf. Attempts, all rejected:

   1. Gate offset from a replica of the clamp, so that it turns on at 0.3 V at every corner: at
      rest the clamp still carried 2 to 9 nA, which shunts Rf, and at ff_hot the replica needs
      a node above vdd.
   2. A comparator that closes a regular-threshold switch when pre falls 0.3 V below in: no
      leakage at rest, but the switch drains in below its baseline while the saturated
      preamplifier recovers (23 % at tt, 100 pF).
   3. A floor on pre near the cascode's saturation edge, with either clamp: better at ff_hot,
      worse at ss_cold (31 %).

   The clamp was replaced by the overload path of the next entries.

Preamplifier out of its loop on overload
   Symptom: the first clamp leaves 22 and 34 % at 700 ns after 10 pC in calibration mode at
   ss_cold (10 and 100 pF) and 23 and 15 % at ff_hot, on the extracted preamplifier. Saved
   internal nodes at ss_cold, 100 pF: pre falls to 0.084 V and fold to 0.070 V, the fold boost
   drives cg to 1.620 V, the supply, so xcas is a closed switch; 700 ns after the pulse in is
   still 34 mV above its rest level and pre sits at 0.14 V. At 10 pF pre falls to 0.044 V and
   fold to 0.031 V. At ff_hot, 10 pF, the clamp drains in to 43 mV below its rest level while the
   boosts recover; pre then rises to 1.98 V with pc at 0 V and ccb at 2.30 V, above vdd, and in is
   still 13 mV low at 700 ns, refilled through Rf alone (at 100 pF: pre 1.96 V, pc 0.002 V, ccb
   2.28 V, in 10 mV low). Cause: the clamp engages, but the amplifier has left its loop, the
   boost outputs sit at the rails and the clamp acts on a node that nothing controls. Fix: the
   overload scheme below. Figures from development runs of the recovery deck with internal nodes
   saved, on the extraction of the first cut.

Overload scheme, attempt 1: replica-referenced path alone
   Symptom: 2.6 and 1.8 % at ss_cold, 17.7 and 0.14 % at ff_hot (10 and 100 pF, schematic). Cause:
   an NMOS from in to pre, gate 0.4 V below a replica of in, and a PMOS the other way, leak only
   picoamperes at rest and drain in, but the folding node still collapses when the input devices
   cut off; at 10 pF in was drained below rest before the amplifier recovered, and pre rose to
   1.93 V with pc at 0 V. Fix: a limit on the folding node.

Overload scheme, attempt 2: fold limit on cg
   Symptom: 0.0006 and 1.6 % at ss_cold, 0.018 and 3.1 % at ff_hot, fold held at its rest level,
   cg below 1.3 V, ccb at vdd, but the fitted decay at 100 pF 14 to 25 % longer than at 10 pF.
   Cause: xfl, an NMOS from vddin to fold with its gate on cg, carried 130 to 380 uA at rest, and
   its conductance at fold took the open-loop gain down by an order. Fix: xfl behind a 0.25 V
   shift (xrfl, 2.4 uA), which leaves it 0.3 to 3.5 uA at rest.

Overload scheme, attempt 3: path strength over corners
   Symptom: with the shifted fold limit and the forward threshold 0.3 V below in, the path's width
   had a window of 4 to 6 um on the schematic; on the extraction 6 um left 13 % at tt and 20 % at
   ff_hot (100 pF), and 4 um left 1.7 % at ss_cold, 100 pF. Cause: the gate follows in, which is
   1.66 V at ff_hot and 0.99 V at ss_cold, while pre's floor is near 0.25 V at both, so the path
   was about fourteen times stronger at ff_hot and drained in faster than the loop follows; at
   ss_cold the drain took 200 ns and the release of the feedback charge at its end left a shaped
   tail at 700 ns. Fix: the forward threshold at 0.6 V above vss (xrovs, 60 kOhm at 10 uA, and the
   replica xonr), so that the path drains at about one rate at every corner, and a width of 10 um.
   In development runs on the extraction widths of 6 and 8 um also stayed under 1 %. The whole run
   of fe91df7 gives 0.007 and 0.117 % at tt, 0.270 and 0.416 % at ss_cold and 0.294 and 0.012 %
   at ff_hot (10 and 100 pF). The reverse path keeps its threshold 0.3 V above in, where the two
   paths pass 30 pA at rest at ff_hot.

Physics decay after the Cpz trim
   Symptom: recovery_phys at tt, 100 pF rose from 0.04 to 1.01 % on the extraction. Cause: Cpz was
   raised by 8.5 % to match the drawn wiring across Cf, which the 20 pF physics feedback hardly
   has. Fix: the physics resistor lengthened with it (xrfp at 52.3 um).

Overload at every charge, attempt 1: comparator and a wide reverse switch
   Symptom: with only 10 pC tested, 2 to 5 pC in calibration mode at ss_cold, 100 pF left 9 to 13 %
   at 700 ns and -0.3 or -1 pC left 1.1 to 48 % at every corner, with pc pinned at ground and ccb up to
   0.6 V above vdd (recovery deck swept over charge, extraction of 1d53e0a). Cause: the forward path
   drains in a few millivolts below rest before the loop takes over, and the reverse PMOS, whose gate
   sat 0.3 V above in, cannot conduct before pre has passed the load cascode's edge (1.61 V against
   pl at 1.62 V at tt). No device on a fixed gate passes under 0.1 nA at rest and the load current
   0.2 V higher. Fix tried: a comparator of pre against in (an NMOS pair with a 2:1 mirror, so it
   trips about 25 mV above in) that closes a 250 um low-threshold PMOS from pre to in. The negative
   charges then recover, but the switch's channel charge lands on in when it opens (3.5 mV at
   100 pF, tt, about 0.35 pC), and that false pulse leaves 1.3 % (schematic).

Overload at every charge, attempt 2: a smaller switch
   Symptom: with a 20 um switch every residual was met (worst 0.70 %, schematic with 49 fF added for
   the drawn wiring on Cf and Cf_phys), and pc stayed above 0.28 V, but ccb still rose 80 to 410 mV
   above vdd. Cause: Cc's plate hung on a weak pull-up to vdd in calibration mode, so it follows pre
   one to one, and pre rises at 0.2 to 0.4 V/ns for the few nanoseconds before any comparator acts. A
   4 um forward device kept ccb within 55 mV after positive charges, but left 2.1 % after 10 pC at
   ff_hot. Fix: the next attempt. The 60 um switch and a 6:1 mirror gave no better residual.

Overload at every charge, attempt 3: Cc shorted in calibration mode
   Symptom: with Cc's plates joined by a small transmission gate in calibration mode (and the weak
   pull-up removed) ccb never rose above vdd and every overload row was met, but the calibration
   decay at 100 pF became 1.8 % shorter than at 10 pF at tt and 3.0 % at ff_hot (schematic; 0.2 and
   0.4 % before). Cause: at the decay rate the amplifier is an integrator, whose gain at the decay
   is negative, and the decay shortens by Ct over that gain; the pull-up's 300 kOhm through Cc had
   been a conductance at pre that partly cancelled pre's capacitive admittance there. Fix: 3 Rf units
   from ccb to vdd, a conductance at pre in calibration mode near the decay rate times pre's
   capacitance (shorted by xswc in physics mode), which tracks because both are ratios of like
   devices. The 10 to 100 pF difference is then -0.29, -0.31 and -0.03 % on the extraction (tt,
   ss_cold, ff_hot), and the overload rows hold (development runs of the overload bench on the
   extraction: worst residual 0.72 % over positive charges and 0.61 % over negative ones, pc at
   least 111 mV, ccb at most 7.1 mV above vdd). 4 units left 1.0 % at ff_hot and 2 units reversed the
   difference.

Calibration gain rising with charge
   Symptom: with the reverse comparator in place the calibration-mode peak per femtocoulomb rose
   with the charge, by 1.1 % at 100 fC at ff_hot, 100 pF and 0.9 % at tt (calibration-range bench
   on the extraction), so the 1 % range ended at 40 to 109 fC. Cause: the comparator pair's tail
   follows pre while both devices conduct, and the in-side device's gate capacitance then puts a few
   femtofarads across Cf; once a shower cuts the pre-side device off the tail follows in alone and
   that capacitance leaves Cf, so the gain rises with the swing. Without the comparator the rise
   at tt was 0.16 %. Fix: the in-side gate takes fb through 1 MOhm and 2.5 pF (2.5 us), which the
   slow movement of in at rest passes and a shower does not. The rest of the rise at ff_hot came
   from the load cascode, whose room at rest is only 0.16 V there, so its output conductance falls
   as pre swings down; the load source's reference resistor went from 16 to 13 kOhm. The range is
   then at least 130 fC at every corner (development runs on the extraction), limited at ss_cold by
   the forward path.

Baseline offset after Rpz moved into the preamplifier
   Symptom: the untrimmed baseline rose by about 10 mV at tt and 7.6 mV at ss_cold with no
   mismatch, and the search ended two codes lower than before (channel bench on the extraction).
   Cause: Rpz's units were lengthened from 50 to 52.35 um for the wiring on fb, while the baseline
   reference's copy of Rpz + R1 kept units of 100 um, so its ratio k no longer matched the shaper's.
   Fix: the copy's Rpz part uses units of 104.7 um; the untrimmed figure at ss_cold is back to
   4.0 mV (4.3 mV before).

Pole-zero centre after the overload paths were drawn
   Symptom: with the reverse comparator, its filter and Cc's short drawn, the calibration decay sat
   0.6 to 2.1 % above Rpz Cpz over the corners and strips (decay bench, development runs on the
   extraction). Cause: the new devices add wiring on fb and pre that zero has no copy of. Fix: Rpz's
   units from 51.65 to 52.35 um and the physics resistor's from 51.85 to 52.5 um, which centres
   both modes; pz_decay_match is 0.72, 0.84 and 0.82 % in the run of bbc41da.

Wire load on the zero node
   Symptom: recovery_cal at ss_cold is 0.60 and 0.71 % (10 and 100 pF) and recovery_phys 0.56 and
   0.50 %, against 0.27 and 0.42 % and 0.28 and 0.41 % in the run of fe91df7, and the model's
   calibration gain at tt is 2.37 mV/fC against 2.59. Cause, in part: the 30 fF wire load that sat
   on the driven pre node now sits on zero, the high-impedance end of the pole-zero network,
   because the wire from the preamplifier to R1 starts there, and it adds about 5 % to the
   differentiator's constant. With the load moved back to pre the same development run of the
   recovery bench at ss_cold gives 0.46 and 0.59 % in calibration and 0.42 and 0.35 % in physics
   mode. Fix: none, every row stays met and the load is the same wire as before.

Shaper
------

Recovery with the passives high at 70 C
   Symptom: after 10 pC the output was still 1.32 % of its peak from the baseline at 700 ns in
   calibration mode at 100 pF, and 1.43 and 1.46 % in physics mode at 10 and 100 pF, at the
   crossing of ff devices, 1.98 V and 70 C with the passives high (crossings run on 1555674). The
   locked corners pass, because they pair high passives only with ss at 0 C. Cause: the high
   corner of res_high_po and cap_mim_m3_1 makes Rs Cs and Cpz (Rpz || R1) about 1.3 times their
   typical values, and 70 C adds about 2 % to the resistors. In physics mode at 100 pF the
   output peaked 140 ns after the pulse (97 ns at ff_hot) and its tail near 700 ns fell with a
   local constant of 84 ns, while zero was within 0.27 % of rest, so the cancellation held.
   Attempts, each a development run of the recovery bench at that crossing and the noise bench at
   ff_hot, on the extracted preamplifier:

   1. The buffer's Miller capacitor from 1 to 0.7 pF, to move the shaper amplifier's closed-loop
      pole out: 1.27 and 1.67 % (calibration and physics, 100 pF), enc 0.477 fC. Not kept.
   2. Cs from 7 to 6.7 um (8 % less): 1.01 and 1.05 %, enc 0.468 fC. Not enough.
   3. Cs of 6.55 um (12 % less): 0.87 and 0.89 %, enc 0.470 fC.

   Fix: Cs of 6.4 um (0.086 pF, 16 % less, Rs Cs near 52 ns against 62): 0.76 and 0.74 % at
   100 pF and 0.27 and 0.76 % at 10 pF, with enc 0.472 fC at ff_hot against 0.464. The output now
   peaks 133 ns after the pulse at the crossing, and the calibration gain rises by about 6 %. In
   the clean-clone run of f16a178 every locked row that held still holds. The calibration gain at
   ff_hot, 100 pF now rises past 1 % of its 4 fC value at 145 fC (cal_range), where it had stayed
   within 0.99 % up to 300 fC, and the gain ratio of 100 over 10 pF there fell from 0.903 to 0.895,
   which points to a shorter pulse leaving more charge on the strip, so that the rise with the
   swing that the load cascode's room causes (Calibration gain rising with charge) weighs more.
   Not traced further; the row holds.

Trim
----

Baseline target kicked by a neighbour
   Symptom: a 10 pC physics pulse in one channel moved a quiet neighbour on the same vbl by
   +2.9 mV, 44 fC at tt (two-channel bench, schematic). Cause: the aggressor's output drives its
   comparator's input pair out of balance, the tail rises about 0.4 V and the input device's
   gate capacitance pushes about 18 uA through the 12 kOhm filter onto the shared vbl line; the
   neighbour's baseline-reference divider carries the kick to vref. Fix: 6 pF at the middle of the
   divider's Rs copy, which adds a 3 us pole without changing k (9.9 fC at tt).

DAC bias too slow to start
   Symptom: the trimmed baseline drifted by 50 mV during the search. Cause: the 8 pF of unit
   gates were charged by the 53 nA LSB current, so the bias needed over 50 us. Fix: both DAC
   diodes close their loops through 5 uA followers.

DAC bias loop oscillating at ff_hot
   Symptom: 35 mV trim error at ff_hot and nbias moving by 160 mV. Cause: once the gate filter
   was released, the 8-LSB diode loop had too little phase margin. Fix: 1 pF at the diode
   drain.

DAC noise
   Symptom: 3 mV rms of output noise from the DAC bias chain. Cause: bias noise goes into sum
   unfiltered through 16 units of current. Fix: 2 MOhm filters on the unit gates, bypassed while
   settle is high.

Mode switch corrupting the first decision
   Symptom: wrong MSB and a 23 mV trim error. Cause: when settle falls, the feedback switches
   inject charge and the output needs about a microsecond to recover. Fix: trim_sar waits one
   clock after settle falls before it tries the MSB (trim time 6.5 us).

Replica drain voltage
   Symptom: untrimmed error +7.4, +11.0, +3.3 mV at tt, ss_cold, ff_hot with no mismatch. Cause:
   as a diode the replica ran 0.2 to 0.3 V above the input device's source-drain voltage, and its
   Vsg moves by about 60 mV/V with it. Fix: a cascode holds the replica's drain 0.3 V below vddin,
   and a PMOS follower closes the diode from the cascode's drain.

Mid-code source against the sinks
   Symptom: 0.68 LSB of net current at the reset code. Cause: the unit sinks sit 0.3 to 0.7 V
   below their diodes and carry 4 % less. Fix: 17 kOhm of degeneration on the mid-code source.

DAC step scale
   Symptom: 5.3 % sigma of the step over seeds, and a step that followed vdd. Cause: a single
   1 by 4 um copy finger set every code. Fix: two 16 um fingers.

DAC pbias loop
   Symptom: 21 to 43 deg of phase margin. Cause: xpdiode's drain-gate transcapacitance puts a
   right-half-plane zero near the crossover. Fix: 5 pF at pdrain.

First decision after settle
   Symptom: seeds with about +1 mV untrimmed ended one code off. Cause: out was still about 1 mV
   high at the first decision. Fix: a second idle clock after settle falls.

Trim read before out settles
   Symptom: 1.60 mV at done against 0.81 mV settled. Cause: the bias filters move out for about
   300 us. Fix: the trim is judged at the operating point of the final code.

Trim margin short of 1 mV
   Symptom: trim_with_noise 4.02 mV, 0.98 mV inside its limit. Cause: 0.59 mV rms of decision
   noise behind the comparator's 40 ns input filter. Fix: 12 kOhm filter resistors (about 60 ns),
   which still settle to 0.03 % of a search step before the latch: 0.50 mV rms and 3.80 mV worst
   over the twenty seeds in a development run of the channel bench.

Output step at done after a mode change
   Symptom: out moved by 2.5 to 8.3 mV in the 0.5 us after done rose again. Cause: the last
   decision and the release of the half-LSB cell switch the DAC at the edge where done rises, and
   out takes 0.3 to 0.4 us to reach the new code's level, after power-up as after a mode change.
   Fix: none in the circuit. The output is specified valid from 0.5 us after done, and the mode
   rows are judged from there.

Upper-case path in the co-simulation
   Symptom: the channel bench failed with "t_done out of interval" in a copy of the project.
   Cause: ngspice lower-cases the sim_args path of d_cosim, so Icarus could not open the vvp file
   under a folder with capital letters. Fix: none; the project must sit under a lower-case path.

Comparator common-mode loop
   Symptom: 30 to 37 deg of phase margin (local_loops_pm). Cause: the load capacitors at da and
   db put a pole near the crossover of the loop that biases the loads from the output midpoint.
   Fix: their bottom plates moved from vss to cm, so that the loop no longer sees them (66.6 deg
   at ss_cold).

Boost loops below 45 deg on the extraction
   Symptom: load boost 32.9 deg and fold boost 39.8 deg at ss_cold, 10 pF, physics mode. Cause:
   crossovers of 45 to 95 MHz close to the poles of the boosts' folded nodes. Fix: 2 pF from pc
   to vdd (xcpc) and Ccg from 0.8 to 1.8 pF, drawn in the load capacitor cell. At ss_cold the
   worst is then 61.4 deg (fold boost) and 65.5 deg (load boost), with enc, recovery_phys and the
   main loop's margin unchanged. The slower boosts come out of the 10 pC overload later, so
   recovery_cal at tt, 100 pF rose from 0.94 to 2.90 % in the whole run; the row was already open
   at the other corners.

Input cascode gate bypass at ss_cold
   Symptom: in moved 18.9 mV over the 5 us before settle fell. Cause: the PMOS-only bypass of the
   input-cascode gate filter hardly conducts with the gate near 0.36 V at ss, 0 C. Fix: a
   transmission gate (0.65 mV).

Decay longer than Rpz Cpz
   Symptom: the fitted decay of pre was 5.9 % longer than Rpz Cpz on the schematic and 13 to 16 %
   on the extraction. Cause: the clamp added about 30 fF across Cf, and the layout adds about 40
   fF between fb and pre and fpa. Fix, in part: the clamp is gone, a fifth Cpz unit of 4.4 um
   matches the wiring and the physics resistor is lengthened with it. In the run of fe91df7 the
   decay is then within +2.0 to -1.0 % of Rpz Cpz in calibration mode and +2.4 to -3.0 % in
   physics mode, positive at ff_hot and negative at ss_cold. The wiring does not follow the
   capacitor corners, and Cf (7.8 um units), Cf_phys (22 um units) and the small Cpz unit follow
   the edge term of the corners differently, so the two modes move apart by about 2 % from
   ff_hot to ss_cold. Cf_phys and Cpz built of Cf's unit, in one array with Cf, are the remaining
   step, and pz_decay_match stays a stretch row until then.

Channels on one supply
----------------------

Figures in this section are from development runs of the two-channel bench on the extracted
preamplifier, 10 pC into channel A and the excursion of the quiet channel B read as charge at its
own gain, with vddin and vss on shared wires of 0.1 Ohm and 1 nH unless stated. The split runs
and attempt 1 came before the latch fix in the Benches section, against 5.82 fC at tt, and the
rest after it, against 5.60 fC.

Neighbour coupling carried by vddin
   Symptom: 5.82 fC on B in calibration mode and 9.71 fC in physics mode at tt (limits 2 and 10).
   Cause: B's input follows vddin, because the strip returns to ground and the loop holds in one
   Vsg below vddin, so each millivolt on vddin is about 100 fC (the supply bench gives 100.5 fC
   for a 1 mV step at tt and 2.0 fC for vss). In calibration mode A's vddin current falls by up
   to 1.9 mA for about 20 ns, 29 pC over the pulse. About 17 pC of it is the folding sinks losing
   current when fold falls to 0.12 V before xfl conducts, and 12 pC is the cascode's excess, 9.7
   pC of which is the overload path draining in. Runs at tt in calibration mode with B on wires of
   its own gave 5.68 fC with its own vss wire, 1.79 fC with its own vddin wire, 1.77 fC with both,
   the same again with its own vdd and vbl sources, and 0.18 fC once B also had its own board
   supply and decoupling capacitor. The shared vss wire therefore carries almost none of the
   coupling, and the 10 mOhm series resistance of the one decoupling capacitor at the pads alone
   gives 1.8 fC. B's sensitivity is Cdet times the change of vddin and cannot be lowered while the
   input device's source is on vddin and the strip returns to ground. Fix: the attempts below.

Neighbour coupling, attempt 1: faster fold limit
   Symptom and cause as above. Fix tried: xfl widened from 60 to 120 and 240 um, so that it would
   take the input devices' current over at a smaller fall of fold: 5.74 and 5.92 fC at tt. gfl
   follows fold down through xfl's gate-source capacitance (from 0.80 to 0.74 V at 240 um), since
   xrfl's 100 kOhm cannot hold it, and fold still falls to 0.13 V. With xfl's gate on an ideal
   0.78 V source and 480 um (a diagnostic only) fold still fell to 0.15 V and B moved by 7.66 fC.
   A fold held at rest would still leave the cascode's excess on vddin, about 2.4 fC at these
   wires. Not kept; xfl stays at 60 um. After the latch fix, an ideal 1 pF capacitor from cg to gfl
   (a diagnostic), which lets gfl follow cg's rise at once, gave 3.69, 4.37 and 2.91 fC at tt,
   ss_cold and ff_hot, 1.34, 1.46 and 0.98 fC with the smaller wires, and recovery_cal 0.015 and
   0.077 % at tt (10 and 100 pF), while the loop bench's margins at tt moved by less than 0.3 deg;
   3 pF gave 3.51 fC at tt. What is left is cg's own rise and the signal charge. That capacitor
   is a change to the fold limit's bias network and is not in the design yet.

Neighbour coupling, attempt 2: Cc's plate on vddin
   Symptom: in physics mode A's vdd current rose by 1.2 mA while its vddin current fell by 1.6 mA.
   Cause: pre falls 0.4 V on a 10 pC shower, and Cc's 62 pF drew about 25 pC from vdd through xswc
   into pre and the cascode, current that the input devices then gave up on vddin. Fix: xswc, its
   gate driver xdcp and the pull-up xpuc are on vddin, so that Cc's charge comes from vddin and
   vddin's current stays nearly level. A's vddin charge deficit at tt falls from 33 to 11 pC, and
   B's physics figure from 9.71, 9.28 and 10.07 fC (run of fe91df7) to 5.65, 4.28 and 6.96 fC at tt,
   ss_cold and ff_hot, and to 5.51, 4.26 and 6.62 fC with the latch fix. The largest excursion is
   then the slow kick through vbl near 640 ns. Calibration mode is unchanged (5.60, 5.89 and 4.52
   fC). Kept. Recovery, loop, noise and linearity at tt and ss_cold, noise and recovery at ff_hot,
   the startup bench at tt and ss_cold, and the supply, mode, channel and decay benches at tt repeat
   the figures of the run of fe91df7 (enc 0.379, 0.343 and 0.449 fC, preamp_pm 77.7 and 73.8 deg,
   recovery_phys at most 0.41 %, phys_linearity 0.231 and 0.272 %), and supply_vdd_step falls from
   0.088 to 0.082 fC at tt.

Neighbour coupling, attempt 3: pre's capacitor on vddin
   Symptom: calibration mode unchanged by attempt 2. Cause: as pre falls 1.15 V at the start of an
   overload, its capacitance to vss discharges through the cascode into fold and adds to vddin's
   deficit. Fix tried: xcpre's bottom plate on vddin. B's calibration figure fell from 5.60 to 5.35
   fC at tt, and from 1.92 to 1.85 fC with the smaller wires, while the ringing of the shared vddin
   node grew from 0.49 to 0.80 mV peak to peak. Not kept: the other capacitance on pre is wiring and
   Cc's plate to the substrate, so the principle of attempt 2 gives at most about 10 % in
   calibration mode, where the deficit is set by how far in rises before the overload path drains
   it and by the signal charge itself, both returned through vddin. neighbour_cal stays open.

Pole-zero network in the feedback array
   Symptom: the decay of pre was +2.4 to -3.0 % from Rpz Cpz over the corners (run of 1d53e0a,
   extracted), and the two modes moved about 2 % apart from ff_hot to ss_cold. Cause: Cf, Cf_phys
   (22 um units) and the 4.4 um unit in Cpz follow the edge term of the capacitor corners
   differently, and the stand-in unit does not follow the wiring it stands for. Fix: Cf_phys is 160
   units of Cf's 7.8 um unit in one array with Cf. Cpz is four such units in a second cluster that
   copies Cf's (dummies, vss ring, met1 line under a met2 shield, a track between two supplies),
   and Rpz is 20 Rf units in the group beside Rf. Rpz and Cpz are now inside the preamplifier, with
   zero as a new port, and pzc keeps R1. First result, in development runs of the decay bench on
   the extraction (calibration at 10 and 100 pF, then physics at 10 and 100 pF): +3.86, +2.95,
   +0.24 and -1.06 % at tt, +3.23, +2.48, +0.45 and -0.52 % at ss_cold, +3.90, +2.40, -0.02 and
   -1.92 % at ff_hot. The modes now follow each other over the corners, but calibration sits about
   3 % long. fb has 43.6 fF to pre and 7.7 fF to fpa, against 28.0 and 2.0 fF on zero. With xon and
   xop left out of the layout, fb to pre falls to 30.4 fF, and without xswi the 7.7 fF go, so the
   difference is the overload devices' fb and pre rows, 0.7 um apart, and the physics switch's
   strips, which zero has no counterpart of. The cell is now 367.6 by 583.1 um
   (214,300 um2), against 386.6 by 548.3 um.

Reference network of the decay bench
   Symptom: the decay bench's operating point fell back to a transient one (sg at 0.03 V, 31.6 pA
   through the overload path) and the fit took the logarithm of a negative number. Cause: the
   second preamplifier that carries the reference Rpz and Cpz had its bias off and its bias ports
   on nets of their own, which the operating point could not settle. Fix: every port of that copy
   except pre and zero is tied to vss.

Pole-zero copy at the channel's operating point
   Symptom: the dac bench at ss_cold gave a step of 4.76 mV, 27 LSB of DNL and a half cell of
   -0.04 LSB, and the model bench stopped on a negative half step, while tt and ff_hot were
   right. Cause: these decks hold pre at its operating point, and the copy of the preamplifier
   that carries Rpz and Cpz there had its wells on the supplies and its gate inputs on the rails;
   at ss_cold every operating point fell back to a transient one. An unpowered copy at that level
   would forward-bias its junctions on pre. Fix: the unpowered copy, with its pre and zero held
   level volts below the channel's by two controlled sources, so that Rpz carries the channel's
   dc current; the kit's resistor and capacitor models have no voltage coefficient. The dac figures
   are then 4.07, 4.10 and 3.93 mV at tt, ss_cold and ff_hot, as before the change.

Physics decay against the strip capacitance
   Symptom: in physics mode the decay was 1.3 % (tt) to 1.9 % (ff_hot) shorter at 100 pF than at
   10 pF. Cause: with 62 pF of Cc the open-loop gain at 300 kHz in physics mode is about 300,
   against 3800 in calibration mode, so the loop gain at the decay frequency is only about 50 at
   100 pF and shortens the slow pole by about its inverse. Fix: Cc from 12 to 8 units (41 pF),
   which raises that gain to about 430 and brings the spread to 0.9 % at tt and 1.3 % at ff_hot.
   Six units gave 0.7 and 1.0 % but left 61.7 deg in physics mode at 10 pF, ss_cold. Eight give
   70.9 deg there, and the worst of the four cases stays calibration at 10 pF (73.5 deg), in
   development runs of the decay and loop benches on the extraction.

Centring Rpz Cpz
   Symptom: with the units matched and 8 units of Cc, calibration decays sat +2.6 to +4.0 % and
   physics decays -1.2 to +0.4 % from Rpz Cpz. Cause: the 21 fF of wiring that fb has and zero
   lacks, and the loop's finite gain, which shortens the decay at 100 pF. Fix: Rpz of 20 units of
   51.65 um and Rf_phys of two units of 51.85 um in parallel, of Rf's width and heads, which centre
   both modes over the two strips and the three corners. In development runs of the decay bench on
   the extraction the cases are +0.66, -0.12, +0.65 and -0.20 % at tt, +0.04, -0.62, +0.86 and
   +0.23 % at ss_cold, and +0.70, -0.59, +0.38 and -0.85 % at ff_hot, so pz_decay_match is binding.
   The 21 fF do not follow the capacitor corners, which costs about 0.5 % of calibration's centre
   from ss_cold to ff_hot, and a change to the overload devices' layout will move them.

Layout
------

Feedback coupling in the drawn preamplifier
   Symptom: calibration gain 26 % below the schematic's. Cause: 158 fF between fb and fpa, most of
   it the in-side switch's interleaved source and drain strips, which adds to Cf because fpa
   follows pre through 25 kOhm. Fix: shields over the switch's gates, a vss guard ring round Cf's
   units and fb's track kept away from fpa and pre: 8.7 fF to fpa and 29.6 fF to pre remain.

Bottom plates at the corners of the pole-zero block
   Symptom: KLayout's capm.2b (1.2 um between bottom plates) at the four corners of the block that
   holds the Cf and Cpz clusters, and with the corners filled, magic's capm.11 (1.34 um from a MiM
   capacitor to unrelated metal3) there. Cause: the kit's deck takes each unit's capm sized by
   0.14 um as its bottom plate and flags two such plates closer than 1.2 um unless metal3 covers
   the space between them. The rectangular opening of the fpa plate round the block took away the
   metal3 between the two Cf_phys units that meet diagonally at each corner, and a full corner
   came 1.32 um from the clusters' outer dummies. Fix: the opening is the block widened by 1.4 um
   in one direction and 0.4 um in the other, so the plate stays between the diagonal units and
   keeps more than 1.34 um from the dummies. KLayout's deck and magic are then clean.

Magic crashing in the DRC item
   Symptom: with the overload devices drawn, the drc item of ``signoff/preamp.toml`` fails in about
   one run in five with magic exiting on a segmentation fault, and passes with no error otherwise;
   the layout before them passed twelve runs in twelve. Cause: a backtrace shows drcTile calling
   areaCheck with a check rectangle whose top has overflowed, always at the same space tile near
   the overload devices' met4 connections. Moving the devices to other places and groups changed
   the rate but did not remove it. Fix: none in the layout; the item is listed in the pending
   list as a tool problem, and KLayout's deck in the same item is clean.

Extracted netlist too slow
   Symptom: the noise bench took 5 minutes instead of 10 s. Cause: Magic writes each finger as
   a device of its own (about 2,500 instead of 141). Fix: scripts/merge_fingers.py merges fingers
   with the same nets, model and size into one device with nf, keeping every wiring capacitor.

Benches
-------

Comparator latches starting at mid-rail
   Symptom: with no shower the quiet channel of the two-channel bench moved by 0.5 mV in
   calibration mode between 190 ns and 2.2 us. Cause: the operating point leaves each comparator's
   output latch balanced at mid-rail, and its fall near 35 ns rings the shared wires and kicks
   both channels through vddin, so the baseline taken at 190 ns sits in the kick's decay. Fix: an
   initial condition on both latches, which leaves the quiet channel within 1 uV. The calibration
   gain of B read in the same bench rose from 2.52 to 2.58 mV/fC at tt.

Noise with the supply off
   Symptom: 0.04 mV rms of output noise. Cause: .noise takes the DC value of a PWL supply ramp,
   which was 0 V. Fix: the ramping sources carry a DC value.

Shot noise of the leakage short-circuited
   Symptom: the sensor model gave no current into in. Cause: the controlled source that set the
   junction's voltage sat across the junction. Fix: a source referenced to ground.

Noise after a co-simulated transient
   Symptom: signoff voided the channel runs. Cause: .noise after a d_cosim transient prints
   mismatch warnings and does not keep the trimmed code. Fix: the channel bench is a command
   bench that runs the transient, then a second deck with the trimmed code on static drivers.

Model
-----

Pole-zero network at 10 kHz
   Symptom: the model's peak was 1.5 % high even when driven by the transistors' own pre and
   shaper waveforms. Cause: the network's admittance is about 3 % below its lumped 10 kHz values at
   3 to 30 MHz. Fix: Rpz, Cpz and R1 are fitted to an AC sweep from 10 kHz to 30 MHz.

Shaper not first-order
   Symptom: first-order and two-pole fits left the model 1 to 5 % high. Cause: the shaper's loop
   gain is only about 2 in band, which gives a 3.5 % bump near 1.3 MHz. Fix: an amplifier with a
   fitted gain-bandwidth around Rs and Cs, fitted to the AC transimpedance up to 10 MHz.

Model bench on every core
   Symptom: 3.5 minutes a corner with 12 minutes of CPU. Cause: numpy's linear algebra started a
   thread on every core, and the fits ran to a very tight tolerance. Fix: one thread, a simplex
   size tolerance and closed-form line fits (57 s under signoff).

Unknown code in the model
   Symptom: every trim trial of the model gave nan. Cause: the DAC model returns nan for an
   unknown code, and trim_sar's code is unknown before its first reset. Fix: the sweep's
   testbench holds reset from time zero.

Cancellation in the pulse response
   Symptom: a known-answer test of the parameter fit was off by 2.4 %. Cause: the trapezoid
   response lost digits with a long time constant well after the pulse. Fix: it is evaluated at
   the pulse's end and decayed from there.

Sweep paths
   Symptom: the first make model-sweeps found no compiled model and wrote "not run" into its
   table. Cause: relative paths met vvp's own working folder. Fix: the output folder is resolved
   first.

Logic and flow
--------------

Settle released at the edge where phys changes
   Symptom: the logic bench counted five failures, each with settle falling in the same clock as
   phys. Cause: in trim_sar's settle branch the end of the hold count was tested before a new
   request, so a request reaching the synchroniser's second flop in the last clock of the hold
   changed phys at the edge where settle fell, and a skew between them could pulse the
   preamplifier's mode decode. Fix: a new request is tested first and restarts the hold.

Clock gating of latch_clk not timed
   Symptom: with latch_clk declared a generated clock, the timer reported it as an unconstrained
   endpoint and made no clock-gating check. Cause: no register inside trim_sar is clocked behind
   the gate. Fix: latch_clk is timed as an output against clk, so that done, launched on the
   falling edge, settles before clk rises.

Slack read back as zero
   Symptom: every slack of the corner timing printed as 0.0000. Cause: the timer's worst-slack
   command returns seconds. Fix: the slack of each path group's worst path is read in the
   timer's user units.
