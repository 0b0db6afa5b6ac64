Saprel datasheet
================

Saprel is one readout channel for a DC-coupled silicon strip of 10 to 100 pF, delivered as SKY130
IP at 1.8 V. A folded-cascode charge-sensitive preamplifier integrates the strip current on a
feedback capacitor. The capacitor switches between a calibration gain for single MIPs (0.5 pF,
1 MOhm) and a physics gain for showers up to 10 pC (about 20.9 pF, 26 kOhm). A pole-zero network
cancels the 500 ns preamplifier decay and forms the differentiator of a first-order CR-RC shaper.
The shaper's integrator drives the output through a Miller-compensated class-A buffer into a 2 pF
sampling load. At power-up, and after every change of mode, a 5-bit successive-approximation
search clocked at 1 MHz sets a current DAC at the shaper's summing node until a latched comparator
finds the output at the baseline target.

Design
------

The input device is a low-threshold PMOS of 6000 um by 0.5 um at 3.2 mA, with its source on a supply
port of its own (vddin) that the board decouples to the strip's return. An input cascode keeps the
folding node free of the input device's output conductance. The folding node sits at about 0.33 V,
held there by a gain-boosted low-threshold NMOS cascode, and the load is a cascoded PMOS source
whose own boost holds it 0.135 to 0.153 V below vdd. pre, the high-impedance node, drives the pole-
zero network, whose Rpz and Cpz are drawn in the preamplifier's feedback array beside Rf and Cf, and
whose zero node goes to R1 and the shaper. In calibration mode three Rf units load pre (through Cc's
short, below), which puts the amplifier's low-frequency pole near the 500 ns decay so that the decay
does not depend on the strip; the open-loop gain at 10 kHz is then 70.9 to 75.1 dB.

