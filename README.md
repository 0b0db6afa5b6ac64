# Saprel

Saprel is a one-channel readout front end for DC-coupled silicon strips of 10 to 100 pF, delivered as SKY130 IP at 1.8 V. A folded-cascode charge-sensitive preamplifier integrates the strip current on a feedback capacitor that switches between a calibration gain (0.5 pF, 1 MOhm) and a physics gain (20.5 pF, 24.7 kOhm). A pole-zero network cancels the 500 ns preamplifier decay and forms the differentiator of a first-order CR-RC shaper of about 65 ns, whose integrator drives the output through a Miller-compensated class-A buffer into a 2 pF sampling load. At power-up a 5-bit successive-approximation search, clocked at 1 MHz, sets a current DAC at the shaper's summing node until a latched comparator finds the output at the baseline target.

The shaper is referenced to a replica of the preamplifier's input branch, so the output baseline does not follow supply, process or temperature, and the trim only removes mismatch and leakage. In calibration mode a clamp across the feedback drains a 10 pC shower.

```
                         phys, settle                                vbl (baseline target)
                             |                                        |           |
 strip --+-- in --[    preamp     ]-- pre --[ pzc ]-- sum --[ shaper ]-+-[ buffer ]-+-- out --> 2 pF
         |        Cf, Rf, clamp, Cc                    |    Rs || Cs   |           |
      sensor                                           |      ^ vref   |      [ comparator ]<-- clk
      model                                            |  [ baseline_ref ]<-- vbl   | dec
                                                       +<-- [ trim_dac ]<-- code[4:0], half --[ trim_sar ]<-- clk, rst_n
 iref --[ bias ]-- 10 uA to every block                                                  --> done, settle
```

## Set-up and use

The project needs `signoff`, the project's sign-off command, installed on the machine with ngspice 45, Icarus Verilog and the sky130A PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

| command | what it does |
|---|---|
| `make channel` | builds the trim logic, runs the whole channel at the typical corner and prints its figures, and writes `doc/channel_tt.png` (output pulse and trim) |
| `make test` | installs the Python packages of `requirements.txt` and runs the tests of the project's measurement scripts |

`make signoff` runs every check of `signoff/saprel.toml`, which is what `.ci/run` does on each configuration in `signoff/` after `make build` and `make test`.

## Results

Every figure below is from one whole run of `signoff run signoff/saprel.toml` on the schematic netlists (no block is drawn yet), at the three locked corners; the run leaves them in `build/signoff/saprel/spec/table.md`. Nothing here is from the model or an extracted layout, since neither exists yet.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| ENC, calibration, 100 pF, 10 nA (fC) | at most 0.5 | 0.440 | 0.404 | 0.499 | met |
| calibration gain ratio, 100 pF over 10 pF | 0.8 to 1.2 | 1.001 | 0.985 | 1.015 | met |
| peaking time at 10 pF and 100 pF (ns), against 70 ns within 10 % | stretch | 71.7, 83.1 | 87.3, 95.9 | 58.9, 77.9 | missed |
| physics linearity, 0.1 to 10 pC (%) | at most 1 | 0.29 | 0.26 | 0.37 | met |
| recovery after 10 pC, calibration, 10 pF and 100 pF (%) | at most 1 | 0.07, 1.75 | 6.8, 33.7 | 9.2, 8.0 | missed, pending |
| recovery after 10 pC, physics, 10 pF and 100 pF (%) | at most 1 | 0.23, 0.39 | 0.21, 0.34 | 0.08, 0.23 | met |
| trim error, worst of 20 seeds (mV) | at most 5 | 2.98 | | | met |
| untrimmed spread over 20 seeds (mV, sigma) | printed | 6.99 | | | stretch |
| trim error plus 2.5 sigma of decision noise, worst of 20 seeds (mV) | at most 5 | 4.96 | | | met |
| trim time (us) | at most 8 | 6.50 | 6.50 | 6.50 | met |
| preamplifier phase margin, worst of 4 cases (deg) | at least 60 | 70.6 | 63.9 | 79.2 | met |
| shaper phase margin (deg) | at least 60 | 78.9 | 86.2 | 72.5 | met |
| power at 1.8 V (mW) | at most 10 | 8.63 | | | met |
| MIP signal to noise, 4 fC at 100 pF | at least 8 | 8.84 | 9.86 | 7.39 | met at tt, missed at ff_hot, pending |
| in node change before reset release (mV) | at most 1 | 0 | 0.63 | 0 | met |

The trim error, spread and power rows are held at tt alone, and the trim rows over twenty mismatch seeds there, as the locked rows ask.

The model, logic, flow and layout rows are not built yet and stand in `signoff/pending` with the open rows above.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the top `saprel.spice` |
| `rtl/` | `trim_sar.sv` and the co-simulation top `trim_sar_cosim.sv` |
| `benches/` | ngspice testbenches named in `signoff/saprel.toml`, and the sensor model and fixture in `benches/lib/` |
| `scripts/` | the linearity fit, the channel bench and the channel plot |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review table, design notes, plots |
| `tests/` | tests of the scripts; inputs written here are in `tests/cases/` |
