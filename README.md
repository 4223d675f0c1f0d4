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
| opamp | spice/opamp.spice | two-stage fully differential Miller op-amp, CMFB on the first-stage loads, start-up kick |
| bias_tuned | spice/bias_tuned.spice | constant-gm bias with Rs(N) = Rs0 c(N) and start-up, six first-stage currents |
| bias_fixed | spice/bias_fixed.spice | constant-gm bias with a fixed resistor and start-up, six second-stage currents |
| capbank | spice/capbank.spice | C(N) = C0 (0.75 + 0.025 N), code switches on the virtual-ground side |
| trim_driver | spice/trim_driver.spice | one code bit from the vccd logic into true and complement levels on vdda |
| vcm_gen | spice/vcm_gen.spice | vdda/2 divider, MIM-decoupled |
| test_switch | spice/test_switch.spice | 20 kOhm test resistors and switches at the I1I summing node |
| integrator | spice/integrator.spice | op-amp, two Rc, two capbanks, common-mode sense and wire loads |
| kirqtrimfilter | spice/kirqtrimfilter.spice | six integrators, ladder, cross and Riso resistors, biases, drivers |

## 2. Results

Every row below is taken after the start-up trim, on transistors with the schematic op-amp. The table was written by `doc/results.py` from the sign-off run named under it. A row is met only where signoff says so, and only SIGNOFF PASS signs the design off.

<!-- results -->
Rows of `signoff run signoff/kirqtrimfilter.toml` at commit 16f9c7f, 2026-12-21, verdict SIGNOFF OPEN:

| Row | Limit | Worst | Unit | Corner | Status |
|---|---|---|---|---|---|
| Centre frequency after trim | at least 6.208, at most 6.592 | 6.4631 | MHz | slow_cold | met on the schematic |
| Passband ripple, 5.4 to 7.4 MHz, after trim | at most 1.5 | 0.91426 | dB | fast_hot | met on the schematic |
| Image rejection over the passband, after trim | at least 30 | 60.978 | dB | slow_cold | met on the schematic |
| Image rejection over the passband, mismatch samples | at least 30 | 47.046 | dB | tt sample 15 | met on the schematic |
| Differential supply rejection over the passband, after trim | at least 35 | 175.47 | dB | tt | met on the schematic |
| Differential supply rejection over the passband, mismatch samples | at least 35 | 41.206 | dB | tt sample 6 | met on the schematic |
| Supply current after trim | at most 12 | 7.4234 | mA | tt | met on the schematic |
| Input-referred noise density at 6.4 MHz, from .noise | at most 30 | 117.88 | nV/rtHz | fast_hot | missed on the schematic (stretch) |
| Wanted against image tone after start-up trim, typical corner | at least 30 | 65.418 | dB | tt | met on the schematic |
| Wanted against image tone after start-up trim | at least 30 | 65.294 | dB | slow_cold | met on the schematic |
| Differential loop phase margin of each op-amp in its integrator, codes 0 and 31 | at least 55 | 114.91 | deg | fast_hot | met on the schematic |
| Common-mode loop phase margin of each op-amp in its integrator, codes 0 and 31 | at least 45 | 68.076 | deg | fast_hot | met on the schematic |
| Start-up time of each constant-gm bias, codes 0 and 31 | at most 10 | 0.79393 | us | slow_cold | met on the schematic |
| Model against transistor passband gain, 5.4 to 7.4 MHz | at most 0.5 | - | dB | - | not measured |
| Self-checking bench of the trim logic against its model | at most 0 | - |  | - | not measured |
| Unknown outputs after reset, in Icarus | at most 0 | - |  | - | not measured |
| Worst setup slack of the trim logic, slow and fast | at least 0 | - | ns | - | not measured |
| Worst hold slack of the trim logic, slow and fast | at least 0 | - | ns | - | not measured |
| Routing and DRC violations of the trim logic | at most 0 | - |  | - | not measured |

Time of each bench in the same run, summed over its runs (one thread each):

| Bench | Runs | Minutes |
|---|---|---|
| fault cross_sign_i2 | 1 | 1.8 |
| idle | 1 | 0.4 |
| loop | 3 | 5.5 |
| startup | 3 | 1.8 |
| tone | 3 | 8.7 |
| trim | 23 | 12.7 |
| all | 34 | 30.8 |
<!-- end results -->

The stretch row for input noise is out of reach by analysis with 20 kOhm input resistors (about 72 nV/rtHz from the resistors alone) and stays printed as unmet. The rows of the model, the trim logic and its flow are not built yet and stand in `signoff/pending`, with the layout of the op-amp and the planted faults that wait for those parts. One crossing of the ranges outside the sign-off corners (ff, res and cap high, 125 C, 1.98 V) trims to code 0 and misses the centre-frequency limit by 1 kHz in `make crossings`, and it is listed there as well.

## 3. Use

Two commands do all set-up on a fresh machine. The first installs the Python packages, trims the filter at the typical corner and prints the code and the filter figures. The second installs the same packages and passes the tests: pytest, then `signoff run` on every configuration in `signoff/`.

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

Runs outside sign-off are make targets: `make blocks` runs each block's own testbench at tt, `make crossings` runs the trim and loop benches at the crossings of the ranges, `make retrim` trims at one temperature and holds the code across temperature, and `make plots` redraws the datasheet figures.

## 4. Folders

| Folder | Contents |
|---|---|
| spice | one subcircuit a block |
| benches | sign-off benches (trim, idle, tone as Python commands; loop and startup as decks) and their shared harness |
| benches/blocks | a testbench for each leaf block, and the model header they include |
| model/kirq | the linear filter model, the trim search, the measurements and the libngspice session |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | datasheet, design review, design failures, figures and their generators |
| tests | pytest tests, test cases and planted faults |
