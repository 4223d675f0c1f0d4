# kirqtrimfilter

kirqtrimfilter is a hard macro for a low-IF GNSS receiver in SKY130 at 1.8 V. It is a third-order Chebyshev-I active-RC complex band-pass filter centred at 6.4 MHz with a 2 MHz bandwidth, and it passes the 5.4 to 7.4 MHz band of the I/Q mixer while rejecting the image at -6.4 MHz. Its passband is held flat from -40 to 125 C and from 1.62 to 1.98 V by improved passive Q compensation: a series resistor Rc with each integrating capacitor cancels the op-amp's excess phase, a 5-bit code trims every capacitor from 75% to 152.5% of nominal, and the same code scales the resistor of the constant-gm bias of the op-amps' first stages, so that their unity-gain frequency tracks 1/RC.

## 1. Block diagram

Each channel is a doubly terminated leapfrog ladder of three integrators, and cross resistors between the channels shift the low-pass prototype up to 6.4 MHz.

```
 in_i ->[Rin]-> I1I -> I2I -> I3I ->[Riso]-> out_i      code[4:0] -> trim_driver -> capbanks, bias_tuned
 tst  ->[sw]--^  |Rx1   |Rx2   |Rx3                     bias_tuned -> first stages and CMFB
 in_q ->[Rin]-> I1Q -> I2Q -> I3Q ->[Riso]-> out_q      bias_fixed -> second stages
                                                        vcm_gen    -> CMFB references, vcm pin
```

The blocks are listed in the following table, one hand-written SPICE subcircuit each.

| Block | File | Function |
|---|---|---|
| opamp | spice/opamp.spice, layout/opamp.tcl | two-stage fully differential Miller op-amp, degenerated CMFB on the first-stage loads, start-up kick |
| bias_tuned | spice/bias_tuned.spice, layout/bias_tuned.tcl | constant-gm bias with Rs(N) = Rs0 c(N) and start-up, six first-stage currents |
| bias_fixed | spice/bias_fixed.spice | constant-gm bias with a fixed resistor and start-up, six second-stage currents |
| capbank | spice/capbank.spice | C(N) = C0 (0.75 + 0.025 N), code switches on the virtual-ground side, open branches shorted to the plate |
| trim_driver | spice/trim_driver.spice | one code bit from the vccd logic into true and complement levels on vdda |
| vcm_gen | spice/vcm_gen.spice | vdda/2 divider, MIM-decoupled |
| test_switch | spice/test_switch.spice | 20 kOhm test resistors and switches at the I1I summing node |
| integrator | spice/integrator.spice | op-amp, two Rc, two capbanks, common-mode sense and wire loads |
| kirqtrimfilter | spice/kirqtrimfilter.spice | six integrators, ladder, cross and Riso resistors, biases, drivers |
| trim_ctrl | rtl/trim_ctrl.sv | code register reset to 10, cal_req synchroniser to cal_en, writes only while cal_en is high |

The op-amp and bias_tuned are drawn by Magic Tcl scripts from the kit's device generators, and every filter bench simulates their extracted netlists (capacitance only, parallel fingers merged by `layout/merge.tcl`). The other blocks, the integrating capacitors and the resistors stay schematic. The drawn capacitors and Rs0 are 3% under their design values, so that code 0 still reaches the RC-high corners at 125 C, and the typical corner trims to code 11.

## 2. Results

Every filter row below is taken after the start-up trim, on transistors, with the extracted op-amp and bias_tuned and the other blocks schematic (signoff prints such a row as met "on the schematic", because some of its cells are schematic). The model row compares the model with those transistors, the logic rows come from the RTL in Icarus, and the flow rows from the routed trim_ctrl. The tone bench trims through trim_ctrl, co-simulated in Icarus. The table was written by `doc/results.py` from the sign-off run named under it. A row is met only where signoff says so, and only SIGNOFF PASS signs the design off.

<!-- results -->
Rows of `signoff run signoff/kirqtrimfilter.toml` at commit 8df82ae, 2026-12-22, verdict SIGNOFF PASS:

