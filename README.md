# kirqtrimfilter

kirqtrimfilter is a hard macro for a low-IF GNSS receiver in SKY130 at 1.8 V. It is a third-order Chebyshev-I active-RC complex band-pass filter centred at 6.4 MHz with a 2 MHz bandwidth, and it passes the 5.4 to 7.4 MHz band of the I/Q mixer while rejecting the image at -6.4 MHz. Its passband is held flat from -40 to 125 C and from 1.62 to 1.98 V by improved passive Q compensation: a series resistor Rc with each integrating capacitor cancels the op-amp's excess phase, a 5-bit code trims every capacitor from 75% to 152.5% of nominal, and the same code scales the resistor of the constant-gm bias of the op-amps' first stages, so that their unity-gain frequency tracks 1/RC. The baseband must trim the code again after every 25 C of temperature change (datasheet, section 4.4).

## 1. Block diagram

Each channel is a doubly terminated leapfrog ladder of three integrators, and cross resistors between the channels shift the low-pass prototype up to 6.4 MHz.

```
 in_i ->[input_bank]-> I1I -> I2I -> I3I ->[Riso]-> out_i   code[4:0]    -> trim_driver -> capbanks, bias_tuned
 tst  ->[sw]---------^  |Rx1   |Rx2   |Rx3                  gain_en[2:0] -> trim_driver -> input_banks, gain_slices
 in_q ->[input_bank]-> I1Q -> I2Q -> I3Q ->[Riso]-> out_q   bias_tuned   -> first stages and CMFB
                                                            bias_fixed   -> second stages
                                                            vcm_gen      -> CMFB references, vcm pin
```

The passband gain is set in four steps of 6 dB (0, +6, +12 and +18 dB) by the input resistance alone, so the shape of the filter does not depend on the step.

The blocks are listed in the following table, one hand-written SPICE subcircuit each.

| Block | File | Function |
|---|---|---|
| opamp | spice/opamp.spice, layout/opamp.tcl | two-stage fully differential Miller op-amp, source-degenerated first-stage loads set by a degenerated CMFB, start-up kick |
| bias_tuned | spice/bias_tuned.spice, layout/bias_tuned.tcl | constant-gm bias with Rs(N) = Rs0 c(N) and start-up, six first-stage currents |
| bias_fixed | spice/bias_fixed.spice, layout/bias_fixed.tcl | constant-gm bias with a fixed resistor and start-up, six second-stage currents |
| capbank | spice/capbank.spice, layout/capbank.tcl (capbank_i1.tcl to capbank_i3.tcl, one cell a stage) | C(N) = C0 (0.75 + 0.025 N), code switches on the virtual-ground side, open branches shorted to the plate by transmission gates |
| input_bank | spice/input_bank.spice, layout/input_bank.tcl | input resistor of one side as eight segments, one always connected and one, two and four more switched in by the gain enables, each with its own switch at the summing node |
| gain_slice | spice/gain_slice.spice, layout/gain_slice.tcl | three switched slices of C1 (0.63, 1.26 and 2.52%) beside each I1 and Q1 bank, opened with the gain step |
| trim_driver | spice/trim_driver.spice, layout/trim_driver.tcl | one code bit from the vccd logic into true and complement levels on vdda |
| vcm_gen | spice/vcm_gen.spice, layout/vcm_gen.tcl | vdda/2 divider, MIM-decoupled |
| test_switch | spice/test_switch.spice, layout/test_switch.tcl | 20 kOhm test resistors and switches at the I1I summing node |
| integrator | spice/integrator.spice | op-amp, two Rc, common-mode sense and wire loads, with the plates as ports for the banks |
| kirqtrimfilter | spice/kirqtrimfilter.spice | six integrators with their twelve capacitor banks, input banks and slices, ladder, cross and Riso resistors, biases, drivers |
| trim_ctrl | rtl/trim_ctrl.sv | code register reset to 10 and written only while cal_en is high, cal_req synchroniser to cal_en, gain register written at any time and decoded into three thermometer enables, rst_n released through a two-flop synchroniser |