In physics mode the in-side switch xswi adds Cf_phys (160 units of Cf's 0.128 pF) and its resistor,
and a switch ties the bottom plate of a 41 pF compensation capacitor Cc on pre to vddin, so that the
loop keeps its phase margin at 10 pF. The plate is on vddin rather than vdd because the charge that
Cc carries as pre swings then comes from vddin while the input devices give up the same current,
which keeps a shower off a vddin wire that other channels share. In calibration mode a small
transmission gate shorts Cc, so its plate follows pre and never rises above the supply, however far
an overload lifts pre. Cc's charge circulates through the gate and reaches pre only through the
plate's own capacitance, and Cc is empty within about 0.3 us of a change to calibration mode.

In calibration mode a shower is far beyond the 0.5 pF feedback, and two overload paths keep the
preamplifier inside its loop. An NMOS from in to pre, its gate on a replica level, conducts once pre
falls below 0.6 V and drains in. A comparator of pre against in (an NMOS pair with a 2:1 mirror and
two gain stages) closes a 20 um PMOS switch from pre to in once pre stands about 25 mV above in, so
that the load current refills in after a negative charge, or after the forward path has taken a
little too much, within nanoseconds. The comparator's in side sees fb through a 2.5 us filter, so
that the pair puts no signal-dependent capacitance across Cf. At rest both paths pass picoamperes. A
fold limit takes the input devices' current from vddin once they are cut off, so the folding node
stays up, the boost amplifiers stay within their range and vddin carries nearly the same current
through a shower. It costs 0.15 to 1.0 dB of open-loop gain (a development run of the loop bench
without it) and 0.06 % at tt to 1.6 % at ff_hot of the output noise power (its device and bias in
the noise bench of the run). In physics mode both paths are parked off. After any charge from 0.5 to
10 pC, or -0.3 and -1 pC, the output is back within 1 % of its peak 0.24 to 0.65 us after the pulse
(the dead time, 10 and 100 pF over the three corners), and the load boost's output pc stays at least
220 mV above ground. The calibration gain stays within 1 % of its 4 fC value up to 131 fC at ss_cold,
where the forward path's level sets it, 145 fC at ff_hot, where the gain rises slowly with the
swing at 100 pF, and 310 fC at tt.

The shaper's reference vref comes from baseline_ref, a replica of the preamplifier's input branch
followed by a divider made of scaled copies of the pole-zero and shaper resistors. The output
baseline therefore follows vbl, and not the supply, process or temperature, and the trim only
removes mismatch and leakage. The DAC steps the output by 4 mV a code, around a mid code of 16, and
a half-LSB cell is on during the search so that the trimmed baseline lies within half a step of vbl.

The drawn preamplifier (``layout/preamp.py``, 368.6 by 570.1 um, 210,100 um2) contains the amplifier
with its feedback array, switches, overload paths and compensation. The feedback array is a grid of
7.8 um units under one top plate, in which Cf's four units and Cpz's four sit in two identical
clusters, each in a ring of dummies with a shielded line of its own, inside the 160 units of
Cf_phys. Every matched pair is interdigitated or in common centroid, and the input device's fingers
form one array with dummies at both ends. Its large bias filters (``preamp_filter``) stay a
schematic cell.

.. image:: preamp_layout.png
   :width: 60 %

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 1.8 V, every block except those on vddin
   * - vddin
     - supply
     - 1.8 V for the input devices, their cascode bias, the in-side physics switch, Cc's plate
       switch and the baseline reference's replica; decoupled on the board to the strip's return
   * - vss
     - supply
     - ground, the strip's return
   * - in
     - input
     - strip, DC coupled, up to 10 nA of leakage into the pin
   * - out
     - output
     - shaped pulse above the baseline vbl, into a 2 pF sampling load
   * - iref
     - input
     - 10 uA reference current into the IP
   * - vbl
     - input
     - baseline target, 0.35 to 0.50 V
   * - phys
     - input
     - feedback mode from trim_sar (0 calibration, 1 physics)
   * - settle
     - input
     - from trim_sar; high puts the preamplifier in physics feedback and releases the bias filters
   * - code4 to code0, half
     - input
     - trim code and half-LSB cell from trim_sar
   * - clk
     - input
     - comparator latch clock, trim_sar's latch_clk; the latch evaluates while it is high
   * - dec
     - output
     - comparator decision, high when out is below vbl

trim_sar is the digital part of the channel. It runs on the falling edge of the 1 MHz clock.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 1 MHz
   * - rst_n
     - input
     - reset, active low; asserted at any time, released within 100 ns after a rising edge of
       clk, since it has no synchroniser; at power-up held low for at least 28 us after both
       supplies are up
   * - dec
     - input
     - from the comparator
   * - phys_request
     - input
     - mode asked for by the board, asynchronous; synchronised by two flops
   * - code[4:0], half
     - output
     - to the DAC; code 16 and half low under reset
   * - settle
     - output
     - high under reset and during a mode change
   * - done
     - output
     - high once the search has ended; the output is valid 0.5 us later
   * - phys
     - output
     - mode applied to the preamplifier; changes only while settle is high
   * - latch_clk
     - output
     - clk gated with done, so the comparator stops latching while the channel takes data

Modes and sequences
-------------------

.. list-table::
   :header-rows: 1

   * - settle
     - phys
     - Feedback
     - Use
   * - 1
     - either
     - physics (about 20.9 pF, 26 kOhm)
     - power-up and mode change, the strip charges in about 3 us at 100 pF
   * - 0
     - 0
     - calibration (0.5 pF, 1 MOhm), overload paths armed, Cc shorted
     - single MIPs
   * - 0
     - 1
     - physics, overload paths off
     - showers up to 10 pC

Under reset settle is high, the code is 16 and phys is 0. At the first falling clock edge after
rst_n rises, settle falls. Two idle clocks follow, because the feedback switches inject charge
when settle falls, and then half rises and the search tries one bit a clock from the top, keeping
a bit while dec says out is still below vbl. After the fifth decision half falls and done rises,
7.5 us after reset is released. done rises at the same edge as the last decision, and out takes
0.3 to 0.4 us to reach the last code's level, so out is valid from 0.5 us after done.

A change of phys_request is taken two clocks later. trim_sar then raises settle, drops done and
half and returns the code to 16, sets phys one clock later, holds settle for five clocks after phys
last changed, and runs the same sequence as after reset. done rises again 15.2 us after the
request. The feedback switches move only at settle's edges, so the false pulses of a mode change
fall while done is low. A physics request held through reset gives one search, in physics mode,
and done rises once, as after a mode change.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - vdd, vddin
     - 1.62
     - 1.8
     - 1.98
     - V
   * - temperature
     - 0
     -
     - 70
     - C
   * - strip capacitance
     - 10
     -
     - 100
     - pF
   * - strip leakage into in
     - 0
     -
     - 10
     - nA
   * - iref
     -
     - 10
     -
     - uA
   * - vbl
     - 0.35
     - 0.40
     - 0.50
     - V
   * - clock
     -
     - 1
     -
     - MHz
   * - white noise density on vddin, 10 kHz to 300 MHz
     -
     -
     - 0.6
     - nV per root Hz
   * - sampling load on out
     -
     - 2
     -
     - pF

Both supplies must be up before rst_n rises, and rst_n must stay low for at least 28 us after both
supplies are up, as in the channel bench; released sooner, the search can end outside the trim row's
5 mV, because the baseline reference's 6 pF vbl filter and the DAC's filtered n gate are still
settling. A supply that comes up 10 us late leaves in hundreds of millivolts from its level when the
search starts. A white noise density on vddin of 1.42, 1.37 and 1.60 nV per root Hz at tt, ss_cold
and ff_hot equals the channel's own output noise, which is why vddin must stay below 0.6 nV per root
Hz.

Channels on one chip may share vddin and vss only through at most 0.01 Ohm and 0.1 nH. With that
shared impedance a 10 pC shower in one channel puts 1.54 to 1.96 fC on a quiet neighbour in
calibration mode and 4.32 to 6.89 fC in physics mode, and with 0.1 Ohm and 1 nH 4.68 to 6.04 fC and
4.47 to 6.99 fC (two-channel bench, 100 pF strips, vdd and vbl shared, one 1 uF decoupling capacitor
of 10 mOhm at the pads; both impedances printed by the bench at the three corners of the run).
Nearly all of the coupling is the change of the aggressor's vddin current while its input devices
are cut off, because the quiet channel's input follows vddin (31, 39 and 43 fC per mV at the three
corners, supply bench). A shared vss wire adds almost nothing. The decoupling capacitor's series
resistance is itself a shared impedance and alone gives about 1.8 fC in calibration mode
(development runs with each channel on wires of its own, made before the present overload paths), so
each channel's vddin pad should have a capacitor of its own. A 6 pF capacitor inside the baseline
reference keeps a neighbour's kicks on the shared vbl line out of vref.