| Row | Limit | Worst | Unit | Corner | Netlist | Status |
|---|---|---|---|---|---|---|
| Centre frequency after trim | at least 6.208, at most 6.592 | 6.429 | MHz | slow_cold | extracted opamp and bias_tuned, other blocks schematic | met on the schematic |
| Passband ripple, 5.4 to 7.4 MHz, after trim | at most 1.5 | 0.92177 | dB | fast_hot | extracted opamp and bias_tuned, other blocks schematic | met on the schematic |
| Image rejection over the passband, after trim | at least 30 | 61.254 | dB | slow_cold | extracted opamp and bias_tuned, other blocks schematic | met on the schematic |
| Image rejection over the passband, mismatch samples | at least 30 | 47.544 | dB | tt sample 9 | extracted opamp and bias_tuned, other blocks schematic | met on the schematic |
| Differential supply rejection over the passband, after trim | at least 35 | 45.511 | dB | fast_hot | extracted opamp and bias_tuned, other blocks schematic | met on the schematic |
| Differential supply rejection over the passband, mismatch samples | at least 35 | 39.708 | dB | tt sample 5 | extracted opamp and bias_tuned, other blocks schematic | met on the schematic |
| Supply current after trim | at most 12 | 7.0335 | mA | tt | extracted opamp and bias_tuned, other blocks schematic | met on the schematic |
| Input-referred noise density at 6.4 MHz, from .noise | at most 30 | 117.61 | nV/rtHz | fast_hot | extracted opamp and bias_tuned, other blocks schematic | missed on the schematic (stretch) |
| Wanted against image tone after start-up trim, typical corner | at least 30 | 65.807 | dB | tt | extracted opamp and bias_tuned, other blocks schematic | met on the schematic |
| Wanted against image tone after start-up trim | at least 30 | 65.616 | dB | fast_hot | extracted opamp and bias_tuned, other blocks schematic | met on the schematic |
| Differential loop phase margin of each op-amp in its integrator, codes 0 and 31 | at least 55 | 61.532 | deg | fast_hot | extracted opamp and bias_tuned, other blocks schematic | met on the schematic |
| Common-mode loop phase margin of each op-amp in its integrator, codes 0 and 31 | at least 45 | 57.592 | deg | fast_hot | extracted opamp and bias_tuned, other blocks schematic | met on the schematic |
| Start-up time of each constant-gm bias, codes 0 and 31 | at most 10 | 0.63297 | us | fast_hot | extracted opamp and bias_tuned, other blocks schematic | met on the schematic |
| Model against transistor passband gain, 5.4 to 7.4 MHz | at most 0.5 | 0.26621 | dB | slow_cold | model against the transistors | met on the schematic |
| Self-checking bench of the trim logic against its model | at most 0 | 0 |  | tt | RTL in Icarus | met |
| Unknown outputs after reset, in Icarus | at most 0 | 0 |  | tt | RTL in Icarus | met |
| Worst setup slack of the trim logic, slow and fast | at least 0 | 7.528 | ns | tt | routed trim_ctrl, OpenROAD | met |
| Worst hold slack of the trim logic, slow and fast | at least 0 | 0.1945 | ns | tt | routed trim_ctrl, OpenROAD | met |
| Routing and DRC violations of the trim logic | at most 0 | 0 |  | tt | routed trim_ctrl, OpenROAD | met |
| Differential loop gain margin of each op-amp in its integrator, to 5 GHz, codes 0 and 31 | at least 10 | 11.983 | dB | fast_hot | extracted opamp and bias_tuned, other blocks schematic | met on the schematic |
| Common-mode loop gain margin of each op-amp in its integrator, to 5 GHz, codes 0 and 31 | at least 10 | 11.522 | dB | fast_hot | extracted opamp and bias_tuned, other blocks schematic | met on the schematic |

Time of each bench in the same run, summed over its runs (one thread each):

| Bench | Runs | Minutes |
|---|---|---|
| fault cross_sign_i2 | 1 | 0.8 |
| fault kick_detector_on_vssa | 3 | 0.4 |
| fault miller_cap_half | 3 | 1.5 |
| fault trim_ctrl_single_stage | 1 | 0.0 |
| flow | 1 | 0.5 |
| idle | 1 | 0.1 |
| logic | 1 | 0.0 |
| loop | 3 | 1.5 |
| model | 3 | 1.1 |
| startup | 3 | 0.4 |
| tone | 3 | 2.5 |
| trim | 23 | 3.5 |
| all | 46 | 12.3 |
<!-- end results -->

`signoff run signoff/kirqtrimfilter.toml --release`, run once on the same clean clone at commit 8df82ae after the run above, ends SIGNOFF PASS. `signoff/pending` then held only the project's own row for the crossing at ff, res and cap low, 125 C and 1.62 V, which is out of reach after three recorded attempts and is not a row of the specification.

Extraction moves the figures at tt as listed below, from `signoff sim signoff/kirqtrimfilter.toml BENCH --corner tt --samples 0`, once with `--schematic` and once without, at the commit of the results above.