Every leaf block is drawn by a Magic Tcl script from the kit's device generators: the op-amp, bias_tuned, bias_fixed, vcm_gen, trim_driver, input_bank, test_switch, the three capacitor banks (capbank_i1 to capbank_i3, one cell a stage) and gain_slice. Each has a sign-off configuration of its own (DRC, LVS and one row on the block alone), and every filter bench simulates their extracted netlists (capacitance only, parallel fingers merged by `layout/merge.tcl`). The integrators and the top level's resistors stay schematic, with estimated wire loads. The drawn capacitors and Rs0 are 3% under their design values, so that code 0 still reaches the RC-high corners at 125 C, and the typical corner trims to code 11.

## 2. Results

Every filter row below is taken after the start-up trim, on transistors, with every leaf block extracted and the integrators and top level schematic. The model row compares the model with those transistors, the logic rows come from the RTL in Icarus, and the flow rows from the routed trim_ctrl. The tone bench trims through trim_ctrl, co-simulated in Icarus. The table was written by `doc/results.py` from the sign-off run named under it. A row is met only where signoff says so, and only SIGNOFF PASS signs the design off.

<!-- results -->
Rows of `signoff run signoff/kirqtrimfilter.toml` at commit a559dcb, 2026-12-23, verdict SIGNOFF PASS:

| Row | Limit | Worst | Unit | Corner | Netlist | Status |
|---|---|---|---|---|---|---|
| Centre frequency after trim | at least 6.208, at most 6.592 | 6.441 | MHz | tt | every leaf block extracted, integrators and top level schematic | met |
| Passband ripple, 5.4 to 7.4 MHz, after trim | at most 1.5 | 0.64282 | dB | slow_cold | every leaf block extracted, integrators and top level schematic | met |
| Image rejection over the passband, after trim | at least 30 | 60.676 | dB | slow_cold | every leaf block extracted, integrators and top level schematic | met |
| Image rejection over the passband, mismatch samples | at least 30 | 41.86 | dB | slow_cold sample 8 | every leaf block extracted, integrators and top level schematic | met |
| Differential supply rejection over the passband, after trim | at least 35 | 67.322 | dB | slow_cold | every leaf block extracted, integrators and top level schematic | met |
| Differential supply rejection over the passband, mismatch samples | at least 35 | 40.612 | dB | slow_cold sample 3 | every leaf block extracted, integrators and top level schematic | met |
| Supply current after trim | at most 12 | 10.518 | mA | tt | every leaf block extracted, integrators and top level schematic | met |
| Input-referred noise density at 6.4 MHz, from .noise | at most 30 | 134.34 | nV/rtHz | fast_hot | every leaf block extracted, integrators and top level schematic | missed (stretch) |
| Wanted against image tone after start-up trim, typical corner | at least 30 | 65.827 | dB | tt | every leaf block extracted, integrators and top level schematic | met |
| Wanted against image tone after start-up trim | at least 30 | 65.41 | dB | fast_hot | every leaf block extracted, integrators and top level schematic | met |
| Differential loop phase margin of each op-amp in its integrator, codes 0 and 31 | at least 55 | 58.164 | deg | fast_hot | every leaf block extracted, integrators and top level schematic | met |
| Common-mode loop phase margin of each op-amp in its integrator, codes 0 and 31 | at least 45 | 60.913 | deg | fast_hot | every leaf block extracted, integrators and top level schematic | met |
| Start-up time of each constant-gm bias, codes 0 and 31 | at most 10 | 4.0663 | us | slow_cold | every leaf block extracted, integrators and top level schematic | met |
| Model against transistor passband gain, 5.4 to 7.4 MHz | at most 0.5 | 0.28852 | dB | slow_cold | model against the transistors | met |
| Self-checking bench of the trim logic against its model | at most 0 | 0 |  | tt | RTL in Icarus | met |
| Unknown outputs after reset, in Icarus | at most 0 | 0 |  | tt | RTL in Icarus | met |
| Worst setup slack of the trim logic, slow and fast | at least 0 | 7.5386 | ns | tt | routed trim_ctrl, OpenROAD | met |
| Worst hold slack of the trim logic, slow and fast | at least 0 | 0.1327 | ns | tt | routed trim_ctrl, OpenROAD | met |
| Routing, DRC and antenna violations and unrouted nets of the trim logic | at most 0 | 0 |  | tt | routed trim_ctrl, OpenROAD | met |
| Differential loop gain margin of each op-amp in its integrator, to 5 GHz, codes 0 and 31 | at least 10 | 14.515 | dB | tt | every leaf block extracted, integrators and top level schematic | met |
| Common-mode loop gain margin of each op-amp in its integrator, to 5 GHz, codes 0 and 31 | at least 10 | 13.807 | dB | fast_hot | every leaf block extracted, integrators and top level schematic | met |
| Recovery from an in-band burst at 0 dB and an image burst at +18 dB | at most 5 | 1.7154 | us | tt | every leaf block extracted, integrators and top level schematic | met |
| Differential supply rejection over the passband, 60 mismatch samples at slow_cold | at least 35 | 38.498 | dB | slow_cold sample 44 | every leaf block extracted, integrators and top level schematic | met |
| Worst error of the three gain steps against 6.02 dB, at 6.4 MHz | at most 0.3 | 0.12859 | dB | slow_cold | every leaf block extracted, integrators and top level schematic | met |
| Worst centre frequency error over the four gain steps | at most 3 | 0.64083 | % | tt | every leaf block extracted, integrators and top level schematic | met |
| Worst passband ripple over the four gain steps | at most 1.5 | 0.64282 | dB | slow_cold | every leaf block extracted, integrators and top level schematic | met |
| Worst image rejection over the four gain steps | at least 30 | 60.575 | dB | slow_cold | every leaf block extracted, integrators and top level schematic | met |
| Input-referred noise at 6.4 MHz at the +18 dB step, from .noise | at most 30 | 20.542 | nV/rtHz | fast_hot | every leaf block extracted, integrators and top level schematic | met |
| IM3 against one tone, two tones at 0.6 V peak-to-peak differential output, mid-band and upper band edge, every gain step | at most -60 | -64.692 | dBc | fast_hot | every leaf block extracted, integrators and top level schematic | met |