Electrical characteristics
--------------------------

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, passives high) and ff_hot (ff,
1.98 V, 70 C, passives low). Every transistor figure is from the whole run of ``signoff run
signoff/saprel.toml`` that ``.ci/run`` made on a clean clone of commit f16a178, with the
preamplifier simulated from its extracted layout
(capacitance only) and every other block from its schematic. In the Source column, extracted means the channel with the extracted preamplifier and the other
blocks as schematics, and schematic means a bench without the preamplifier. Model figures come
from the model bench of the same run, whose parameters are block simulations at the same corner.
Noise is from .noise, since ngspice's devices are silent in transient. The trim figures are over
twenty fixed mismatch seeds at tt.

.. include:: characteristics.rst

The calibration gain and the peaking time are held within this datasheet's own range at every
corner by two rows that read the model's parameters: calibration gain at 100 pF from
1.9 to 2.8 mV/fC, and peaking time at 100 pF from 90 to 140 ns.

Trim logic
----------

trim_sar is simulated in Icarus around the real-number models of the DAC and the comparator by a
self-checking testbench: starting offsets across the DAC's range and beyond it in quarter steps at
five comparator offsets, all 32 decision sequences, reset at every stage of a search, a stopped
clock, and mode requests at every clock of a search and of a previous change. In the run of
f16a178 it made 89,701 checks with no failure, and the reset test left none of its outputs
unknown in 83 checks. The stock OpenROAD flow for sky130hd places and routes it (about 90 cells
on a 60 by 60 um die) with no detailed-route violation. With a 5 % derate, each corner timed with
its own Liberty, the worst setup slack is 19.3 ns at slow and 19.8 ns at fast, and the worst hold
slack 0.70 ns at slow and 0.15 ns at fast. dec and rst_n are constrained to arrive within 100 ns
of the rising edge of clk, phys_request to reach its synchroniser within 20 ns, and the outputs
to settle 400 ns before the next rising edge.

Curves
------

The curves are drawn by ``scripts/plot_datasheet.py`` from the waveforms of ``make plots``
(transistors, tt), ``make enc-sweep`` (transistors, tt) and ``make model-sweeps`` (model with the
tt parameters), all three run on the circuits and layout of f16a178.

.. image:: datasheet_pulses.png

.. image:: datasheet_enc.png
   :width: 48 %

.. image:: datasheet_linearity.png
   :width: 48 %

.. image:: datasheet_trim.png
   :width: 48 %

.. image:: datasheet_pileup.png
   :width: 48 %

The long sweeps are recorded in the generated tables of the model sweeps and of ENC against strip
capacitance, with their misses. On the model with the tt parameters, the mean sampled peak of 4 fC
arrivals at 100 pF moves by 0.59 % at a mean rate of 30 kHz and 1.3 % at 50 kHz, and 1000 power-up
searches over drawn offsets and noise end at most 5.3 mV from vbl (sigma 1.70 mV), over the trim
row's 5 mV in 3 trials, because the model decides without the comparator's input filter and so more
noisily than the transistors. On the transistors at tt, the ENC is 0.25, 0.28, 0.34 and 0.40 fC at
10, 33, 68 and 100 pF.

