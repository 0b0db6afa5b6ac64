# Saprel

Saprel is a one-channel readout front end for DC-coupled silicon strips of 10 to 100 pF, delivered as SKY130 IP at 1.8 V. A folded-cascode charge-sensitive preamplifier integrates the strip current on a feedback capacitor that switches between a calibration gain (0.5 pF, 1 MOhm) and a physics gain (about 20.9 pF, 26 kOhm). A pole-zero network, drawn in the preamplifier's feedback array beside Cf and Rf, cancels the 500 ns preamplifier decay and forms the differentiator of a first-order CR-RC shaper (Cpz with Rpz and R1 in parallel near 67 ns, Rs Cs near 52 ns), whose integrator drives the output through a Miller-compensated class-A buffer into a 2 pF sampling load. At power-up a 5-bit successive-approximation search, clocked at 1 MHz, sets a current DAC at the shaper's summing node until a latched comparator finds the output at the baseline target.

The shaper is referenced to a replica of the preamplifier's input branch, so the output baseline does not follow supply, process or temperature, and the trim only removes mismatch and leakage. In calibration mode two overload paths between in and pre keep the preamplifier inside its loop through any charge from -1 to 10 pC: an NMOS on a replica level drains in once pre falls below 0.6 V, and a comparator of pre against in closes a switch that refills in once pre stands 25 mV above it. A limit on the folding node keeps the boost amplifiers in range, and the compensation capacitor is shorted in calibration mode so that its plate never rises above the supply.

```
                         phys, settle                                vbl (baseline target)
                             |                                        |           |
 strip --+-- in --[    preamp     ]-- zero --[ pzc ]-- sum --[ shaper ]-+-[ buffer ]-+-- out --> 2 pF
         |  Cf, Rf, Cpz, Rpz, overload, Cc       R1    |    Rs || Cs   |           |
      sensor                                           |      ^ vref   |      [ comparator ]<-- latch_clk
      model                                            |  [ baseline_ref ]<-- vbl   | dec
                                                       +<-- [ trim_dac ]<-- code[4:0], half --[ trim_sar ]<-- clk, rst_n, phys_request
 iref --[ bias ]-- 10 uA to every block                                           latch_clk, done, settle, phys <--+
```

## Set-up and use

The project needs `signoff`, the project's sign-off command, installed on the machine with ngspice 45, Icarus Verilog, KLayout's Python module, Magic and Netgen (through `signoff`), the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD and Yosys, and the sky130A PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

| command | what it does |
|---|---|
| `make channel` | builds the trim logic, runs the whole channel at the typical corner and prints its figures, and writes `doc/channel_tt.png` (output pulse and trim) |
| `make test` | installs the Python packages of `requirements.txt` and runs the tests of the project's measurement scripts |
| `make build` | builds the trim logic, draws the preamplifier (`layout/preamp.py`, into `build/gds/`), extracts it and merges its fingers into `build/extracted/preamp_merged.spice` |
| `make crossings` | runs the range crossings and writes `doc/crossings.rst` |
| `make flow` | runs the stock OpenROAD flow on trim_sar (`flow/run.sh`) into `build/flow/` |
| `make model-sweeps` | runs the model's linearity, pile-up and trim sweeps and writes `doc/model_sweeps.rst` |
| `make enc-sweep` | runs the noise bench at 10, 33, 68 and 100 pF and writes `doc/enc_sweep.rst` |
| `make plots` | runs the transistor pulses and the DAC transfer at tt (`plots/plots.toml`) and draws the datasheet's curves into `doc/` |

`make signoff` runs every check of `signoff/saprel.toml`, which is what `.ci/run` does on each configuration in `signoff/` after `make build` and `make test`.

## Results