Time of each bench in the same run, summed over its runs (one thread each):

| Bench | Runs | Minutes |
|---|---|---|
| fault cross_sign_i2 | 1 | 4.3 |
| fault gain_enables_swapped | 3 | 9.8 |
| fault kick_detector_on_vssa | 3 | 4.2 |
| fault miller_cap_half | 3 | 43.8 |
| fault trim_ctrl_single_stage | 1 | 0.0 |
| flow | 1 | 1.0 |
| gain | 3 | 5.1 |
| idle | 1 | 0.6 |
| linearity | 3 | 14.6 |
| logic | 1 | 0.0 |
| loop | 3 | 17.5 |
| model | 3 | 2.6 |
| overload | 3 | 7.3 |
| startup | 3 | 2.1 |
| tone | 3 | 11.8 |
| trim | 103 | 118.6 |
| all | 138 | 243.1 |
<!-- end results -->

The run above is the clean-clone run of `.ci/run` at commit a559dcb, which took 52 minutes of wall time on 8 cores, pytest and all twelve configurations included, while nothing else ran. Its 103 trim bench runs, each with twelve extracted capacitor banks, took 118.6 CPU minutes, 1.15 a run. Alone at tt the gain bench takes about 0.8 CPU minutes, the linearity bench about 2.8 and the image burst added to the overload bench about 0.7 (measured before the banks were drawn).

Extraction moves the figures at tt as listed below, from `signoff sim signoff/kirqtrimfilter.toml BENCH --corner tt --samples 0`, once with `--schematic` and once without, the extracted figures from the clean-clone run at 2da86d4 and the schematic ones from a run of the same commit.

