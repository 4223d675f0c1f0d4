.. Written by doc/results.py (make results) from the sign-off run; do not edit.

.. list-table:: Characteristics from ``signoff run signoff/kirqtrimfilter.toml`` at commit 8309766, 2026-12-22
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
   * - Centre frequency after trim
     - tt, slow_cold, fast_hot
     - 6.314
     - 6.394
     - 6.394
     - 6.208 to 6.592
     - MHz
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - Passband ripple, 5.4 to 7.4 MHz, after trim
     - tt, slow_cold, fast_hot
     - 0.4705
     - 0.4705
     - 0.7021
     - at most 1.5
     - dB
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - Image rejection over the passband, after trim
     - tt, slow_cold, fast_hot
     - 60.5
     - 60.69
     - 60.73
     - at least 30
     - dB
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - Image rejection over the passband, mismatch samples
     - tt, 20 mismatch samples
     - 46.58
     - 52.22
     - 58.5
     - at least 30
     - dB
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - Differential supply rejection over the passband, after trim
     - tt, slow_cold, fast_hot
     - 82.93
     - 85.42
     - 85.42
     - at least 35
     - dB
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - Differential supply rejection over the passband, mismatch samples
     - tt, 20 mismatch samples
     - 37.71
     - 43.18
     - 48.01
     - at least 35
     - dB
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - Supply current after trim
     - tt
     - 10.49
     - 10.49
     - 10.49
     - at most 12
     - mA
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - Input-referred noise density at 6.4 MHz, from .noise
     - tt, slow_cold, fast_hot
     - 104.1
     - 113.8
     - 134.8
     - at most 30 (stretch)
     - nV/rtHz
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - Wanted against image tone after start-up trim, typical corner
     - tt
     - 65.36
     - 65.36
     - 65.36
     - at least 30
     - dB
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - Wanted against image tone after start-up trim
     - tt, slow_cold, fast_hot
     - 65.1
     - 65.36
     - 65.36
     - at least 30
     - dB
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - Differential loop phase margin of each op-amp in its integrator, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 66.05
     - 66.45
     - 71.59
     - at least 55
     - deg
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - Common-mode loop phase margin of each op-amp in its integrator, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 62.35
     - 65.29
     - 65.29
     - at least 45
     - deg
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - Start-up time of each constant-gm bias, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 0.3907
     - 0.3907
     - 9.072
     - at most 10
     - us
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - Model against transistor passband gain, 5.4 to 7.4 MHz
     - one run
     - 0.1036
     - 0.1093
     - 0.3835
     - at most 0.5
     - dB
     - model against the transistors
   * - Self-checking bench of the trim logic against its model
     - one run
     - 0
     - 0
     - 0
     - at most 0
     - -
     - RTL in Icarus
   * - Unknown outputs after reset, in Icarus
     - one run
     - 0
     - 0
     - 0
     - at most 0
     - -
     - RTL in Icarus
   * - Worst setup slack of the trim logic, slow and fast
     - one run
     - 7.539
     - 7.539
     - 7.539
     - at least 0
     - ns
     - routed trim_ctrl, OpenROAD
   * - Worst hold slack of the trim logic, slow and fast
     - one run
     - 0.1327
     - 0.1327
     - 0.1327
     - at least 0
     - ns
     - routed trim_ctrl, OpenROAD
   * - Routing, DRC and antenna violations and unrouted nets of the trim logic
     - one run
     - 0
     - 0
     - 0
     - at most 0
     - -
     - routed trim_ctrl, OpenROAD
   * - Differential loop gain margin of each op-amp in its integrator, to 5 GHz, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 12.5
     - 12.85
     - 13.62
     - at least 10
     - dB
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - Common-mode loop gain margin of each op-amp in its integrator, to 5 GHz, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 13.66
     - 15.99
     - 17.57
     - at least 10
     - dB
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - Recovery from an in-band burst at 0 dB and an image burst at +18 dB
     - tt, slow_cold, fast_hot
     - 1.645
     - 1.689
     - 1.689
     - at most 5
     - us
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - Worst error of the three gain steps against 6.02 dB, at 6.4 MHz
     - tt, slow_cold, fast_hot
     - 0.04164
     - 0.04164
     - 0.1152
     - at most 0.3
     - dB
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - Worst centre frequency error over the four gain steps
     - tt, slow_cold, fast_hot
     - 0.1868
     - 0.1868
     - 1.346
     - at most 3
     - %
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - Worst passband ripple over the four gain steps
     - tt, slow_cold, fast_hot
     - 0.4705
     - 0.4705
     - 0.7021
     - at most 1.5
     - dB
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - Worst image rejection over the four gain steps
     - tt, slow_cold, fast_hot
     - 60.38
     - 60.57
     - 60.57
     - at least 30
     - dB
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - Input-referred noise at 6.4 MHz at the +18 dB step, from .noise
     - tt, slow_cold, fast_hot
     - 15.51
     - 17.5
     - 20.93
     - at most 30
     - nV/rtHz
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - IM3 against one tone, two tones at 0.6 V peak-to-peak differential output, mid-band and upper band edge, every gain step
     - tt, slow_cold, fast_hot
     - -65.43
     - -64.69
     - -60.85
     - at most -60
     - dBc
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic

.. list-table:: Other figures of ``signoff run signoff/kirqtrimfilter.toml`` at commit 8309766, 2026-12-22
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Unit
     - Source
   * - Trim code kept
     - 11
     - 3
     - 22
     - -
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - Passband gain at 6.4 MHz, after trim
     - -1.147
     - -1.742
     - -1.075
     - dB
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - Passband tilt, gain at 7.4 MHz less gain at 5.4 MHz
     - 0.08728
     - -0.3726
     - 0.2189
     - dB
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - Gain of the +6.0 MHz tone after the co-simulated trim
     - -1.446
     - -1.839
     - -1.445
     - dB
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - out_i during the in-band overload burst, peak-to-peak differential
     - 3.041
     - 2.645
     - 3.195
     - V
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - I1 during the image burst at +18 dB, peak-to-peak differential
     - 3.392
     - 3.076
     - 3.624
     - V
     - extracted opamp and bias_tuned and bias_fixed and input_bank and trim_driver and vcm_gen and test_switch, other blocks schematic
   * - wt of the I1 op-amp in place, at the kept code
     - 240.4
     - 234.1
     - 244.8
     - MHz
     - model bench, from block benches
   * - wt of the I2 op-amp in place, at the kept code
     - 233.2
     - 228.2
     - 236.5
     - MHz
     - model bench, from block benches
   * - wt of the I3 op-amp in place, at the kept code
     - 206.9
     - 202.1
     - 209.3
     - MHz
     - model bench, from block benches
   * - Excess phase of the I1 op-amp at 6.4 MHz
     - 3.165
     - 2.726
     - 3.428
     - deg
     - model bench, from block benches
   * - Excess phase of the I3 op-amp at 6.4 MHz
     - 7.419
     - 6.877
     - 7.49
     - deg
     - model bench, from block benches
   * - Rc of I1 over the Rc that clears its s^2 term
     - 0.9909
     - 1.054
     - 0.9432
     - -
     - model bench, from block benches
   * - Rc of I3 over the Rc that clears its s^2 term
     - 0.998
     - 1.054
     - 0.954
     - -
     - model bench, from block benches
   * - Passband ripple of the trimmed model
     - 0.4401
     - 0.6826
     - 0.5415
     - dB
     - model bench, from block benches
   * - Input-referred noise at 6.4 MHz, model
     - 114.1
     - 102.3
     - 135.4
     - nV/rtHz
     - model bench, from block benches