Every figure below is from the whole run of `signoff run signoff/saprel.toml` that `.ci/run` made on a clean clone of commit f16a178, at the three locked corners, with the preamplifier simulated from its extracted layout (Magic, capacitance only, fingers merged by `scripts/merge_fingers.py`) and every other block from its schematic. The run leaves them in `build/signoff/saprel/spec/table.md`. Rows marked model come from the real-number model with its parameters from block simulations at the same corner; the logic and flow rows have no corner. The datasheet, `doc/datasheet.rst`, gives the same figures as electrical characteristics.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| ENC, calibration, 100 pF, 10 nA (fC) | at most 0.5 | 0.401 | 0.365 | 0.472 | met |
| calibration gain ratio, 100 pF over 10 pF | 0.8 to 1.2 | 0.944 | 0.967 | 0.895 | met |
| peaking time error against 70 ns (%) | stretch, at most 10 | 59.3 | 77.3 | 49.9 | missed |
| physics linearity, 0.1 to 10 pC (%) | at most 1 | 0.118 | 0.179 | 0.296 | met |
| recovery after 10 pC, calibration, 10 pF and 100 pF (%) | at most 1 | 0.0186, 0.0327 | 0.12, 0.399 | 0.343, 0.31 | met |
| recovery after 0.5 to 10 pC, calibration, worst of 10 and 100 pF (%) | at most 1 | 0.098 | 0.399 | 0.343 | met |
| recovery after -0.3 and -1 pC, calibration, worst of 10 and 100 pF (%) | at most 1 | 0.05 | 0.439 | 0.0439 | met |
| lowest pc after those charges (mV) | at least 50 | 482 | 220 | 762 | met |
| rise of ccb above vdd after those charges (mV) | at most 50 | 0 | 0 | 0 | met |
| dead time after those charges, longest (ns) | printed | 575 | 648 | 503 | stretch |
| calibration range within 1 % of the 4 fC gain, worst of 10 and 100 pF (fC) | at least 100 | 310 | 131 | 145 | met |
| overload path current at rest (pA) | at most 100 | 4.5e-05 | 7.3 | 6.2 | met |
| decay of pre against Rpz Cpz, both modes, 10 and 100 pF (%) | at most 1 | 0.718 | 0.84 | 0.82 | met |
| recovery after 10 pC, physics, 10 pF and 100 pF (%) | at most 1 | 0.0413, 0.0735 | 0.276, 0.204 | 0.069, 0.0544 | met |
| trim error, worst of 20 seeds (mV) | at most 5 | 3.41 | | | met |
| untrimmed spread over 20 seeds (mV, sigma) | printed | 6.38 | | | stretch |
| trim error plus 2.5 sigma of decision noise, worst of 20 seeds (mV) | at most 5 | 4.71 | | | met |
| trim time (us) | at most 8 | 7.5 | 7.5 | 7.5 | met |
| preamplifier phase margin, worst of 4 cases (deg) | at least 60 | 78 | 70.6 | 81.6 | met |
| shaper phase margin (deg) | at least 60 | 114.3 | 117.7 | 111.1 | met |
| local loops, worst phase margin (deg) | at least 45 | 61.8 | 53.7 | 61.1 | met |
| local loops over both modes and 10 and 100 pF (deg) | at least 45 | 60.8 | 53.7 | 60.5 | met |
| power at 1.8 V (mW) | at most 10 | 8.7 | | | met |
| MIP signal to noise, 4 fC at 100 pF | at least 8 | 9.99 | 11 | 8.48 | met |
| in node change before reset release (mV) | at most 1 | 0 | 0.65 | 0 | met |
| 1 mV step on vdd, as input charge (fC) | at most 0.4 | 0.095 | 0.09 | 0.1 | met |
| DAC step (mV) | 3.6 to 4.4 | 4.07 | 4.09 | 3.93 | met |
| DAC DNL, worst of 20 seeds (LSB) | at most 0.5 | 0.2 | | | met |
| comparator clock step at out after done (uV) | at most 10 | 5.04 | 5.55 | 0.573 | met |
| physics residual over 20 seeds, 10 and 100 pF (%) | at most 1 | 0.15 worst | | | met |
| baseline error after a change to physics mode (mV) | at most 5 | 1.98 | 1.36 | 0.431 | met |
| baseline error after a change back to calibration mode (mV) | at most 5 | 1.23 | 0.0975 | 0.0854 | met |
| out excursion from 0.5 to 30 us after done, change to physics (mV) | at most 1 | 0.23 | 0.24 | 0.26 | met |
| out excursion from 0.5 to 30 us after done, change to calibration (mV) | at most 1 | 0.29 | 0.28 | 0.29 | met |
| model peak against the transistors, 4 fC, calibration (%) | at most 3 | 0.41 | 0.52 | 0.18 | met |
| model peak against the transistors, 5 pC, physics (%) | at most 3 | 0.26 | 0.051 | 0.013 | met |
| calibration gain at 100 pF, model (mV/fC) | 1.9 to 2.8 | 2.48 | 2.28 | 2.6 | met |
| peaking time at 100 pF, model (ns) | 90 to 140 | 112 | 125 | 106 | met |
| trim_sar testbench failures (of 89,701 checks) | 0 | 0 | | | met |
| trim_sar outputs unknown after reset | 0 | 0 | | | met |
| trim_sar detailed-route violations | 0 | 0 | | | met |
| trim_sar setup slack, slow and fast, 5 % derate (ns) | at least 0 | 19.3, 19.8 | | | met |
| trim_sar hold slack, slow and fast, 5 % derate (ns) | at least 0 | 0.7, 0.15 | | | met |
| quiet neighbour after 10 pC, shared 0.1 Ohm and 1 nH wires, calibration (fC) | at most 2 | 5.76 | 6.04 | 4.68 | missed, pending |
| the same in physics mode (fC) | at most 10 | 5.76 | 4.47 | 6.99 | met |
| the same with shared 0.01 Ohm and 0.1 nH wires, calibration (fC) | stretch, at most 2 | 1.95 | 1.96 | 1.54 | met |
| the same with shared 0.01 Ohm and 0.1 nH wires, physics (fC) | stretch, at most 10 | 5.62 | 4.32 | 6.89 | met |
| open-loop gain at 10 kHz, calibration, 10 and 100 pF (dB) | printed | 73.2, 73.2 | 75.1, 75.1 | 70.9, 70.9 | stretch |
| in at the operating point (V) | printed | 1.31 | 0.993 | 1.66 | stretch |
| load source below vdd at the operating point (V) | printed | 0.145 | 0.153 | 0.135 | stretch |