| Figure | Schematic | Extracted | Change |
|---|---|---|---|
| trim.ripple_db | 0.589 | 0.892 | +0.30 dB |
| trim.psrr_db | 221 | 47.1 | -174 dB |
| trim.gain_db | -1.04 | -0.35 | +0.69 dB |
| trim.fc_mhz | 6.4037 | 6.4041 | +0.01% |
| loop.pm_deg, least | 67.8 | 64.9 | -2.9 deg |
| loop.gm_db, least | 15.2 | 13.4 | -1.8 dB |
| loop.cm_pm_deg, least | 64.2 | 60.8 | -3.3 deg |
| loop.cm_gm_db, least | 15.2 | 14.5 | -0.7 dB |
| idle.idd_ma | 7.43 | 7.03 | -5.3% |
| tone.image_rejection_db | 65.0 | 65.8 | +0.8 dB |
| startup.settle_us, most | 0.26 | 0.26 | 0 us |

The supply rejection falls because the wiring of the two halves of the drawn op-amp is not mirrored. In place, the model bench finds the drawn op-amp's wt 12% under the schematic's at tt (224 against 256 MHz for I1) and its excess phase at 6.4 MHz 1.2 deg higher, and Rc is drawn 20% above 1/(C wt) of the schematic op-amp to cover both.

The stretch row for input noise is out of reach by analysis with 20 kOhm input resistors (about 72 nV/rtHz from the resistors alone) and stays printed as unmet. Every crossing of the ranges in `make crossings` (`doc/crossings.rst`) trims within 1.6% of 6.4 MHz. One of them misses the 10 dB of the common-mode gain-margin row: ff, res and cap low, 125 C and 1.62 V gives 8.4 dB, and it is listed in `signoff/pending` with its three recorded attempts.

The model bench trims the error model (`model/kirq/model.py`) with the same search and compares it with the transistor filter's AC at the model's code. Every parameter of the model comes from block testbenches at the corner (`benches/model_blocks.spice`), none from a constant tuned to the filter. The trim logic has a self-checking Icarus bench and a reset test, and it goes through the stock OpenROAD flow (sky130hd) by `flow/run.sh`. The datasheet is `doc/datasheet.rst`.

A reversed code bus between trim_ctrl and the filter reads back correctly, so the trim search fails any trim whose kept code lies more than 2.5 dB from the target ratio (`doc/reversed_bus.rst`).

Each op-amp's loop in place holds the filter's own poles, and below its crossover its phase comes close to -180 deg while the loop gain is still high (the I2 loop near 4.3 MHz), so a large signal that lowers the op-amps' gain could leave the filter oscillating. The overload bench trims the filter, applies a 0.1 V peak-to-peak differential wanted tone at 6.4 MHz through the 100 Ohm sources, and adds a 10 us wanted burst at 5.4 MHz that drives every input from rail to rail (2 vdda peak-to-peak differential) with 0.5 us raised-cosine edges. The burst is placed at the lower band edge because I2 swings 1.66 times the output there, and because it is the in-band frequency nearest 4.3 MHz. recovery_us counts from half-way down the burst's falling edge until the 6.4 MHz envelope of out_i stays within 1 dB of its level over the 16 cycles before the burst. The envelope is demodulated over centred windows of eight tone cycles, a quarter cycle apart, and a filter still outside 1 dB in the last window of the record, 10 us after the burst, fails the bench.

The results of `signoff sim signoff/kirqtrimfilter.toml overload --corner CORNER --samples 0` at commit b3a14ab are listed in the following table (peak-to-peak differential levels over the flat part of the burst).

| Corner | Code | Burst at in_i | I2 output | out_i | Tone at out_i before the burst | recovery_us |
|---|---|---|---|---|---|---|
| tt | 11 | 3.68 V | 3.42 V | 2.48 V | 96.0 mV | 1.68 |
| slow_cold | 3 | 3.32 V | 3.10 V | 2.41 V | 94.3 mV | 1.66 |
| fast_hot | 21 | 4.04 V | 3.68 V | 2.64 V | 95.6 mV | 1.68 |

The burst at in_i includes the tone. out_i lies well under the burst times the passband gain at 5.4 MHz, and I2 swings within 0.3 V of 2 vdda, so the outputs are past compression.

