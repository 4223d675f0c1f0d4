.. Written by doc/results.py (make results) from the sign-off run; do not edit.

.. list-table:: Characteristics from ``signoff run signoff/kirqtrimfilter.toml`` at commit 2da86d4, 2026-12-22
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
     - 6.387
     - 6.387
     - 6.403
     - 6.208 to 6.592
     - MHz
     - extracted opamp and bias_tuned, other blocks schematic
   * - Passband ripple, 5.4 to 7.4 MHz, after trim
     - tt, slow_cold, fast_hot
     - 0.4327
     - 0.4327
     - 0.5428
     - at most 1.5
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Image rejection over the passband, after trim
     - tt, slow_cold, fast_hot
     - 60.73
     - 60.9
     - 60.9
     - at least 30
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Image rejection over the passband, mismatch samples
     - tt, 20 mismatch samples
     - 44.73
     - 53.96
     - 57.81
     - at least 30
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Differential supply rejection over the passband, after trim
     - tt, slow_cold, fast_hot
     - 87.74
     - 94.51
     - 94.51
     - at least 35
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Differential supply rejection over the passband, mismatch samples
     - tt, 20 mismatch samples
     - 41.46
     - 45.39
     - 52.46
     - at least 35
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Supply current after trim
     - tt
     - 10.47
     - 10.47
     - 10.47
     - at most 12
     - mA
     - extracted opamp and bias_tuned, other blocks schematic
   * - Input-referred noise density at 6.4 MHz, from .noise
     - tt, slow_cold, fast_hot
     - 103.1
     - 114.1
     - 134.7
     - at most 30 (stretch)
     - nV/rtHz
     - extracted opamp and bias_tuned, other blocks schematic
   * - Wanted against image tone after start-up trim, typical corner
     - tt
     - 65
     - 65
     - 65
     - at least 30
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Wanted against image tone after start-up trim
     - tt, slow_cold, fast_hot
     - 64.78
     - 65
     - 65.03
     - at least 30
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Differential loop phase margin of each op-amp in its integrator, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 65.77
     - 67.41
     - 71.78
     - at least 55
     - deg
     - extracted opamp and bias_tuned, other blocks schematic
   * - Common-mode loop phase margin of each op-amp in its integrator, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 62.37
     - 65.27
     - 65.27
     - at least 45
     - deg
     - extracted opamp and bias_tuned, other blocks schematic
   * - Start-up time of each constant-gm bias, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 0.2018
     - 0.2776
     - 0.769
     - at most 10
     - us
     - extracted opamp and bias_tuned, other blocks schematic
   * - Model against transistor passband gain, 5.4 to 7.4 MHz
     - one run
     - 0.06474
     - 0.1185
     - 0.378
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
     - 12.52
     - 12.84
     - 13.6
     - at least 10
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Common-mode loop gain margin of each op-amp in its integrator, to 5 GHz, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 13.7
     - 16
     - 17.57
     - at least 10
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Recovery from an in-band burst at 0 dB and an image burst at +18 dB
     - tt, slow_cold, fast_hot
     - 1.684
     - 1.689
     - 1.695
     - at most 5
     - us
     - extracted opamp and bias_tuned, other blocks schematic
   * - Worst error of the three gain steps against 6.02 dB, at 6.4 MHz
     - tt, slow_cold, fast_hot
     - 0.04285
     - 0.04285
     - 0.1146
     - at most 0.3
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Worst centre frequency error over the four gain steps
     - tt, slow_cold, fast_hot
     - 0.122
     - 0.2002
     - 0.2687
     - at most 3
     - %
     - extracted opamp and bias_tuned, other blocks schematic
   * - Worst passband ripple over the four gain steps
     - tt, slow_cold, fast_hot
     - 0.4327
     - 0.4327
     - 0.5428
     - at most 1.5
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Worst image rejection over the four gain steps
     - tt, slow_cold, fast_hot
     - 60.54
     - 60.68
     - 60.68
     - at least 30
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Input-referred noise at 6.4 MHz at the +18 dB step, from .noise
     - tt, slow_cold, fast_hot
     - 15.39
     - 17.51
     - 20.87
     - at most 30
     - nV/rtHz
     - extracted opamp and bias_tuned, other blocks schematic
   * - IM3 against one tone, two tones at 0.6 V peak-to-peak differential output, mid-band and upper band edge, every gain step
     - tt, slow_cold, fast_hot
     - -65.85
     - -64.56
     - -61.69
     - at most -60
     - dBc
     - extracted opamp and bias_tuned, other blocks schematic

.. list-table:: Other figures of ``signoff run signoff/kirqtrimfilter.toml`` at commit 2da86d4, 2026-12-22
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
     - -1.186
     - -1.626
     - -1.163
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Passband tilt, gain at 7.4 MHz less gain at 5.4 MHz
     - 0.04549
     - -0.1273
     - 0.1899
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Gain of the +6.0 MHz tone after the co-simulated trim
     - -1.446
     - -1.809
     - -1.501
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - out_i during the in-band overload burst, peak-to-peak differential
     - 3.035
     - 2.651
     - 3.158
     - V
     - extracted opamp and bias_tuned, other blocks schematic
   * - I1 during the image burst at +18 dB, peak-to-peak differential
     - 3.393
     - 3.084
     - 3.629
     - V
     - extracted opamp and bias_tuned, other blocks schematic
   * - wt of the I1 op-amp in place, at the kept code
     - 240.4
     - 234.3
     - 248.2
     - MHz
     - model bench, from block benches
   * - wt of the I2 op-amp in place, at the kept code
     - 233.2
     - 228.5
     - 239.7
     - MHz
     - model bench, from block benches
   * - wt of the I3 op-amp in place, at the kept code
     - 206.9
     - 202.4
     - 211.6
     - MHz
     - model bench, from block benches
   * - Excess phase of the I1 op-amp at 6.4 MHz
     - 3.168
     - 2.684
     - 3.43
     - deg
     - model bench, from block benches
   * - Excess phase of the I3 op-amp at 6.4 MHz
     - 7.423
     - 6.84
     - 7.464
     - deg
     - model bench, from block benches
   * - Rc of I1 over the Rc that clears its s^2 term
     - 0.9984
     - 1.048
     - 0.963
     - -
     - model bench, from block benches
   * - Rc of I3 over the Rc that clears its s^2 term
     - 0.9966
     - 1.037
     - 0.9631
     - -
     - model bench, from block benches
   * - Passband ripple of the trimmed model
     - 0.4548
     - 0.5678
     - 0.4867
     - dB
     - model bench, from block benches
   * - Input-referred noise at 6.4 MHz, model
     - 114.3
     - 101.5
     - 135.1
     - nV/rtHz
     - model bench, from block benches
