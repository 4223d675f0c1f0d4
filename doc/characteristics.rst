.. Written by doc/results.py (make results) from the sign-off run; do not edit.

.. list-table:: Characteristics from ``signoff run signoff/kirqtrimfilter.toml`` at commit 8df82ae, 2026-12-22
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
     - 6.404
     - 6.404
     - 6.429
     - 6.208 to 6.592
     - MHz
     - extracted opamp and bias_tuned, other blocks schematic
   * - Passband ripple, 5.4 to 7.4 MHz, after trim
     - tt, slow_cold, fast_hot
     - 0.6959
     - 0.8917
     - 0.9218
     - at most 1.5
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Image rejection over the passband, after trim
     - tt, slow_cold, fast_hot
     - 61.25
     - 61.45
     - 61.45
     - at least 30
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Image rejection over the passband, mismatch samples
     - tt, 20 mismatch samples
     - 47.54
     - 54.49
     - 61.06
     - at least 30
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Differential supply rejection over the passband, after trim
     - tt, slow_cold, fast_hot
     - 45.51
     - 47.14
     - 47.85
     - at least 35
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Differential supply rejection over the passband, mismatch samples
     - tt, 20 mismatch samples
     - 39.71
     - 43.88
     - 56.59
     - at least 35
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Supply current after trim
     - tt
     - 7.033
     - 7.033
     - 7.033
     - at most 12
     - mA
     - extracted opamp and bias_tuned, other blocks schematic
   * - Input-referred noise density at 6.4 MHz, from .noise
     - tt, slow_cold, fast_hot
     - 87.93
     - 99.94
     - 117.6
     - at most 30 (stretch)
     - nV/rtHz
     - extracted opamp and bias_tuned, other blocks schematic
   * - Wanted against image tone after start-up trim, typical corner
     - tt
     - 65.81
     - 65.81
     - 65.81
     - at least 30
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Wanted against image tone after start-up trim
     - tt, slow_cold, fast_hot
     - 65.62
     - 65.81
     - 65.83
     - at least 30
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Differential loop phase margin of each op-amp in its integrator, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 61.53
     - 64.91
     - 67.72
     - at least 55
     - deg
     - extracted opamp and bias_tuned, other blocks schematic
   * - Common-mode loop phase margin of each op-amp in its integrator, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 57.59
     - 60.82
     - 60.82
     - at least 45
     - deg
     - extracted opamp and bias_tuned, other blocks schematic
   * - Start-up time of each constant-gm bias, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 0.2643
     - 0.2643
     - 0.633
     - at most 10
     - us
     - extracted opamp and bias_tuned, other blocks schematic
   * - Model against transistor passband gain, 5.4 to 7.4 MHz
     - one run
     - 0.104
     - 0.1272
     - 0.2662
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
     - 7.528
     - 7.528
     - 7.528
     - at least 0
     - ns
     - routed trim_ctrl, OpenROAD
   * - Worst hold slack of the trim logic, slow and fast
     - one run
     - 0.1945
     - 0.1945
     - 0.1945
     - at least 0
     - ns
     - routed trim_ctrl, OpenROAD
   * - Routing and DRC violations of the trim logic
     - one run
     - 0
     - 0
     - 0
     - at most 0
     - -
     - routed trim_ctrl, OpenROAD
   * - Differential loop gain margin of each op-amp in its integrator, to 5 GHz, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 11.98
     - 13.42
     - 14.29
     - at least 10
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Common-mode loop gain margin of each op-amp in its integrator, to 5 GHz, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 11.52
     - 14.49
     - 15.59
     - at least 10
     - dB
     - extracted opamp and bias_tuned, other blocks schematic

.. list-table:: Other figures of ``signoff run signoff/kirqtrimfilter.toml`` at commit 8df82ae, 2026-12-22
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
     - 21
     - -
     - extracted opamp and bias_tuned, other blocks schematic
   * - Passband gain at 6.4 MHz, after trim
     - -0.3532
     - -0.5124
     - -0.3799
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Gain of the +6.0 MHz tone after the co-simulated trim
     - -0.7165
     - -0.9162
     - -0.7283
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - wt of the I1 op-amp in place, at the kept code
     - 223.6
     - 219.6
     - 228.7
     - MHz
     - model bench, from block benches
   * - wt of the I2 op-amp in place, at the kept code
     - 236.4
     - 230.8
     - 243.6
     - MHz
     - model bench, from block benches
   * - wt of the I3 op-amp in place, at the kept code
     - 182.7
     - 180.3
     - 184.1
     - MHz
     - model bench, from block benches
   * - Excess phase of the I1 op-amp at 6.4 MHz
     - 4.765
     - 4.21
     - 5.021
     - deg
     - model bench, from block benches
   * - Excess phase of the I3 op-amp at 6.4 MHz
     - 9.854
     - 9.267
     - 9.703
     - deg
     - model bench, from block benches
   * - Passband ripple of the trimmed model
     - 0.771
     - 0.6341
     - 0.7912
     - dB
     - model bench, from block benches
   * - Input-referred noise at 6.4 MHz, model
     - 100.5
     - 88.14
     - 118.5
     - nV/rtHz
     - model bench, from block benches