| Figure | Schematic | Extracted | Change |
|---|---|---|---|
| trim.ripple_db | 0.659 | 0.433 | -0.23 dB |
| trim.tilt_db | -0.27 | 0.05 | +0.31 dB |
| trim.psrr_db | 218.7 | 94.5 | -124 dB |
| trim.gain_db | -1.66 | -1.19 | +0.47 dB |
| trim.fc_mhz | 6.3844 | 6.3872 | +0.04% |
| loop.pm_deg, least | 70.2 | 67.4 | -2.77 deg |
| loop.gm_db, least | 13.8 | 12.8 | -0.98 dB |
| loop.cm_pm_deg, least | 69.5 | 65.3 | -4.26 deg |
| loop.cm_gm_db, least | 19.3 | 16.0 | -3.34 dB |
| idle.idd_ma | 10.99 | 10.47 | -4.71% |
| tone.image_rejection_db | 64.4 | 65.0 | +0.60 dB |
| overload.recovery_us | 1.69 | 1.69 | 0.00 us |
| startup.settle_us, most | 0.27 | 0.28 | +0.01 us |
| gain.step_error_db | 0.067 | 0.043 | -0.02 dB |
| gain.noise_top_nv | 17.8 | 17.5 | -0.27 nV/rtHz |
| linearity.im3_dbc | -67.7 | -64.6 | +3.17 dB |

Rc is sized for the drawn op-amp in place, whose wt is lower than the schematic's, so the schematic is slightly over-compensated and tilts down.

The leaf blocks drawn since (bias_fixed, vcm_gen, trim_driver, input_bank and test_switch) move the figures at tt as listed below. The figures with schematic leaves are from the clean-clone run at 2da86d4, and those with extracted leaves from `signoff sim signoff/kirqtrimfilter.toml BENCH --corner tt --samples 0` at ef0a2c9, which changes nothing else in the circuit.

| Figure | Schematic leaves | Extracted leaves | Change |
|---|---|---|---|
| trim.ripple_db | 0.433 | 0.443 | +0.01 dB |
| trim.tilt_db | 0.045 | 0.071 | +0.03 dB |
| trim.psrr_db | 94.5 | 85.4 | -9.09 dB |
| trim.gain_db | -1.186 | -1.148 | +0.04 dB |
| trim.noise_nv | 114.1 | 113.8 | -0.34 nV/rtHz |
| trim.fc_mhz | 6.3872 | 6.3884 | +0.02% |
| loop.pm_deg, least | 67.4 | 66.4 | -0.99 deg |
| loop.gm_db, least | 12.8 | 12.8 | -0.01 dB |
| loop.cm_pm_deg, least | 65.3 | 65.3 | +0.02 deg |
| loop.cm_gm_db, least | 16.0 | 16.0 | -0.01 dB |
| idle.idd_ma | 10.47 | 10.49 | +0.12% |
| tone.image_rejection_db | 65.0 | 65.4 | +0.38 dB |
| overload.recovery_us | 1.69 | 1.69 | 0.00 us |
| startup.settle_us, most | 0.28 | 0.39 | +0.11 us |
| gain.step_error_db | 0.043 | 0.038 | 0.00 dB |
| gain.noise_top_nv | 17.5 | 17.5 | -0.01 nV/rtHz |
| linearity.im3_dbc | -64.6 | -64.5 | +0.09 dB |

The supply rejection falls by 9 dB and stays 50 dB above the specification's 35 dB. Its cause was not isolated by a run. The one asymmetry that the new layouts list is in the test switches, whose enable lines rise on one side of each array and can couple unequally into the two I1 summing nodes. The start-up settles 0.11 us later with the drawn bias_fixed at tt. The whole run shows larger moves at slow_cold than this table does at tt: one start-up case there settles in 9.1 us against the 10 us row (0.2 us before), the centre after trim sits at 6.314 MHz (code 3) and the ripple at 0.70 dB. Those rows are still met, but the cause was not separated between the drawn leaves and the capbank schematic that the drawn banks changed (unit MIMs and larger shorts), and it is kept as design failure 10.6.