Five planted faults, each a patch in `tests/faults/` that the run applies to a copy, are caught in the same run: the in-side physics switch on the wrong phase of the mode decode (fails enc), one Cf unit left unconnected in the layout script (fails LVS in `signoff/preamp.toml`), the shaper's Cs built of two units (fails datasheet_cal_gain, since the model's calibration gain falls to 1.68 to 2.01 mV/fC over the corners, below 1.9 at two of them), a search that keeps a bit on the wrong decision (fails logic_bench), and the forward overload threshold resistor drawn at 30 um instead of 59 um, in the schematic and the layout alike, so that the path turns on only near pre's floor (fails recovery_cal, 30 to 40 % left at 700 ns).

The trim rows are held at tt over twenty mismatch seeds, as the locked rows ask. The kit's mismatch models cover the MOS devices, res_high_po (body and head) and cap_mim_m3_1. The drawn preamplifier matches its schematic in LVS and its own phase-margin row is met on the extraction (`signoff run signoff/preamp.toml`). KLayout's DRC deck is clean. Magic, which the same DRC item runs, segfaults on this layout in about one run in five (it completed in the run named above and crashed in the one earlier whole run of this layout), and finds no error in the runs that complete; the item stays in the pending list with a reason that starts with tool. The cell is 368.6 by 570.1 um (210,100 um2) and is shown in `doc/preamp_layout.png`.

## Supplies