The planted faults are listed in the following table. Each is a patch in `tests/faults` that signoff applies to a copy, and each was caught in the run above.

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| cross_sign_i2 | kirqtrimfilter | the I2 cross resistors take +V2q instead of -V2q | function_typical |
| kick_detector_on_vssa | kirqtrimfilter | the kick detector's gate on vssa instead of ncm, in the schematic and the layout | bias_startup, at every corner |
| miller_cap_half | kirqtrimfilter | Cc drawn with the 11.9 um sides of 0.28 pF, in the schematic and the layout; the model bench's wt of I1 rises from 224 to 371 MHz at tt | phase_margin |
| trim_ctrl_single_stage | kirqtrimfilter | cal_en taken from cal_req through one flop instead of two | logic_bench |
| bias_xm1_source | bias_tuned | the source of the core's XM1 drawn on rs instead of vssa | LVS |

## 3. Use

Two commands do all set-up on a fresh machine. The first installs the Python packages, trims the filter at the typical corner and prints the code and the filter figures. The second installs the same packages, builds trim_ctrl and the layouts, and passes the tests: pytest, then `signoff run` on every configuration in `signoff/`.

```
make trim
make test
```

The project needs these tools, which are not installed by it:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that all that failed is on `signoff/pending`) |
| ngspice 45 with libngspice | every simulation; the command benches drive libngspice through ctypes |
| sky130A under `$PDK_ROOT` | device models |
| Python 3.11 | numpy, scipy, pytest and matplotlib, installed by `make setup` from `requirements.txt` |
| Icarus Verilog 13, with ngspice's ivlng.vpi and libvvp.so | trim_ctrl, compiled by `make rtl` and co-simulated by the tone bench through d_cosim |
| Magic, Netgen and KLayout | the layouts (`make layout`), their extraction, and the DRC and LVS of `signoff/opamp.toml` and `signoff/bias_tuned.toml` |
| tclsh | `layout/merge.tcl`, which merges the extracted fingers |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD and Yosys | the stock flow of trim_ctrl on sky130hd, started by `flow/run.sh` from the flow bench |

Runs outside sign-off are make targets, listed in the following table. Each writes its record into `doc/`, failures included, unless its row names another place.

| Target | Run |
|---|---|
| `make blocks` | each block's own testbench at tt |
| `make crossings` | the trim and loop benches, the op-amp's tail testbench and trim_driver's testbench at the crossings of the ranges and at split vccd and vdda (`doc/crossings.rst`) |
| `make retrim` | trim at one temperature, then hold the code across temperature (`doc/retrim.rst`) |
| `make swing` | the whole filter at fast_hot and code 0 under full swing, watching the open capbank branches (`doc/swing.rst`) |
| `make trim-laws` | the trim bench's tone ratio at every code at tt, slow_cold, fast_hot and ss, res and cap high, 125 C and 1.62 V, written to `tests/cases` for the tests of the trim search, and none if any code fails |
| `make compensation` | the trim bench at the three corners with Rc shorted and with the tuned bias held at code 10 (`doc/compensation.rst`) |
| `make layout-records` | the filter at tt with the drawn op-amp extracted with wire resistance (`doc/layout_rc.rst`), and with a threshold gradient of 1 mV across the op-amp in x and in y (`doc/layout_gradient.rst`) |
| `make model-records` | the model's long records: mismatch of the blocks, 1000 dies at each corner, image rejection over the mixer's I/Q imbalance, the retrim interval and the noise budget |
| `make logic`, `make flow` | the logic bench and the flow bench alone |
| `make plots` | the datasheet figures |

`$PYTHON_EXE doc/layout_png.py` draws the layout pictures in `doc/figures` with KLayout.

## 4. Folders

| Folder | Contents |
|---|---|
| spice | one subcircuit a block |
| layout | Magic Tcl scripts of the drawn blocks, their drawing helper and the finger merge |
| rtl | the trim logic |
| flow | the stock OpenROAD flow's configuration, constraints and start script for trim_ctrl |
| benches | sign-off benches (trim, idle, tone, overload, model, logic and flow as Python commands; loop and startup as decks, with the loop margins taken by `loop_margins.py`), their shared harness, the model's block testbenches and the trim logic's bridges |
| benches/logic | the self-checking testbench and the reset test of trim_ctrl |
| benches/blocks | a testbench for each leaf block, and the model header they include |
| model/kirq | the error and noise model, the ideal ladder, the trim search, the measurements, the libngspice session and its co-simulation driver, and the Icarus runner of the logic benches |
| signoff | the sign-off configurations (the filter, and the drawn op-amp and bias_tuned), the locked limits and the pending list |
| doc | datasheet, design review, design failures, figures and their generators |
| tests | pytest tests, test cases (tests/cases), typed-in reference values (tests/fixtures) and planted faults |