The drawn capacitor banks and gain slices move the figures at tt as listed below. The first column is from the clean-clone run at 24c7fc9, with the schematic capbank (drawn units and shorts) and gain_slice, and the second from the run above. The second column includes the repairs that the extracted banks needed: the plate capacitance in the model, Rc matched again, the op-amp's Rz at 1.19 kOhm instead of 740 Ohm, transmission-gate shorts in the open branches, and each bank drawn one code smaller (`doc/failures.rst`, 10.5, 10.7, 10.8 and 10.9).

| Figure | Schematic banks | Drawn banks | Change |
|---|---|---|---|
| trim.code | 11 | 11 | 0 |
| trim.fc_mhz | 6.3939 | 6.4156 | +0.34% |
| trim.ripple_db | 0.470 | 0.447 | -0.023 dB |
| trim.tilt_db | 0.087 | 0.164 | +0.077 dB |
| trim.psrr_db | 85.4 | 83.9 | -1.55 dB |
| trim.gain_db | -1.147 | -1.073 | +0.074 dB |
| trim.noise_nv | 113.8 | 117.2 | +3.36 nV/rtHz |
| idle.idd_ma | 10.49 | 10.49 | -0.04% |
| tone.image_rejection_db | 65.4 | 65.5 | +0.11 dB |
| overload.recovery_us | 1.69 | 1.69 | +0.004 us |
| gain.step_error_db | 0.042 | 0.046 | +0.004 dB |
| gain.noise_top_nv | 17.5 | 17.9 | +0.38 nV/rtHz |
| linearity.im3_dbc | -64.7 | -63.5 | +1.17 dB |
| model.gain_error_db | 0.11 | 0.17 | +0.062 dB |
| loop.pm_deg, least | 66.5 | 60.7 | -5.79 deg |
| loop.gm_db, least | 12.9 | 14.8 | +1.95 dB |
| loop.cm_pm_deg, least | 65.3 | 66.2 | +0.93 deg |
| loop.cm_gm_db, least | 16.0 | 19.0 | +2.99 dB |
| startup.settle_us, most | 0.39 | 0.38 | -0.008 us |

The drawn banks read about 2% above their design values at code 10, so they are drawn one code smaller, and the typical corner trims to code 11 as before (`doc/failures.rst`, 10.9). The least phase margin falls by 4 to 6 deg at code 0, where every open branch puts its inner node's wiring on the plate.

The op-amp is drawn mirrored about one axis, wiring included, with every matched pair interleaved except the degenerated loads and CMFB diodes, which stand mirrored side by side, its dummies inside its own ring and its output and supply paths under 2 Ohm of metal. Under mismatch the supply rejection is set by the first-stage loads, which carry the Miller current of any supply ripple above the dominant pole, and their source degeneration keeps their mismatch from turning it differential (`doc/failures.rst`, 1.18). In the clean-clone run at commit a559dcb the supply rejection is 38.5 dB at worst over the 60 mismatch samples at slow_cold, 41.8 dB over the 20 at tt and 46.8 dB over the 20 at fast_hot. The extracted op-amp gives 3 dB more IM3 than its schematic, but the second stages were sized on the extracted one. `make layout-records` gives the drawn op-amp a threshold gradient of 1 mV across its width or height (`doc/layout_gradient.rst`), and puts the port resistance of its resistive extraction in series with its capacitance-only netlist (`doc/layout_rc.rst`), because the resistive netlist itself is too large for the filter benches.

