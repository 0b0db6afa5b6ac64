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

   The row stays open in the pending list.

Trim
----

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

Benches
-------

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