What the 1.8 V supply changed
-----------------------------

The channel follows the front end with continuous pulse shaping of The Concept of LumiCal Readout
Electronics (section 2.1), designed in a 0.35 um process at 3.3 V: preamplifier, pole-zero
cancellation and a first-order CR-RC shaper near 70 ns, with switched calibration and physics
gains, both amplifiers folded cascodes with active loads. At 1.8 V four things had to change.

Physics feedback capacitance. The original used about 10 pF in physics mode. At 1.8 V the
preamplifier's core node can fall only about 0.5 V at ss, 0 C, 1.62 V before the NMOS cascode leaves
saturation, so 10 pC needs about 20 pF. Saprel uses about 20.9 pF (Cf_phys and Cf, 164 units of 7.8
um) with a resistor of two 52.5 um units beside Rf, about 26 kOhm, which keeps the 500 ns decay of
calibration mode. The linearity row holds at 0.30 % at the worst corner, and the cascode keeps at
least 146 mV of Vds above Vdsat at the bottom of the 10 pC swing at ss_cold.

Open-loop gain for calibration mode. The original's analysis (section 2.1) notes that with Cf near
400 fF and a preamplifier gain below 1000, part of the charge is lost to a 100 pF sensor, so the
calibration amplitude and peaking time depend on the capacitance. The loss is about Cdet / (A Cf),
with A the gain at the signal's frequencies. A folded cascode at 1.8 V cannot stack devices for a
high gain, so both cascodes are gain-boosted. Saprel then spends part of the low-frequency gain on
purpose: a conductance at pre sets the amplifier's pole near the 500 ns decay, so that the decay,
and with it the pole-zero cancellation, does not move with the strip, and the gain at 10 kHz is 70.9
to 75.1 dB. The calibration gain at 100 pF is 0.89 to 0.97 of that at 10 pF.

Low-threshold input device. At 1.8 V the input device's Vsg sets the input level, and that level
with the folding node's must leave the input cascode, the cascode and the sinks in saturation at
ss, 0 C. A regular PMOS, with its higher threshold, would take in lower by the difference and
leave too little room above the folding node. The low-threshold PMOS keeps in at 0.993 V at
ss_cold. It also runs near gm/Id of 13 at 3.2 mA, which is what the 0.5 fC noise figure at 100 pF
needs.

Headroom of the folded cascode. The 0.35 um design had 3.3 V to share among the input device, the
folding sink, the cascode and the load. At 1.8 V the folding node is held at 0.33 V, the sinks carry
0.1 V of degeneration, the cascode is a low-threshold NMOS, the load source is held only 0.135 to
0.153 V below vdd by its own boost, and no follower sits between the core node and its loads. The
measured prototype (LumiCal readout architecture and design, the front-end measurements) reported
0.4 fC in calibration mode and 8.9 mW a channel at 3.3 V. Saprel's ENC is 0.36 to 0.47 fC at 100 pF
and its power is 8.70 mW.

Open items
----------

The following items are open. Each stays in the project's pending list or is printed as a
stretch row.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Item
     - Figure
     - Reason
   * - quiet neighbour after 10 pC in calibration mode, shared vddin and vss wires of 0.1 Ohm and
       1 nH
     - 4.68 to 6.04 fC (limit 2)
     - The aggressor's input devices are cut off for the tens of nanoseconds before the fold limit
       takes their current over, and the signal charge itself returns through vddin, to which the
       quiet channel's input responds. With 0.01 Ohm and 0.1 nH the row holds at every corner (1.54
       to 1.96 fC).
   * - peaking time within 10 % of 70 ns (stretch)
     - up to 59, 77 and 50 % off at tt, ss_cold and ff_hot (112, 124 and 105 ns at 100 pF)
     - The buffer's 1 pF Miller capacitor and 1.3 pF at pre, kept for noise and for the phase
       margin at 10 pF, lengthen the pulse. A setting of the shaping constants, chosen at power-up,
       would be needed to hold it at every corner.
   * - overload and calibration range in the model
     - not modelled
     - The real-number model has no floor or ceiling on pre and no overload path, so its sweeps
       say nothing about showers closer together than the recovery time or about the calibration
       range.
   * - noise share of the input device
     - 22.8 % of the output noise power at ff_hot
     - The aim of 40 % is not reached. The folding sinks, the pole-zero and shaper resistors and
       the DAC carry the rest. The ENC rows are met.
   * - timing corners of the trim logic
     - ss at 1.60 V and 100 C, ff at 1.95 V and -40 C
     - The kit's Liberty has no view at 1.62 V or 1.98 V, so the nearest views stand in.