Each Rc is sized to clear the whole s^2 term of its integrator: the bank's C/wt, the summing node's own capacitance against wt (0.6 to 0.8 pF, mostly the op-amp's Miller input, about 0.3 pF of bank wiring, and at I1 0.27 to 0.57 pF more from the input banks and slices) and the op-amp's second pole. The plate's own capacitance to ground between Rc and the bank (0.2 pF of bottom plate and about 0.1 pF for each open branch in the drawn banks) makes Rc count (C + Cp)/C times, and the model takes it from its bank bench (`doc/failures.rst`, 10.5). With Rc = 1/(C wt) alone the passband rose by about 0.7 dB from 5.4 to 7.4 MHz, most of its ripple (`doc/failures.rst`, 1.15). The trim bench prints that tilt, and the model bench prints each Rc against the value that clears the term (`zero_match`). Without that peaking the op-amps' finite gain (about 41 dB in place) lowers the passband gain to about -1.2 dB, and the trim aims at the ratio of the built filter centred at 6.4 MHz, 13.0 dB, rather than the prototype's 13.8 dB (`make trim-target`).

The common-mode loop was reshaped at the pole of its load mirror: the CMFB diode is a replica of each load, source resistor included, its 16 um pair is degenerated by 7.2 kOhm, and the sense capacitors are 210 fF. Every crossing of the ranges in `make crossings` at commit 0cbdc7d (`doc/crossings.rst`) trims within 1.92% of 6.4 MHz with every leaf block extracted, and keeps at least 52.7 deg and 11.9 dB in common mode, 59.4 deg and 14.6 dB in differential mode, and 67 mV of tail margin, and its gain steps stay within 0.13 dB of 6.02 dB. The widest centre error is at ss, res and cap high, 125 C and 1.62 V, where the search keeps code 1.

The stretch row for input noise is out of reach at 0 dB gain and stays printed as unmet, at 104 to 134 nV/rtHz over the corners in the run at commit a559dcb. At tt the op-amps give about 50% of the noise power and the cross resistors about 36%, while the 20 kOhm input resistors give only 18 nV/rtHz (`doc/model_noise.rst`). The op-amps' share was not lowered, because their first-stage loads have no headroom left at ff and 125 C. The noise after the input resistor is divided by the gain, so the specification's 30 nV/rtHz is met at the +18 dB step, at 15.3 to 20.5 nV/rtHz over the corners (the project's row `gain_noise_top`, same run). At +12 dB it stands at 28.9 to 38.1 nV/rtHz, 32.0 at tt, and is not met there. Scaling I2 for swing raised it from 28.9 nV/rtHz at tt (`doc/failures.rst`, 9.3).

The gain steps are set by the input banks alone, each segment with its own switch at the summing node. The gain bench trims at 0 dB and then takes every step without a new trim, as an automatic gain control would. Each step reads within 0.13 dB of 6.02 dB at every corner, because the added segments are drawn stronger by group against the loss that the op-amps' finite gain puts on the I1 summing node and the drop across the mixer's 100 Ohm (`doc/failures.rst`, 9.1). A slice of each I1 and Q1 bank opens with the step and takes out the extra Gp/wt, so the centre moves by at most 0.3% over the steps at any corner. The datasheet tabulates every step in section 4.5.

I2 swings 1.66 times the output at the band edges in the prototype, so it is scaled down by 1.66 (C2 up, Rx2, Rc2 and the resistors that I2 drives down). That alone left IM3 at the upper band edge at -59.7 dBc at tt and -54 dBc at ss and -40 C, where the input switches' resistance moved with the signal. The switches are now four times wider and the op-amps' second stages run 700 uA instead of 450 uA, which raised the supply current at tt from 7.5 to 10.5 mA. The linearity bench gives -61.4 dBc at worst (slow_cold, 0 dB, upper band edge) against the project's -60 dBc, with the open-branch shorts of the drawn banks sized for it (`doc/failures.rst`, 9.2 and 10.8).

The model bench trims the error model (`model/kirq/model.py`) with the same search and compares it with the transistor filter's AC at the model's code. Every parameter of the model comes from block testbenches at the corner (`benches/model_blocks.spice`), none from a constant tuned to the filter. The trim logic has a self-checking Icarus bench and a reset test, and it goes through the stock OpenROAD flow (sky130hd) by `flow/run.sh`. The datasheet is `doc/datasheet.rst`.

A reversed code bus between trim_ctrl and the filter reads back correctly, so the trim search fails any trim whose kept code lies more than 2.5 dB from the target ratio (`doc/reversed_bus.rst`). The tone ratio peaks six to eight codes above the right code and falls again. The search's tests shift the ratio laws recorded at four corners (`make trim-laws`) from 28 codes below code 0 to 4 codes above code 31, and every trim ends on the rising crossing or fails, except dies far below the range whose falling crossing lies near code 16. Those keep code 31 and are listed misses of the tests (`doc/failures.rst`, 5.3).

Each op-amp's loop in place holds the filter's own poles, and below its crossover its phase comes close to -180 deg while the loop gain is still high (the I2 loop near 4.3 MHz), so a large signal that lowers the op-amps' gain could leave the filter oscillating. The overload bench trims the filter, applies a 0.1 V peak-to-peak differential wanted tone at 6.4 MHz through the 100 Ohm sources, and adds a 10 us wanted burst at 5.4 MHz that drives every input from rail to rail (2 vdda peak-to-peak differential) with 0.5 us raised-cosine edges. The burst is placed at the lower band edge, the in-band frequency nearest 4.3 MHz. A second burst, at the image of 5.4 MHz, is applied at the +18 dB step, because at 0 dB I1 passes only 0.12 of an image and no image that the pins can carry overloads the filter, while at +18 dB about 0.6 V peak-to-peak of image fills I1. recovery_us counts from half-way down the burst's falling edge until the 6.4 MHz envelope of out_i stays within 1 dB of its level over the 16 cycles before the burst, and a filter still outside 1 dB 10 us after the burst fails the bench. The filter returns in at most 1.7 us at the three corners, against the 5 us of the project's row.

The planted faults are listed in the following table. Each is a patch in `tests/faults` that signoff applies to a copy, and each was caught in the run above.

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| cross_sign_i2 | kirqtrimfilter | the I2 cross resistors take +V2q instead of -V2q | function_typical |
| kick_detector_on_vssa | kirqtrimfilter | the kick detector's gate on vssa instead of ncm, in the schematic and the layout | bias_startup, at every corner |
| miller_cap_half | kirqtrimfilter | Cc drawn with the 11.9 um sides of 0.28 pF, in the schematic and the layout, so wt about doubles | phase_margin |
| gain_enables_swapped | kirqtrimfilter | the +6 dB and +18 dB enables swapped at their drivers in the top level | gain_step |
| trim_ctrl_single_stage | kirqtrimfilter | cal_en taken from cal_req through one flop instead of two | logic_bench |
| bias_xm1_source | bias_tuned | the source of the core's XM1 drawn on rs instead of vssa | LVS |

## 3. Use

Two commands do all set-up on a fresh machine. The first installs the Python packages, trims the filter at the typical corner and prints the code and the filter figures. The second installs the same packages, builds trim_ctrl and the layouts, prints the open items of `signoff/pending`, and passes the tests: pytest, then `signoff run` on every configuration in `signoff/`.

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
| `make trim-target` | the tone ratio of the model filter centred at 6.4 MHz at the three corners, the search's target (`doc/trim_target.rst`) |
| `make compensation` | the trim bench at the three corners with Rc shorted and with the tuned bias held at code 10 (`doc/compensation.rst`) |
| `make layout-records` | the filter at tt with the port resistance of the drawn op-amp's resistive extraction in series with its capacitance-only netlist (`doc/layout_rc.rst`), and with a threshold gradient of 1 mV across the op-amp in x and in y (`doc/layout_gradient.rst`) |
| `make model-records` | the model's long records: mismatch of the blocks, 1000 dies at each corner, image rejection over the mixer's I/Q imbalance, the retrim interval and the noise budget |
| `make logic`, `make flow` | the logic bench and the flow bench alone |
| `make plots` | the datasheet figures |

After the op-amp repair of `doc/failures.rst`, 1.18, only `make crossings` was run again, at commit 0cbdc7d. The records of `make retrim`, `make swing`, `make compensation`, `make layout-records`, `make model-records`, `make trim-laws` and `make trim-target` and the figures of `make plots` were not, so they still come from the op-amp before that repair, at the commit that each names.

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
| signoff | the sign-off configurations (the filter, and each drawn block), the locked limits and the pending list |
| doc | datasheet, design review, design failures, figures and their generators |
| tests | pytest tests, test cases (tests/cases), typed-in reference values (tests/fixtures) and planted faults |