The input devices, their cascode bias, the in-side physics switch, Cc's plate switch and the baseline reference's replica take vddin, a port of their own, which must be decoupled on the board to the strip's return. A 1 mV step on vdd then reaches the input as at most 0.105 fC at every corner, while a 1 mV step on vddin is 31, 39 and 43 fC (the supply bench). A white noise density on vddin of 1.42, 1.37 and 1.60 nV per root Hz (tt, ss_cold, ff_hot) equals the channel's own output noise, so vddin must stay below 0.6 nV per root Hz over 10 kHz to 300 MHz for its noise to add no more than 10 % to the ENC. A shower that cuts off the input devices would step vddin's current by 3.2 mA; the fold limit takes most of that current over from vddin within tens of nanoseconds, and Cc's bottom plate sits on vddin in physics mode so that the charge Cc carries comes from vddin as the input devices give it up. On a chip whose channels share vddin and vss, the two-channel bench (`benches/twochannel.sp`, two channels on one vddin and one vss bond wire, vdd and vbl shared, one decoupling capacitor at the pads, 100 pF strips, 10 pC into one) puts 4.68 to 6.04 fC on the quiet channel in calibration mode and 4.47 to 6.99 fC in physics mode with wires of 0.1 Ohm and 1 nH, and 1.54 to 1.96 fC and 4.32 to 6.89 fC with 0.01 Ohm and 0.1 nH, both cases printed by the same bench at the three corners of the run named above. Channels may therefore share vddin and vss only through at most 0.01 Ohm and 0.1 nH. Nearly all of the coupling is the change of the aggressor's vddin current, to which the quiet channel's input responds, and the series resistance of a decoupling capacitor shared by both channels' pads is part of the shared impedance (10 mOhm alone gave about 1.8 fC in development runs before the present overload paths), so each vddin pad is best decoupled on its own. Both vdd and vddin must be up before rst_n rises, and rst_n must stay low for at least 28 us after both supplies are up, as in the channel bench; released sooner, the search can end outside the trim row's 5 mV. A supply that comes up 10 us late leaves in hundreds of millivolts from its level when the search starts.

## Mode changes

The board asks for a mode on trim_sar's phys_request input, which may change at any time. trim_sar synchronises it with two flops and, on a change, raises settle and drops done, sets its phys output one clock later, holds settle for five clocks, and then searches again as after reset, in the new mode. Because the preamplifier is in physics feedback while settle is high, the feedback switches only move at settle's edges, and the false pulses that they cause fall while done is low. done rises 15.2 us after the request. It rises at the same clock edge as the last decision and the release of the half-LSB cell, and out takes 0.3 to 0.4 us to reach the new code's level, so the output is valid from 0.5 us after done, after power-up as after a mode change. The mode bench holds the baseline and the output's excursion after a change in each direction. Reset clears the request's synchroniser and phys. A physics request held through reset gives one search, in physics mode, and done rises once, as after a mode change.

## Start-up

No block is self-biased, so no start-up row applies; the channel bench's power-up and the startup bench (10 pF with no leakage and 100 pF with 10 nA) are the start-up evidence.

`make crossings` runs the blocks' shortest benches at the crossings of the supply, temperature and passive ranges (`crossings/crossings.toml`, outside CI) and writes `doc/crossings.rst`. The preamplifier is simulated there from its extraction. In its run on the circuits and layout of f16a178 every row holds at the four crossings. Recovery after 10 pC comes closest to its limit at ff_passives_high (ff, 1.98 V, 70 C, passives high), where the passives' high corner and the heat lengthen the shaper's constants: 0.76 % in calibration mode and 0.74 % in physics mode at 100 pF, and 0.76 % in physics mode at 10 pF. The ENC reaches 0.478 fC at ff with 1.62 V, 70 C and the passives low, and phys_linearity 0.48 % at ss with the passives low and 1.62 V.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the top `saprel.spice` |
| `layout/` | the preamplifier's klayout.db script, its render script and the extraction configuration |
| `crossings/` | the configuration of the range crossings |
| `rtl/` | `trim_sar.sv` and the co-simulation top `trim_sar_cosim.sv` |
| `verif/` | the self-checking testbench of trim_sar and its reset test |
| `model/` | the real-number model of the channel and the models of the trim DAC and comparator |
| `flow/` | the OpenROAD flow script, its configuration, constraints and corner timing |
| `plots/` | the configuration that records the datasheet's transistor waveforms |
| `benches/` | ngspice testbenches named in `signoff/saprel.toml`, and the sensor model and fixture in `benches/lib/` |
| `scripts/` | the command benches (channel, mode, model, logic, flow), the measurement scripts, the table generators and the plot scripts |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design notes, generated tables, plots |
| `tests/` | tests of the scripts; inputs written here are in `tests/cases/` |
